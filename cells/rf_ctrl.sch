v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input and register clock} 60 -520 0 0 0.4 0.4 {}
T {rclk_b = NOR(clk, dly): the latches close one gate after clk rises and open only after dly falls, when both word lines are low} 700 -230 0 0 0.25 0.25 {}
T {delay chain} 60 -220 0 0 0.4 0.4 {}
T {write enable} 60 80 0 0 0.4 0.4 {}
T {wl_en_w falls with clk and rises only after dly (DR1)} 100 370 0 0 0.25 0.25 {}
T {read enable} 60 380 0 0 0.4 0.4 {}
T {wl_en_r also falls as soon as the replica has read (stop_n low), which ends the read word line} 100 670 0 0 0.25 0.25 {}
T {read stop} 60 680 0 0 0.4 0.4 {}
T {set-reset latch: stop rises when rdone rises and holds until clk is low, so one read pulses the latch once} 100 970 0 0 0.25 0.25 {}
T {latch pulse} 60 980 0 0 0.4 0.4 {}
T {lat_en = stop AND pb: high from stop rising until the slow chain (pa, pm, pb) turns pb low} 100 1270 0 0 0.25 0.25 {}
T {precharge} 60 1280 0 0 0.4 0.4 {}
T {pre_b is high from c3 (one stage before dly, so before rwl rises) until the latch has closed (pb low) and the replica word line is low (DR8)} 100 1570 0 0 0.25 0.25 {}
T {replica word line} 60 1580 0 0 0.4 0.4 {}
T {copies of the enabled predecoder gate and of the word-line driver, so rwlr rises and falls with a far-end rwl} 100 1870 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 -600 0 0 {name=p1 lab=clk}
C {devices/iopin.sym} -200 -570 0 0 {name=p2 lab=we_q}
C {devices/iopin.sym} -200 -540 0 0 {name=p3 lab=re_q}
C {devices/iopin.sym} -200 -510 0 0 {name=p4 lab=rdone}
C {devices/iopin.sym} -200 -480 0 0 {name=p5 lab=rclk}
C {devices/iopin.sym} -200 -450 0 0 {name=p6 lab=rclk_b}
C {devices/iopin.sym} -200 -420 0 0 {name=p7 lab=wl_en_w}
C {devices/iopin.sym} -200 -390 0 0 {name=p8 lab=wl_en_r}
C {devices/iopin.sym} -200 -360 0 0 {name=p9 lab=pre_b}
C {devices/iopin.sym} -200 -330 0 0 {name=p10 lab=lat_en}
C {devices/iopin.sym} -200 -300 0 0 {name=p11 lab=rwlr}
C {devices/iopin.sym} -200 -270 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -200 -240 0 0 {name=p13 lab=vss}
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
T {clock input: drives the chain and clears the read stop} 160 -410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -280 0 0 {name=M2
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
C {devices/lab_pin.sym} 380 -280 0 0 {name=l5 lab=clk}
C {devices/lab_pin.sym} 420 -310 0 0 {name=l6 lab=ck1}
C {devices/lab_pin.sym} 420 -250 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 -280 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=M3
L=0.2
W=1.0
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l9 lab=clk}
C {devices/lab_pin.sym} 720 -430 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 720 -370 0 0 {name=l11 lab=rc1}
C {devices/lab_pin.sym} 720 -400 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=M4
L=0.2
W=1.0
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l13 lab=dly}
C {devices/lab_pin.sym} 1020 -430 0 0 {name=l14 lab=rc1}
C {devices/lab_pin.sym} 1020 -370 0 0 {name=l15 lab=rclk_b}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l16 lab=vdd}
T {the slow opening edge is harmless} 1060 -410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -280 0 0 {name=M5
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
C {devices/lab_pin.sym} 1280 -280 0 0 {name=l17 lab=clk}
C {devices/lab_pin.sym} 1320 -310 0 0 {name=l18 lab=rclk_b}
C {devices/lab_pin.sym} 1320 -250 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1320 -280 0 1 {name=l20 lab=vss}
T {closing edge: sets the input hold} 1360 -290 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -280 0 0 {name=M6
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
C {devices/lab_pin.sym} 1580 -280 0 0 {name=l21 lab=dly}
C {devices/lab_pin.sym} 1620 -310 0 0 {name=l22 lab=rclk_b}
C {devices/lab_pin.sym} 1620 -250 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1620 -280 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -400 0 0 {name=M7
L=0.2
W=2.52
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1880 -400 0 0 {name=l25 lab=rclk_b}
C {devices/lab_pin.sym} 1920 -430 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1920 -370 0 0 {name=l27 lab=rclk}
C {devices/lab_pin.sym} 1920 -400 0 1 {name=l28 lab=vdd}
T {each phase: 26 latches (52 gates) and 25 fF of wire} 1960 -410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -280 0 0 {name=M8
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
C {devices/lab_pin.sym} 2180 -280 0 0 {name=l29 lab=rclk_b}
C {devices/lab_pin.sym} 2220 -310 0 0 {name=l30 lab=rclk}
C {devices/lab_pin.sym} 2220 -250 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 2220 -280 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=M9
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
C {devices/lab_pin.sym} 80 -100 0 0 {name=l33 lab=ck1}
C {devices/lab_pin.sym} 120 -130 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 120 -70 0 0 {name=l35 lab=c1}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l36 lab=vdd}
T {slow stage, L=0.8: delay with little switched charge} 160 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 20 0 0 {name=M10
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
C {devices/lab_pin.sym} 380 20 0 0 {name=l37 lab=ck1}
C {devices/lab_pin.sym} 420 -10 0 0 {name=l38 lab=c1}
C {devices/lab_pin.sym} 420 50 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 420 20 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -100 0 0 {name=M11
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
C {devices/lab_pin.sym} 680 -100 0 0 {name=l41 lab=c1}
C {devices/lab_pin.sym} 720 -130 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 720 -70 0 0 {name=l43 lab=c2}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 20 0 0 {name=M12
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
C {devices/lab_pin.sym} 980 20 0 0 {name=l45 lab=c1}
C {devices/lab_pin.sym} 1020 -10 0 0 {name=l46 lab=c2}
C {devices/lab_pin.sym} 1020 50 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1020 20 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -100 0 0 {name=M13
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
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l49 lab=c2}
C {devices/lab_pin.sym} 1320 -130 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1320 -70 0 0 {name=l51 lab=c3}
C {devices/lab_pin.sym} 1320 -100 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 20 0 0 {name=M14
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
C {devices/lab_pin.sym} 1580 20 0 0 {name=l53 lab=c2}
C {devices/lab_pin.sym} 1620 -10 0 0 {name=l54 lab=c3}
C {devices/lab_pin.sym} 1620 50 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1620 20 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -100 0 0 {name=M15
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
C {devices/lab_pin.sym} 1880 -100 0 0 {name=l57 lab=c3}
C {devices/lab_pin.sym} 1920 -130 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 1920 -70 0 0 {name=l59 lab=c4}
C {devices/lab_pin.sym} 1920 -100 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 20 0 0 {name=M16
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
C {devices/lab_pin.sym} 2180 20 0 0 {name=l61 lab=c3}
C {devices/lab_pin.sym} 2220 -10 0 0 {name=l62 lab=c4}
C {devices/lab_pin.sym} 2220 50 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2220 20 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -100 0 0 {name=M17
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
C {devices/lab_pin.sym} 2480 -100 0 0 {name=l65 lab=c4}
C {devices/lab_pin.sym} 2520 -130 0 0 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 2520 -70 0 0 {name=l67 lab=dly}
C {devices/lab_pin.sym} 2520 -100 0 1 {name=l68 lab=vdd}
T {chain output: clk delayed past capture and decode with 25% to spare} 2560 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 20 0 0 {name=M18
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
C {devices/lab_pin.sym} 2780 20 0 0 {name=l69 lab=c4}
C {devices/lab_pin.sym} 2820 -10 0 0 {name=l70 lab=dly}
C {devices/lab_pin.sym} 2820 50 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 2820 20 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 200 0 0 {name=M19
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
C {devices/lab_pin.sym} 80 200 0 0 {name=l73 lab=dly}
C {devices/lab_pin.sym} 120 170 0 0 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 120 230 0 0 {name=l75 lab=wnb}
C {devices/lab_pin.sym} 120 200 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=M20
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
C {devices/lab_pin.sym} 380 200 0 0 {name=l77 lab=clk}
C {devices/lab_pin.sym} 420 170 0 0 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 420 230 0 0 {name=l79 lab=wnb}
C {devices/lab_pin.sym} 420 200 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 200 0 0 {name=M21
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
C {devices/lab_pin.sym} 680 200 0 0 {name=l81 lab=we_q}
C {devices/lab_pin.sym} 720 170 0 0 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 720 230 0 0 {name=l83 lab=wnb}
C {devices/lab_pin.sym} 720 200 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 320 0 0 {name=M22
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
C {devices/lab_pin.sym} 980 320 0 0 {name=l85 lab=dly}
C {devices/lab_pin.sym} 1020 290 0 0 {name=l86 lab=wnb}
C {devices/lab_pin.sym} 1020 350 0 0 {name=l87 lab=wn1}
C {devices/lab_pin.sym} 1020 320 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 320 0 0 {name=M23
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
C {devices/lab_pin.sym} 1280 320 0 0 {name=l89 lab=clk}
C {devices/lab_pin.sym} 1320 290 0 0 {name=l90 lab=wn1}
C {devices/lab_pin.sym} 1320 350 0 0 {name=l91 lab=wn2}
C {devices/lab_pin.sym} 1320 320 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 320 0 0 {name=M24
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
C {devices/lab_pin.sym} 1580 320 0 0 {name=l93 lab=we_q}
C {devices/lab_pin.sym} 1620 290 0 0 {name=l94 lab=wn2}
C {devices/lab_pin.sym} 1620 350 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1620 320 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 200 0 0 {name=M25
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
C {devices/lab_pin.sym} 1880 200 0 0 {name=l97 lab=wnb}
C {devices/lab_pin.sym} 1920 170 0 0 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 1920 230 0 0 {name=l99 lab=wl_en_w}
C {devices/lab_pin.sym} 1920 200 0 1 {name=l100 lab=vdd}
T {drives the enable of one predecoder, 4 NAND3 inputs} 1960 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 320 0 0 {name=M26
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
C {devices/lab_pin.sym} 2180 320 0 0 {name=l101 lab=wnb}
C {devices/lab_pin.sym} 2220 290 0 0 {name=l102 lab=wl_en_w}
C {devices/lab_pin.sym} 2220 350 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 2220 320 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 500 0 0 {name=M27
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
C {devices/lab_pin.sym} 80 500 0 0 {name=l105 lab=dly}
C {devices/lab_pin.sym} 120 470 0 0 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 120 530 0 0 {name=l107 lab=rnb}
C {devices/lab_pin.sym} 120 500 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=M28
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
C {devices/lab_pin.sym} 380 500 0 0 {name=l109 lab=clk}
C {devices/lab_pin.sym} 420 470 0 0 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 420 530 0 0 {name=l111 lab=rnb}
C {devices/lab_pin.sym} 420 500 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 500 0 0 {name=M29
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
C {devices/lab_pin.sym} 680 500 0 0 {name=l113 lab=re_q}
C {devices/lab_pin.sym} 720 470 0 0 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 720 530 0 0 {name=l115 lab=rnb}
C {devices/lab_pin.sym} 720 500 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 500 0 0 {name=M30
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
C {devices/lab_pin.sym} 980 500 0 0 {name=l117 lab=stop_n}
C {devices/lab_pin.sym} 1020 470 0 0 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 1020 530 0 0 {name=l119 lab=rnb}
C {devices/lab_pin.sym} 1020 500 0 1 {name=l120 lab=vdd}
T {the word-line end: the fast edge of this gate} 1060 490 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 620 0 0 {name=M31
L=0.15
W=1.0
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 620 0 0 {name=l121 lab=stop_n}
C {devices/lab_pin.sym} 1320 590 0 0 {name=l122 lab=rnb}
C {devices/lab_pin.sym} 1320 650 0 0 {name=l123 lab=rn1}
C {devices/lab_pin.sym} 1320 620 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 620 0 0 {name=M32
L=0.15
W=1.0
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 620 0 0 {name=l125 lab=dly}
C {devices/lab_pin.sym} 1620 590 0 0 {name=l126 lab=rn1}
C {devices/lab_pin.sym} 1620 650 0 0 {name=l127 lab=rn2}
C {devices/lab_pin.sym} 1620 620 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 620 0 0 {name=M33
L=0.15
W=1.0
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1880 620 0 0 {name=l129 lab=clk}
C {devices/lab_pin.sym} 1920 590 0 0 {name=l130 lab=rn2}
C {devices/lab_pin.sym} 1920 650 0 0 {name=l131 lab=rn3}
C {devices/lab_pin.sym} 1920 620 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 620 0 0 {name=M34
L=0.15
W=1.0
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2180 620 0 0 {name=l133 lab=re_q}
C {devices/lab_pin.sym} 2220 590 0 0 {name=l134 lab=rn3}
C {devices/lab_pin.sym} 2220 650 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 2220 620 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 500 0 0 {name=M35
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
C {devices/lab_pin.sym} 2480 500 0 0 {name=l137 lab=rnb}
C {devices/lab_pin.sym} 2520 470 0 0 {name=l138 lab=vdd}
C {devices/lab_pin.sym} 2520 530 0 0 {name=l139 lab=wl_en_r}
C {devices/lab_pin.sym} 2520 500 0 1 {name=l140 lab=vdd}
T {drives the enable of one predecoder and the replica word line} 2560 490 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 620 0 0 {name=M36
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
C {devices/lab_pin.sym} 2780 620 0 0 {name=l141 lab=rnb}
C {devices/lab_pin.sym} 2820 590 0 0 {name=l142 lab=wl_en_r}
C {devices/lab_pin.sym} 2820 650 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 2820 620 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 800 0 0 {name=M37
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
C {devices/lab_pin.sym} 80 800 0 0 {name=l145 lab=ck1}
C {devices/lab_pin.sym} 120 770 0 0 {name=l146 lab=vdd}
C {devices/lab_pin.sym} 120 830 0 0 {name=l147 lab=st1}
C {devices/lab_pin.sym} 120 800 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=M38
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
C {devices/lab_pin.sym} 380 800 0 0 {name=l149 lab=stop_n}
C {devices/lab_pin.sym} 420 770 0 0 {name=l150 lab=st1}
C {devices/lab_pin.sym} 420 830 0 0 {name=l151 lab=stop}
C {devices/lab_pin.sym} 420 800 0 1 {name=l152 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 920 0 0 {name=M39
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
C {devices/lab_pin.sym} 680 920 0 0 {name=l153 lab=ck1}
C {devices/lab_pin.sym} 720 890 0 0 {name=l154 lab=stop}
C {devices/lab_pin.sym} 720 950 0 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 720 920 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 920 0 0 {name=M40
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
C {devices/lab_pin.sym} 980 920 0 0 {name=l157 lab=stop_n}
C {devices/lab_pin.sym} 1020 890 0 0 {name=l158 lab=stop}
C {devices/lab_pin.sym} 1020 950 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1020 920 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 800 0 0 {name=M41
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
C {devices/lab_pin.sym} 1280 800 0 0 {name=l161 lab=stop}
C {devices/lab_pin.sym} 1320 770 0 0 {name=l162 lab=vdd}
C {devices/lab_pin.sym} 1320 830 0 0 {name=l163 lab=st2}
C {devices/lab_pin.sym} 1320 800 0 1 {name=l164 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 800 0 0 {name=M42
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
C {devices/lab_pin.sym} 1580 800 0 0 {name=l165 lab=rdone}
C {devices/lab_pin.sym} 1620 770 0 0 {name=l166 lab=st2}
C {devices/lab_pin.sym} 1620 830 0 0 {name=l167 lab=stop_n}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l168 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 920 0 0 {name=M43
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
C {devices/lab_pin.sym} 1880 920 0 0 {name=l169 lab=rdone}
C {devices/lab_pin.sym} 1920 890 0 0 {name=l170 lab=stop_n}
C {devices/lab_pin.sym} 1920 950 0 0 {name=l171 lab=vss}
C {devices/lab_pin.sym} 1920 920 0 1 {name=l172 lab=vss}
T {the replica's edge: stop_n drives the read enable gate and the stop latch} 1960 910 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 920 0 0 {name=M44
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
C {devices/lab_pin.sym} 2180 920 0 0 {name=l173 lab=stop}
C {devices/lab_pin.sym} 2220 890 0 0 {name=l174 lab=stop_n}
C {devices/lab_pin.sym} 2220 950 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 2220 920 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 1100 0 0 {name=M45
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
C {devices/lab_pin.sym} 80 1100 0 0 {name=l177 lab=stop}
C {devices/lab_pin.sym} 120 1070 0 0 {name=l178 lab=vdd}
C {devices/lab_pin.sym} 120 1130 0 0 {name=l179 lab=pa}
C {devices/lab_pin.sym} 120 1100 0 1 {name=l180 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1220 0 0 {name=M46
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
C {devices/lab_pin.sym} 380 1220 0 0 {name=l181 lab=stop}
C {devices/lab_pin.sym} 420 1190 0 0 {name=l182 lab=pa}
C {devices/lab_pin.sym} 420 1250 0 0 {name=l183 lab=vss}
C {devices/lab_pin.sym} 420 1220 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 1100 0 0 {name=M47
L=1.0
W=0.42
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 1100 0 0 {name=l185 lab=pa}
C {devices/lab_pin.sym} 720 1070 0 0 {name=l186 lab=vdd}
C {devices/lab_pin.sym} 720 1130 0 0 {name=l187 lab=pm}
C {devices/lab_pin.sym} 720 1100 0 1 {name=l188 lab=vdd}
T {L=1: sets the pulse width with little charge} 760 1090 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1220 0 0 {name=M48
L=1.0
W=0.42
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 1220 0 0 {name=l189 lab=pa}
C {devices/lab_pin.sym} 1020 1190 0 0 {name=l190 lab=pm}
C {devices/lab_pin.sym} 1020 1250 0 0 {name=l191 lab=vss}
C {devices/lab_pin.sym} 1020 1220 0 1 {name=l192 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1100 0 0 {name=M49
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
C {devices/lab_pin.sym} 1280 1100 0 0 {name=l193 lab=pm}
C {devices/lab_pin.sym} 1320 1070 0 0 {name=l194 lab=vdd}
C {devices/lab_pin.sym} 1320 1130 0 0 {name=l195 lab=pb}
C {devices/lab_pin.sym} 1320 1100 0 1 {name=l196 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1220 0 0 {name=M50
L=0.5
W=0.42
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 1220 0 0 {name=l197 lab=pm}
C {devices/lab_pin.sym} 1620 1190 0 0 {name=l198 lab=pb}
C {devices/lab_pin.sym} 1620 1250 0 0 {name=l199 lab=vss}
C {devices/lab_pin.sym} 1620 1220 0 1 {name=l200 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1100 0 0 {name=M51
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
C {devices/lab_pin.sym} 1880 1100 0 0 {name=l201 lab=stop}
C {devices/lab_pin.sym} 1920 1070 0 0 {name=l202 lab=vdd}
C {devices/lab_pin.sym} 1920 1130 0 0 {name=l203 lab=latn}
C {devices/lab_pin.sym} 1920 1100 0 1 {name=l204 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1100 0 0 {name=M52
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
C {devices/lab_pin.sym} 2180 1100 0 0 {name=l205 lab=pb}
C {devices/lab_pin.sym} 2220 1070 0 0 {name=l206 lab=vdd}
C {devices/lab_pin.sym} 2220 1130 0 0 {name=l207 lab=latn}
C {devices/lab_pin.sym} 2220 1100 0 1 {name=l208 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1220 0 0 {name=M53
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
C {devices/lab_pin.sym} 2480 1220 0 0 {name=l209 lab=stop}
C {devices/lab_pin.sym} 2520 1190 0 0 {name=l210 lab=latn}
C {devices/lab_pin.sym} 2520 1250 0 0 {name=l211 lab=ln1}
C {devices/lab_pin.sym} 2520 1220 0 1 {name=l212 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1220 0 0 {name=M54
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
C {devices/lab_pin.sym} 2780 1220 0 0 {name=l213 lab=pb}
C {devices/lab_pin.sym} 2820 1190 0 0 {name=l214 lab=ln1}
C {devices/lab_pin.sym} 2820 1250 0 0 {name=l215 lab=vss}
C {devices/lab_pin.sym} 2820 1220 0 1 {name=l216 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3100 1100 0 0 {name=M55
L=0.2
W=3.0
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3080 1100 0 0 {name=l217 lab=latn}
C {devices/lab_pin.sym} 3120 1070 0 0 {name=l218 lab=vdd}
C {devices/lab_pin.sym} 3120 1130 0 0 {name=l219 lab=lat_en}
C {devices/lab_pin.sym} 3120 1100 0 1 {name=l220 lab=vdd}
T {drives 16 latch enables and a row wire} 3160 1090 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1220 0 0 {name=M56
L=0.15
W=1.0
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3380 1220 0 0 {name=l221 lab=latn}
C {devices/lab_pin.sym} 3420 1190 0 0 {name=l222 lab=lat_en}
C {devices/lab_pin.sym} 3420 1250 0 0 {name=l223 lab=vss}
C {devices/lab_pin.sym} 3420 1220 0 1 {name=l224 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 1400 0 0 {name=M57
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
C {devices/lab_pin.sym} 80 1400 0 0 {name=l225 lab=c3}
C {devices/lab_pin.sym} 120 1370 0 0 {name=l226 lab=vdd}
C {devices/lab_pin.sym} 120 1430 0 0 {name=l227 lab=pnb}
C {devices/lab_pin.sym} 120 1400 0 1 {name=l228 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 1400 0 0 {name=M58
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
C {devices/lab_pin.sym} 380 1400 0 0 {name=l229 lab=re_q}
C {devices/lab_pin.sym} 420 1370 0 0 {name=l230 lab=vdd}
C {devices/lab_pin.sym} 420 1430 0 0 {name=l231 lab=pnb}
C {devices/lab_pin.sym} 420 1400 0 1 {name=l232 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 1400 0 0 {name=M59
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
C {devices/lab_pin.sym} 680 1400 0 0 {name=l233 lab=pb}
C {devices/lab_pin.sym} 720 1370 0 0 {name=l234 lab=vdd}
C {devices/lab_pin.sym} 720 1430 0 0 {name=l235 lab=pp1}
C {devices/lab_pin.sym} 720 1400 0 1 {name=l236 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1400 0 0 {name=M60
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
C {devices/lab_pin.sym} 980 1400 0 0 {name=l237 lab=rwlr}
C {devices/lab_pin.sym} 1020 1370 0 0 {name=l238 lab=pp1}
C {devices/lab_pin.sym} 1020 1430 0 0 {name=l239 lab=pnb}
C {devices/lab_pin.sym} 1020 1400 0 1 {name=l240 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1520 0 0 {name=M61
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
C {devices/lab_pin.sym} 1280 1520 0 0 {name=l241 lab=c3}
C {devices/lab_pin.sym} 1320 1490 0 0 {name=l242 lab=pnb}
C {devices/lab_pin.sym} 1320 1550 0 0 {name=l243 lab=pn1}
C {devices/lab_pin.sym} 1320 1520 0 1 {name=l244 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1520 0 0 {name=M62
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
C {devices/lab_pin.sym} 1580 1520 0 0 {name=l245 lab=re_q}
C {devices/lab_pin.sym} 1620 1490 0 0 {name=l246 lab=pn1}
C {devices/lab_pin.sym} 1620 1550 0 0 {name=l247 lab=pn2}
C {devices/lab_pin.sym} 1620 1520 0 1 {name=l248 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1520 0 0 {name=M63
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
C {devices/lab_pin.sym} 1880 1520 0 0 {name=l249 lab=pb}
C {devices/lab_pin.sym} 1920 1490 0 0 {name=l250 lab=pn2}
C {devices/lab_pin.sym} 1920 1550 0 0 {name=l251 lab=vss}
C {devices/lab_pin.sym} 1920 1520 0 1 {name=l252 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1520 0 0 {name=M64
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
C {devices/lab_pin.sym} 2180 1520 0 0 {name=l253 lab=rwlr}
C {devices/lab_pin.sym} 2220 1490 0 0 {name=l254 lab=pn2}
C {devices/lab_pin.sym} 2220 1550 0 0 {name=l255 lab=vss}
C {devices/lab_pin.sym} 2220 1520 0 1 {name=l256 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1400 0 0 {name=M65
L=0.2
W=3.5
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2480 1400 0 0 {name=l257 lab=pnb}
C {devices/lab_pin.sym} 2520 1370 0 0 {name=l258 lab=vdd}
C {devices/lab_pin.sym} 2520 1430 0 0 {name=l259 lab=pre_b}
C {devices/lab_pin.sym} 2520 1400 0 1 {name=l260 lab=vdd}
T {drives 17 precharge pairs (17 um of gate) and a row wire; its release edge keeps pre_b ahead of rwl at ff, -40 C} 2560 1390 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1520 0 0 {name=M66
L=0.15
W=0.65
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2780 1520 0 0 {name=l261 lab=pnb}
C {devices/lab_pin.sym} 2820 1490 0 0 {name=l262 lab=pre_b}
C {devices/lab_pin.sym} 2820 1550 0 0 {name=l263 lab=vss}
C {devices/lab_pin.sym} 2820 1520 0 1 {name=l264 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 1700 0 0 {name=M67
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
C {devices/lab_pin.sym} 80 1700 0 0 {name=l265 lab=wl_en_r}
C {devices/lab_pin.sym} 120 1670 0 0 {name=l266 lab=vdd}
C {devices/lab_pin.sym} 120 1730 0 0 {name=l267 lab=rpn}
C {devices/lab_pin.sym} 120 1700 0 1 {name=l268 lab=vdd}
T {the copy is a third of the predecoder and its loads, so it keeps the delay for a third of the charge} 160 1690 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1820 0 0 {name=M68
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
C {devices/lab_pin.sym} 380 1820 0 0 {name=l269 lab=wl_en_r}
C {devices/lab_pin.sym} 420 1790 0 0 {name=l270 lab=rpn}
C {devices/lab_pin.sym} 420 1850 0 0 {name=l271 lab=rp1}
C {devices/lab_pin.sym} 420 1820 0 1 {name=l272 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 1820 0 0 {name=M69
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
C {devices/lab_pin.sym} 680 1820 0 0 {name=l273 lab=vdd}
C {devices/lab_pin.sym} 720 1790 0 0 {name=l274 lab=rp1}
C {devices/lab_pin.sym} 720 1850 0 0 {name=l275 lab=rp2}
C {devices/lab_pin.sym} 720 1820 0 1 {name=l276 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1820 0 0 {name=M70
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
C {devices/lab_pin.sym} 980 1820 0 0 {name=l277 lab=vdd}
C {devices/lab_pin.sym} 1020 1790 0 0 {name=l278 lab=rp2}
C {devices/lab_pin.sym} 1020 1850 0 0 {name=l279 lab=vss}
C {devices/lab_pin.sym} 1020 1820 0 1 {name=l280 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1700 0 0 {name=M71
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
C {devices/lab_pin.sym} 1280 1700 0 0 {name=l281 lab=rpn}
C {devices/lab_pin.sym} 1320 1670 0 0 {name=l282 lab=vdd}
C {devices/lab_pin.sym} 1320 1730 0 0 {name=l283 lab=rpx}
C {devices/lab_pin.sym} 1320 1700 0 1 {name=l284 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1820 0 0 {name=M72
L=0.15
W=0.55
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1580 1820 0 0 {name=l285 lab=rpn}
C {devices/lab_pin.sym} 1620 1790 0 0 {name=l286 lab=rpx}
C {devices/lab_pin.sym} 1620 1850 0 0 {name=l287 lab=vss}
C {devices/lab_pin.sym} 1620 1820 0 1 {name=l288 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1700 0 0 {name=M73
L=0.15
W=0.42
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1880 1700 0 0 {name=l289 lab=rpx}
C {devices/lab_pin.sym} 1920 1670 0 0 {name=l290 lab=vdd}
C {devices/lab_pin.sym} 1920 1730 0 0 {name=l291 lab=rwn}
C {devices/lab_pin.sym} 1920 1700 0 1 {name=l292 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1820 0 0 {name=M74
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
C {devices/lab_pin.sym} 2180 1820 0 0 {name=l293 lab=rpx}
C {devices/lab_pin.sym} 2220 1790 0 0 {name=l294 lab=rwn}
C {devices/lab_pin.sym} 2220 1850 0 0 {name=l295 lab=rw1}
C {devices/lab_pin.sym} 2220 1820 0 1 {name=l296 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1820 0 0 {name=M75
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
C {devices/lab_pin.sym} 2480 1820 0 0 {name=l297 lab=vdd}
C {devices/lab_pin.sym} 2520 1790 0 0 {name=l298 lab=rw1}
C {devices/lab_pin.sym} 2520 1850 0 0 {name=l299 lab=vss}
C {devices/lab_pin.sym} 2520 1820 0 1 {name=l300 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1700 0 0 {name=M76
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
C {devices/lab_pin.sym} 2780 1700 0 0 {name=l301 lab=rwn}
C {devices/lab_pin.sym} 2820 1670 0 0 {name=l302 lab=vdd}
C {devices/lab_pin.sym} 2820 1730 0 0 {name=l303 lab=rwlr}
C {devices/lab_pin.sym} 2820 1700 0 1 {name=l304 lab=vdd}
T {a fifth of the row driver: one stack and a short wire load it like a far-end rwl} 2860 1690 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 1820 0 0 {name=M77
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
C {devices/lab_pin.sym} 3080 1820 0 0 {name=l305 lab=rwn}
C {devices/lab_pin.sym} 3120 1790 0 0 {name=l306 lab=rwlr}
C {devices/lab_pin.sym} 3120 1850 0 0 {name=l307 lab=vss}
C {devices/lab_pin.sym} 3120 1820 0 1 {name=l308 lab=vss}
