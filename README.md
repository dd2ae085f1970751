# rf16x16 register file

rf16x16 is a 16-word by 16-bit register file for SKY130 with one write port and one read
port, built from 8T cells. It holds the telemetry and configuration space of a
power-management chip: a sequencer writes one word while a host reads another in the same
50 MHz cycle. It runs from 1.6 to 1.95 V over -40 to 125 C, and its main figure is zero bit
errors with both ports active. A March C- engine (`rf_bist`) in front of the macro lets the
production tester screen weak cells at 1.6 V, and a real-number SystemVerilog model stands in
for the macro in system simulation. Every block of the macro is a transistor circuit on the
kit's devices. The critical column (sixteen cells, write driver, precharge and sense, output
latch) is drawn in Magic, and every bench that holds it simulates its extraction. The
decoders, the control block and the input registers are schematics.

The datasheet, with ports, timing, curves, the test mode and the model, is
[doc/datasheet.rst](doc/datasheet.rst).

## Block diagram

```
 test_mode, start ─► rf_bist: March C- engine and input multiplexer ─► done, fail, fail_addr[3:0]
 sys_* ports ──────►    │ we, wa, wd, re, ra                ▲ rd
                        ▼                                   │
 clk ─────────► rf_ctrl ──► rclk, wl_en_w, wl_en_r, pre_b, lat_en
 we, wa[3:0] ─► rf_dff x5 ──► write decoder (rf_predec x2, rf_wldrv x16) ─► wwl[15:0]
 re, ra[3:0] ─► rf_dff x5 ──► read decoder  (rf_predec x2, rf_wldrv x16) ─► rwl[15:0]
 wd[15:0] ───► rf_dff x16 ─► rf_wdrv x16 ─► wbl, wblb ─┐
                                                        ▼
                        rf_array: 16 columns, each 16 rf_bitcell on wbl, wblb and rbl
                                  rbl ─► rf_rdsense ─► rf_olatch ─► rd[15:0]
```

The leaf cells are xschem schematics in `cells/`, and the drawn ones have a Magic Tcl script
each in `layout/`. The column, the array, the decoders and the macro are SPICE in `spice/`,
and the estimated wire loads of the undrawn blocks sit in `spice/rf_loads.spice`. The array is
typed out by `scripts/gen_array.py`. The engine is `rtl/rf_bist.sv`, the model
`model/rf16x16_model.sv`, and the engine's flow script is in `flow/`.

## Results

Figures are from `make signoff` on commit ebd607b (2026-12-25, 8 cores): column ended SIGNOFF
PASS and regfile SIGNOFF OPEN, with the power row its only failing row. Rows marked extracted
simulate the extraction of the drawn column inside the schematic periphery (signoff labels
such a mixed netlist "met on the schematic" and lists the undrawn blocks in its notes). Corners
are tt (1.8 V, 27 C), ss_cold (1.6 V, -40 C), ff_hot (1.95 V, 125 C), sf_cold (1.6 V, -40 C)
and fs_hot (1.6 V, 125 C).

| Row | Limit | Figure | Where | From |
|---|---|---|---|---|
| Pattern write and read, both ports at 50 MHz (bit errors) | 0 | 0 | all five corners | extracted |
| Read access, clk to latched rd | at most 5 ns | 3.54 ns (2.09 ns at tt) | ss_cold, -40 C | extracted |
| Read-bitline margin above the sense trip, 15 leaking cells | at least 200 mV | 1008 mV | ff_hot | extracted |
| Hold noise margin at 1.6 V, mean of 30 mismatch samples | at least 180 mV | 531 mV | sf_cold | schematic |
| Hold noise margin at 1.6 V, sigma (stretch) | at most 50 mV | 31.8 mV | sf_cold | schematic |
| Hold noise margin, worst mean less 4 sigma | at least 180 mV | 403 mV | | schematic |
| Word-line write margin at 1.6 V, mean of 30 mismatch samples | at least 200 mV | 575 mV | fs_hot | schematic |
| Word-line write margin at 1.6 V, sigma (stretch) | at most 50 mV | 28.9 mV | fs_hot | schematic |
| Word-line write margin, worst mean less 4 sigma | at least 200 mV | 459 mV | | schematic |
| Power, both ports at 50 MHz on random data | at most 250 uW | **282.5 uW, not met** | tt | extracted |
| Model against the transistors on read access | at most 10% | 5.9% | sf_cold | model |
| March C- coverage of the injected faults | 100% | 100% (6784 faults) | | model |
| Logic bench of the engine, failed checks | 0 | 0 | | Icarus |
| Reset test, unknown outputs | 0 | 0 | | Icarus |
| Engine's flow: routing and antenna violations | 0 | 0 | | OpenROAD |
| Engine's flow: worst setup slack, slow / fast, 5% derate | at least 0 | 0.905 / 3.897 ns | | OpenROAD |
| Engine's flow: worst hold slack, slow / fast, 5% derate | at least 0 | 0.633 / 0.194 ns | | OpenROAD |
| Engine's flow: derate applied early and late | at least 5% | 5% | | OpenROAD |
| Standby current (stretch) | at most 5 uA | 0.76 uA | ff_hot | extracted |
| Extracted access against the frozen reference (stretch) | at most 3.5% | **11.1%, not met** | tt | extracted |
| Input setup at the pins | at most 0.3 ns | -0.08 ns | ss_cold | schematic |
| Input hold at the pins | at most 0.6 ns | 0.44 ns | sf_cold | schematic |
| Precharge restart after the read word line falls | at least 0 | 0.19 ns | tt | extracted |
| Read enable over register plus decode delay | at least 1.25 | 1.34 | ff_hot | schematic |
| Precharge release before the read word line rises | at least 0 | 0.22 ns | ff_hot | extracted |
| Access run, reads that end wrong or dip in a 1 after 1 | 0 | 0 | all five corners | extracted |
| Power run, wrong bits over all 16 addresses | 0 | 0 | tt | extracted |
| Standby run, weak cells and wrong bits | 0 | 0 | ff_hot | extracted |

