v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input buffer: d loads one small inverter} 40 -640 0 0 0.4 0.4 {}
T {output drivers: wbl = d, wblb = not d} 560 -640 0 0 0.4 0.4 {}
T {the pull-downs write the cell; the pull-ups only restore the bitline within the cycle, so 1.0 um, L=0.2 for leakage} 560 -600 0 0 0.25 0.25 {}
C {devices/iopin.sym} 1160 -560 0 0 {name=p1 lab=d}
C {devices/iopin.sym} 1160 -530 0 0 {name=p2 lab=wbl}
C {devices/iopin.sym} 1160 -500 0 0 {name=p3 lab=wblb}
C {devices/iopin.sym} 1160 -470 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 1160 -440 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -480 0 0 {name=M1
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
C {devices/lab_pin.sym} 80 -480 0 0 {name=l1 lab=d}
C {devices/lab_pin.sym} 120 -510 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 120 -450 0 0 {name=l3 lab=n1}
C {devices/lab_pin.sym} 120 -480 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 -360 0 0 {name=M2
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
C {devices/lab_pin.sym} 80 -360 0 0 {name=l5 lab=d}
C {devices/lab_pin.sym} 120 -390 0 0 {name=l6 lab=n1}
C {devices/lab_pin.sym} 120 -330 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 120 -360 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -480 0 0 {name=M3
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
C {devices/lab_pin.sym} 280 -480 0 0 {name=l9 lab=n1}
C {devices/lab_pin.sym} 320 -510 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 320 -450 0 0 {name=l11 lab=n2}
C {devices/lab_pin.sym} 320 -480 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -360 0 0 {name=M4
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
C {devices/lab_pin.sym} 280 -360 0 0 {name=l13 lab=n1}
C {devices/lab_pin.sym} 320 -390 0 0 {name=l14 lab=n2}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 -360 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 620 -480 0 0 {name=M5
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
C {devices/lab_pin.sym} 600 -480 0 0 {name=l17 lab=n1}
C {devices/lab_pin.sym} 640 -510 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 640 -450 0 0 {name=l19 lab=wbl}
C {devices/lab_pin.sym} 640 -480 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 -360 0 0 {name=M6
L=0.15
W=0.84
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
group=write_driver
}
C {devices/lab_pin.sym} 600 -360 0 0 {name=l21 lab=n1}
C {devices/lab_pin.sym} 640 -390 0 0 {name=l22 lab=wbl}
C {devices/lab_pin.sym} 640 -330 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 640 -360 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 860 -480 0 0 {name=M7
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
C {devices/lab_pin.sym} 840 -480 0 0 {name=l25 lab=n2}
C {devices/lab_pin.sym} 880 -510 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 880 -450 0 0 {name=l27 lab=wblb}
C {devices/lab_pin.sym} 880 -480 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 860 -360 0 0 {name=M8
L=0.15
W=0.84
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
group=write_driver
}
C {devices/lab_pin.sym} 840 -360 0 0 {name=l29 lab=n2}
C {devices/lab_pin.sym} 880 -390 0 0 {name=l30 lab=wblb}
C {devices/lab_pin.sym} 880 -330 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 880 -360 0 1 {name=l32 lab=vss}
