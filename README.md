# rf16x16 register file

rf16x16 is a 16-word by 16-bit register file for SKY130 with one write port and one read
port, built from 8T cells. It holds the telemetry and configuration space of a
power-management chip: a sequencer writes one word while a host reads another in the same
50 MHz cycle. It runs from 1.6 to 1.95 V over -40 to 125 C, and its main figure is zero bit
errors with both ports active. A March C- engine (`rf_bist`) in front of the macro lets the
production tester screen weak cells at 1.6 V, and a real-number SystemVerilog model stands in
for the macro in system simulation. Every block of the macro is a transistor circuit on the
kit's devices. The read is timed by a replica bitline, which ends the read word line, opens the
output latch once and restarts the precharge, so `rd` changes once a read. The inputs are
captured by latches that are open while clk is low. The critical column (sixteen cells, write
driver, precharge and sense, output latch) and the replica bitline are drawn in Magic, and
every bench that holds them simulates their extraction. The periphery leaves (word-line
driver, predecoder, control block, input latch and weak-write rail) are drawn too and pass DRC
and LVS alone, but they are not yet placed into the macro, so the benches simulate their
schematics with estimated wires.

The datasheet, with ports, timing, curves, the test mode and the model, is
[doc/datasheet.rst](doc/datasheet.rst).

## Block diagram

```
 test_mode, start, weak_en ─► rf_bist: March C- engine and input multiplexer ─► done, fail, fail_addr, fail_pass
 sys_* ports ──────►    │ we, wa, wd, re, ra, wk            ▲ rd
                        ▼                                   │
 clk ─────────► rf_ctrl ──► rclk, rclk_b, wl_en_w, wl_en_r, pre_b, lat_en, rwlr
                  ▲ rdone ◄── rf_replica: 16 rf_repcell and the column's sense, on rwlr
 we, wa[3:0] ─► rf_dlat x5 ──► write decoder (rf_predec x2, rf_wldrv x16) ─► wwl[15:0]
 wk ─────────► rf_vwl ──► vwl, the write word-line drivers' rail
 re, ra[3:0] ─► rf_dlat x5 ──► read decoder  (rf_predec x2, rf_wldrv x16) ─► rwl[15:0]
 wd[15:0] ───► rf_dlat x16 ─► rf_wdrv x16 ─► wbl, wblb ─┐
                                                         ▼
                        rf_array: 16 columns, each 16 rf_bitcell on wbl, wblb and rbl
                                  rbl ─► rf_rdsense ─► rf_olatch ─► rd[15:0]
```

The leaf cells are xschem schematics in `cells/`, and the drawn ones have a Magic Tcl script
each in `layout/`. The column, the replica, the array, the decoders and the macro are SPICE in
`spice/`, and the estimated wire loads of the undrawn blocks sit in `spice/rf_loads.spice`. The
column, the replica and the array are typed out by `scripts/gen_array.py`. The engine is
`rtl/rf_bist.sv`, the model `model/rf16x16_model.sv`, and the engine's flow script is in
`flow/`.

## Results

Figures are from the sign-off inside the fresh-clone CI run of commit 725088d (2026-12-26,
8 cores, 1596 s for the whole CI): column and regfile both ended SIGNOFF PASS. Rows marked extracted simulate the extraction of the drawn
column and replica inside the schematic periphery (signoff labels such a mixed netlist "met on
the schematic" and lists the undrawn blocks in its notes; the run folders' `cells.spice` hold
both extractions). Corners are tt (1.8 V, 27 C), ss_cold (1.6 V, -40 C), ff_hot (1.95 V,
125 C), sf_cold (1.6 V, -40 C) and fs_hot (1.6 V, 125 C). The rows of the access bench are
judged at -40, 27 and 125 C at every corner.

