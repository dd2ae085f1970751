* rf16x16 input window: setup and hold of the input latches at their pins, both polarities
* Each pair of clk edges tries one offset on four read-address latches. A setup latch passes when
* q ends right and d to q is at most 10% over nominal, a hold latch when q ends right and never
* crosses vdd/2 after the edge
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/rf_loads.spice
.include $ROOT/spice/rf_groups.spice
.include $ROOT/spice/rf_dec4x16.spice
.include $ROOT/spice/rf_column.spice
.include $ROOT/spice/rf_replica.spice
.include $ROOT/benches/read_path.spice

* sources, sweep and measures
.include $ROOT/tests/cases/inputs.spice
.end
