v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input gate} 60 -520 0 0 0.4 0.4 {}
T {open while rclk is low: the inputs flow to the decoders during the low phase} 100 -230 0 0 0.25 0.25 {}
T {storage} 60 -220 0 0 0.4 0.4 {}
T {clocked feedback} 60 80 0 0 0.4 0.4 {}
T {cut while the gate is open, so it never fights the input} 100 370 0 0 0.25 0.25 {}
T {output} 60 380 0 0 0.4 0.4 {}
T {the other pfets at L=0.2: a 0.15 pfet that is off leaks about 0.2 uA/um at 125 C} 700 670 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 -600 0 0 {name=p1 lab=d}
C {devices/iopin.sym} -200 -570 0 0 {name=p2 lab=rclk}
C {devices/iopin.sym} -200 -540 0 0 {name=p3 lab=rclk_b}
C {devices/iopin.sym} -200 -510 0 0 {name=p4 lab=q}
C {devices/iopin.sym} -200 -480 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 -450 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -280 0 0 {name=M1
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
C {devices/lab_pin.sym} 80 -280 0 0 {name=l1 lab=rclk_b}
C {devices/lab_pin.sym} 120 -310 0 0 {name=l2 lab=d}
C {devices/lab_pin.sym} 120 -250 0 0 {name=l3 lab=x}
C {devices/lab_pin.sym} 120 -280 0 1 {name=l4 lab=vss}
T {minimum: each clock phase reaches two gates a latch} 160 -290 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=M2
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
C {devices/lab_pin.sym} 380 -400 0 0 {name=l5 lab=rclk}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l6 lab=d}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l7 lab=x}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l8 lab=vdd}
T {L=0.15 costs no standby leakage: it is on with the clock stopped low} 460 -410 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=M3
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
C {devices/lab_pin.sym} 80 -100 0 0 {name=l9 lab=x}
C {devices/lab_pin.sym} 120 -130 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 120 -70 0 0 {name=l11 lab=xb}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 20 0 0 {name=M4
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
C {devices/lab_pin.sym} 380 20 0 0 {name=l13 lab=x}
C {devices/lab_pin.sym} 420 -10 0 0 {name=l14 lab=xb}
C {devices/lab_pin.sym} 420 50 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 420 20 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 200 0 0 {name=M5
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
C {devices/lab_pin.sym} 80 200 0 0 {name=l17 lab=xb}
C {devices/lab_pin.sym} 120 170 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 120 230 0 0 {name=l19 lab=fp}
C {devices/lab_pin.sym} 120 200 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=M6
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
C {devices/lab_pin.sym} 380 200 0 0 {name=l21 lab=rclk_b}
C {devices/lab_pin.sym} 420 170 0 0 {name=l22 lab=fp}
C {devices/lab_pin.sym} 420 230 0 0 {name=l23 lab=x}
C {devices/lab_pin.sym} 420 200 0 1 {name=l24 lab=vdd}
T {off in standby (rclk_b high), so L=0.15 costs no leakage either} 460 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 320 0 0 {name=M7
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
C {devices/lab_pin.sym} 680 320 0 0 {name=l25 lab=rclk}
C {devices/lab_pin.sym} 720 290 0 0 {name=l26 lab=x}
C {devices/lab_pin.sym} 720 350 0 0 {name=l27 lab=fn}
C {devices/lab_pin.sym} 720 320 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 320 0 0 {name=M8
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
C {devices/lab_pin.sym} 980 320 0 0 {name=l29 lab=xb}
C {devices/lab_pin.sym} 1020 290 0 0 {name=l30 lab=fn}
C {devices/lab_pin.sym} 1020 350 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1020 320 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 500 0 0 {name=M9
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
C {devices/lab_pin.sym} 80 500 0 0 {name=l33 lab=xb}
C {devices/lab_pin.sym} 120 470 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 120 530 0 0 {name=l35 lab=q}
C {devices/lab_pin.sym} 120 500 0 1 {name=l36 lab=vdd}
T {drives a predecoder or write-driver input and its wire} 160 490 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 620 0 0 {name=M10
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
C {devices/lab_pin.sym} 380 620 0 0 {name=l37 lab=xb}
C {devices/lab_pin.sym} 420 590 0 0 {name=l38 lab=q}
C {devices/lab_pin.sym} 420 650 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 420 620 0 1 {name=l40 lab=vss}
