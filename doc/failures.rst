Design failures
===============

Each failure met while building the first cut, with its cause and fix.

Read-bitline bench read nothing
-------------------------------
The first rbl run printed no margin. The sense trip came from a DC sweep and the bitline level
from the following transient, but ngspice keeps a vector with the plot that made it, so the
transient could not see the trip or the half-supply level. The values are now carried from the
DC plot to the transient as control-language strings.

Whole-macro checks stopped at 99 measures
-----------------------------------------
The power and leakage runs ended with "More than 99 function calls to par()". Each of the 256
cell checks used ``par('v(q) - v(qb)')``, and ngspice allows 99 such calls in one deck. The
checks now measure ``q`` and ``qb`` apart and take the difference as a parameter.

Array preset aimed at the wrong level
-------------------------------------
The power and leakage runs drive ``rf16x16_core`` directly, but their preset named the cells
through the ``xcore`` level of the ``rf16x16`` wrapper, which only the pattern bench has.
Under signoff's HSPICE compatibility mode the unknown nodes stop the run with ".ic syntax
error"; without it ngspice only warns and starts every cell near its metastable point. The
stimulus generator now takes the instance path of the bench it writes for.

Write margin at fs_hot
----------------------
With 0.6 um write access devices the write margin mean at fs_hot was 497 mV (sigma 35 mV),
under the 500 mV design target, though well inside the 4-sigma goal. Widening the access
devices to 0.7 um gave 541 mV with 30 mV of sigma and left the hold margin unchanged. A longer
pull-up was tried as well and raised the hold margin's sigma.

Hold margin curves that touch at the rail
-----------------------------------------
One ss_cold mismatch sample was rejected as "not bistable" because the first point of a sweep
landed 0.8 uV above vdd and the two transfer curves missed their crossing at the rail. The
margin script now treats curves that end within one sweep step (1 mV) of each other as
touching, and a test covers that case.
