v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock inverter} 60 -520 0 0 0.4 0.4 {}
T {master gate} 560 -520 0 0 0.4 0.4 {}
T {master latch} 1060 -520 0 0 0.4 0.4 {}
T {slave gate} 560 -180 0 0 0.4 0.4 {}
T {slave latch and output} 1060 -180 0 0 0.4 0.4 {}
T {rising-edge master-slave flop: master open while clk is low, slave while it is high; static, so it keeps its state with the clock stopped} 60 140 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 -600 0 0 {name=p1 lab=d}
C {devices/iopin.sym} -200 -570 0 0 {name=p2 lab=clk}
C {devices/iopin.sym} -200 -540 0 0 {name=p3 lab=q}
C {devices/iopin.sym} -200 -510 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 -480 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=M1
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
C {devices/lab_pin.sym} 80 -400 0 0 {name=l1 lab=clk}
C {devices/lab_pin.sym} 120 -430 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 120 -370 0 0 {name=l3 lab=ckb}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l4 lab=vdd}
T {local clock inverter: minimum, it drives two gates; L=0.2 pfets leak little in standby} 160 -410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -280 0 0 {name=M2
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
C {devices/lab_pin.sym} 80 -280 0 0 {name=l5 lab=clk}
C {devices/lab_pin.sym} 120 -310 0 0 {name=l6 lab=ckb}
C {devices/lab_pin.sym} 120 -250 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 120 -280 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=M3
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
C {devices/lab_pin.sym} 580 -400 0 0 {name=l9 lab=ckb}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l10 lab=d}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l11 lab=m}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l12 lab=vss}
T {master gate: minimum, as clk reaches six gates in each flop (DR2)} 660 -410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -280 0 0 {name=M4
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
C {devices/lab_pin.sym} 580 -280 0 0 {name=l13 lab=clk}
C {devices/lab_pin.sym} 620 -310 0 0 {name=l14 lab=d}
C {devices/lab_pin.sym} 620 -250 0 0 {name=l15 lab=m}
C {devices/lab_pin.sym} 620 -280 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -400 0 0 {name=M5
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
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l17 lab=m}
C {devices/lab_pin.sym} 1120 -430 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 1120 -370 0 0 {name=l19 lab=mb}
C {devices/lab_pin.sym} 1120 -400 0 1 {name=l20 lab=vdd}
T {master inverter: drives the slave gate and node s; p 0.84 for even edges through the gate} 1160 -410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -280 0 0 {name=M6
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
C {devices/lab_pin.sym} 1080 -280 0 0 {name=l21 lab=m}
C {devices/lab_pin.sym} 1120 -310 0 0 {name=l22 lab=mb}
C {devices/lab_pin.sym} 1120 -250 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1120 -280 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=M7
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
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l25 lab=mb}
C {devices/lab_pin.sym} 1620 -430 0 0 {name=l26 lab=pm}
C {devices/lab_pin.sym} 1620 -370 0 0 {name=l27 lab=m}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=l28 lab=vdd}
T {master feedback, clocked: cut while the master gate is open, so it never fights the input} 1660 -410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -280 0 0 {name=M8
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
C {devices/lab_pin.sym} 1580 -280 0 0 {name=l29 lab=mb}
C {devices/lab_pin.sym} 1620 -310 0 0 {name=l30 lab=m}
C {devices/lab_pin.sym} 1620 -250 0 0 {name=l31 lab=fm}
C {devices/lab_pin.sym} 1620 -280 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=M9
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
C {devices/lab_pin.sym} 580 -100 0 0 {name=l33 lab=clk}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l34 lab=mb}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l35 lab=s}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l36 lab=vss}
T {slave gate: minimum} 660 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 20 0 0 {name=M10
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
C {devices/lab_pin.sym} 580 20 0 0 {name=l37 lab=ckb}
C {devices/lab_pin.sym} 620 -10 0 0 {name=l38 lab=mb}
C {devices/lab_pin.sym} 620 50 0 0 {name=l39 lab=s}
C {devices/lab_pin.sym} 620 20 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -100 0 0 {name=M11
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
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l41 lab=s}
C {devices/lab_pin.sym} 1120 -130 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 1120 -70 0 0 {name=l43 lab=q}
C {devices/lab_pin.sym} 1120 -100 0 1 {name=l44 lab=vdd}
T {output inverter: drives a predecoder or write-driver input and its wire} 1160 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 20 0 0 {name=M12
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
C {devices/lab_pin.sym} 1080 20 0 0 {name=l45 lab=s}
C {devices/lab_pin.sym} 1120 -10 0 0 {name=l46 lab=q}
C {devices/lab_pin.sym} 1120 50 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1120 20 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -100 0 0 {name=M13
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
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l49 lab=q}
C {devices/lab_pin.sym} 1620 -130 0 0 {name=l50 lab=ps}
C {devices/lab_pin.sym} 1620 -70 0 0 {name=l51 lab=s}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l52 lab=vdd}
T {slave feedback, clocked as in the master} 1660 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 20 0 0 {name=M14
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
C {devices/lab_pin.sym} 1580 20 0 0 {name=l53 lab=q}
C {devices/lab_pin.sym} 1620 -10 0 0 {name=l54 lab=s}
C {devices/lab_pin.sym} 1620 50 0 0 {name=l55 lab=fs}
C {devices/lab_pin.sym} 1620 20 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=M15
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
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l101 lab=clk}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l102 lab=fm}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l104 lab=vss}
T {clock cuts at the rails: minimum, so the feedback adds little charge to the data nodes} 1660 -210 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=M16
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
C {devices/lab_pin.sym} 1580 100 0 0 {name=l105 lab=ckb}
C {devices/lab_pin.sym} 1620 70 0 0 {name=l106 lab=fs}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -400 0 0 {name=M17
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
C {devices/lab_pin.sym} 1880 -400 0 0 {name=l109 lab=ckb}
C {devices/lab_pin.sym} 1920 -430 0 0 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 1920 -370 0 0 {name=l111 lab=pm}
C {devices/lab_pin.sym} 1920 -400 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -100 0 0 {name=M18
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
C {devices/lab_pin.sym} 1880 -100 0 0 {name=l113 lab=clk}
C {devices/lab_pin.sym} 1920 -130 0 0 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 1920 -70 0 0 {name=l115 lab=ps}
C {devices/lab_pin.sym} 1920 -100 0 1 {name=l116 lab=vdd}
