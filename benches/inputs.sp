* rf16x16 input window: setup and hold of the input flops at their pins, both polarities
* Four read-address flops sit in the full register row on rclk; each pair of clk edges tries
* one offset, and a flop passes when q ends right with clk to q at most 10% over nominal
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/rf_loads.spice
.include $ROOT/spice/rf_groups.spice
.include $ROOT/spice/rf_dec4x16.spice
.include $ROOT/spice/rf_column.spice
.include $ROOT/benches/read_path.spice

* sources, sweep and measures
.include $ROOT/tests/cases/inputs.spice
.end
