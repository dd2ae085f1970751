* rf_bitcell hold static noise margin: butterfly of the two storage inverters of one instance
* wwl = rwl = 0, bitlines at vdd. Curve A: drive q, record qb (inverter M3/M4).
* Curve B: open that path, drive qb, record q (inverter M1/M2). scripts/snm.py reads both
* from the run folder. alter does not redraw mismatch: both curves are the same sample.

x1 wwl wbl wblb rwl rbl vdd 0 rf_bitcell
vsup vdd 0 {vdd}
vwwl wwl 0 0
vrwl rwl 0 0
vwbl wbl 0 {vdd}
vwblb wblb 0 {vdd}
vrbl rbl 0 {vdd}

* forcing paths into the storage nodes; one is closed (1 mOhm), the other open (1 TOhm)
vfq fq 0 0
rfq fq x1.q 1e-3
vfqb fqb 0 0
rfqb fqb x1.qb 1e12

.control
set wr_vecnames
set wr_singlescale
op
let vmax = v(vdd)
set vmax = "$&vmax"
dc vfq 0 $vmax 1m
wrdata hold_a.txt v(x1.q) v(x1.qb)
alter rfq 1e12
alter rfqb 1e-3
dc vfqb 0 $vmax 1m
wrdata hold_b.txt v(x1.qb) v(x1.q)
.endc
.end
