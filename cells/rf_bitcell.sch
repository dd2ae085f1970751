v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {storage core} 40 -520 0 0 0.4 0.4 {}
T {write access} 560 -520 0 0 0.4 0.4 {}
T {read stack} 1000 -520 0 0 0.4 0.4 {}
T {narrow and 0.2 long: the write access wins, and the pull-up that is off leaks 50x less at 125 C} 40 -470 0 0 0.25 0.25 {}
T {no read current flows through the core, so minimum pull-down} 40 -200 0 0 0.25 0.25 {}
T {0.7 um wide: write margin mean >= 500 mV at fs_hot, sigma ~30 mV (benches/write.sp)} 560 -470 0 0 0.25 0.25 {}
T {read current against the keeper and 15 leaking cells} 1000 -470 0 0 0.25 0.25 {}
C {devices/iopin.sym} 1300 -560 0 0 {name=p1 lab=wwl}
C {devices/iopin.sym} 1300 -530 0 0 {name=p2 lab=wbl}
C {devices/iopin.sym} 1300 -500 0 0 {name=p3 lab=wblb}
C {devices/iopin.sym} 1300 -470 0 0 {name=p4 lab=rwl}
C {devices/iopin.sym} 1300 -440 0 0 {name=p5 lab=rbl}
C {devices/iopin.sym} 1300 -410 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 1300 -380 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -380 0 0 {name=M1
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
C {devices/lab_pin.sym} 80 -380 0 0 {name=l1 lab=qb}
C {devices/lab_pin.sym} 120 -410 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 120 -350 0 0 {name=l3 lab=q}
C {devices/lab_pin.sym} 120 -380 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 -260 0 0 {name=M2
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
C {devices/lab_pin.sym} 80 -260 0 0 {name=l5 lab=qb}
C {devices/lab_pin.sym} 120 -290 0 0 {name=l6 lab=q}
C {devices/lab_pin.sym} 120 -230 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 120 -260 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 340 -380 0 0 {name=M3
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
C {devices/lab_pin.sym} 320 -380 0 0 {name=l9 lab=q}
C {devices/lab_pin.sym} 360 -410 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 360 -350 0 0 {name=l11 lab=qb}
C {devices/lab_pin.sym} 360 -380 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 -260 0 0 {name=M4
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
C {devices/lab_pin.sym} 320 -260 0 0 {name=l13 lab=q}
C {devices/lab_pin.sym} 360 -290 0 0 {name=l14 lab=qb}
C {devices/lab_pin.sym} 360 -230 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 360 -260 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 620 -380 0 0 {name=M5
L=0.15
W=0.7
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 600 -380 0 0 {name=l17 lab=wwl}
C {devices/lab_pin.sym} 640 -410 0 0 {name=l18 lab=wbl}
C {devices/lab_pin.sym} 640 -350 0 0 {name=l19 lab=q}
C {devices/lab_pin.sym} 640 -380 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 820 -380 0 0 {name=M6
L=0.15
W=0.7
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 800 -380 0 0 {name=l21 lab=wwl}
C {devices/lab_pin.sym} 840 -410 0 0 {name=l22 lab=wblb}
C {devices/lab_pin.sym} 840 -350 0 0 {name=l23 lab=qb}
C {devices/lab_pin.sym} 840 -380 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -380 0 0 {name=M7
L=0.15
W=0.7
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
group=read_stack
}
C {devices/lab_pin.sym} 1040 -380 0 0 {name=l25 lab=rwl}
C {devices/lab_pin.sym} 1080 -410 0 0 {name=l26 lab=rbl}
C {devices/lab_pin.sym} 1080 -350 0 0 {name=l27 lab=rs}
C {devices/lab_pin.sym} 1080 -380 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -260 0 0 {name=M8
L=0.15
W=0.7
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
group=read_stack
}
C {devices/lab_pin.sym} 1040 -260 0 0 {name=l29 lab=q}
C {devices/lab_pin.sym} 1080 -290 0 0 {name=l30 lab=rs}
C {devices/lab_pin.sym} 1080 -230 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1080 -260 0 1 {name=l32 lab=vss}
