* rf_bitcell write wordline margin: vdd minus the lowest wwl that flips the cell, both directions
* One DC sweep of wwl from 0 to vdd a direction, on the same mismatch sample:
* q from 1 to 0 (wbl low, M5 against M1) and qb from 1 to 0 (wblb low, M6 against M3).

.param qstart={vdd}
x1 wwl wbl wblb rwl rbl vdd 0 rf_bitcell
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
set vmax = "$&vmax"

* q from 1 to 0. 0.2 mV steps; each point starts from the last, so the sweep stays on the
* starting branch until it ends. fall=1: q must start above qb, or the measure fails and voids the run
dc vwwl 0 $vmax 0.2m
meas dc trip_q when v(x1.q)=v(x1.qb) fall=1
let margin_q_mv = ($vmax - trip_q) * 1000
* a vector stays with its plot, so the first figure is carried on as a string
set margin_q_mv = "$&margin_q_mv"

* qb from 1 to 0: the cell starts at q=0, and the bitlines swap
alterparam qstart=0
reset
alter vwbl dc=$vmax
alter vwblb dc=0
dc vwwl 0 $vmax 0.2m
meas dc trip_qb when v(x1.qb)=v(x1.q) fall=1
let margin_qb_mv = ($vmax - trip_qb) * 1000

let first = $margin_q_mv
let wl_margin_mv = first - (first - margin_qb_mv) * (first gt margin_qb_mv)
echo "margin_q_mv = $margin_q_mv"
echo "margin_qb_mv = $&margin_qb_mv"
echo "wl_margin_mv = $&wl_margin_mv"
.endc
.end
