* rf16x16 power: 16 cycles, every address written and read once, random data from a seeded file
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/rf_loads.spice
.include $ROOT/spice/rf_dec4x16.spice
.include $ROOT/spice/rf_column.spice
.include $ROOT/spice/rf_replica.spice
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

* power drawn through the macro's input pins: the input drivers' supply less that of an
* unloaded twin set of drivers on the same sources, so the drivers' own power cancels
vtwin vtwin 0 {vdd}
xtwin_clk s_clk 0 0 vtwin vtwin twin_clk sky130_fd_sc_hd__buf_2
xtwin_we s_we 0 0 vtwin vtwin twin_we sky130_fd_sc_hd__buf_2
xtwin_wa0 s_wa0 0 0 vtwin vtwin twin_wa0 sky130_fd_sc_hd__buf_2
xtwin_wa1 s_wa1 0 0 vtwin vtwin twin_wa1 sky130_fd_sc_hd__buf_2
xtwin_wa2 s_wa2 0 0 vtwin vtwin twin_wa2 sky130_fd_sc_hd__buf_2
xtwin_wa3 s_wa3 0 0 vtwin vtwin twin_wa3 sky130_fd_sc_hd__buf_2
xtwin_wd0 s_wd0 0 0 vtwin vtwin twin_wd0 sky130_fd_sc_hd__buf_2
xtwin_wd1 s_wd1 0 0 vtwin vtwin twin_wd1 sky130_fd_sc_hd__buf_2
xtwin_wd2 s_wd2 0 0 vtwin vtwin twin_wd2 sky130_fd_sc_hd__buf_2
xtwin_wd3 s_wd3 0 0 vtwin vtwin twin_wd3 sky130_fd_sc_hd__buf_2
xtwin_wd4 s_wd4 0 0 vtwin vtwin twin_wd4 sky130_fd_sc_hd__buf_2
xtwin_wd5 s_wd5 0 0 vtwin vtwin twin_wd5 sky130_fd_sc_hd__buf_2
xtwin_wd6 s_wd6 0 0 vtwin vtwin twin_wd6 sky130_fd_sc_hd__buf_2
xtwin_wd7 s_wd7 0 0 vtwin vtwin twin_wd7 sky130_fd_sc_hd__buf_2
xtwin_wd8 s_wd8 0 0 vtwin vtwin twin_wd8 sky130_fd_sc_hd__buf_2
xtwin_wd9 s_wd9 0 0 vtwin vtwin twin_wd9 sky130_fd_sc_hd__buf_2
xtwin_wd10 s_wd10 0 0 vtwin vtwin twin_wd10 sky130_fd_sc_hd__buf_2
xtwin_wd11 s_wd11 0 0 vtwin vtwin twin_wd11 sky130_fd_sc_hd__buf_2
xtwin_wd12 s_wd12 0 0 vtwin vtwin twin_wd12 sky130_fd_sc_hd__buf_2
xtwin_wd13 s_wd13 0 0 vtwin vtwin twin_wd13 sky130_fd_sc_hd__buf_2
xtwin_wd14 s_wd14 0 0 vtwin vtwin twin_wd14 sky130_fd_sc_hd__buf_2
xtwin_wd15 s_wd15 0 0 vtwin vtwin twin_wd15 sky130_fd_sc_hd__buf_2
xtwin_re s_re 0 0 vtwin vtwin twin_re sky130_fd_sc_hd__buf_2
xtwin_ra0 s_ra0 0 0 vtwin vtwin twin_ra0 sky130_fd_sc_hd__buf_2
xtwin_ra1 s_ra1 0 0 vtwin vtwin twin_ra1 sky130_fd_sc_hd__buf_2
xtwin_ra2 s_ra2 0 0 vtwin vtwin twin_ra2 sky130_fd_sc_hd__buf_2
xtwin_ra3 s_ra3 0 0 vtwin vtwin twin_ra3 sky130_fd_sc_hd__buf_2
.save i(vdrive) i(vtwin)
.meas tran i_drive avg i(vdrive) from=t_start to=t_stop
.meas tran i_twin avg i(vtwin) from=t_start to=t_stop
.meas tran p_pins_uw param='-(i_drive - i_twin) * vdd * 1e6'
.meas tran p_with_pins_uw param='p_uw + p_pins_uw'
.end