| Row | Limit | Figure | Where | From |
|---|---|---|---|---|
| Pattern write and read, both ports at 50 MHz (bit errors) | 0 | 0 | all five corners | extracted |
| Read access, clk to latched rd | at most 5 ns | 4.45 ns (2.57 ns at tt) | ss_cold, -40 C | extracted |
| Read-bitline margin above the sense trip, 15 leaking cells | at least 200 mV | 1009 mV | ff_hot | extracted |
| Hold noise margin at 1.6 V, mean of 30 mismatch samples | at least 180 mV | 531 mV | sf_cold | schematic |
| Hold noise margin at 1.6 V, sigma (stretch) | at most 50 mV | 31.8 mV | sf_cold | schematic |
| Hold noise margin, worst mean less 4 sigma | at least 180 mV | 403 mV | | schematic |
| Word-line write margin at 1.6 V, mean of 30 mismatch samples | at least 200 mV | 575 mV | fs_hot | schematic |
| Word-line write margin at 1.6 V, sigma (stretch) | at most 50 mV | 28.9 mV | fs_hot | schematic |
| Word-line write margin, worst mean less 4 sigma | at least 200 mV | 459 mV | | schematic |
| Power, both ports at 50 MHz on random data | at most 250 uW | 249.2 uW | tt | extracted |
| Model against the transistors on read access | at most 10% | 6.6% | ff_hot | model |
| March C- coverage of the injected faults | 100% | 100% (6784 faults) | | model |
| Logic bench of the engine, failed checks | 0 | 0 | | Icarus |
| Reset test, unknown outputs | 0 | 0 | | Icarus |
| Engine's flow: routing and antenna violations | 0 | 0 | | OpenROAD |
| Engine's flow: worst setup slack, slow / fast, 5% derate | at least 0 | 2.095 / 4.125 ns | | OpenROAD |
| Engine's flow: worst hold slack, slow / fast, 5% derate | at least 0 | 0.666 / 0.207 ns | | OpenROAD |
| Engine's flow: derate applied early and late | at least 5% | 5% | | OpenROAD |
| Standby current (stretch) | at most 5 uA | 0.76 uA | ff_hot | extracted |
| Extracted access against the schematic access at typical (stretch) | at most 3.5% | missed: 11 to 13% (Layout table) | tt | extracted |
| Read timing: rbl below the sense trip when the latch opens, mean of 30 samples | at least 100 mV | 626 mV | sf_cold | extracted |
| Read timing, sigma (stretch) | at most 50 mV | 36.0 mV | ss_cold | extracted |
| Read timing, worst mean less 4 sigma | at least 100 mV | 481 mV | | extracted |
| Read-timing run, wrong reads in 90 mismatch samples | 0 | 0 | ss_cold, sf_cold, fs_hot | extracted |
| Input setup at the pins | at most 0.3 ns | 0.08 ns | ss_cold | schematic |
| Input hold at the pins | at most 0.6 ns | 0.27 ns | fs_hot | schematic |
| Input latches open after both word lines are off | at least 0 | 0.49 ns | ff_hot | extracted |
| Precharge restart after the read word line is off (rwl at 0.1 vdd to pre_b at 0.9 vdd) | at least 0 | 0.51 ns | ff_hot, -40 C | extracted |
| Read enable over capture plus decode delay, from the address change | at least 1.25 | 2.10 | sf_cold, -40 C | schematic |
| Precharge release before the read word line rises | at least 0 | 0.10 ns | ff_hot, -40 C | extracted |
| Access run, reads that end wrong, change more than once, or dip in a 1 after 1 | 0 | 0 | every corner and temperature | extracted |
| Power run, wrong bits over all 16 addresses | 0 | 0 | tt | extracted |
| Standby run, weak cells and wrong bits | 0 | 0 | ff_hot | extracted |
| Weak-write pass: write word line below vdd, at 1.6 and 1.95 V | 150 to 200 mV | 157.7 to 194.1 mV | every corner | schematic |
| Weak-write screen: failing defect in the pass at 27 C over that in normal mode at -40 or 125 C | at most 1 | 0.769 | ff_hot | schematic |
| Word-line write margin in the weak-write pass at 1.6 V, 27 C, mean of 30 samples | at least 100 mV | 414 mV | fs_hot | schematic |
| Weak-write pass write margin, sigma (stretch) | at most 50 mV | 28.6 mV | fs_hot | schematic |
| Weak-write pass write margin, worst mean less 4 sigma | at least 100 mV | 300 mV | | schematic |
| Weak-write faults that the weak-write pass misses, of 512 | 0 | 0 | | model |
| Weak-write faults that fail the normal pass, of 512 | 0 | 0 | | model |

