* rf16x16 standby leakage: array preset, registers and latches set by two cycles, clock stopped low
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/rf_loads.spice
.include $ROOT/spice/rf_dec4x16.spice
.include $ROOT/spice/rf_column.spice
.include $ROOT/spice/rf_replica.spice
.include $ROOT/spice/rf_array.spice
.include $ROOT/spice/rf16x16.spice
.include $ROOT/benches/core_supplies.spice
.include $ROOT/benches/macro_io.spice

* preset, two cycles, weak-cell count; current averaged over the last 20 ns
.include $ROOT/tests/cases/leakage.spice

.meas tran i_array_ua param='-i_cell * 1e6'
.meas tran i_periphery_ua param='-(i_wd + i_rs + i_lat + i_dec + i_reg + i_ctrl) * 1e6'
.meas tran i_standby_ua param='i_array_ua + i_periphery_ua'
.end
