v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {replica read stack} 40 -520 0 0 0.4 0.4 {}
T {the cell's read stack with its storage gate tied high, so it always reads 1} 40 -470 0 0 0.25 0.25 {}
C {devices/iopin.sym} 500 -560 0 0 {name=p1 lab=rwl}
C {devices/iopin.sym} 500 -530 0 0 {name=p2 lab=rbl}
C {devices/iopin.sym} 500 -500 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 500 -470 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -380 0 0 {name=M1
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
C {devices/lab_pin.sym} 80 -380 0 0 {name=l1 lab=rwl}
C {devices/lab_pin.sym} 120 -410 0 0 {name=l2 lab=rbl}
C {devices/lab_pin.sym} 120 -350 0 0 {name=l3 lab=rs}
C {devices/lab_pin.sym} 120 -380 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -260 0 0 {name=M2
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
C {devices/lab_pin.sym} 80 -260 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 120 -290 0 0 {name=l6 lab=rs}
C {devices/lab_pin.sym} 120 -230 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 120 -260 0 1 {name=l8 lab=vss}