The read-access figures hold with each `rd` driving one kit flop input
(`sky130_fd_sc_hd__dfxtp_1`) and 10 fF of route, the load in every bench that times a read. A
heavier load lengthens the access past the limit at the slow corner, so a longer route must be
buffered. The Layout table named in the stretch row on access is the datasheet's, and the
reference that signoff's own row on it uses is described under Layout-aware sizing.

The last twenty rows are the project's own, in `signoff/regfile.toml`. The write margin is
the smaller of the two write directions of each sample. The read-timing rows come from
`benches/timing.sp`: a 1 read after a 0 with every device on its mismatch draw, where the
figure is how far the main column's `rbl` sits below its sense trip (a DC sweep of an identical
sense stage) at the instant `lat_en` rises through half supply. The latch opens before it
closes, so this is the smaller of the two margins. The mismatch rows use fixed seeds. The
read-timing figures moved from 617, 33.4 and 483 mV (commit 966167d) when `rf_vwl` joined the
read-path bench, whose devices draw their mismatch from the same seeded sequence: two samples at
ss_cold run with and without `rf_vwl` gave other sense trips for the same seeds.

The power row is met, with 0.8 uW to spare. The plan's second budget aimed at 235 uW, which
was not reached. The input latches saved about 21 uW in the registers, but their two clock
phases cost most of it back in the control group, and a replica-timed read does not cut the
read bitline's swing with an inverter sense, because `rbl` is at 0 V before the read word line
can close. The steps and their power runs are in doc/failures.rst, and the per-group budget
with each group's C V^2 f is in the datasheet. The sizing loop's read stack of 0.70 um, up from
0.63 um, accounts for about 1.5 uW of the figure.

### Model

