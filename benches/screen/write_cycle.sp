* rf16x16 write screen: one write cycle of row 5 into a column whose row-5 cell has a resistive write access
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/rf_loads.spice
.include @ROOT@/spice/rf_dec4x16.spice

@DEFECT@

* supplies
vdut vdd 0 {vdd}
vbench vb 0 {vdd}

* clk rises at 5 ns and falls at 15 ns, one 50 MHz write cycle
vs_clk s_clk 0 pulse(0 {vdd} 4.95n 0.1n 0.1n 9.9n 20n)
xdrive_clk s_clk 0 0 vb vb clk sky130_fd_sc_hd__buf_2

* timing block, writing and not reading
* rclk and rclk_b carry their wires but not the other 25 input latches
vwe we_q 0 {vdd}
vre re_q 0 0
vrdone rdone 0 0
xctrl clk we_q re_q rdone rclk rclk_b wl_en_w wl_en_r pre_b lat_en rwlr vdd 0 rf_ctrl
xwire_rclk rclk 0 rf_wire_rclk
xwire_rclk_b rclk_b 0 rf_wire_rclk

* write data through its input latch, changing 4 ns before the clk edge
vs_wd s_wd 0 pwl(0 @D_OLD@ 1n @D_OLD@ 1.1n @D_NEW@)
xdrive_wd s_wd 0 0 vb vb wd sky130_fd_sc_hd__buf_2
xreg_wd wd rclk rclk_b wd_q vdd 0 rf_dlat
xwire_wd_q wd_q 0 rf_wire_regq

* row 5 (a0 = a2 = 1)
vwa0 wa_q0 0 {vdd}
vwa1 wa_q1 0 0
vwa2 wa_q2 0 {vdd}
vwa3 wa_q3 0 0

* word-line rail and write decoder
vwk wk 0 @WK@
xvwl wk vwl vdd 0 rf_vwl
xwdec wa_q0 wa_q1 wa_q2 wa_q3 wl_en_w
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ vwl vdd 0 rf_dec4x16

* word-line wires across 15 columns and the column's own 6.4 um
.subckt row_wire wl vss
xwire wl vss rf_wire_row
cown wl vss '6.4 * wire_ff_per_um * 1f'
.ends
@ROW_WIRES@

* row 5 in the 15 other columns, with ideal sources holding their bitlines at the new data
vrow_bl row_bl 0 @D_NEW@
vrow_blb row_blb 0 @D_NEW_B@
@ROW_CELLS@

* the column: write driver, bitline wires over 16 cell heights, and its 16 cells
xwdrv wd_q wbl wblb vdd 0 rf_wdrv
cwire_wbl wbl 0 '16 * 2.845 * wire_ff_per_um * 1f'
cwire_wblb wblb 0 '16 * 2.845 * wire_ff_per_um * 1f'
vrbl rbl 0 {vdd}
@COLUMN_CELLS@

* every cell starts with the old bit
@STATE@

.tran 0.05n @T_CHECK@

.meas tran wl_on when v(wwl5)='vdd/2' rise=1
.meas tran wl_top find v(wwl5) when v(wl_en_w)='vdd/2' fall=1
.meas tran wl_off when v(wwl5)='0.1*vdd' fall=1
.meas tran q_end find v(xcell5.q) at=@T_CHECK@
.meas tran qb_end find v(xcell5.qb) at=@T_CHECK@
.meas tran row_q_end find v(xrow0.q) at=@T_CHECK@
.meas tran row_qb_end find v(xrow0.qb) at=@T_CHECK@
.meas tran column_q_end find v(xcell0.q) at=@T_CHECK@
.meas tran column_qb_end find v(xcell0.qb) at=@T_CHECK@

.control
set num_threads=1
run
quit
.endc
.end
