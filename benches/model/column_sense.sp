* rf_column sense inverter and output latch: rbl ramp to sout to rd, and lat_en to rd
.include @HEADER@
.include @NETLIST@

vdut vdd 0 {vdd}
vbench vb 0 {vdd}

* precharge off and no row read, as rbl is driven here
vpre pre_b 0 {vdd}
xcol 0 pre_b lat_en rd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd 0 rf_column

* rd drives a kit flop input and 10 fF of route, as in the read path
xload_rd 0 rd 0 0 vb vb load_q sky130_fd_sc_hd__dfxtp_1
cload_rd rd 0 10f

.param vpre=@VPRE@ vtrip=@VTRIP@ slope=@SLOPE@ tlat=@TLAT@

* rbl falls from precharge at the bitline's own slope (V/ns) at 1 ns with the latch open. It
* rises again at 6 ns while the latch holds 1, and falls at 14 ns while it holds 0, each time
* so that the data is ready at sout well before lat_en rises.
vrbl xcol.rbl 0 pwl(0 {vpre} 1n {vpre} '1n + vpre / slope * 1n' 0 6n 0 6.2n {vpre} 14n {vpre} 14.2n 0)

* lat_en at the controller's edge rate: open, closed at 4 ns, open at 9 ns (rd falls),
* closed at 12 ns, open at 17 ns (rd rises)
vlat lat_en 0 pwl(0 {vdd} 4n {vdd} '4n + tlat' 0 9n 0 '9n + tlat' {vdd} 12n {vdd} '12n + tlat' 0
+ 17n 0 '17n + tlat' {vdd})

.tran 5p 20n

* bitline at the trip to sout, and sout to rd, with the latch open
.meas tran t_sense trig v(xcol.rbl) val='vtrip' fall=1 targ v(xcol.sout) val='vdd/2' rise=1
.meas tran t_latch trig v(xcol.sout) val='vdd/2' rise=1 targ v(rd) val='vdd/2' rise=1

* lat_en to rd with the data waiting at sout, for a 0 and for a 1
.meas tran t_laten_rd_fall trig v(lat_en) val='vdd/2' rise=1 td=8n targ v(rd) val='vdd/2' fall=1 td=8n
.meas tran t_laten_rd_rise trig v(lat_en) val='vdd/2' rise=1 td=16n targ v(rd) val='vdd/2' rise=1 td=16n

* the latch must hold its 1 and its 0 while sout moves behind it
.meas tran rd_held_one min v(rd) from=6n to=8.9n
.meas tran rd_held_zero max v(rd) from=14n to=16.9n

.control
set num_threads=1
run
quit
.endc
.end
