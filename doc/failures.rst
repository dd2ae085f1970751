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

Register flop never wrote a 0
-----------------------------
The first ``rf_dff`` had ratioed feedback inverters with L = 1 and a 0.42 um master pull-up.
In a unit deck at tt, -40 C the master output held at 1.2 V and the slave node at 0.61 V: the
master pull-up and the slave gate, two PMOS in series, lost to the slave feedback NMOS, so the
read address stuck and the access bench's measures found nothing. Feedback at L = 2 and a
0.84 um master pull-up fixed it at 1.8 V, but the access bench at ss_cold (1.6 V, -40 C) met
the same fight again: row 12 was never selected because the slave node settled at 0.56 V.
Longer feedback (L = 4, then 6) still failed at 1.3 V and -40 C in the unit deck at ss and sf,
so no ratio held enough margin. The fix removes the fight: each feedback inverter is clocked,
with a series PMOS and a series NMOS cut while the transmission gate in front of it is open,
so the feedback devices go back to minimum size. The unit deck (d = 1, 0, 1, 1, 0, 0) passes
at tt, ss, ff, sf and fs, -40 and 125 C, from 1.3 to 1.95 V.

Power over its row at typical
-----------------------------
The first power run at tt gave 270.7 uW against the 250 uW row, with 68 uW in the 26 input
flops. Each flop still had its L = 2 feedback inverters from the ratio fix above: their gates
are charged on every data change, and a unit deck gave 66 fJ per cycle for a toggling flop.
With the clocked minimum feedback the toggling flop takes 35 fJ per cycle (9.7 fJ when its
data holds), the flops draw 34 uW and the power run at tt gives 238.0 uW.

Precharge released after the read word line rose
------------------------------------------------
With ``pre_b`` taken from the chain output ``dly``, the access bench gave a precharge lead of
-0.013 ns at tt: the read word line started to rise while the precharge devices were still
on. Taking ``pre_b`` from the chain tap one stage earlier left -0.015 ns at ff_hot, because the
minimum NAND2 and 3 um inverter were slow into 32 um of precharge gate. Widening the NAND2
NMOS to 1.68 um and the ``pre_b`` pull-up to 6 um gave 0.13 ns at ff_hot, -40 C and 0.45 ns at
ss_cold; the own row ``precharge_lead`` now holds it above zero.

Standby current ten times its row
---------------------------------
The first leakage run at ff_hot drew 9.8 uA against the 5 uA row. A 0.15 um PMOS that is off
leaks about 0.2 uA per um at 125 C in the kit, and every cell pull-up, latch and driver used
that length. Moving every PMOS of the cell, the latch and the periphery to L = 0.2 um (at most
a few percent of drive) brought the standby current to 0.67 uA. The sense inverter's trip fell
with the weaker pull-up, from near 0.6 vdd to 0.47 vdd; its pull-up was widened to 1.5 um and
the read-bitline margin at ff_hot stays at 1010 mV against 200 mV.

Decode guard thinner than printed
---------------------------------
The access bench timed only the new predecoded line rising. Timing the old line falling as
well, and the address complements of the enabled predecoder, brought ``decode_guard`` at tt
from 1.54 to 1.39, and the wire loads added for the predecoded lines and register outputs
(first at 0.2 fF/um, then at the extracted 0.25 fF/um) brought it to 1.28 at tt and ff_hot,
2% above its row. The old ``py`` line falling is the slowest path. The predecoder's output
nfets were widened from 1.26 to 1.68 um, which gives 1.30 at tt and ff_hot.

Layout widths that never changed
--------------------------------
The first layout runs at the minimum and maximum group widths quietly drew the nominal
widths. The draw script took the widths file from an environment variable named ``GROUPS``,
which bash keeps for the user's group list and silently refuses to set. The variable is now
``GROUP_WIDTHS``. The same runs met a second trap: the widths file wrote a whole-number
width as ``1``, and Tcl divided it as an integer (``1 / 2`` is 0), which misplaced the
precharge pair. Widths are now always written with a decimal point.

Column script that wrote the wrong cell
---------------------------------------
The first column run wrote no ``rf_column.gds`` and overwrote ``rf_olatch.gds`` instead.
The column script looped over the leaf scripts with a variable named ``block``, the same name
that the draw script used for the cell to write. The draw script now keeps its cell in
``draw_block``. That run also showed that Magic does not report an error inside a sourced
script: the draw script now catches it, prints it and exits non-zero. A third error came
from ``findlabel`` after ``load``, which fails with "the box is not in the same coordinate
system as the window" because the box still belongs to the previous cell, so the box is
reset after each load.

