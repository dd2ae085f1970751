* rf16x16 read access: clk to rd through one column, reads 0, then 1, 1 and 0
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/rf_loads.spice
.include $ROOT/spice/rf_groups.spice
.include $ROOT/spice/rf_dec4x16.spice
.include $ROOT/spice/rf_column.spice
.include $ROOT/spice/rf_replica.spice
.include $ROOT/benches/read_path.spice
.include $ROOT/sizing/reference.spice

* rows 7 and 12 hold 1, every other row 0
.ic v(xcol.xcell0.q)=0 v(xcol.xcell0.qb)={vdd} v(xcol.xcell1.q)=0 v(xcol.xcell1.qb)={vdd}
+ v(xcol.xcell2.q)=0 v(xcol.xcell2.qb)={vdd} v(xcol.xcell3.q)=0 v(xcol.xcell3.qb)={vdd}
+ v(xcol.xcell4.q)=0 v(xcol.xcell4.qb)={vdd} v(xcol.xcell5.q)=0 v(xcol.xcell5.qb)={vdd}
+ v(xcol.xcell6.q)=0 v(xcol.xcell6.qb)={vdd} v(xcol.xcell7.q)={vdd} v(xcol.xcell7.qb)=0
+ v(xcol.xcell8.q)=0 v(xcol.xcell8.qb)={vdd} v(xcol.xcell9.q)=0 v(xcol.xcell9.qb)={vdd}
+ v(xcol.xcell10.q)=0 v(xcol.xcell10.qb)={vdd} v(xcol.xcell11.q)=0 v(xcol.xcell11.qb)={vdd}
+ v(xcol.xcell12.q)={vdd} v(xcol.xcell12.qb)=0 v(xcol.xcell13.q)=0 v(xcol.xcell13.qb)={vdd}
+ v(xcol.xcell14.q)=0 v(xcol.xcell14.qb)={vdd} v(xcol.xcell15.q)=0 v(xcol.xcell15.qb)={vdd}

* reads of rows 3, 7, 12 and 15 at the clk edges of 5 to 85 ns
.include $ROOT/benches/access_reads.spice
.save v(clk) v(rd) v(wl_en_r) v(rclk) v(pre_b) v(lat_en) v(xcol.rbl) v(xcol.sout) v(xcol.xlatch.x)
+ v(rwl3) v(rwl7) v(rwl12) v(rwl15) v(ra2) v(ra3) v(ra0) v(xrdec.py0) v(xrdec.py1) v(xrdec.py3)
+ v(xrdec.xpx.a0b) v(xrdec.xpx.a1b) v(rdone) v(rwlr)

* clk to rd, last 50% crossing before the falling clk, for the reads that change rd
.meas tran edge1 when v(clk)='vdd/2' rise=2
.meas tran edge3 when v(clk)='vdd/2' rise=4
.meas tran rise01 when v(rd)='vdd/2' rise=last from=25n to=35n
.meas tran fall10 when v(rd)='vdd/2' fall=last from=65n to=75n
.meas tran t_access_01_ns param='(rise01 - edge1) * 1e9'
.meas tran t_access_10_ns param='(fall10 - edge3) * 1e9'
.meas tran t_access_ns param='max(t_access_01_ns, t_access_10_ns)'
* against the frozen schematic reference at typical
.meas tran ref_error_pct param='100 * abs(t_access_ns - t_reference_ns) / t_reference_ns'

* stage delays of the 0 to 1 read
.meas tran d_clk_wlen trig v(clk) val='vdd/2' rise=2 targ v(wl_en_r) val='vdd/2' rise=2
.meas tran d_wlen_rwl trig v(wl_en_r) val='vdd/2' rise=2 targ v(rwl7) val='vdd/2' rise=1
.meas tran d_rwl_sense trig v(rwl7) val='vdd/2' rise=1 targ v(xcol.sout) val='vdd/2' rise=1 td=25n
.meas tran d_rwl_rdone trig v(rwl7) val='vdd/2' rise=1 targ v(rdone) val='vdd/2' rise=1 td=25n
.meas tran d_sense_laten trig v(xcol.sout) val='vdd/2' rise=1 td=25n targ v(lat_en) val='vdd/2' rise=1 td=25n
.meas tran d_laten_rd trig v(lat_en) val='vdd/2' rise=1 td=25n targ v(rd) val='vdd/2' rise=last from=25n to=35n
.meas tran d_clk_rclk trig v(clk) val='vdd/2' rise=2 targ v(rclk) val='vdd/2' rise=2
.meas tran t_clk_wlen_ns param='d_clk_wlen * 1e9'
.meas tran t_wlen_rwl_ns param='d_wlen_rwl * 1e9'
.meas tran t_rwl_sense_ns param='d_rwl_sense * 1e9'
.meas tran t_rwl_rdone_ns param='d_rwl_rdone * 1e9'
.meas tran t_sense_laten_ns param='d_sense_laten * 1e9'
.meas tran t_laten_rd_ns param='d_laten_rd * 1e9'
.meas tran t_clk_rclk_ns param='d_clk_rclk * 1e9'

