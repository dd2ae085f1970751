v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {test input buffer} 40 -640 0 0 0.4 0.4 {}
T {minimum devices: wk is static within a pass, and en drives two gates} 40 -610 0 0 0.25 0.25 {}
T {rail switch} 520 -640 0 0 0.4 0.4 {}
T {normal use: on, vwl = vdd. 32 um against the 2.5 um word-line pfet: the word line rises 4% slower than from vdd itself, and the longer write fight in the cells costs about 1 fJ a write} 520 -610 0 0 0.25 0.25 {}
T {weak-write pass: ten equal units, vwl at the first tap, so the drop is 0.1 vdd (160 mV at 1.6 V) at every process and temperature} 900 -640 0 0 0.25 0.25 {}
T {4 um units (5 kOhm): 32 uA in the pass alone, and 4.5 kOhm from the tap settles the word line well inside its pulse} 900 -610 0 0 0.25 0.25 {}
T {footer: 2 um, so its on resistance is about 1% of the lower leg} 520 -200 0 0 0.25 0.25 {}
T {divider} 900 -670 0 0 0.4 0.4 {}
C {devices/iopin.sym} 1500 -560 0 0 {name=p1 lab=wk}
C {devices/iopin.sym} 1500 -530 0 0 {name=p2 lab=vwl}
C {devices/iopin.sym} 1500 -500 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 1500 -470 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -480 0 0 {name=M1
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
C {devices/lab_pin.sym} 80 -480 0 0 {name=l1 lab=wk}
C {devices/lab_pin.sym} 120 -510 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 120 -450 0 0 {name=l3 lab=wk_b}
C {devices/lab_pin.sym} 120 -480 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 -360 0 0 {name=M2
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
C {devices/lab_pin.sym} 80 -360 0 0 {name=l5 lab=wk}
C {devices/lab_pin.sym} 120 -390 0 0 {name=l6 lab=wk_b}
C {devices/lab_pin.sym} 120 -330 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 120 -360 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -480 0 0 {name=M3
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
C {devices/lab_pin.sym} 280 -480 0 0 {name=l9 lab=wk_b}
C {devices/lab_pin.sym} 320 -510 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 320 -450 0 0 {name=l11 lab=en}
C {devices/lab_pin.sym} 320 -480 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -360 0 0 {name=M4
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
C {devices/lab_pin.sym} 280 -360 0 0 {name=l13 lab=wk_b}
C {devices/lab_pin.sym} 320 -390 0 0 {name=l14 lab=en}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 -360 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 580 -480 0 0 {name=M5
L=0.15
W=32
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=16 mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 560 -480 0 0 {name=l17 lab=en}
C {devices/lab_pin.sym} 600 -510 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 600 -450 0 0 {name=l19 lab=vwl}
C {devices/lab_pin.sym} 600 -480 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 580 -280 0 0 {name=M6
L=0.15
W=2
ad="'W * 0.29'" pd="'2 * (W + 0.29)'"
as="'W * 0.29'" ps="'2 * (W + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
nf=1 mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 560 -280 0 0 {name=l21 lab=en}
C {devices/lab_pin.sym} 600 -310 0 0 {name=l22 lab=rb}
C {devices/lab_pin.sym} 600 -250 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 600 -280 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 960 -480 0 0 {name=R1
L=4
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 960 -510 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 960 -450 0 0 {name=l31 lab=vwl}
C {devices/lab_pin.sym} 940 -480 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1040 -480 0 0 {name=R2
L=4
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1040 -510 0 0 {name=l33 lab=vwl}
C {devices/lab_pin.sym} 1040 -450 0 0 {name=l34 lab=r1}
C {devices/lab_pin.sym} 1020 -480 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1120 -480 0 0 {name=R3
L=4
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1120 -510 0 0 {name=l36 lab=r1}
C {devices/lab_pin.sym} 1120 -450 0 0 {name=l37 lab=r2}
C {devices/lab_pin.sym} 1100 -480 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 -480 0 0 {name=R4
L=4
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 -510 0 0 {name=l39 lab=r2}
C {devices/lab_pin.sym} 1200 -450 0 0 {name=l40 lab=r3}
C {devices/lab_pin.sym} 1180 -480 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1280 -480 0 0 {name=R5
L=4
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1280 -510 0 0 {name=l42 lab=r3}
C {devices/lab_pin.sym} 1280 -450 0 0 {name=l43 lab=r4}
C {devices/lab_pin.sym} 1260 -480 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1360 -480 0 0 {name=R6
L=4
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1360 -510 0 0 {name=l45 lab=r4}
C {devices/lab_pin.sym} 1360 -450 0 0 {name=l46 lab=r5}
C {devices/lab_pin.sym} 1340 -480 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 -480 0 0 {name=R7
L=4
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1440 -510 0 0 {name=l48 lab=r5}
C {devices/lab_pin.sym} 1440 -450 0 0 {name=l49 lab=r6}
C {devices/lab_pin.sym} 1420 -480 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1520 -480 0 0 {name=R8
L=4
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1520 -510 0 0 {name=l51 lab=r6}
C {devices/lab_pin.sym} 1520 -450 0 0 {name=l52 lab=r7}
C {devices/lab_pin.sym} 1500 -480 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1600 -480 0 0 {name=R9
L=4
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 -510 0 0 {name=l54 lab=r7}
C {devices/lab_pin.sym} 1600 -450 0 0 {name=l55 lab=r8}
C {devices/lab_pin.sym} 1580 -480 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 -480 0 0 {name=R10
L=4
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1680 -510 0 0 {name=l57 lab=r8}
C {devices/lab_pin.sym} 1680 -450 0 0 {name=l58 lab=rb}
C {devices/lab_pin.sym} 1660 -480 0 0 {name=l59 lab=vss}