Implant notch between the sense block and the latch
----------------------------------------------------
With the latch stacked on the sense block, two p implant areas of different blocks came
within 0.38 um. Magic fills such a gap in the parent cell and leaves a notch that the
KLayout deck reports as psdm.2. The latch's bottom substrate tap was moved up 0.05 um.

Cell states lost on the extracted column
----------------------------------------
The first pattern run on the extracted column stopped with "no such vector as
v(xdut.xcore.xarray.xcol0.xcell5.q)". The extraction is flat, so that node is the net
``xcell5_q`` inside the column. signoff maps schematic names to the flat ones in a deck's own
lines, but not in a file that the deck includes, and the preset and checks of the whole-macro
benches come from generated files. A preset on an unknown node would have started every cell
near its metastable point. The stimulus generator now writes the flat names.

Power over its row on the extracted column
------------------------------------------
With the review's repairs the power run at tt gave 244.9 uW on the schematic column. The
first run on the extracted column gave 295.9 uW against the 250 uW row: every group rose
(write drivers 46.5 to 58.4 uW, sense 41.2 to 52.4, latches 28.0 to 36.6, decoders 38.9 to
45.8, control 49.6 to 57.6). The drawn column holds about 51 fF of word-line, ``pre_b`` and
``lat_en`` wire a column and about 34 fF on its three bitlines, and the internal nodes of the
write driver, sense and latch carry wire that the schematic never had. What moved it since
(steps 1, 3 and 4 aimed at power):

1. The write driver's pull-ups went from 3.0 to 1.0 um, since the pull-downs write the cell
   and the pull-ups only restore the bitline within the cycle: 288.6 uW (write drivers 51.2
   uW).
2. The sizing loop then widened the read stack to 1.05 um for access time, which raised the
   sense group to 60.3 uW while the narrower write-driver pair lowered the write group to
   48.5 uW: 292.7 uW.

3. The ``rd`` dip of a 1 after a 1 read cost a fall and a rise of every such output and of
   the latch's own nodes. ``lat_en`` now rises a two-inverter delay after the read word-line
   enable, once the bitline has had time to discharge, and still falls at the sense instant:
   282.5 uW (latches 23.0 uW, control 60.2 uW). The access time at typical rose from 2.046 to
   2.094 ns and at ss_cold, -40 C from 3.45 to 3.54 ns.

To find what was left, the power bench ran once at tt on a copy of the tree whose ``rf_ctrl``
had each device group on its own 0 V source (282.45 uW in all). The control group splits into
the register-clock buffer 21.3 uW (26 flops and their wire), the latch-enable NOR 14.2 uW, the
precharge driver 13.5 uW, the read and write enable gates 4.7 and 3.3 uW, and the delay chain
3.2 uW. Every group then sits close to the switching energy of the loads it must drive at these
sizes: the precharge and sense group is mostly the full discharge of about 28 fF of ``rbl`` in
the half of the columns that read a 1, the write drivers the swing of both write bitlines of
the half that change, and the decoders one word line and a few predecoded lines a port.

4. The third attempt, on a copy of the tree, took the precharge pair to the 0.5 um lower
   bound of its group, scaled its driver from 6 and 1.5 um to 3.5 and 0.9 um with the lighter
   ``pre_b``, and halved the latch-enable pull-ups to 2 um: 276.2 uW (control 55.1 uW, sense
   57.7 uW). It cost 0.41 ns of read access at ss_cold, -40 C (3.54 to 3.95 ns), and the
   precharge gap at ss_cold, 125 C fell to 0.095 ns. A second copy with the precharge changes
   alone kept the access time (3.56 ns) but its precharge gap fell to 0.044 ns at sf_cold, and
   its power run was stopped unfinished. The attempt was not kept, because 6
   uW (2%) did not bring the row within reach and the read path lost most of its timing
   margins.

The row stays unmet at 282.5 uW, 32.5 uW (13%) over, and out of reach by sizing. What is left
is architecture: a read word line timed by a replica bitline, so that ``rbl`` swings only to
the sense trip (about 20 uW), and fewer registers on the clock.

