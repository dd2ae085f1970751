* rf_bitcell write wordline margin: vdd minus the lowest wwl that flips the cell
* The cell starts at q=1 (nodeset), wbl=0, wblb=vdd, rwl=0; one DC sweep of wwl from 0 to vdd
* follows the q=1 state until it vanishes, where q falls through qb.

x1 wwl wbl wblb rwl rbl vdd 0 rf_bitcell
vsup vdd 0 {vdd}
vwwl wwl 0 0
vwbl wbl 0 0
vwblb wblb 0 {vdd}
vrwl rwl 0 0
vrbl rbl 0 {vdd}
.nodeset v(x1.q)={vdd} v(x1.qb)=0

.control
op
let vmax = v(vdd)
set vmax = "$&vmax"
* 0.2 mV steps; each point starts from the last, so the sweep stays on the q=1 branch until it ends.
* fall=1: q must start above qb, or the measure fails and voids the run
dc vwwl 0 $vmax 0.2m
meas dc wwl_trip_v when v(x1.q)=v(x1.qb) fall=1
let wl_margin_mv = ($vmax - wwl_trip_v) * 1000
echo "wl_margin_mv = $&wl_margin_mv"
.endc
.end