The model's parameters come from block decks run at each corner by `scripts/model_bench.py`:
the controller with its loads (clk to `wl_en_r`, `wl_en_r` to the replica word line, and
`rdone` from a kit buffer to `lat_en`), the decoder and word-line driver with the row load, the
column (read-stack and keeper currents over the swing to the sense trip, the read-bitline
capacitance from two opposite charge ramps, the trip, the sense delay at the in-circuit bitline
slope), which stands for the replica's bitline too, and the latch into the rd load. The same
bench runs the transistor read path (the access bench's circuit and reads) only to compare, and
then the model in Icarus with the parameters found. Figures from the run above.

| Corner | t_clk_wlen (ns) | t_wlen_rwl (ns) | t_wlen_rwlr (ns) | c_rbl (fF) | dv_trip (mV) | i_stack (uA) | i_keeper (uA) | t_sense (ns) | t_rdone_laten (ns) | t_laten_rd (ns) | Model (ns) | Transistors (ns) | Error |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.106 | 0.380 | 0.292 | 23.05 | 965 | 183.1 | 7.42 | 0.116 | 0.418 | 0.370 | 2.429 | 2.567 | 5.4% |
| ss_cold | 1.960 | 0.600 | 0.485 | 22.69 | 874 | 127.3 | 4.16 | 0.184 | 0.740 | 0.687 | 4.217 | 4.452 | 5.3% |
| ff_hot | 0.784 | 0.301 | 0.217 | 23.15 | 1008 | 221.3 | 9.54 | 0.085 | 0.313 | 0.262 | 1.771 | 1.896 | 6.6% |
| sf_cold | 1.711 | 0.578 | 0.438 | 21.13 | 997 | 175.7 | 3.95 | 0.149 | 0.704 | 0.580 | 3.704 | 3.933 | 5.8% |
| fs_hot | 1.386 | 0.470 | 0.366 | 24.38 | 701 | 99.8 | 5.03 | 0.174 | 0.480 | 0.474 | 3.060 | 3.252 | 5.9% |

The model is 5 to 7% fast at every corner. Its bitline term starts the full stack current at
the word line's half-supply point, while the word line is still rising, so the modelled
discharge of the replica takes about half of the transistors' time (0.13 against 0.21 ns at tt).

### Mismatch

The macro has no trim, so its cells must hold and write with the margins that mismatch
leaves. `make mc` runs the hold and write benches with 1000 fixed-seed samples (seeds 1 to
1000) at the corners where CI finds each worst, and `scripts/mc_summary.py` summarises them
(about an hour on five cores shared with other runs, on commit abe0ca8).

| Bench | Corner | Mean (mV) | Sigma (mV) | Lowest (mV) | Mean - 4 sigma (mV) | Lowest (sigmas) |
|---|---|---|---|---|---|---|
| hold | fs_hot | 616.7 | 17.8 | 543.1 | 545.3 | -4.12 |
| hold | sf_cold | 537.7 | 27.2 | 451.4 | 429.0 | -3.18 |
| hold | ss_cold | 672.0 | 25.8 | 589.0 | 569.0 | -3.22 |
| write | fs_hot | 580.9 | 25.8 | 496.9 | 477.9 | -3.26 |
| write | sf_cold | 776.6 | 24.9 | 690.9 | 677.2 | -3.45 |
| write | ss_cold | 646.3 | 25.0 | 560.9 | 546.2 | -3.41 |

The lowest of 1000 Gaussian samples falls on average 3.23 sigma below the mean. Five of the
six runs land within 0.25 sigma of that. The hold margin at fs_hot has one sample at 4.12
sigma, a tail somewhat heavier than Gaussian, but fs_hot has the largest hold margin of the
three and that sample still holds 543 mV. The write runs' lowest samples sit 0.03 to 0.22 sigma
further out than a Gaussian tail. The worst 30-sample figures in CI (403 and 459 mV) sit below
the 1000-sample ones (429 and 478 mV), so the CI extrapolation is not optimistic here.

The read timing under mismatch ran with 500 fixed-seed samples at sf_cold, where CI finds its
margin lowest (`signoff sim signoff/regfile.toml timing --corner sf_cold --samples 500 -j 8`,
then `scripts/mc_summary.py --bench timing`, on commit 46f4be9, 80 minutes on 8 cores shared
for part of the time with a CI run). `make mc` asks for 1000 samples, which take about 30 s each
on one core here; 1000 did not fit the session that ran it, so 500 were run and are recorded.

| Bench | Corner | Samples | Mean (mV) | Sigma (mV) | Lowest (mV) | Mean - 4 sigma (mV) | Lowest (sigmas) |
|---|---|---|---|---|---|---|---|
| timing | sf_cold | 500 | 615.9 | 28.8 | 536.7 | 500.6 | -2.75 |

No sample read wrong. The lowest of 500 Gaussian samples falls on average 3.02 sigma below the
mean, and the lowest here sits at 2.75 sigma, so the tail is no heavier than Gaussian. The
figure's spread is mostly the sense trip's own mismatch: at the instant the latch opens, the
main `rbl` is within 30 mV of ground in every sample (-28 to -3 mV).

### Layout-aware sizing

The matched groups (read stack, precharge pair, write-driver pair) take their widths from
`sizing/groups.toml`, which `scripts/groups.py` writes into the schematics and which the
layout scripts read. `make sizing` runs `scripts/size_loop.py`: each of twelve steps tries one
step up and one down of every group in six worker copies, redraws and re-extracts the column and
the replica, simulates the access bench at typical, and keeps the move closest to the frozen
reference, with ties (within 1 ps) to the smaller area. Area is the sum of the column's and the
replica's GDS bounding rectangles, from gdstk. Every evaluation is in `sizing/loop_record.csv`.

The read stack's upper bound comes from the power budget. Each 0.07 um step adds about 7 fF a
cycle (the gates on `rwl`, the junctions on 17 bitlines), about 1.1 uW, and the macro drew 247.7
uW at 0.63 um against the 250 uW row, so the bound is 0.70 um. The other bounds are design
limits.

The reference is the access bench's time at typical, frozen by `make freeze`
(`sizing/reference.toml`). The first, 1.8843 ns, was frozen on commit abe0ca8 before any
layout, as a schematic figure. The replica and the input latches changed the read path, so it
was frozen once more on commit d44f152, before the replica's layout was committed: 2.5217 ns.
That freeze ran with the drawn column extracted, so the present reference already holds the
column's wiring and is not a schematic figure. The file keeps the first reference beside the
new.

The loop on the new design ran once, on commit 47803dd:

| Step | Move | Read stack (um) | Precharge (um) | Write driver (um) | Access (ns) | Error | Area (um2) |
|---|---|---|---|---|---|---|---|
| 0 | start | 0.63 | 0.5 | 0.84 | 2.5878 | 2.6% | 736.4 |
| 1 | read stack up | 0.70 | 0.5 | 0.84 | 2.5675 | 1.8% | 736.4 |
| 2 to 12 | write driver up and down | 0.70 | 0.5 | 0.84 or 0.98 | 2.5675 | 1.8% | 736.4 or 737.3 |

After step 1 the read stack sat at its bound, and a wider precharge pair moved the access time
away from the reference (2.5694 ns at 0.6 um). No move changed the access time by 1 ps, so the
loop walked the write driver up and down between its two smallest widths, and the best sizes
are those of step 1. The loop ends 1.8% from that reference (the figure that signoff prints for
row `access_vs_reference`), and the stretch row, taken against the schematic read path, is
missed by 11 to 13% at tt (the datasheet's Layout table, schematic runs of commit 2f470f2
against the extracted runs of commit 966167d).

The first loop, on the earlier design (commit 4002abc, record in the history of
`sizing/loop_record.csv`), went from 2.1026 to 2.0455 ns against 1.8843 ns by widening the read
stack from 0.63 to 1.05 um and narrowing the precharge pair to 0.9 um and the write driver to
0.84 um, and ended at 8.6%. That wider stack was one of the loads that put the power row out of
reach, which is why the bound now comes from the budget.

### Weak-write pass

A resistive defect in a cell's write path (a poor contact or via in series with a write access
device) lowers the write margin as the die warms, so a March C- at 1.6 V and room temperature
passes a cell that fails to write at 125 C in the field. The engine therefore runs a second
pass with the write word lines about 0.1 vdd below vdd, where such a cell fails at 27 C.

