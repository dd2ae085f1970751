* rf16x16 read path at the corner, for the model's error: the circuit and reads of the access bench
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/rf_loads.spice
.include @ROOT@/spice/rf_groups.spice
.include @ROOT@/spice/rf_dec4x16.spice
.include @ROOT@/benches/read_path.spice

* rows 7 and 12 hold 1, every other row 0
@STATE@

* reads of rows 3, 7, 12 and 15 at the clk edges of 5 to 85 ns
.include @ROOT@/benches/access_reads.spice

* clk to rd for the reads that change rd, last crossing before the falling clk
.meas tran edge1 when v(clk)='vdd/2' rise=2
.meas tran edge3 when v(clk)='vdd/2' rise=4
.meas tran rise01 when v(rd)='vdd/2' rise=last from=25n to=35n
.meas tran fall10 when v(rd)='vdd/2' fall=last from=65n to=75n
.meas tran t_access_01 param='rise01 - edge1'
.meas tran t_access_10 param='fall10 - edge3'

* stages of the 0 to 1 read: the column under test, then the replica that opens the latch; each
* bitline is split at the sense trip of the column bench
.meas tran t_clk_wlen trig v(clk) val='vdd/2' rise=1 td=24.9n targ v(wl_en_r) val='vdd/2' rise=1 td=24.9n
.meas tran t_wlen_rwl trig v(wl_en_r) val='vdd/2' rise=1 td=24.9n targ v(rwl7) val='vdd/2' rise=1 td=24.9n
.meas tran t_rwl_trip trig v(rwl7) val='vdd/2' rise=1 td=24.9n targ v(xcol.rbl) val=@VTRIP@ fall=1 td=24.9n
.meas tran t_trip_sout trig v(xcol.rbl) val=@VTRIP@ fall=1 td=24.9n targ v(xcol.sout) val='vdd/2' rise=1 td=24.9n
.meas tran t_wlen_rwlr trig v(wl_en_r) val='vdd/2' rise=1 td=24.9n targ v(rwlr) val='vdd/2' rise=1 td=24.9n
.meas tran t_rwlr_trip trig v(rwlr) val='vdd/2' rise=1 td=24.9n targ v(rblr) val=@VTRIP@ fall=1 td=24.9n
.meas tran t_trip_rdone trig v(rblr) val=@VTRIP@ fall=1 td=24.9n targ v(rdone) val='vdd/2' rise=1 td=24.9n
.meas tran t_rdone_laten trig v(rdone) val='vdd/2' rise=1 td=24.9n targ v(lat_en) val='vdd/2' rise=1 td=24.9n
.meas tran t_laten_rd trig v(lat_en) val='vdd/2' rise=1 td=24.9n targ v(rd) val='vdd/2' rise=last from=25n to=35n

* final rd of each read: rows 3 and 15 hold 0, rows 7 and 12 hold 1, and rd stays high through
* the 1 after 1 read
.meas tran rd_row3 find v(rd) at=24.8n
.meas tran rd_row7 find v(rd) at=44.8n
.meas tran rd_row12 find v(rd) at=64.8n
.meas tran rd_row15 find v(rd) at=84.8n
.meas tran rd_low11 min v(rd) from=45.2n to=64.8n

.control
set num_threads=1
run
quit
.endc
.end
