* rf16x16 read timing under mismatch: how far the main column's rbl is below its sense trip when
* the replica opens the output latch, in a 1 read after a 0 read
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/rf_loads.spice
.include $ROOT/spice/rf_groups.spice
.include $ROOT/spice/rf_dec4x16.spice
.include $ROOT/spice/rf_column.spice
.include $ROOT/spice/rf_replica.spice
.include $ROOT/benches/read_path.spice

* rows 7 and 12 hold 1, every other row 0
.ic v(xcol.xcell0.q)=0 v(xcol.xcell0.qb)={vdd} v(xcol.xcell1.q)=0 v(xcol.xcell1.qb)={vdd}
+ v(xcol.xcell2.q)=0 v(xcol.xcell2.qb)={vdd} v(xcol.xcell3.q)=0 v(xcol.xcell3.qb)={vdd}
+ v(xcol.xcell4.q)=0 v(xcol.xcell4.qb)={vdd} v(xcol.xcell5.q)=0 v(xcol.xcell5.qb)={vdd}
+ v(xcol.xcell6.q)=0 v(xcol.xcell6.qb)={vdd} v(xcol.xcell7.q)={vdd} v(xcol.xcell7.qb)=0
+ v(xcol.xcell8.q)=0 v(xcol.xcell8.qb)={vdd} v(xcol.xcell9.q)=0 v(xcol.xcell9.qb)={vdd}
+ v(xcol.xcell10.q)=0 v(xcol.xcell10.qb)={vdd} v(xcol.xcell11.q)=0 v(xcol.xcell11.qb)={vdd}
+ v(xcol.xcell12.q)={vdd} v(xcol.xcell12.qb)=0 v(xcol.xcell13.q)=0 v(xcol.xcell13.qb)={vdd}
+ v(xcol.xcell14.q)=0 v(xcol.xcell14.qb)={vdd} v(xcol.xcell15.q)=0 v(xcol.xcell15.qb)={vdd}

* row 3 read at the edge at 5 ns, row 7 at 25 ns
vs_clk s_clk 0 pulse(0 {vdd} 4.95n 0.1n 0.1n 9.9n 20n)
vs_re s_re 0 {vdd}
vs_ra0 s_ra0 0 {vdd}
vs_ra1 s_ra1 0 {vdd}
vs_ra2 s_ra2 0 pwl(0 0 24.6n 0 24.7n {vdd})
vs_ra3 s_ra3 0 0

* sense trip from a DC sweep of an identical sense stage with precharge off, near the trip only;
* the stage draws its own mismatch, which has the spread of the column's own trip
vtrip trip_in 0 0
xtrip trip_in vdd trip_out vdd 0 rf_rdsense

.save v(lat_en) v(xcol.rbl) v(rd) v(trip_in) v(trip_out) v(vdd)
.control
* vectors stay with their plot, so the values carried into the transient are strings
dc vtrip 0.4 1.2 0.01
meas dc supply find v(vdd) at=0.4
let half = supply / 2
set half = "$&half"
meas dc trip when v(trip_out)=$half fall=1
let trip_mv = trip * 1000
set trip_mv = "$&trip_mv"
tran 0.1n 45n
* the latch opens and closes once a read; the second read is the 1. The opening comes first, so
* it leaves the smaller margin.
meas tran rbl_open find v(xcol.rbl) when v(lat_en)=$half rise=2
meas tran rbl_close find v(xcol.rbl) when v(lat_en)=$half fall=2
meas tran rd_row3 find v(rd) at=24.8n
meas tran rd_row7 find v(rd) at=44.8n
let margin_open = $trip_mv - rbl_open * 1000
let margin_close = $trip_mv - rbl_close * 1000
let errors = (rd_row3 gt $half) + (rd_row7 lt $half)
echo "trip_mv = $trip_mv"
echo "margin_open_mv = $&margin_open"
echo "margin_close_mv = $&margin_close"
echo "errors = $&errors"
.endc
.end
