v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {address complements} 40 -640 0 0 0.4 0.4 {}
T {address inputs at half size: the input latches are open while clk is low, so the address decodes long before wl_en rises} 40 -670 0 0 0.25 0.25 {}
T {one NAND3 per output; en sits next to the output node, the fastest input, as it arrives last} 40 -600 0 0 0.25 0.25 {}
T {y0: a1 a0 = 00 and en} 560 -560 0 0 0.4 0.4 {}
T {y1: a1 a0 = 01 and en} 1200 -560 0 0 0.4 0.4 {}
T {y2: a1 a0 = 10 and en} 1840 -560 0 0 0.4 0.4 {}
T {y3: a1 a0 = 11 and en} 2480 -560 0 0 0.4 0.4 {}
T {pfets at L=0.2: at ff 1.95 V 125 C the 0.15 pfet leaks ~0.2 uA/um, the 0.2 one under 1 nA/um} 40 -60 0 0 0.25 0.25 {}
T {output nfets 1.68: the old line must fall before wl_en rises, through 4 decode gates and 46 um of wire} 40 -30 0 0 0.25 0.25 {}
C {devices/iopin.sym} 3220 -560 0 0 {name=p1 lab=a0}
C {devices/iopin.sym} 3220 -530 0 0 {name=p2 lab=a1}
C {devices/iopin.sym} 3220 -500 0 0 {name=p3 lab=en}
C {devices/iopin.sym} 3220 -470 0 0 {name=p4 lab=y0}
C {devices/iopin.sym} 3220 -440 0 0 {name=p5 lab=y1}
C {devices/iopin.sym} 3220 -410 0 0 {name=p6 lab=y2}
C {devices/iopin.sym} 3220 -380 0 0 {name=p7 lab=y3}
C {devices/iopin.sym} 3220 -350 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} 3220 -320 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -480 0 0 {name=M1
L=0.2
W=0.84
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -480 0 0 {name=l1 lab=a0}
C {devices/lab_pin.sym} 120 -510 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 120 -450 0 0 {name=l3 lab=a0b}
C {devices/lab_pin.sym} 120 -480 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 -360 0 0 {name=M2
L=0.15
W=0.42
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -360 0 0 {name=l5 lab=a0}
C {devices/lab_pin.sym} 120 -390 0 0 {name=l6 lab=a0b}
C {devices/lab_pin.sym} 120 -330 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 120 -360 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -480 0 0 {name=M3
L=0.2
W=0.84
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -480 0 0 {name=l9 lab=a1}
C {devices/lab_pin.sym} 320 -510 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 320 -450 0 0 {name=l11 lab=a1b}
C {devices/lab_pin.sym} 320 -480 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -360 0 0 {name=M4
L=0.15
W=0.42
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -360 0 0 {name=l13 lab=a1}
C {devices/lab_pin.sym} 320 -390 0 0 {name=l14 lab=a1b}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 -360 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 560 -480 0 0 {name=M5
L=0.2
W=0.84
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -480 0 0 {name=l17 lab=en}
C {devices/lab_pin.sym} 580 -510 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 580 -450 0 0 {name=l19 lab=n0}
C {devices/lab_pin.sym} 580 -480 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 -480 0 0 {name=M6
L=0.2
W=0.42
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -480 0 0 {name=l21 lab=a0b}
C {devices/lab_pin.sym} 720 -510 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 720 -450 0 0 {name=l23 lab=n0}
C {devices/lab_pin.sym} 720 -480 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 840 -480 0 0 {name=M7
L=0.2
W=0.42
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -480 0 0 {name=l25 lab=a1b}
C {devices/lab_pin.sym} 860 -510 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 860 -450 0 0 {name=l27 lab=n0}
C {devices/lab_pin.sym} 860 -480 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 560 -360 0 0 {name=M8
L=0.15
W=1.26
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -360 0 0 {name=l29 lab=en}
C {devices/lab_pin.sym} 580 -390 0 0 {name=l30 lab=n0}
C {devices/lab_pin.sym} 580 -330 0 0 {name=l31 lab=s0a}
C {devices/lab_pin.sym} 580 -360 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 -240 0 0 {name=M9
L=0.15
W=0.84
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -240 0 0 {name=l33 lab=a0b}
C {devices/lab_pin.sym} 580 -270 0 0 {name=l34 lab=s0a}
C {devices/lab_pin.sym} 580 -210 0 0 {name=l35 lab=s0b}
C {devices/lab_pin.sym} 580 -240 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 -120 0 0 {name=M10
L=0.15
W=0.84
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -120 0 0 {name=l37 lab=a1b}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l38 lab=s0b}
C {devices/lab_pin.sym} 580 -90 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 580 -120 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -480 0 0 {name=M11
L=0.2
W=2.5
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -480 0 0 {name=l41 lab=n0}
C {devices/lab_pin.sym} 1020 -510 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 1020 -450 0 0 {name=l43 lab=y0}
C {devices/lab_pin.sym} 1020 -480 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -360 0 0 {name=M12
L=0.15
W=1.68
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -360 0 0 {name=l45 lab=n0}
C {devices/lab_pin.sym} 1020 -390 0 0 {name=l46 lab=y0}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1020 -360 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -480 0 0 {name=M13
L=0.2
W=0.84
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 -480 0 0 {name=l49 lab=en}
C {devices/lab_pin.sym} 1220 -510 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1220 -450 0 0 {name=l51 lab=n1}
C {devices/lab_pin.sym} 1220 -480 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -480 0 0 {name=M14
L=0.2
W=0.42
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -480 0 0 {name=l53 lab=a0}
C {devices/lab_pin.sym} 1360 -510 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 1360 -450 0 0 {name=l55 lab=n1}
C {devices/lab_pin.sym} 1360 -480 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -480 0 0 {name=M15
L=0.2
W=0.42
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 -480 0 0 {name=l57 lab=a1b}
C {devices/lab_pin.sym} 1500 -510 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 1500 -450 0 0 {name=l59 lab=n1}
C {devices/lab_pin.sym} 1500 -480 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -360 0 0 {name=M16
L=0.15
W=1.26
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 -360 0 0 {name=l61 lab=en}
C {devices/lab_pin.sym} 1220 -390 0 0 {name=l62 lab=n1}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l63 lab=s1a}
C {devices/lab_pin.sym} 1220 -360 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -240 0 0 {name=M17
L=0.15
W=0.84
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 -240 0 0 {name=l65 lab=a0}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l66 lab=s1a}
C {devices/lab_pin.sym} 1220 -210 0 0 {name=l67 lab=s1b}
C {devices/lab_pin.sym} 1220 -240 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -120 0 0 {name=M18
L=0.15
W=0.84
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 -120 0 0 {name=l69 lab=a1b}
C {devices/lab_pin.sym} 1220 -150 0 0 {name=l70 lab=s1b}
C {devices/lab_pin.sym} 1220 -90 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -480 0 0 {name=M19
L=0.2
W=2.5
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -480 0 0 {name=l73 lab=n1}
C {devices/lab_pin.sym} 1660 -510 0 0 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 1660 -450 0 0 {name=l75 lab=y1}
C {devices/lab_pin.sym} 1660 -480 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1640 -360 0 0 {name=M20
L=0.15
W=1.68
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -360 0 0 {name=l77 lab=n1}
C {devices/lab_pin.sym} 1660 -390 0 0 {name=l78 lab=y1}
C {devices/lab_pin.sym} 1660 -330 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1660 -360 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1840 -480 0 0 {name=M21
L=0.2
W=0.84
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -480 0 0 {name=l81 lab=en}
C {devices/lab_pin.sym} 1860 -510 0 0 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 1860 -450 0 0 {name=l83 lab=n2}
C {devices/lab_pin.sym} 1860 -480 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1980 -480 0 0 {name=M22
L=0.2
W=0.42
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1960 -480 0 0 {name=l85 lab=a0b}
C {devices/lab_pin.sym} 2000 -510 0 0 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 2000 -450 0 0 {name=l87 lab=n2}
C {devices/lab_pin.sym} 2000 -480 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2120 -480 0 0 {name=M23
L=0.2
W=0.42
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2100 -480 0 0 {name=l89 lab=a1}
C {devices/lab_pin.sym} 2140 -510 0 0 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 2140 -450 0 0 {name=l91 lab=n2}
C {devices/lab_pin.sym} 2140 -480 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1840 -360 0 0 {name=M24
L=0.15
W=1.26
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -360 0 0 {name=l93 lab=en}
C {devices/lab_pin.sym} 1860 -390 0 0 {name=l94 lab=n2}
C {devices/lab_pin.sym} 1860 -330 0 0 {name=l95 lab=s2a}
C {devices/lab_pin.sym} 1860 -360 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1840 -240 0 0 {name=M25
L=0.15
W=0.84
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -240 0 0 {name=l97 lab=a0b}
C {devices/lab_pin.sym} 1860 -270 0 0 {name=l98 lab=s2a}
C {devices/lab_pin.sym} 1860 -210 0 0 {name=l99 lab=s2b}
C {devices/lab_pin.sym} 1860 -240 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1840 -120 0 0 {name=M26
L=0.15
W=0.84
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -120 0 0 {name=l101 lab=a1}
C {devices/lab_pin.sym} 1860 -150 0 0 {name=l102 lab=s2b}
C {devices/lab_pin.sym} 1860 -90 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1860 -120 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2280 -480 0 0 {name=M27
L=0.2
W=2.5
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 -480 0 0 {name=l105 lab=n2}
C {devices/lab_pin.sym} 2300 -510 0 0 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 2300 -450 0 0 {name=l107 lab=y2}
C {devices/lab_pin.sym} 2300 -480 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2280 -360 0 0 {name=M28
L=0.15
W=1.68
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2260 -360 0 0 {name=l109 lab=n2}
C {devices/lab_pin.sym} 2300 -390 0 0 {name=l110 lab=y2}
C {devices/lab_pin.sym} 2300 -330 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 2300 -360 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2480 -480 0 0 {name=M29
L=0.2
W=0.84
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2460 -480 0 0 {name=l113 lab=en}
C {devices/lab_pin.sym} 2500 -510 0 0 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 2500 -450 0 0 {name=l115 lab=n3}
C {devices/lab_pin.sym} 2500 -480 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2620 -480 0 0 {name=M30
L=0.2
W=0.42
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2600 -480 0 0 {name=l117 lab=a0}
C {devices/lab_pin.sym} 2640 -510 0 0 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 2640 -450 0 0 {name=l119 lab=n3}
C {devices/lab_pin.sym} 2640 -480 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2760 -480 0 0 {name=M31
L=0.2
W=0.42
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2740 -480 0 0 {name=l121 lab=a1}
C {devices/lab_pin.sym} 2780 -510 0 0 {name=l122 lab=vdd}
C {devices/lab_pin.sym} 2780 -450 0 0 {name=l123 lab=n3}
C {devices/lab_pin.sym} 2780 -480 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2480 -360 0 0 {name=M32
L=0.15
W=1.26
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2460 -360 0 0 {name=l125 lab=en}
C {devices/lab_pin.sym} 2500 -390 0 0 {name=l126 lab=n3}
C {devices/lab_pin.sym} 2500 -330 0 0 {name=l127 lab=s3a}
C {devices/lab_pin.sym} 2500 -360 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2480 -240 0 0 {name=M33
L=0.15
W=0.84
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2460 -240 0 0 {name=l129 lab=a0}
C {devices/lab_pin.sym} 2500 -270 0 0 {name=l130 lab=s3a}
C {devices/lab_pin.sym} 2500 -210 0 0 {name=l131 lab=s3b}
C {devices/lab_pin.sym} 2500 -240 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2480 -120 0 0 {name=M34
L=0.15
W=0.84
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2460 -120 0 0 {name=l133 lab=a1}
C {devices/lab_pin.sym} 2500 -150 0 0 {name=l134 lab=s3b}
C {devices/lab_pin.sym} 2500 -90 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 2500 -120 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2920 -480 0 0 {name=M35
L=0.2
W=2.5
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2900 -480 0 0 {name=l137 lab=n3}
C {devices/lab_pin.sym} 2940 -510 0 0 {name=l138 lab=vdd}
C {devices/lab_pin.sym} 2940 -450 0 0 {name=l139 lab=y3}
C {devices/lab_pin.sym} 2940 -480 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2920 -360 0 0 {name=M36
L=0.15
W=1.68
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2900 -360 0 0 {name=l141 lab=n3}
C {devices/lab_pin.sym} 2940 -390 0 0 {name=l142 lab=y3}
C {devices/lab_pin.sym} 2940 -330 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 2940 -360 0 1 {name=l144 lab=vss}
