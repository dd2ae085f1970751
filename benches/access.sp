* rf16x16 read access: clk to rd through one column, reads 0, then 1, 1 and 0
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/rf_loads.spice
.include $ROOT/spice/rf_dec4x16.spice
.include $ROOT/spice/rf_column.spice
.include $ROOT/benches/read_path.spice

* rows 7 and 12 hold 1, every other row 0
.ic v(xcol.xcell0.q)=0 v(xcol.xcell0.qb)={vdd} v(xcol.xcell1.q)=0 v(xcol.xcell1.qb)={vdd}
+ v(xcol.xcell2.q)=0 v(xcol.xcell2.qb)={vdd} v(xcol.xcell3.q)=0 v(xcol.xcell3.qb)={vdd}
+ v(xcol.xcell4.q)=0 v(xcol.xcell4.qb)={vdd} v(xcol.xcell5.q)=0 v(xcol.xcell5.qb)={vdd}
+ v(xcol.xcell6.q)=0 v(xcol.xcell6.qb)={vdd} v(xcol.xcell7.q)={vdd} v(xcol.xcell7.qb)=0
+ v(xcol.xcell8.q)=0 v(xcol.xcell8.qb)={vdd} v(xcol.xcell9.q)=0 v(xcol.xcell9.qb)={vdd}
+ v(xcol.xcell10.q)=0 v(xcol.xcell10.qb)={vdd} v(xcol.xcell11.q)=0 v(xcol.xcell11.qb)={vdd}
+ v(xcol.xcell12.q)={vdd} v(xcol.xcell12.qb)=0 v(xcol.xcell13.q)=0 v(xcol.xcell13.qb)={vdd}
+ v(xcol.xcell14.q)=0 v(xcol.xcell14.qb)={vdd} v(xcol.xcell15.q)=0 v(xcol.xcell15.qb)={vdd}

* clk edges at 5, 25, 45, 65 and 85 ns; reads of rows 3, 7, 12 and 15
vs_clk s_clk 0 pulse(0 {vdd} 4.95n 0.1n 0.1n 9.9n 20n)
vs_re s_re 0 {vdd}
vs_ra0 s_ra0 0 pwl(0 {vdd} 34.95n {vdd} 35.05n 0 54.95n 0 55.05n {vdd})
vs_ra1 s_ra1 0 pwl(0 {vdd} 34.95n {vdd} 35.05n 0 54.95n 0 55.05n {vdd})
vs_ra2 s_ra2 0 pwl(0 0 14.95n 0 15.05n {vdd})
vs_ra3 s_ra3 0 pwl(0 0 34.95n 0 35.05n {vdd})

.tran 0.1n 85n
.save v(clk) v(rd) v(wl_en_r) v(rclk) v(pre_b) v(lat_en) v(xcol.rbl) v(xcol.sout)
+ v(rwl7) v(rwl12) v(rwl15) v(ra_q1) v(xrdec.py1) v(xrdec.py3)

* clk to rd, last 50% crossing before the sense instant (falling clk)
.meas tran edge1 when v(clk)='vdd/2' rise=2
.meas tran edge2 when v(clk)='vdd/2' rise=3
.meas tran edge3 when v(clk)='vdd/2' rise=4
.meas tran rise01 when v(rd)='vdd/2' rise=last from=25n to=35n
.meas tran rise11 when v(rd)='vdd/2' rise=last from=45n to=55n
.meas tran fall10 when v(rd)='vdd/2' fall=last from=65n to=75n
.meas tran t_access_01_ns param='(rise01 - edge1) * 1e9'
.meas tran t_access_11_ns param='(rise11 - edge2) * 1e9'
.meas tran t_access_10_ns param='(fall10 - edge3) * 1e9'
.meas tran t_access_ns param='max(max(t_access_01_ns, t_access_11_ns), t_access_10_ns)'

* stage delays of the 0 to 1 read
.meas tran d_clk_wlen trig v(clk) val='vdd/2' rise=2 targ v(wl_en_r) val='vdd/2' rise=2
.meas tran d_wlen_rwl trig v(wl_en_r) val='vdd/2' rise=2 targ v(rwl7) val='vdd/2' rise=1
.meas tran d_rwl_sense trig v(rwl7) val='vdd/2' rise=1 targ v(xcol.sout) val='vdd/2' rise=1 td=25n
.meas tran d_sense_rd trig v(xcol.sout) val='vdd/2' rise=1 td=25n targ v(rd) val='vdd/2' rise=last from=25n to=35n
.meas tran d_clk_rclk trig v(clk) val='vdd/2' rise=2 targ v(rclk) val='vdd/2' rise=2
.meas tran t_clk_wlen_ns param='d_clk_wlen * 1e9'
.meas tran t_wlen_rwl_ns param='d_wlen_rwl * 1e9'
.meas tran t_rwl_sense_ns param='d_rwl_sense * 1e9'
.meas tran t_sense_rd_ns param='d_sense_rd * 1e9'
.meas tran t_clk_rclk_ns param='d_clk_rclk * 1e9'

* register plus decode against the enable chain: the y predecoder of the read port has no
* enable, so its new line marks when the address has settled (edges 2 and 3 change ra2, ra3)
.meas tran d_clk_dec1 trig v(clk) val='vdd/2' rise=2 targ v(xrdec.py1) val='vdd/2' rise=1
.meas tran d_clk_dec2 trig v(clk) val='vdd/2' rise=3 targ v(xrdec.py3) val='vdd/2' rise=1
.meas tran d_clk_wlen3 trig v(clk) val='vdd/2' rise=3 targ v(wl_en_r) val='vdd/2' rise=3
.meas tran t_clk_dec_ns param='max(d_clk_dec1, d_clk_dec2) * 1e9'
.meas tran decode_guard param='min(d_clk_wlen, d_clk_wlen3) / max(d_clk_dec1, d_clk_dec2)'

* precharge is released before the read word line starts to rise
.meas tran pre_off when v(pre_b)='0.9 * vdd' rise=2
.meas tran rwl_start when v(rwl7)='0.1 * vdd' rise=1
.meas tran precharge_lead_ns param='(rwl_start - pre_off) * 1e9'

* precharge restarts only after the read word line has fallen
.meas tran rwl_fall when v(rwl7)='vdd/2' fall=1
.meas tran pre_on when v(pre_b)='vdd/2' fall=1 from=35n
.meas tran precharge_gap_ns param='(pre_on - rwl_fall) * 1e9'
.end
