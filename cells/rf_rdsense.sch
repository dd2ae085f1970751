v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {precharge} 60 -520 0 0 0.4 0.4 {}
T {keeper and skewed sense} 560 -520 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -600 0 0 {name=p1 lab=rbl}
C {devices/iopin.sym} -200 -570 0 0 {name=p2 lab=pre_b}
C {devices/iopin.sym} -200 -540 0 0 {name=p3 lab=sout}
C {devices/iopin.sym} -200 -510 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 -480 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=M1
L=0.15
W=0.5
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
group=precharge
}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l1 lab=pre_b}
C {devices/lab_pin.sym} 120 -430 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 120 -370 0 0 {name=l3 lab=rbl}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l4 lab=vdd}
T {precharge pair: restores rbl well inside the low half cycle} 160 -410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -250 0 0 {name=M2
L=0.15
W=0.5
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
group=precharge
}
C {devices/lab_pin.sym} 80 -250 0 0 {name=l5 lab=pre_b}
C {devices/lab_pin.sym} 120 -280 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 120 -220 0 0 {name=l7 lab=rbl}
C {devices/lab_pin.sym} 120 -250 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=M3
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
C {devices/lab_pin.sym} 580 -400 0 0 {name=l9 lab=sout}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l11 lab=rbl}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l12 lab=vdd}
T {long keeper: beats 15 leaking cells, loses to one read stack} 660 -410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -250 0 0 {name=M4
L=0.2
W=1.5
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l13 lab=rbl}
C {devices/lab_pin.sym} 620 -280 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 620 -220 0 0 {name=l15 lab=sout}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l16 lab=vdd}
T {3.6x the nfet width skews the trip up; L=0.2 (off in standby) costs Vt and leaves it near 0.47 vdd} 660 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -130 0 0 {name=M5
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
C {devices/lab_pin.sym} 580 -130 0 0 {name=l17 lab=rbl}
C {devices/lab_pin.sym} 620 -160 0 0 {name=l18 lab=sout}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l20 lab=vss}
