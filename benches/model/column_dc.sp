* rf_column read port at DC: read-stack and keeper currents against the read bitline, and the sense trip
.include @HEADER@
.include @NETLIST@

vdut vdd 0 {vdd}

* precharge off and latch closed, as while the bitline discharges
vpre pre_b 0 {vdd}
vlat lat_en 0 0
vrwl rwl_on 0 {vdd}

* two copies of the column, row 7 read in one and no row in the other; rows 7 and 12 hold 1.
* Sources hold the cells' q, because a .nodeset under the HSPICE mode slows the sweep tenfold.
xon 0 pre_b lat_en rd_on
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 rwl_on 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd 0 rf_column
xoff 0 pre_b lat_en rd_off
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd 0 rf_column
@STATE@

* both bitlines follow the sweep through 0 V sources that read their currents
vsweep sweep 0 0
vrbl_on xon.rbl sweep 0
vrbl_off xoff.rbl sweep 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vsweep 0 @SWEEP_END@ @STEP@
* the read row's cell and a row holding 0, to check the data
let q_read = v(@Q_READ@)
let q_zero = v(@Q_ZERO@)
wrdata column_dc.txt v(sweep) i(vrbl_on) i(vrbl_off) v(xoff.sout) q_read q_zero
quit
.endc
.end
