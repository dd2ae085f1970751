* rf_bitcell write margin in the weak-write pass: the rail vwl less the lowest wwl that flips the cell
* The rail comes from rf_vwl with wk high, so the divider's mismatch is in every sample too.
* The word line draws no current, so its level in a write is the rail's operating point.

.param qstart={vdd}
x1 wwl wbl wblb rwl rbl vdd 0 rf_bitcell
xrail vdd vwl vdd 0 rf_vwl
vsup vdd 0 {vdd}
vwwl wwl 0 0
vwbl wbl 0 0
vwblb wblb 0 {vdd}
vrwl rwl 0 0
vrbl rbl 0 {vdd}
.nodeset v(x1.q)={qstart} v(x1.qb)={vdd - qstart}

.control
op
let vmax = v(vdd)
let vrail = v(vwl)
let drop_mv = (vmax - vrail) * 1000
set vmax = "$&vmax"
set vrail = "$&vrail"
set drop_mv = "$&drop_mv"

* q from 1 to 0, then qb from 1 to 0, as in the normal-mode write bench
dc vwwl 0 $vmax 0.2m
meas dc trip_q when v(x1.q)=v(x1.qb) fall=1
let margin_q_mv = ($vrail - trip_q) * 1000
set margin_q_mv = "$&margin_q_mv"

alterparam qstart=0
reset
alter vwbl dc=$vmax
alter vwblb dc=0
dc vwwl 0 $vmax 0.2m
meas dc trip_qb when v(x1.qb)=v(x1.q) fall=1
let margin_qb_mv = ($vrail - trip_qb) * 1000

let first = $margin_q_mv
let wl_margin_mv = first - (first - margin_qb_mv) * (first gt margin_qb_mv)
echo "rail_drop_mv = $drop_mv"
echo "margin_q_mv = $margin_q_mv"
echo "margin_qb_mv = $&margin_qb_mv"
echo "wl_margin_mv = $&wl_margin_mv"
.endc
.end