We lower the rail on chip, from a test input. `rf_vwl` feeds the 16 write word-line drivers:
in normal use a 32 um pfet holds its output `vwl` at vdd, and with `wk` high that switch is off
and a string of ten equal poly resistors, enabled by an nfet footer, holds `vwl` at 0.9 vdd.
The engine drives `wk`, so one start runs both passes, and the tester only sets `weak_en` and
reads `fail_pass`. The drop is a ratio of matched units, so it needs no reference and follows
vdd (157.7 to 159.2 mV at 1.6 V and 192.7 to 194.1 mV at 1.95 V at every corner, from a
transient of a written row), and the string draws 30 to 38 uA only while the pass runs. A supply pin lowered
by the tester would have cost a pin and a tester channel, and the tester would have to stop
the engine between the passes. A word line draws no DC current, so the divider's 4.5 kOhm
source only slows the word line's rise in the pass (1.0 to 2.5 ns to 0.8 vdd).

The screen bench (`scripts/screen_bench.py`) puts a resistance at the bitline end of one write
access device of one cell, on each side in turn, in one write cycle of the macro's write path
(clock, control, input latch, decoder and word-line driver on `rf_vwl`, write driver, a column
of 16 cells), and bisects to 1 kOhm the resistance at which the write fails, at 1.6 V: in
normal mode at -40 and 125 C and in the weak-write pass at 27 C.