The last eight rows are the project's own, in `signoff/regfile.toml`. The write margin is the
smaller of the two write directions of each sample, and the read enable guard takes the later
of the new predecoded line rising and the old one falling. The mismatch rows use fixed seeds.

The power row is out of reach by sizing and stays on the pending list (`signoff/pending`). The
three attempts aimed at it are in doc/failures.rst: the write-driver pull-ups (295.9 to 288.6
uW), the latch enable that removed the dip of rd (292.7 to 282.5 uW), and a trial of smaller
precharge and latch-enable drivers (276.2 uW) that was not kept because it cost 0.41 ns of
access at ss_cold. On the schematic column with estimated wires the power was 244.9 uW. The
drawn column's wiring added about 50 uW across the groups, and every group now sits close to
the switching energy of the loads it must drive. Reaching 250 uW needs a change of
architecture, such as a read word line timed by a replica bitline so that the read bitline
swings only to the sense trip. The breakdown is in the datasheet.

### Model

The model's parameters come from block decks run at each corner by `scripts/model_bench.py`:
the controller with its loads, the decoder and word-line driver with the row load, the column
(read-stack and keeper currents over the swing to the sense trip, the read-bitline capacitance
from two opposite charge ramps, the trip, the sense delay at the in-circuit bitline slope) and
the latch into the rd load. The same bench runs the transistor read path (the access bench's
circuit and reads) only to compare, and then the model in Icarus with the parameters found.

| Corner | t_clk_wlen (ns) | t_wlen_rwl (ns) | c_rbl (fF) | dv_trip (mV) | i_stack (uA) | i_keeper (uA) | t_sense (ns) | t_latch (ns) | t_clk_laten (ns) | t_laten_rd (ns) | Model (ns) | Transistors (ns) | Error |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.162 | 0.351 | 28.08 | 965 | 292.7 | 7.41 | 0.101 | 0.274 | 1.536 | 0.402 | 1.984 | 2.094 | 5.3% |
| ss_cold | 1.986 | 0.553 | 28.08 | 873 | 207.8 | 4.16 | 0.162 | 0.507 | 2.615 | 0.738 | 3.353 | 3.542 | 5.3% |
| ff_hot | 0.879 | 0.285 | 27.80 | 1008 | 346.2 | 9.55 | 0.076 | 0.185 | 1.150 | 0.274 | 1.509 | 1.577 | 4.3% |
| sf_cold | 1.778 | 0.513 | 25.73 | 997 | 272.7 | 3.95 | 0.139 | 0.432 | 2.416 | 0.582 | 2.998 | 3.186 | 5.9% |
| fs_hot | 1.504 | 0.453 | 29.96 | 701 | 163.7 | 5.04 | 0.148 | 0.339 | 1.935 | 0.548 | 2.575 | 2.698 | 4.6% |

The model is 4 to 6% fast at every corner. Its bitline term starts the full stack current at
the word line's half-supply point, while the word line is still rising for another 0.2 to 0.3
ns, so the modelled discharge takes about half of the transistors' time.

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

### Layout-aware sizing

The schematic access time at typical, 1.8843 ns, was frozen in `sizing/reference.toml` before
the first layout. `make sizing` then ran `scripts/size_loop.py` on commit 4002abc: twelve
steps, each trying one step up and one down of the read stack, the precharge pair and the
write-driver pair in six worker copies, redrawing, re-extracting and simulating the access
bench at typical, and keeping the move closest to the reference, with ties (within 1 ps) to
the smaller area. Every evaluation is in `sizing/loop_record.csv`.

