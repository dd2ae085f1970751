* rf16x16 pattern: checkerboard and inverse on row 5 while row 10 is read, both ports at 50 MHz
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/rf_loads.spice
.include $ROOT/spice/rf_dec4x16.spice
.include $ROOT/spice/rf_column.spice
.include $ROOT/spice/rf_array.spice
.include $ROOT/spice/rf16x16.spice

* supplies
vdut vdd 0 {vdd}
vbench vb 0 {vdd}
vdrive vdrv 0 {vdd}

xdut clk we wa0 wa1 wa2 wa3
+ wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 wd8 wd9 wd10 wd11 wd12 wd13 wd14 wd15
+ re ra0 ra1 ra2 ra3
+ rd0 rd1 rd2 rd3 rd4 rd5 rd6 rd7 rd8 rd9 rd10 rd11 rd12 rd13 rd14 rd15
+ vdd 0 rf16x16

.include $ROOT/benches/macro_io.spice

* sequence, samples at 5 ns and at the end of each read cycle, and the error count
.include $ROOT/tests/cases/pattern.spice

.end
