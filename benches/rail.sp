* rf_vwl: the write word line's level in the weak-write pass, from a transient of one row
* The word line draws no DC current, so once it has settled in the pulse its level is the rail's drop as
* the cells see it. Sixteen cells write 0 on the row, the row wire is the estimated one.
.include $ROOT/spice/rf_loads.spice

vsup vdd 0 {vdd}
vwk wk 0 {vdd}
xrail wk vwl vdd 0 rf_vwl

* one row: the driver, its wire and sixteen cells, each writing 0
vpa pa 0 pwl(0 0 2n 0 2.1n {vdd} 10.6n {vdd} 10.7n 0)
xdrv pa vdd wwl vwl vdd 0 rf_wldrv
xwire wwl 0 rf_wire_row
vwbl wbl 0 0
vwblb wblb 0 {vdd}
vrwl rwl 0 0
vrbl rbl 0 {vdd}
xcell0 wwl wbl wblb rwl rbl vdd 0 rf_bitcell
xcell1 wwl wbl wblb rwl rbl vdd 0 rf_bitcell
xcell2 wwl wbl wblb rwl rbl vdd 0 rf_bitcell
xcell3 wwl wbl wblb rwl rbl vdd 0 rf_bitcell
xcell4 wwl wbl wblb rwl rbl vdd 0 rf_bitcell
xcell5 wwl wbl wblb rwl rbl vdd 0 rf_bitcell
xcell6 wwl wbl wblb rwl rbl vdd 0 rf_bitcell
xcell7 wwl wbl wblb rwl rbl vdd 0 rf_bitcell
xcell8 wwl wbl wblb rwl rbl vdd 0 rf_bitcell
xcell9 wwl wbl wblb rwl rbl vdd 0 rf_bitcell
xcell10 wwl wbl wblb rwl rbl vdd 0 rf_bitcell
xcell11 wwl wbl wblb rwl rbl vdd 0 rf_bitcell
xcell12 wwl wbl wblb rwl rbl vdd 0 rf_bitcell
xcell13 wwl wbl wblb rwl rbl vdd 0 rf_bitcell
xcell14 wwl wbl wblb rwl rbl vdd 0 rf_bitcell
xcell15 wwl wbl wblb rwl rbl vdd 0 rf_bitcell
.ic v(xcell0.q)={vdd} v(xcell15.q)={vdd}

* the level is read 6 ns after the word line starts to rise, well inside the macro's write pulse
.tran 10p 12n
.meas tran wl_end find v(wwl) at=8.1n
.meas tran vdd_end find v(vdd) at=8.1n
.meas tran wl_rise trig v(pa) val='vdd / 2' rise=1 targ v(wwl) val='0.8 * vdd' rise=1
.meas tran rail_drop_mv param='(vdd_end - wl_end) * 1000'
.meas tran wl_rise_ns param='wl_rise * 1e9'
.end