Sizing loop on a plateau
------------------------
The extracted access time at typical was 2.103 ns against the frozen schematic reference of
1.884 ns. The loop widened the read stack step by step, which shortened the bitline discharge,
until 1.05 um (2.046 ns). Wider stacks load the read word line as much as they speed the
bitline, so from step 8 on every move left the access time within 1 ps and the loop took the
smaller area each time, walking the write-driver pair down to its 0.84 um minimum. The
remaining 8.6% comes mostly from the extracted wiring of the sense, latch and word line, which
the three groups cannot move.

Read-bitline bench that did not finish at sf_cold
-------------------------------------------------
A comparison run of the read-bitline bench on the schematic column at sf_cold, a corner that
its row does not use, was still in its transient after more than nine minutes and was
stopped. The same bench at ff_hot, the row's corner, finishes in about half a minute on both
the schematic and the extracted column. The cause is not found yet.

March C- engine acting after an exit from test mode
---------------------------------------------------
The first cut of ``rf_bist`` still held its run state for one cycle after ``test_mode`` fell.
The logic bench lowered ``test_mode`` for one falling edge while the engine had a read of word
12 in flight and the system read word 0. When test mode came back, the stopped engine sent one
more write to the macro, and ``fail`` rose from a read that had never reached it. Both the
operation and the compare are now gated by the sampled mode, and the bench keeps the case.

Flow setup slack of the engine's control inputs
-----------------------------------------------
The first flow run of ``rf_bist`` met routing, antennas and hold, but its setup slack was -0.92
ns at the slow corner and -0.28 ns at the fast one. ``test_mode`` and ``start`` went straight
into falling-edge registers, and ``rst_n`` released them, while their budget lets them arrive
up to 10 ns after the rising edge, which is the falling edge itself. The three inputs are now
taken at the rising edge like the macro's own, reset is released by a rising-edge register, and
the engine reads them half a cycle later. The worst setup slack became 0.91 ns at the slow
corner (``make flow``).

Replica latch pulse too short to open the latch
-----------------------------------------------
In the first cut of the replica-timed read, ``lat_en`` was the AND of the read stop and that
stop delayed by three minimum inverters. At tt the pulse ended 0.2 ns after it began, while the
3 um driver was still charging the 16 latch enables, so ``lat_en`` peaked at 0.65 V and the
first read never reached ``rd``. The middle inverter of the chain is now 1 um long and the last
one 0.5 um, which gives a pulse of about 0.9 ns at tt, and ``lat_en`` reaches the rail at every
corner.

Decode guard with transparent input latches
-------------------------------------------
With the input latches open while clk is low, the access bench's addresses, which moved at
mid-cycle, reached the decoders about 1.2 ns after clk fell, long before the next edge. The
guard's measures, which looked for the predecoded lines after the edge, found nothing. The race
that matters now starts at the pin: the bench moves each address at the setup limit, 0.35 ns
before its edge at the source, and the guard divides the address-to-``wl_en_r`` delay by the
address-to-decode delay. It reads 2.3 to 2.8 against 1.25.

Precharge release thin at ff, -40 C
-----------------------------------
The ``pre_b`` driver was first scaled with the 0.5 um precharge pair from 6/1.5 um to 2.5/0.65
um. The precharge lead at ff_hot, -40 C fell to 0.04 ns, because ``pre_b`` rises through the
driver's pull-up into 17 pairs and a row wire. The pull-up went back to 3.5 um (about 0.2 uW),
which gives 0.10 ns there. Only the pull-down, which restarts the precharge off the critical
path, stays small.

Sense trip from a slow ramp
---------------------------
The first read-timing bench took the sense trip from a 36 mV/ns ramp on a spare sense stage
during the transient, to spare a DC sweep of the whole read path. At ss_cold it gave 0.835 V
against 0.727 V from the DC sweep: near its trip the skewed inverter's pull-down carries a few
uA, so its output lags the input by about 3 ns on such a ramp. The bench now sweeps the spare
stage at DC from 0.4 to 1.2 V in 10 mV steps, which costs about 12 s a sample.

Weak latch-enable pull-up ends the read
---------------------------------------
Trials of the planted latch-enable fault showed that with the ``lat_en`` pull-up at 0.42 or
0.84 um the pulse, which the read stop times on its own, ends before ``lat_en`` reaches half
supply at ss_cold, so ``rd`` never changes and the access bench measures nothing. At 1.26 um
the access time at ss_cold, -40 C is 4.89 ns. The product keeps 3 um, and the planted fault uses
1 um (5.12 ns, caught by ``read_access``). The model bench had measured the ``lat_en`` edge from
10 to 90%, which a weak driver never reaches, and now measures it from 10 to 50%.

