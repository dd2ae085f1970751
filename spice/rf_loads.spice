* Estimated wire loads, from the planned 4.0 um x 2.6 um cell pitch
* A drawn block drops its loads here, because its extraction holds them

.param wire_ff_per_um=0.2

* word line, pre_b and lat_en across 16 columns (64 um)
.subckt rf_wire_row n vss
c1 n vss '64 * wire_ff_per_um * 1f'
.ends

* bitlines along 16 rows (42 um)
.subckt rf_wire_column n vss
c1 n vss '42 * wire_ff_per_um * 1f'
.ends

* register clock to the 26 input flops (100 um)
.subckt rf_wire_rclk n vss
c1 n vss '100 * wire_ff_per_um * 1f'
.ends

* predecoded line along 16 word-line drivers (42 um)
.subckt rf_wire_predec n vss
c1 n vss '42 * wire_ff_per_um * 1f'
.ends

* register output to its decoder, driver or the timing block (30 um)
.subckt rf_wire_regq n vss
c1 n vss '30 * wire_ff_per_um * 1f'
.ends
