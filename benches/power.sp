* rf16x16 power: 16 cycles, every address written and read once, random data from a seeded file
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/rf_loads.spice
.include $ROOT/spice/rf_dec4x16.spice
.include $ROOT/spice/rf_column.spice
.include $ROOT/spice/rf_array.spice
.include $ROOT/spice/rf16x16.spice
.include $ROOT/benches/core_supplies.spice
.include $ROOT/benches/macro_io.spice

* preset, sequence, read and final-state checks
.include $ROOT/tests/cases/power.spice

* average power of each group; source currents flow into the + node, so they are negative
.meas tran p_cell_uw param='-i_cell * vdd * 1e6'
.meas tran p_write_uw param='-i_wd * vdd * 1e6'
.meas tran p_sense_uw param='-i_rs * vdd * 1e6'
.meas tran p_latch_uw param='-i_lat * vdd * 1e6'
.meas tran p_decoder_uw param='-i_dec * vdd * 1e6'
.meas tran p_register_uw param='-i_reg * vdd * 1e6'
.meas tran p_control_uw param='-i_ctrl * vdd * 1e6'
.meas tran p_uw param='p_cell_uw + p_write_uw + p_sense_uw + p_latch_uw + p_decoder_uw + p_register_uw + p_control_uw'
.end