| Corner (process) | Normal, -40 C (kOhm) | Normal, 125 C (kOhm) | Weak-write pass, 27 C (kOhm) | Ratio |
|---|---|---|---|---|
| tt | 93.8 / 98.6 | 62.5 / 62.5 | 45.9 / 46.9 | 0.750 |
| ss_cold | 139.6 / 143.6 | 83.0 / 83.0 | 58.6 / 58.6 | 0.706 |
| ff_hot | 70.3 / 73.2 | 50.8 / 50.8 | 39.1 / 39.1 | 0.769 |
| sf_cold | 89.8 / 102.5 | 85.9 / 87.9 | 57.6 / 57.6 | 0.670 |
| fs_hot | 69.3 / 69.3 | 41.0 / 41.0 | 27.3 / 27.3 | 0.667 |

Each cell gives the failing resistance on the q side and the qb side, and the ratio is the
larger over both sides of the weak-pass figure over the smaller normal-mode one (row
`screen_ratio`, at most 1). Every defect that stops a write in the field, hot or cold, stops it
in the weak-write pass at 27 C, with 23 to 33% to spare. On a fast-NMOS, slow-PMOS die, for
example, a normal write fails at 125 C from 41.0 kOhm and at -40 C only from 69.3 kOhm, and
the weak-write pass at 27 C fails it from 27.3 kOhm. The bisection stops within 1 kOhm, which
moves a ratio by less than 0.05. Figures from
`signoff sim signoff/regfile.toml screen --corner tt,ss_cold,ff_hot,sf_cold,fs_hot` on the
design of commit 2594335.

A cell with no defect must still write in the weak-write pass, so the write bench runs against
the rail of `rf_vwl` at 1.6 V, 27 C (`benches/write_weak.sp`). With 30 fixed-seed mismatch
samples at each process, the lowest mean is 414 mV at fs and the largest sigma 28.6 mV, so
mean less 4 sigma is 300 mV against the 100 mV goal. A 1000-sample run at fs (`make mc-weak` on commit 2594335)
gave a mean of 419.2 mV, a sigma of 25.5 mV, mean less 4 sigma 317.1 mV and a lowest sample of
330.0 mV, 3.49 sigma below the mean (a Gaussian's lowest of 1000 falls near 3.23 sigma); its
histogram is `doc/weak_write_margin.png`. The engine's side is checked on the model: 512
weak-cell faults (every bit, each direction) all pass the normal pass and all fail the
weak-write pass with `fail_pass` high and the right address.

### Planted faults

Six planted faults are patches in `tests/faults/` that signoff applies to a copy of the
project. In `signoff/macro.toml` a metal1 strap from the word-line driver's pfet source to its
vdd track must be caught by that leaf's LVS. In `signoff/column.toml` the read stack's lower gate on qb, once in the cell's
schematic and once in its layout, must be caught by LVS. In `signoff/regfile.toml` the
`lat_en` driver's pull-up sized for one latch (1 um instead of 3 um) must fail read_access (it
moves the model's rdone-to-`lat_en` parameter at ss_cold from 0.74 to 1.16 ns, and the access
time at ss_cold, -40 C to 5.12 ns), the engine's second background left at 0x0000 must fail
bist_coverage (it misses the 960 coupling faults inside a word that the 0x5555 background finds),
and the rail switch of `rf_vwl` with its gate on vss, so that the weak-write pass keeps the full
word-line level, must fail screen_ratio (a copy with the patch gave 1.33 at fs_hot: the weak
pass then fails the write only from 53.7 kOhm, against 41.0 kOhm in normal mode at 125 C).

