v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input and register clock} 60 -520 0 0 0.4 0.4 {}
T {delay chain} 660 -520 0 0 0.4 0.4 {}
T {write enable} 60 -120 0 0 0.4 0.4 {}
T {read and latch enable} 60 180 0 0 0.4 0.4 {}
T {precharge} 60 480 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -600 0 0 {name=p1 lab=clk}
C {devices/iopin.sym} -200 -570 0 0 {name=p2 lab=we_q}
C {devices/iopin.sym} -200 -540 0 0 {name=p3 lab=re_q}
C {devices/iopin.sym} -200 -510 0 0 {name=p4 lab=rclk}
C {devices/iopin.sym} -200 -480 0 0 {name=p5 lab=wl_en_w}
C {devices/iopin.sym} -200 -450 0 0 {name=p6 lab=wl_en_r}
C {devices/iopin.sym} -200 -420 0 0 {name=p7 lab=pre_b}
C {devices/iopin.sym} -200 -390 0 0 {name=p8 lab=lat_en}
C {devices/iopin.sym} -200 -360 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -200 -330 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=M1
L=0.2
W=1.26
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
C {devices/lab_pin.sym} 120 -370 0 0 {name=l3 lab=ck1}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l4 lab=vdd}
T {clock input: drives the register-clock buffer and the chain} 160 -410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -280 0 0 {name=M2
L=0.15
W=0.63
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -280 0 0 {name=l5 lab=clk}
C {devices/lab_pin.sym} 120 -310 0 0 {name=l6 lab=ck1}
C {devices/lab_pin.sym} 120 -250 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 120 -280 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=M3
L=0.2
W=5.04
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l9 lab=ck1}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l11 lab=rclk}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l12 lab=vdd}
T {register clock: 26 flops (4 gates each, 75 fF) and 20 fF of wire at a fan-out near 8} 460 -410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -280 0 0 {name=M4
L=0.15
W=2.52
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -280 0 0 {name=l13 lab=ck1}
C {devices/lab_pin.sym} 420 -310 0 0 {name=l14 lab=rclk}
C {devices/lab_pin.sym} 420 -250 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 420 -280 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=M5
L=0.8
W=0.42
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l17 lab=ck1}
C {devices/lab_pin.sym} 720 -430 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 720 -370 0 0 {name=l19 lab=c1}
C {devices/lab_pin.sym} 720 -400 0 1 {name=l20 lab=vdd}
T {slow stage, L=0.8: delay with little switched charge} 760 -410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -280 0 0 {name=M6
L=0.8
W=0.42
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -280 0 0 {name=l21 lab=ck1}
C {devices/lab_pin.sym} 720 -310 0 0 {name=l22 lab=c1}
C {devices/lab_pin.sym} 720 -250 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 720 -280 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=M7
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
C {devices/lab_pin.sym} 980 -400 0 0 {name=l25 lab=c1}
C {devices/lab_pin.sym} 1020 -430 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1020 -370 0 0 {name=l27 lab=c2}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l28 lab=vdd}
T {minimum inverter sharpens the slow edge} 1060 -410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -280 0 0 {name=M8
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
C {devices/lab_pin.sym} 980 -280 0 0 {name=l29 lab=c1}
C {devices/lab_pin.sym} 1020 -310 0 0 {name=l30 lab=c2}
C {devices/lab_pin.sym} 1020 -250 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1020 -280 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -400 0 0 {name=M9
L=0.8
W=0.42
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l33 lab=c2}
C {devices/lab_pin.sym} 1320 -430 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 1320 -370 0 0 {name=l35 lab=c3}
C {devices/lab_pin.sym} 1320 -400 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -280 0 0 {name=M10
L=0.8
W=0.42
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -280 0 0 {name=l37 lab=c2}
C {devices/lab_pin.sym} 1320 -310 0 0 {name=l38 lab=c3}
C {devices/lab_pin.sym} 1320 -250 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1320 -280 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=M11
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
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l41 lab=c3}
C {devices/lab_pin.sym} 1620 -430 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 1620 -370 0 0 {name=l43 lab=c4}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -280 0 0 {name=M12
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
C {devices/lab_pin.sym} 1580 -280 0 0 {name=l45 lab=c3}
C {devices/lab_pin.sym} 1620 -310 0 0 {name=l46 lab=c4}
C {devices/lab_pin.sym} 1620 -250 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1620 -280 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -400 0 0 {name=M13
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
C {devices/lab_pin.sym} 1880 -400 0 0 {name=l49 lab=c4}
C {devices/lab_pin.sym} 1920 -430 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1920 -370 0 0 {name=l51 lab=dly}
C {devices/lab_pin.sym} 1920 -400 0 1 {name=l52 lab=vdd}
T {chain output: clk delayed past register and decode with 25% to spare} 1960 -410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -280 0 0 {name=M14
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
C {devices/lab_pin.sym} 1880 -280 0 0 {name=l53 lab=c4}
C {devices/lab_pin.sym} 1920 -310 0 0 {name=l54 lab=dly}
C {devices/lab_pin.sym} 1920 -250 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1920 -280 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=M15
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
C {devices/lab_pin.sym} 80 0 0 0 {name=l57 lab=dly}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 120 30 0 0 {name=l59 lab=wnb}
C {devices/lab_pin.sym} 120 0 0 1 {name=l60 lab=vdd}
T {write enable gate: wl_en_w falls with clk, rises only after dly (DR1)} 160 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M16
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
C {devices/lab_pin.sym} 380 0 0 0 {name=l61 lab=clk}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 420 30 0 0 {name=l63 lab=wnb}
C {devices/lab_pin.sym} 420 0 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M17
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
C {devices/lab_pin.sym} 680 0 0 0 {name=l65 lab=we_q}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 720 30 0 0 {name=l67 lab=wnb}
C {devices/lab_pin.sym} 720 0 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 120 0 0 {name=M18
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
C {devices/lab_pin.sym} 80 120 0 0 {name=l69 lab=dly}
C {devices/lab_pin.sym} 120 90 0 0 {name=l70 lab=wnb}
C {devices/lab_pin.sym} 120 150 0 0 {name=l71 lab=wnb_s0}
C {devices/lab_pin.sym} 120 120 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=M19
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
C {devices/lab_pin.sym} 380 120 0 0 {name=l73 lab=clk}
C {devices/lab_pin.sym} 420 90 0 0 {name=l74 lab=wnb_s0}
C {devices/lab_pin.sym} 420 150 0 0 {name=l75 lab=wnb_s1}
C {devices/lab_pin.sym} 420 120 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 120 0 0 {name=M20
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
C {devices/lab_pin.sym} 680 120 0 0 {name=l77 lab=we_q}
C {devices/lab_pin.sym} 720 90 0 0 {name=l78 lab=wnb_s1}
C {devices/lab_pin.sym} 720 150 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 720 120 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M21
L=0.2
W=1.68
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 0 0 0 {name=l81 lab=wnb}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l83 lab=wl_en_w}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l84 lab=vdd}
T {drives the enable of one predecoder, 4 NAND3 inputs} 1060 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 120 0 0 {name=M22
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
C {devices/lab_pin.sym} 980 120 0 0 {name=l85 lab=wnb}
C {devices/lab_pin.sym} 1020 90 0 0 {name=l86 lab=wl_en_w}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1020 120 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 300 0 0 {name=M23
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
C {devices/lab_pin.sym} 80 300 0 0 {name=l89 lab=dly}
C {devices/lab_pin.sym} 120 270 0 0 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 120 330 0 0 {name=l91 lab=rnb}
C {devices/lab_pin.sym} 120 300 0 1 {name=l92 lab=vdd}
T {read enable gate: rwl and the latch open only with re_q (DR1, DR4)} 160 290 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=M24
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
C {devices/lab_pin.sym} 380 300 0 0 {name=l93 lab=clk}
C {devices/lab_pin.sym} 420 270 0 0 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 420 330 0 0 {name=l95 lab=rnb}
C {devices/lab_pin.sym} 420 300 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 300 0 0 {name=M25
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
C {devices/lab_pin.sym} 680 300 0 0 {name=l97 lab=re_q}
C {devices/lab_pin.sym} 720 270 0 0 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 720 330 0 0 {name=l99 lab=rnb}
C {devices/lab_pin.sym} 720 300 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 420 0 0 {name=M26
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
C {devices/lab_pin.sym} 80 420 0 0 {name=l101 lab=dly}
C {devices/lab_pin.sym} 120 390 0 0 {name=l102 lab=rnb}
C {devices/lab_pin.sym} 120 450 0 0 {name=l103 lab=rnb_s0}
C {devices/lab_pin.sym} 120 420 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 420 0 0 {name=M27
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
C {devices/lab_pin.sym} 380 420 0 0 {name=l105 lab=clk}
C {devices/lab_pin.sym} 420 390 0 0 {name=l106 lab=rnb_s0}
C {devices/lab_pin.sym} 420 450 0 0 {name=l107 lab=rnb_s1}
C {devices/lab_pin.sym} 420 420 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 420 0 0 {name=M28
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
C {devices/lab_pin.sym} 680 420 0 0 {name=l109 lab=re_q}
C {devices/lab_pin.sym} 720 390 0 0 {name=l110 lab=rnb_s1}
C {devices/lab_pin.sym} 720 450 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 720 420 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=M29
L=0.2
W=1.68
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 300 0 0 {name=l113 lab=rnb}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l115 lab=wl_en_r}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l116 lab=vdd}
T {drives the enable of one predecoder, 4 NAND3 inputs} 1060 290 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 420 0 0 {name=M30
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
C {devices/lab_pin.sym} 980 420 0 0 {name=l117 lab=rnb}
C {devices/lab_pin.sym} 1020 390 0 0 {name=l118 lab=wl_en_r}
C {devices/lab_pin.sym} 1020 450 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1020 420 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 300 0 0 {name=M31
L=0.2
W=4
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l121 lab=rnb}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l122 lab=vdd}
C {devices/lab_pin.sym} 1320 330 0 0 {name=l123 lab=lat_p}
C {devices/lab_pin.sym} 1320 300 0 1 {name=l124 lab=vdd}
T {drives 16 latch enables and a row wire} 1360 290 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 420 0 0 {name=M32
L=0.15
W=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 420 0 0 {name=l125 lab=rnb}
C {devices/lab_pin.sym} 1320 390 0 0 {name=l126 lab=lat_en}
C {devices/lab_pin.sym} 1320 450 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1320 420 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 600 0 0 {name=M33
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
C {devices/lab_pin.sym} 80 600 0 0 {name=l129 lab=c3}
C {devices/lab_pin.sym} 120 570 0 0 {name=l130 lab=vdd}
C {devices/lab_pin.sym} 120 630 0 0 {name=l131 lab=pnb}
C {devices/lab_pin.sym} 120 600 0 1 {name=l132 lab=vdd}
T {precharge release from the tap one stage before dly, so pre_b is high before rwl rises; it falls a chain after clk falls, after rwl (DR8)} 160 590 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=M34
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
C {devices/lab_pin.sym} 380 600 0 0 {name=l133 lab=re_q}
C {devices/lab_pin.sym} 420 570 0 0 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 420 630 0 0 {name=l135 lab=pnb}
C {devices/lab_pin.sym} 420 600 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 720 0 0 {name=M35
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
C {devices/lab_pin.sym} 80 720 0 0 {name=l137 lab=c3}
C {devices/lab_pin.sym} 120 690 0 0 {name=l138 lab=pnb}
C {devices/lab_pin.sym} 120 750 0 0 {name=l139 lab=pnb_s0}
C {devices/lab_pin.sym} 120 720 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 720 0 0 {name=M36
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
C {devices/lab_pin.sym} 380 720 0 0 {name=l141 lab=re_q}
C {devices/lab_pin.sym} 420 690 0 0 {name=l142 lab=pnb_s0}
C {devices/lab_pin.sym} 420 750 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 420 720 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 600 0 0 {name=M37
L=0.2
W=6
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 600 0 0 {name=l145 lab=pnb}
C {devices/lab_pin.sym} 720 570 0 0 {name=l146 lab=vdd}
C {devices/lab_pin.sym} 720 630 0 0 {name=l147 lab=pre_b}
C {devices/lab_pin.sym} 720 600 0 1 {name=l148 lab=vdd}
T {drives 16 precharge pairs (32 um of gate) and a row wire} 760 590 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 720 0 0 {name=M38
L=0.15
W=1.5
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 720 0 0 {name=l149 lab=pnb}
C {devices/lab_pin.sym} 720 690 0 0 {name=l150 lab=pre_b}
C {devices/lab_pin.sym} 720 750 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 720 720 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 300 0 0 {name=M39
L=0.2
W=4
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2280 300 0 0 {name=l900 lab=rnd}
C {devices/lab_pin.sym} 2320 270 0 0 {name=l901 lab=lat_p}
C {devices/lab_pin.sym} 2320 330 0 0 {name=l902 lab=lat_en}
C {devices/lab_pin.sym} 2320 300 0 1 {name=l903 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2300 420 0 0 {name=M40
L=0.15
W=1
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2280 420 0 0 {name=l904 lab=rnd}
C {devices/lab_pin.sym} 2320 390 0 0 {name=l905 lab=lat_en}
C {devices/lab_pin.sym} 2320 450 0 0 {name=l906 lab=vss}
C {devices/lab_pin.sym} 2320 420 0 1 {name=l907 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 300 0 0 {name=M41
L=0.5
W=0.42
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2580 300 0 0 {name=l908 lab=rnb}
C {devices/lab_pin.sym} 2620 270 0 0 {name=l909 lab=vdd}
C {devices/lab_pin.sym} 2620 330 0 0 {name=l910 lab=rnd1}
C {devices/lab_pin.sym} 2620 300 0 1 {name=l911 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 420 0 0 {name=M42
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
C {devices/lab_pin.sym} 2580 420 0 0 {name=l912 lab=rnb}
C {devices/lab_pin.sym} 2620 390 0 0 {name=l913 lab=rnd1}
C {devices/lab_pin.sym} 2620 450 0 0 {name=l914 lab=vss}
C {devices/lab_pin.sym} 2620 420 0 1 {name=l915 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2900 300 0 0 {name=M43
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
C {devices/lab_pin.sym} 2880 300 0 0 {name=l916 lab=rnd1}
C {devices/lab_pin.sym} 2920 270 0 0 {name=l917 lab=vdd}
C {devices/lab_pin.sym} 2920 330 0 0 {name=l918 lab=rnd}
C {devices/lab_pin.sym} 2920 300 0 1 {name=l919 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2900 420 0 0 {name=M44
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
C {devices/lab_pin.sym} 2880 420 0 0 {name=l920 lab=rnd1}
C {devices/lab_pin.sym} 2920 390 0 0 {name=l921 lab=rnd}
C {devices/lab_pin.sym} 2920 450 0 0 {name=l922 lab=vss}
C {devices/lab_pin.sym} 2920 420 0 1 {name=l923 lab=vss}
T {latch enable: NOR of rnb and rnb delayed, so lat_en opens once the bitline has had time to discharge and falls with rnb} 2300 230 0 0 0.25 0.25 {}
