v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {decode NAND2} 40 -640 0 0 0.4 0.4 {}
T {pb (the predecoder without the enable) settles in the low phase, so its devices are small} 40 -570 0 0 0.25 0.25 {}
T {pa (the enabled predecoder line, last to arrive) on the device next to the output} 40 -600 0 0 0.25 0.25 {}
T {word-line driver} 520 -640 0 0 0.4 0.4 {}
T {pfet off in standby (wl low): L=0.2 cuts its ff 125 C leakage ~500x for ~20% drive. 2.5 um: the 0.63 um read stacks load rwl lightly} 520 -600 0 0 0.25 0.25 {}
T {source on vwl, the word-line rail (vdd, or 0.1 vdd lower in the weak-write pass); body on vdd, so the pfet stays off with nb at vdd} 520 -570 0 0 0.25 0.25 {}
T {load: 16 columns of gates (write: 32 access devices 0.7/0.15, read: 16 read stacks) and the row wire. NAND2 pfets: nb is high in standby, no drain bias, so L=0.15} 40 -60 0 0 0.25 0.25 {}
C {devices/iopin.sym} 880 -560 0 0 {name=p1 lab=pa}
C {devices/iopin.sym} 880 -530 0 0 {name=p2 lab=pb}
C {devices/iopin.sym} 880 -500 0 0 {name=p3 lab=wl}
C {devices/iopin.sym} 880 -470 0 0 {name=p6 lab=vwl}
C {devices/iopin.sym} 880 -440 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 880 -410 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -480 0 0 {name=M1
L=0.15
W=0.84
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -480 0 0 {name=l1 lab=pa}
C {devices/lab_pin.sym} 120 -510 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 120 -450 0 0 {name=l3 lab=nb}
C {devices/lab_pin.sym} 120 -480 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 -480 0 0 {name=M2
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
C {devices/lab_pin.sym} 240 -480 0 0 {name=l5 lab=pb}
C {devices/lab_pin.sym} 280 -510 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 280 -450 0 0 {name=l7 lab=nb}
C {devices/lab_pin.sym} 280 -480 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 -360 0 0 {name=M3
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
C {devices/lab_pin.sym} 80 -360 0 0 {name=l9 lab=pa}
C {devices/lab_pin.sym} 120 -390 0 0 {name=l10 lab=nb}
C {devices/lab_pin.sym} 120 -330 0 0 {name=l11 lab=x}
C {devices/lab_pin.sym} 120 -360 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -240 0 0 {name=M4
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
C {devices/lab_pin.sym} 80 -240 0 0 {name=l13 lab=pb}
C {devices/lab_pin.sym} 120 -270 0 0 {name=l14 lab=x}
C {devices/lab_pin.sym} 120 -210 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 120 -240 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 580 -480 0 0 {name=M5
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
C {devices/lab_pin.sym} 560 -480 0 0 {name=l17 lab=nb}
C {devices/lab_pin.sym} 600 -510 0 0 {name=l18 lab=vwl}
C {devices/lab_pin.sym} 600 -450 0 0 {name=l19 lab=wl}
C {devices/lab_pin.sym} 600 -480 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 580 -360 0 0 {name=M6
L=0.15
W=1.2
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 560 -360 0 0 {name=l21 lab=nb}
C {devices/lab_pin.sym} 600 -390 0 0 {name=l22 lab=wl}
C {devices/lab_pin.sym} 600 -330 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 600 -360 0 1 {name=l24 lab=vss}
