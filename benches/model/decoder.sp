* rf_dec4x16: wl_en_r to the read word line of row 7, under the row load, enabled by rf_ctrl
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/rf_loads.spice
.include @ROOT@/spice/rf_groups.spice
.include @ROOT@/spice/rf_dec4x16.spice
.include @ROOT@/benches/model/control.spice

* row 7 (a0 = a1 = a2 = 1, a3 = 0), settled long before the enable as the decode guard demands
vra0 ra_q0 0 {vdd}
vra1 ra_q1 0 {vdd}
vra2 ra_q2 0 {vdd}
vra3 ra_q3 0 0
xrdec ra_q0 ra_q1 ra_q2 ra_q3 wl_en_r
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vdd vdd 0 rf_dec4x16

* each read word line carries 16 read-stack gates, the wire across 15 columns and its own column's 6.4 um
.subckt row rwl vss
xread vss rwl vss vss sky130_fd_pr__nfet_01v8 l={read_stack_l} w='16*read_stack_w' ad='16*read_stack_w*0.29'
+ as='16*read_stack_w*0.29' pd='2*(16*read_stack_w+0.29)' ps='2*(16*read_stack_w+0.29)'
xwire rwl vss rf_wire_row
cown rwl vss '6.4 * wire_ff_per_um * 1f'
.ends
xrow0 rwl0 0 row
xrow1 rwl1 0 row
xrow2 rwl2 0 row
xrow3 rwl3 0 row
xrow4 rwl4 0 row
xrow5 rwl5 0 row
xrow6 rwl6 0 row
xrow7 rwl7 0 row
xrow8 rwl8 0 row
xrow9 rwl9 0 row
xrow10 rwl10 0 row
xrow11 rwl11 0 row
xrow12 rwl12 0 row
xrow13 rwl13 0 row
xrow14 rwl14 0 row
xrow15 rwl15 0 row

.tran 0.1n 32n

* second clk edge, 25 ns
.meas tran t_wlen_rwl trig v(wl_en_r) val='vdd/2' rise=1 td=24n targ v(rwl7) val='vdd/2' rise=1 td=24n
* read word line edge, 10 to 90 %
.meas tran t_rwl_rise trig v(rwl7) val='0.1*vdd' rise=1 td=24n targ v(rwl7) val='0.9*vdd' rise=1 td=24n

.control
set num_threads=1
run
quit
.endc
.end
