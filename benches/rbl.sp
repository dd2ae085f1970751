* rf16x16 read-bitline margin: row 15 holds 0 while the 15 other cells leak into rbl
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/rf_loads.spice
.include $ROOT/spice/rf_groups.spice
.include $ROOT/spice/rf_dec4x16.spice
.include $ROOT/spice/rf_column.spice
.include $ROOT/spice/rf_replica.spice
.include $ROOT/benches/read_path.spice

* rows 0 to 14 hold 1, so their read stacks leak with rwl low
.ic v(xcol.xcell0.q)={vdd} v(xcol.xcell0.qb)=0 v(xcol.xcell1.q)={vdd} v(xcol.xcell1.qb)=0
+ v(xcol.xcell2.q)={vdd} v(xcol.xcell2.qb)=0 v(xcol.xcell3.q)={vdd} v(xcol.xcell3.qb)=0
+ v(xcol.xcell4.q)={vdd} v(xcol.xcell4.qb)=0 v(xcol.xcell5.q)={vdd} v(xcol.xcell5.qb)=0
+ v(xcol.xcell6.q)={vdd} v(xcol.xcell6.qb)=0 v(xcol.xcell7.q)={vdd} v(xcol.xcell7.qb)=0
+ v(xcol.xcell8.q)={vdd} v(xcol.xcell8.qb)=0 v(xcol.xcell9.q)={vdd} v(xcol.xcell9.qb)=0
+ v(xcol.xcell10.q)={vdd} v(xcol.xcell10.qb)=0 v(xcol.xcell11.q)={vdd} v(xcol.xcell11.qb)=0
+ v(xcol.xcell12.q)={vdd} v(xcol.xcell12.qb)=0 v(xcol.xcell13.q)={vdd} v(xcol.xcell13.qb)=0
+ v(xcol.xcell14.q)={vdd} v(xcol.xcell14.qb)=0 v(xcol.xcell15.q)=0 v(xcol.xcell15.qb)={vdd}

* row 15 read at the edges at 5 and 25 ns
vs_clk s_clk 0 pulse(0 {vdd} 4.95n 0.1n 0.1n 9.9n 20n)
vs_re s_re 0 {vdd}
vs_ra0 s_ra0 0 {vdd}
vs_ra1 s_ra1 0 {vdd}
vs_ra2 s_ra2 0 {vdd}
vs_ra3 s_ra3 0 {vdd}

* sense trip from a DC sweep of a second sense stage with precharge off
vtrip trip_in 0 0
xtrip trip_in vdd trip_out vdd 0 rf_rdsense

.save v(lat_en) v(xcol.rbl) v(trip_in) v(trip_out) v(vdd)
.control
* vectors stay with their plot, so the values carried into the transient are strings
dc vtrip 0 2.0 0.005
meas dc supply find v(vdd) at=0
let half = supply / 2
set half = "$&half"
meas dc trip when v(trip_out)=$half fall=1
let trip_mv = trip * 1000
set trip_mv = "$&trip_mv"
tran 0.1n 40n
* the sense instant is where the latch closes on the second read
meas tran sense_instant when v(lat_en)=$half fall=2
meas tran rbl_sense find v(xcol.rbl) at=$&sense_instant
let margin = rbl_sense * 1000 - $trip_mv
echo "trip_mv = $trip_mv"
echo "margin_mv = $&margin"
.endc
.end