Power on the new read path
--------------------------
The review of the landed design put the power row within reach with a replica-timed read, a
lighter input capture and smaller read-path sizes. Each step was run with the power bench at tt
(``signoff sim signoff/regfile.toml power --corner tt``) on a copy of the tree, and then on the
project at commit d44f152:

1. Replica bitline and read stop, latches on shared ``rclk`` and ``rclk_b`` phases in place of
   the 26 flops, old sizes: 274.0 uW. The input registers fell from 39.4 to 18.6 uW, but the
   control group rose from 60.2 to 68.9 uW (two clock phases, the read stop and pulse, the
   replica word line) and the sense group from 58.3 to 64.5 uW (the replica's own discharge).
2. With the read stack at 0.63 um, the precharge pair at 0.5 um, the ``pre_b`` driver at
   3.5/0.9 um and the word-line driver pull-up at 2.5 um: 257.2 uW.
3. With the replica word-line copy at a third of the predecoder's size, the latches' clock
   pfets at L = 0.15 um (on in standby, so no leakage), and the address inputs of the
   predecoders and word-line gates, which settle in the low phase, at half size: 248.7 uW.
4. With the enable inputs of the predecoders and the ``pa`` pull-up of the word-line gate at
   0.84 um and the ``pre_b`` pull-down at 0.65 um: 247.7 uW (commit d44f152).

The plan's 235 uW was not reached. Its largest expected saving, about 11 uW from an ``rbl`` that
swings only to the sense trip, does not exist with an inverter sense: at tt the 0.63 um stack
pulls ``rbl`` down at about 6 mV/ps, and seven gates lie between the replica's trip and the end
of the read word line (read stop, ``wl_en_r``, predecoder, word-line driver), so ``rbl`` is at
0 V before the word line closes, as it was before. A bench of the drawn column with separate
supplies (``benches/access.sp`` with ``vrs`` and ``vlat`` apart, at tt) gave 69 fC from the
sense supply per 1 read, of which 45 fC is ``rbl``'s full swing and the rest ``sout`` with the
long keeper's gate. A longer sense pull-down (L = 0.3 um) moved it by less than 2%, and the
16 local latch-enable inverters cost 5.4 fC each a read, about what a shared ``lat_en_b`` wire
across the row would cost, so neither was kept.

Replica layout: untied substrate, a label on a via, a light bitline
-------------------------------------------------------------------
The first LVS of ``rf_repcell`` failed with an untied substrate under both nfets: the vss
metal1 strip began at the via pad on the vss track and missed the substrate tap's contact, so
the strip now starts 0.15 um further left and covers it. Magic then moved the vdd port label
from metal2 to via1, because the label sat at half the cell height where the gate-tie via is,
and a label on a via is no pin; the track labels moved up to the old p-row height. Last, the
replica's bitline extracted at 11.64 fF against the column's 12.38 fF. The difference was the
crossing of the cell's metal1 write word line, which the bare read stack did not have. The
replica cell now draws the same strip, tied to vss as an unselected word line is, and its
bitline extracts at 12.40 fF.

Input window rule written for flops
-----------------------------------
The input-window bench passed a register when q ended right with its clk to q at most 10% over
nominal, taken from the integral of q after the edge. With the latches, an early input moves q
before the edge, the integral clamps at its start and the nominal clk to q comes out near zero
or negative, so the rule meant nothing. A setup case now passes when q ends right and its d to
q, from the data's own change at the pin, is at most 1.1 times that at the largest offset. A
hold case passes when q ends right and never crosses half supply after the edge.

Weak-write rail switch cost the power row
-----------------------------------------
The first ``rf_vwl`` held ``vwl`` at vdd through an 8 um pfet. The write word line then rose
about 15% slower than from vdd itself, the 16 cells and their write drivers fought for longer,
and the power bench at tt gave 250.3 uW against 250 uW (cells 7.3 uW, write drivers 45.3 uW,
against 6.7 and 44.9 uW before; the decoder group did not move). A one-row deck at tt put the
extra at 6.9 fJ a write against a direct vdd connection, falling to 1.3 fJ with a 32 um switch
and 0.7 fJ with 64 um. The switch is now 32 um, and the power bench at tt gives 249.2 uW again
(cells 6.6 uW, write drivers 44.9 uW), the same as before the rail was added
(``signoff sim signoff/regfile.toml power --corner tt``, the first run on a working tree with
the 8 um switch, the second on the design of commit 2594335).

Periphery leaves: shared diffusion and split gate pads
------------------------------------------------------
Two kit devices of unequal width that overlap at a shared diffusion contact get contact cuts
that do not line up, which KLayout's deck flags (licon.2), and a wide device drawn with nf = 2
gets its gate pads on alternate sides even with the top and bottom contacts off. In the
word-line driver and the predecoder only devices of equal width now share diffusion, the others
join on local interconnect, and every wide device is drawn as two single-finger halves that LVS
merges. In the input latch the output inverter's 0.84 um pfet cannot share a contact with the
0.42 um devices without a poly-to-diffusion spacing error, so it has its own diffusion strip,
which sets the slice's width at 4.4 um. The weak-write rail's divider has no dummy units,
because the kit generator's dummy parameter draws none for these resistors; an edge shift of 1%
in the end units moves the rail by about 1.4 mV at 1.8 V (an estimate, not simulated).

Drawn periphery leaves, first simulated inside the macro
--------------------------------------------------------
The five leaves pass DRC and LVS alone, but their first cut is too slow and draws too much
charge once the macro's benches simulate their extraction. In a trial on the design of commit
0877b7d, with the leaves given layout keys in a copy of ``signoff/regfile.toml`` (not committed),
the access bench at ss_cold, -40 C gave a read access of 7.33 ns against the 5 ns limit, and the
power bench at tt gave 303.4 uW against 250 uW. One leaf at a time showed where it comes from.
With only ``rf_ctrl`` extracted, clk to ``wl_en_r`` is 3.77 ns against 1.94 ns and ``rdone`` to
``lat_en`` 1.60 against 0.62 ns, because the drawn block puts 4 to 6 fF of wire on the nodes of
its delay chain and latch-pulse stages (``dly`` 6.3 fF, ``c3`` 6.0 fF, ``ck1`` 4.3 fF, ``stop_n``
9.3 fF), whose W 0.42 um, L 0.8 and 1 um devices were sized for the schematic's gate loads
alone. With only ``rf_dlat`` extracted, clk to ``rclk`` doubles (0.47 to 0.98 ns) but the access
does not move, and with only the predecoder or only the word-line driver extracted the access
moves by less than 2%. In the power run the control group rose from 61.6 to 100.0 uW, the
decoders from 40.7 to 50.0 uW and the input latches from 17.7 to 23.6 uW. Part of that is
counted twice: the estimated clock-phase and predecoded-line wires of ``spice/rf_loads.spice``
stay in the netlist while the extracted latches and predecoders hold their own share of those
wires.

The control block was then drawn a second time with each slow stage beside the one it drives
and the slow nodes on local interconnect (``c3`` now 0.95 fF, ``c1`` 0.55 fF, ``dly`` 3.9 fF).
With only ``rf_ctrl`` extracted, the read access at ss_cold, -40 C came to 5.55 ns (clk to
``wl_en_r`` 2.49 ns, ``rdone`` to ``lat_en`` 1.14 ns), and with all five leaves extracted to
5.65 ns. A probe of the delay per fF of added wire found the chain's outputs the most sensitive
(``c3`` 0.24 ns/fF, ``c1`` 0.17 ns/fF), and even the shortest link from one stage to the next
is about 0.5 fF. Part of the gap is not wire at all: Magic's extraction writes no ``nrd`` and
``nrs``, so the device model's default source and drain resistance applies, while the
schematics set both to 0. With every wire capacitance of the extracted ``rf_ctrl`` set to zero
the bench still gave 4.61 ns, and with ``nrd=0 nrs=0`` added as well exactly the schematic's
4.45 ns. The drawn column and replica are extracted the same way, so part of their 10 to 15%
over the schematic may be this resistance too (not measured). These runs were made in copies of the
project with only the layout keys changed. What is left is a change of the schematic, sized on
the extraction: shorter channels in the first stages of the delay chain, or a stronger read-stop
latch and replica driver, with the decode guard checked again. The power trial above was run
with the first drawing of the control block only.
