* rf_column read bitline capacitance, charge over swing from precharge to the sense trip
.include @HEADER@
.include @NETLIST@

vdut vdd 0 {vdd}

* row 7 read, precharge off and latch closed, as while the bitline discharges; rows 7 and 12 hold 1
vpre pre_b 0 {vdd}
vlat lat_en 0 0
vrwl rwl7 0 {vdd}
xcol 0 pre_b lat_en rd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 rwl7 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd 0 rf_column
@STATE@

* rbl ramps down to the trip and back at one slope, so the DC currents cancel in the difference
* of the two charges and only the capacitance is left
.param vpre=@VPRE@ vtrip=@VTRIP@ tramp=@TRAMP@
vrbl xcol.rbl 0 pwl(0 {vpre} 1n {vpre} '1n+tramp' {vtrip} '2n+tramp' {vtrip} '2n+2*tramp' {vpre} '3n+2*tramp' {vpre})

.tran 5p '3n+2*tramp'

.meas tran q_down integ i(vrbl) from=1n to='1n+tramp'
.meas tran q_up integ i(vrbl) from='2n+tramp' to='2n+2*tramp'

.control
set num_threads=1
run
quit
.endc
.end
