v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {enable inverter} 60 -520 0 0 0.4 0.4 {}
T {input gate} 360 -520 0 0 0.4 0.4 {}
T {storage} 660 -520 0 0 0.4 0.4 {}
T {clocked feedback} 960 -560 0 0 0.4 0.4 {}
T {output buffer} 1360 -520 0 0 0.4 0.4 {}
T {every pfet at L=0.2: a 0.15 pfet that is off leaks about 0.2 uA/um at 125 C} 60 -60 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 -600 0 0 {name=p1 lab=d}
C {devices/iopin.sym} -200 -570 0 0 {name=p2 lab=en}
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
C {devices/lab_pin.sym} 80 -400 0 0 {name=l1 lab=en}
C {devices/lab_pin.sym} 120 -430 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 120 -370 0 0 {name=l3 lab=enb}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l4 lab=vdd}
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
C {devices/lab_pin.sym} 80 -280 0 0 {name=l5 lab=en}
C {devices/lab_pin.sym} 120 -310 0 0 {name=l6 lab=enb}
C {devices/lab_pin.sym} 120 -250 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 120 -280 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=M3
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
C {devices/lab_pin.sym} 380 -400 0 0 {name=l9 lab=en}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l10 lab=d}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l11 lab=x}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -280 0 0 {name=M4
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
C {devices/lab_pin.sym} 380 -280 0 0 {name=l13 lab=enb}
C {devices/lab_pin.sym} 420 -310 0 0 {name=l14 lab=d}
C {devices/lab_pin.sym} 420 -250 0 0 {name=l15 lab=x}
C {devices/lab_pin.sym} 420 -280 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=M5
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
C {devices/lab_pin.sym} 680 -400 0 0 {name=l17 lab=x}
C {devices/lab_pin.sym} 720 -430 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 720 -370 0 0 {name=l19 lab=xb}
C {devices/lab_pin.sym} 720 -400 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 -280 0 0 {name=M6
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
C {devices/lab_pin.sym} 680 -280 0 0 {name=l21 lab=x}
C {devices/lab_pin.sym} 720 -310 0 0 {name=l22 lab=xb}
C {devices/lab_pin.sym} 720 -250 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 720 -280 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -460 0 0 {name=M7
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
C {devices/lab_pin.sym} 980 -460 0 0 {name=l25 lab=xb}
C {devices/lab_pin.sym} 1020 -490 0 0 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1020 -430 0 0 {name=l27 lab=hold_p}
C {devices/lab_pin.sym} 1020 -460 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -360 0 0 {name=M8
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
C {devices/lab_pin.sym} 980 -360 0 0 {name=l29 lab=en}
C {devices/lab_pin.sym} 1020 -390 0 0 {name=l30 lab=hold_p}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l31 lab=x}
C {devices/lab_pin.sym} 1020 -360 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -240 0 0 {name=M9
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
C {devices/lab_pin.sym} 980 -240 0 0 {name=l33 lab=enb}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l34 lab=x}
C {devices/lab_pin.sym} 1020 -210 0 0 {name=l35 lab=hold_n}
C {devices/lab_pin.sym} 1020 -240 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -140 0 0 {name=M10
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
C {devices/lab_pin.sym} 980 -140 0 0 {name=l37 lab=xb}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l38 lab=hold_n}
C {devices/lab_pin.sym} 1020 -110 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1020 -140 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -400 0 0 {name=M11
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
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l41 lab=xb}
C {devices/lab_pin.sym} 1420 -430 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 1420 -370 0 0 {name=l43 lab=q}
C {devices/lab_pin.sym} 1420 -400 0 1 {name=l44 lab=vdd}
T {drives a flop input and 10 fF of route} 1460 -410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -280 0 0 {name=M12
L=0.15
W=0.5
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1380 -280 0 0 {name=l45 lab=xb}
C {devices/lab_pin.sym} 1420 -310 0 0 {name=l46 lab=q}
C {devices/lab_pin.sym} 1420 -250 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1420 -280 0 1 {name=l48 lab=vss}