* address decode against the read enable, both timed from the address change at the pin, which
* comes at the setup limit: the latches are open then, so the race starts at the pin, not at clk.
* The y predecoder has no enable, so its new line rising and its old line falling must both
* beat wl_en_r; in the x predecoder, which takes the enable, the address complements must settle.
* edge 2: row 3 to 7, ra2 rises, py0 falls and py1 rises
.meas tran d_wlen2 trig v(ra2) val='vdd/2' rise=1 targ v(wl_en_r) val='vdd/2' rise=2
.meas tran d_py1_up trig v(ra2) val='vdd/2' rise=1 targ v(xrdec.py1) val='vdd/2' rise=1 td=20n
.meas tran d_py0_down trig v(ra2) val='vdd/2' rise=1 targ v(xrdec.py0) val='vdd/2' fall=1 td=20n
* edge 3: row 7 to 12, ra3 rises with ra0 and ra1 falling, py1 falls, py3 rises
.meas tran d_wlen3 trig v(ra3) val='vdd/2' rise=1 targ v(wl_en_r) val='vdd/2' rise=3
.meas tran d_py3_up trig v(ra3) val='vdd/2' rise=1 targ v(xrdec.py3) val='vdd/2' rise=1 td=40n
.meas tran d_py1_down trig v(ra3) val='vdd/2' rise=1 targ v(xrdec.py1) val='vdd/2' fall=1 td=40n
.meas tran d_a0b_up trig v(ra3) val='vdd/2' rise=1 targ v(xrdec.xpx.a0b) val='vdd/2' rise=1 td=40n
.meas tran d_a1b_up trig v(ra3) val='vdd/2' rise=1 targ v(xrdec.xpx.a1b) val='vdd/2' rise=1 td=40n
* edge 4: row 12 to 15, ra0 and ra1 rise
.meas tran d_wlen4 trig v(ra0) val='vdd/2' rise=1 td=60n targ v(wl_en_r) val='vdd/2' rise=4
.meas tran d_a0b_down trig v(ra0) val='vdd/2' rise=1 td=60n targ v(xrdec.xpx.a0b) val='vdd/2' fall=1 td=60n
.meas tran d_a1b_down trig v(ra0) val='vdd/2' rise=1 td=60n targ v(xrdec.xpx.a1b) val='vdd/2' fall=1 td=60n
.meas tran guard2 param='d_wlen2 / max(d_py1_up, d_py0_down)'
.meas tran guard3 param='d_wlen3 / max(max(d_py3_up, d_py1_down), max(d_a0b_up, d_a1b_up))'
.meas tran guard4 param='d_wlen4 / max(d_a0b_down, d_a1b_down)'
.meas tran decode_guard param='min(guard2, min(guard3, guard4))'

* final rd of each read, sampled at the end of its cycle: rows 3 and 15 hold 0, rows 7 and 12 hold 1
.meas tran rd_row3 find v(rd) at=24.8n
.meas tran rd_row7 find v(rd) at=44.8n
.meas tran rd_row12 find v(rd) at=64.8n
.meas tran rd_row15 find v(rd) at=84.8n
* rd changes once a read: its first and last crossings of the 0 to 1 and 1 to 0 reads are the
* same edge, and through the 1 after 1 read neither rd nor the latch node dips
.meas tran cross01_first when v(rd)='vdd/2' cross=1 from=25n to=44.8n
.meas tran cross01_last when v(rd)='vdd/2' cross=last from=25n to=44.8n
.meas tran cross10_first when v(rd)='vdd/2' cross=1 from=65n to=84.8n
.meas tran cross10_last when v(rd)='vdd/2' cross=last from=65n to=84.8n
.meas tran rd_low11 min v(rd) from=45.2n to=64.8n
.meas tran latch_low11 min v(xcol.xlatch.x) from=45.2n to=64.8n
.meas tran errors param='(rd_row3 > vdd/2 ? 1 : 0) + (rd_row7 < vdd/2 ? 1 : 0) + (rd_row12 < vdd/2 ? 1 : 0)
+ + (rd_row15 > vdd/2 ? 1 : 0) + (cross01_last - cross01_first > 1p ? 1 : 0)
+ + (cross10_last - cross10_first > 1p ? 1 : 0)
+ + (rd_low11 < vdd/2 ? 1 : 0) + (latch_low11 < vdd/2 ? 1 : 0)'

* precharge is released before the read word line starts to rise
.meas tran pre_off when v(pre_b)='0.9 * vdd' rise=2
.meas tran rwl_start when v(rwl7)='0.1 * vdd' rise=1
.meas tran precharge_lead_ns param='(rwl_start - pre_off) * 1e9'

* precharge restarts only once the read word line is off: rwl below 0.1 vdd before pre_b falls
* through 0.9 vdd, where the precharge devices start to conduct, in every read
.meas tran rwl3_off when v(rwl3)='0.1 * vdd' fall=1
.meas tran rwl7_off when v(rwl7)='0.1 * vdd' fall=1
.meas tran rwl12_off when v(rwl12)='0.1 * vdd' fall=1
.meas tran rwl15_off when v(rwl15)='0.1 * vdd' fall=1
.meas tran pre_on1 when v(pre_b)='0.9 * vdd' fall=1
.meas tran pre_on2 when v(pre_b)='0.9 * vdd' fall=2
.meas tran pre_on3 when v(pre_b)='0.9 * vdd' fall=3
.meas tran pre_on4 when v(pre_b)='0.9 * vdd' fall=4
.meas tran precharge_gap_ns param='min(min(pre_on1 - rwl3_off, pre_on2 - rwl7_off),
+ min(pre_on3 - rwl12_off, pre_on4 - rwl15_off)) * 1e9'
.end
