* rf16x16 pattern: checkerboard and inverse on row 5 while row 10 is read, both ports at 50 MHz
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/rf_loads.spice
.include $ROOT/spice/rf_dec4x16.spice
.include $ROOT/spice/rf_column.spice
.include $ROOT/spice/rf_replica.spice
.include $ROOT/spice/rf_array.spice
.include $ROOT/spice/rf16x16.spice

* supplies
vdut vdd 0 {vdd}
vbench vb 0 {vdd}
vdrive vdrv 0 {vdd}

xdut clk we wa0 wa1 wa2 wa3
+ wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15
+ re ra0 ra1 ra2 ra3 wk
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15
+ vdd 0 rf16x16

.include $ROOT/benches/macro_io.spice

* sequence, samples at 5 ns and at the end of each read cycle, and the error count
.include $ROOT/tests/cases/pattern.spice

* the input latches open only once the word lines are off: the written row's wwl, and in cycles
* 1 and 2 the read row's rwl, below 0.1 vdd before rclk falls through 0.9 vdd after clk falls
.save v(xdut.xcore.wwl10) v(xdut.xcore.wwl5) v(xdut.xcore.rwl10) v(xdut.xcore.rclk)
.meas tran wwl10_off0 when v(xdut.xcore.wwl10)='0.1 * vdd' fall=1 td=5n
.meas tran wwl5_off1 when v(xdut.xcore.wwl5)='0.1 * vdd' fall=1 td=25n
.meas tran wwl5_off2 when v(xdut.xcore.wwl5)='0.1 * vdd' fall=1 td=45n
.meas tran rwl10_off1 when v(xdut.xcore.rwl10)='0.1 * vdd' fall=1 td=25n
.meas tran rwl10_off2 when v(xdut.xcore.rwl10)='0.1 * vdd' fall=1 td=45n
.meas tran open0 when v(xdut.xcore.rclk)='0.9 * vdd' fall=1 td=14.5n
.meas tran open1 when v(xdut.xcore.rclk)='0.9 * vdd' fall=1 td=34.5n
.meas tran open2 when v(xdut.xcore.rclk)='0.9 * vdd' fall=1 td=54.5n
.meas tran capture_gap_ns param='min(open0 - wwl10_off0, min(min(open1 - wwl5_off1, open2 - wwl5_off2),
+ min(open1 - rwl10_off1, open2 - rwl10_off2))) * 1e9'

.end