## Sign-off

The project needs the `signoff` command, which holds every figure to the specification's
limits (`signoff/regfile.limits.toml`, a locked copy) and to the project's own rows. Its last
line is the verdict, and only SIGNOFF PASS is signed off. There are three configurations:
`signoff/regfile.toml` (kind models) holds every row of the specification on the whole
macro's benches, the model's bench, the engine's logic bench, coverage run and flow, and
`signoff/column.toml` (kind analog) judges the drawn column's and replica's DRC, LVS and
extraction, with read rows on each alone. Both end SIGNOFF PASS in the run above.
`signoff/macro.toml` (kind analog) judges the drawn periphery leaves alone (the word-line
driver at the cell pitch, the predecoder, the control block, the input latch and the
weak-write rail): DRC, LVS and extraction of each, the weak-write rail's drop on the extracted
rail, driver and cells (row `rail_drop_drawn`), and a planted layout fault in the word-line
driver that its LVS must catch. The macro is not assembled yet, and `signoff/pending` lists
what that still leaves open.

## Getting started

The machine needs ngspice, xschem, Magic, Icarus Verilog, Yosys with read_slang, OpenROAD with
its flow scripts under `$FLOW_HOME`, the sky130A PDK under `$PDK_ROOT` and `signoff`. Missing
apt tools and the Python packages are installed by the commands below.

```
make pattern    # main job: the whole macro writes and reads its pattern at typical
make test       # tests, netlists, layout and the whole sign-off (what CI runs)
```

`make bench BENCH=access CORNER=ss_cold` runs one bench at one corner while working, and
`make layout` draws the column and the replica into build/layout. `make model CORNER=sf_cold`,
`make logic`, `make coverage` and `make flow` run the model's bench, the engine's logic bench,
its coverage run and its flow alone. Longer runs are make targets outside CI: `make mc` (the
1000-sample mismatch runs of the cell margins, of the weak-write margin and of the read timing,
also apart as `make mc-cells`, `make mc-weak` and `make mc-timing`), `make sizing` (the
sizing loop, which rewrites the group table, the schematics and `sizing/loop_record.csv`) and
`make plots` (the datasheet's curves; it runs a power bench of about 11 minutes). `make freeze`
writes the access bench's time at typical into `sizing/reference.toml`, with the blocks that
have a layout key in `signoff/regfile.toml` simulated from their extraction. It runs only
before a new read path is drawn.

In the sign-off run of commit 966167d, each long run took, on one thread: pattern 260 to 295 s, power
657 s, standby 214 s, the input-window bench 127 to 147 s, the read-timing bench about 30 s a
sample and the access bench 13 to 26 s a run. The whole `signoff run` of regfile took 1151 s
on 8 cores (spec 1094 s, faults 57 s), and the column's 19 s. The whole `.ci/run`, with an
empty HOME in a fresh clone of commit 2f470f2 beside the project, passed in 1192 s on 8 cores
(248 tests passed, column and regfile SIGNOFF PASS). A fresh clone of commit 3ab83db passed the
same way in 1739 s, with a pattern run and up to three other ngspice runs sharing the machine.
With the weak-write pass, a fresh clone of commit 725088d passed in 1596 s with nothing else
running (285 tests passed, column and regfile SIGNOFF PASS; regfile's spec check took 1358 s
and its three planted faults 212 s, the pattern runs 280 to 318 s and the power run 729 s).
With the periphery leaves drawn (`signoff/macro.toml` added), a fresh clone of commit d0877c9
passed in 1594 s with nothing else running (286 tests passed, column, macro and regfile
SIGNOFF PASS, every regfile figure as in the run of 725088d).

## Documents

`doc/datasheet.rst` is the datasheet. `doc/design_review.rst` lists the findings of the design
review and what covers each one. `doc/failures.rst` keeps each design failure met so far, with
its cause and fix.
