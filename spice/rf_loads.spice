* Estimated wire loads at 0.2 fF/um, from the planned 4.0 um x 2.6 um cell pitch
* A drawn block drops its loads here, because its extraction holds them

* word line, pre_b and lat_en across 16 columns (64 um)
.subckt rf_wire_row n vss
c1 n vss 12.8f
.ends

* bitlines along 16 rows (42 um)
.subckt rf_wire_column n vss
c1 n vss 8.4f
.ends

* register clock to the 26 input flops (about 100 um)
.subckt rf_wire_rclk n vss
c1 n vss 20f
.ends
