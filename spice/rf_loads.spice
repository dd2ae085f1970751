* Estimated wire loads of the undrawn periphery, from the drawn cell pitch (6.4 um x 2.845 um)
* The per-um capacitance is the extracted column's word line: 1.63 fF over its 6.4 um

.param wire_ff_per_um=0.25

* word line, pre_b or lat_en across the 15 columns that a read-path bench holds as loads (96 um)
.subckt rf_wire_row n vss
c1 n vss '96 * wire_ff_per_um * 1f'
.ends

* register clock phase to the 26 input latches (100 um)
.subckt rf_wire_rclk n vss
c1 n vss '100 * wire_ff_per_um * 1f'
.ends

* predecoded line along 16 word-line drivers at the cell height (46 um)
.subckt rf_wire_predec n vss
c1 n vss '46 * wire_ff_per_um * 1f'
.ends

* register output to its decoder, driver or the timing block (30 um)
.subckt rf_wire_regq n vss
c1 n vss '30 * wire_ff_per_um * 1f'
.ends
