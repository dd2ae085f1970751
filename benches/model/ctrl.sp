* rf_ctrl: clk to wl_en_r, wl_en_r to the replica word line and rdone to lat_en, with the loads of the macro
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/rf_loads.spice
.include @ROOT@/spice/rf_groups.spice
.include @ROOT@/benches/model/control.spice

* wl_en_r: the enable of the read x predecoder, set on row 7 (a0 = a1 = 1)
xpx_read vdd vdd wl_en_r px0 px1 px2 px3 vdd 0 rf_predec
xwire_px0 px0 0 rf_wire_predec
xwire_px1 px1 0 rf_wire_predec
xwire_px2 px2 0 rf_wire_predec
xwire_px3 px3 0 rf_wire_predec

.tran 0.1n 32n

* second clk edge, 25 ns
.meas tran t_clk_wlen trig v(clk) val='vdd/2' rise=1 td=24n targ v(wl_en_r) val='vdd/2' rise=1 td=24n
.meas tran t_wlen_rwlr trig v(wl_en_r) val='vdd/2' rise=1 td=24n targ v(rwlr) val='vdd/2' rise=1 td=24n
.meas tran t_rdone_laten trig v(rdone) val='vdd/2' rise=1 td=24n targ v(lat_en) val='vdd/2' rise=1 td=24n
* lat_en edge for the latch bench, 10 to 50 %
.meas tran t_laten_rise trig v(lat_en) val='0.1*vdd' rise=1 td=24n targ v(lat_en) val='0.5*vdd' rise=1 td=24n

.control
set num_threads=1
run
.endc
.end