| Step | Move | Read stack (um) | Precharge (um) | Write driver (um) | Access (ns) | Error | Area (um2) |
|---|---|---|---|---|---|---|---|
| 0 | start | 0.63 | 1.0 | 1.54 | 2.1026 | 11.6% | 413.8 |
| 1 | read stack up | 0.70 | 1.0 | 1.54 | 2.0951 | 11.2% | 413.8 |
| 2 | read stack up | 0.77 | 1.0 | 1.54 | 2.0903 | 10.9% | 413.8 |
| 3 | precharge down | 0.77 | 0.9 | 1.54 | 2.0750 | 10.1% | 413.8 |
| 4 to 6 | read stack up | 0.98 | 0.9 | 1.54 | 2.0560 | 9.1% | 413.8 |
| 7 | read stack up | 1.05 | 0.9 | 1.54 | 2.0455 | 8.6% | 420.9 |
| 8 to 12 | write driver down | 1.05 | 0.9 | 0.84 | 2.0455 | 8.6% | 416.4 |

The loop reached 8.6% against the 3.5% of the stretch row, which stays printed as unmet. The
later latch-enable change, outside the three groups, moved the access time at typical to
2.094 ns (11.1%).
From step 8 no move changed the access time by 1 ps, and the tie went to the smaller area.
The rest of the gap is the extracted wiring of the sense, latch and word line, which the three
groups cannot move (doc/failures.rst).

### Planted faults

Four planted faults are patches in `tests/faults/` that signoff applies to a copy of the
project. In `signoff/column.toml` the read stack's lower gate on qb, once in the cell's
schematic and once in its layout, must be caught by LVS. In `signoff/regfile.toml` the
latch-enable NOR's upper pull-up left at its 0.42 um minimum must fail read_access (it moves
the model's clk-to-lat_en parameter at ss_cold from 2.62 to 4.00 ns, and the access time at
ss_cold, -40 C to 5.34 ns), and the engine's second background left at 0x0000 must fail
bist_coverage (it misses the 960 coupling faults inside a word that the 0x5555 background
finds). All four were caught in the run above.

There is no feedback amplifier and no self-biased block in the macro, so no stability or
start-up bench applies.

## Sign-off

The project needs the `signoff` command, which holds every figure to the specification's
limits (`signoff/regfile.limits.toml`, a locked copy) and to the project's own rows. Its last
line is the verdict, and only SIGNOFF PASS is signed off. There are two configurations:
`signoff/regfile.toml` (kind models) holds every row of the specification on the whole
macro's benches, the model's bench, the engine's logic bench, coverage run and flow, and
`signoff/column.toml` (kind analog) judges the drawn column's DRC, LVS and extraction, with a
read row on the column alone. Today regfile ends SIGNOFF OPEN, with only the power row failing
and listed in `signoff/pending`, and column ends SIGNOFF PASS.

## Getting started

The machine needs ngspice, xschem, Magic, Icarus Verilog, Yosys with read_slang, OpenROAD with
its flow scripts under `$FLOW_HOME`, the sky130A PDK under `$PDK_ROOT` and `signoff`. Missing
apt tools and the Python packages are installed by the commands below.

```
make pattern    # main job: the whole macro writes and reads its pattern at typical
make test       # tests, netlists, layout and the whole sign-off (what CI runs)
```

`make bench BENCH=access CORNER=ss_cold` runs one bench at one corner while working, and
`make layout` draws the column into build/layout. `make model CORNER=sf_cold`, `make logic`,
`make coverage` and `make flow` run the model's bench, the engine's logic bench, its coverage
run and its flow alone. Longer runs are make targets outside CI: `make mc` (the 1000-sample
mismatch run), `make sizing` (the sizing loop, which rewrites the group table, the schematics
and `sizing/loop_record.csv`) and `make plots` (the datasheet's curves; it runs a power bench
of about 11 minutes). `make freeze` wrote the schematic access time at typical into
`sizing/reference.toml` before the first layout, and is not run again.

In the sign-off run above, each long run took, on one thread: pattern 270 to 292 s, power
656 s, standby 194 s, the input-window bench 165 to 171 s and the model bench 49 to 52 s a
corner. The flow took about 100 s on two cores, the coverage run about 15 s. The whole `signoff
run` of regfile took about 1000 s on 8 cores (spec 948 s, faults 55 s). The whole `.ci/run`,
with an empty HOME in a fresh clone of commit 460a472, passed in 991 s on 8 cores (218 tests
passed, column SIGNOFF PASS, regfile SIGNOFF OPEN with only the power row failing).

## Documents

`doc/datasheet.rst` is the datasheet. `doc/design_review.rst` lists the findings of the design
review and what covers each one. `doc/failures.rst` keeps each design failure met so far, with
its cause and fix.
