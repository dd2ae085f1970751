# rf16x16 register file

rf16x16 is a 16-word by 16-bit register file for SKY130 with one write port and one read
port, built from 8T cells. It holds the telemetry and configuration space of a
power-management chip: a sequencer writes one word while a host reads another in the same
50 MHz cycle. It runs from 1.6 to 1.95 V over -40 to 125 C, and its main figure is zero bit
errors with both ports active. Every block is a transistor circuit on the kit's devices. The
critical column (sixteen cells, write driver, precharge and sense, output latch) is drawn in
Magic, and every bench that holds it simulates its extraction; the decoders, the control block
and the input registers are schematics.

## Block diagram

```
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
typed out by `scripts/gen_array.py`.

## Ports

| Port | Direction | Description |
|---|---|---|
| clk | input | 50 MHz clock, 50% duty; both ports sample at its rising edge |
| we | input | write enable; with we low no write word line rises |
| wa0..wa3 | input | write address |
| wd0..wd15 | input | write data |
| re | input | read enable; with re low no read word line rises and rd holds |
| ra0..ra3 | input | read address |
| rd0..rd15 | output | read data, valid from the access time until the next read cycle |
| vdd, vss | supply | 1.6 to 1.95 V and ground |

| Timing, at the pins | Min | Max | Unit |
|---|---|---|---|
| Input setup to the rising clk edge | 0.3 | | ns |
| Input hold after the rising clk edge | 0.6 | | ns |
| Read access, rising clk to rd | | 5 | ns |

The input registers run on a buffered copy of clk that lags the pin by 0.2 to 0.4 ns, so the
input window sits mostly after the edge. A register on the same clk that drives these inputs
must hold its old output for 0.6 ns, which usually means hold buffers in the driving logic.
A read and a write to the same address in one cycle is outside the contract.

rd changes only where the data read changes. The output latch opens a short delay after the
read word line rises, once the bitline has had time to discharge, so a 1 read after a 1 stays
high through the cycle.

## Operation

At the rising edge of clk the 26 input registers capture both ports, and the decoders and
write drivers settle behind them. `rf_ctrl` delays clk through a chain that outlasts register
plus decode by at least 25% at every corner, and then raises the word-line enables. The write
word line rises only with we, the read word line and the latch enable only with re. The read
bitline is released from precharge just before the read word line rises. A stored 1
discharges it through the two-transistor read stack and the skewed-inverter sense switches.
The latch enable rises a two-inverter delay after the read word-line enable, and the
transparent latch then passes the bit to rd. The falling edge of clk closes the word lines and
the latch, and precharge restarts only after the read word line has fallen.

The bitcells, flops and latches power up in an unknown state, so every bench writes or presets
what it reads. With clk stopped low every register and latch holds its state statically.

## Results

Figures are from the run `signoff run signoff/regfile.toml` of 2026-12-25 on commit 94abd44
(1036 s on 8 cores), except where a row names another run. Every bench that holds the column
(access, read bitline, pattern, power, standby) simulates the extraction of the drawn column,
with the decoders, control, registers and input window still schematic. signoff prints
"met on the schematic" for such a mixed netlist and lists the undrawn blocks in its notes.
The hold and write benches simulate the cell's schematic. Corners are tt (1.8 V, 27 C),
ss_cold (1.6 V, -40 C), ff_hot (1.95 V, 125 C), sf_cold (1.6 V, -40 C) and fs_hot (1.6 V,
125 C).

| Row | Limit | Figure | Where |
|---|---|---|---|
| Pattern write and read, both ports at 50 MHz (bit errors) | 0 | 0 | all five corners |
| Read access, clk to latched rd | at most 5 ns | 3.54 ns (2.09 ns at tt) | ss_cold, -40 C |
| Read-bitline margin above the sense trip, 15 leaking cells | at least 200 mV | 1008 mV | ff_hot |
| Hold noise margin at 1.6 V, mean of 30 mismatch samples | at least 180 mV | 531 mV | sf_cold |
| Hold noise margin at 1.6 V, sigma (stretch) | at most 50 mV | 31.8 mV | sf_cold |
| Hold noise margin, worst mean less 4 sigma | at least 180 mV | 403 mV | |
| Word-line write margin at 1.6 V, mean of 30 mismatch samples | at least 200 mV | 575 mV | fs_hot |
| Word-line write margin at 1.6 V, sigma (stretch) | at most 50 mV | 28.9 mV | fs_hot |
| Word-line write margin, worst mean less 4 sigma | at least 200 mV | 459 mV | |
| Power, both ports at 50 MHz on random data | at most 250 uW | **282.5 uW, not met** | tt |
| Standby current (stretch) | at most 5 uA | 0.76 uA | ff_hot |
| Extracted access against the frozen reference (stretch) | at most 3.5% | **11.1%, not met** | tt |
| Input setup at the pins | at most 0.3 ns | -0.08 ns | ss_cold |
| Input hold at the pins | at most 0.6 ns | 0.44 ns | sf_cold |
| Precharge restart after the read word line falls | at least 0 | 0.19 ns | tt |
| Read enable over register plus decode delay | at least 1.25 | 1.34 | ff_hot |
| Precharge release before the read word line rises | at least 0 | 0.22 ns | ff_hot |
| Access run, reads that end wrong or dip in a 1 after 1 | 0 | 0 | all five corners |
| Power run, wrong bits over all 16 addresses | 0 | 0 | tt |
| Standby run, weak cells and wrong bits | 0 | 0 | ff_hot |

The last eight rows are the project's own, in `signoff/regfile.toml`. The write margin is the
smaller of the two write directions of each sample, and the read enable guard takes the later
of the new predecoded line rising and the old one falling. The mismatch rows use fixed seeds.
The power row is on the pending list: see Power below.

The drawn column and its schematic give these read figures. The schematic column is the same
netlist with no wiring at all, run with `signoff sim signoff/regfile.toml access --schematic`
at every corner and the read-bitline bench the same way at ff_hot, on commit 94abd44.

| Corner | Access, schematic column (ns) | Access, extracted column (ns) |
|---|---|---|
| tt, -40 C / 125 C | 1.87 / 1.93 | 2.05 / 2.12 |
| ss_cold, -40 C / 125 C | 3.23 / 3.00 | 3.54 / 3.28 |
| ff_hot, -40 C / 125 C | 1.31 / 1.43 | 1.46 / 1.58 |
| sf_cold, -40 C / 125 C | 2.90 / 2.46 | 3.19 / 2.70 |
| fs_hot, -40 C / 125 C | 2.56 / 2.46 | 2.81 / 2.70 |
| Read-bitline margin at ff_hot | 1008 mV | 1008 mV |

![Read cycles at typical](doc/read_cycle.png)

The read of row 12 is a 1 after a 1, and rd stays high through it: the latch opens only
after the bitline has had time to discharge. Before that change (commit 165fd24) rd dipped
for 0.36 ns at tt. The plot is made by `make plots` (`scripts/plot_read_cycle.py` on the
access bench at tt).

### Power

On the extracted column the power at tt is 282.5 uW against the 250 uW row, and the row is on
the pending list. It was 244.9 uW on the schematic column with its estimated wire loads
(`signoff sim signoff/regfile.toml power --corner tt` on commit abe0ca8). The drawn column is
6.4 um wide and holds about 51 fF of row wire and 34 fF of bitline a column, and the internal
nodes of its write driver, sense and latch carry wire that the schematic never had. Cutting
the write driver's pull-ups to 1.0 um brought 295.9 uW down to 288.6 uW, the sizing loop's
wider read stack then added 4 uW, and opening the latch after the bitline discharge, which
removed the dip of rd, saved 10 uW. The attempts and the levers left are in doc/failures.rst.

| Group | Schematic column (uW) | Extracted column (uW) |
|---|---|---|
| Control and clock buffer (`rf_ctrl`) | 49.6 | 60.2 |
| Precharge and sense | 41.2 | 58.3 |
| Write drivers | 46.5 | 48.6 |
| Decoders and word-line drivers | 38.9 | 47.0 |
| Input registers (26 `rf_dff`) | 36.3 | 39.4 |
| Output latches | 28.0 | 23.0 |
| Cells | 4.3 | 5.9 |
| Total (the power row) | 244.9 | 282.5 |
| Input pins, apart | 5.4 | 5.4 |

The power row counts the macro's own supply. The charge drawn through its 27 input pins comes
from the driving logic's supply, so it is printed apart (`power.p_pins_uw`) as the input
drivers' supply less that of an unloaded twin set of drivers on the same sources. Each input
changes at most once a cycle, at mid-cycle, on random data and addresses from a seeded file.

Of the 0.76 uA standby current at ff_hot, the cells draw 0.43 uA and the periphery 0.33 uA.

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

### Layout

![Column layout](doc/column_layout.png)

The critical column is drawn by Magic Tcl scripts in `layout/`: one a leaf block (`rf_bitcell`,
`rf_wdrv`, `rf_rdsense`, `rf_olatch`) and `rf_column.tcl`, which stacks the write driver,
sixteen cells at a 2.915 um pitch, the sense block and the latch. Devices come from the kit's
Magic generators, and the scripts paint every wire. The column is 6.4 um wide, with the bitlines
and supplies on vertical met2 tracks (wbl, vcell, wblb, vss, rbl from the left, so vss and
spacing keep rbl away from the write bitlines) and the word lines, `pre_b` and `lat_en` on
horizontal met1 across the full width. `make layout` writes the GDS into build/, and
`signoff run signoff/column.toml` checks DRC in the kit's KLayout deck and Magic's full rules,
LVS, the extraction, and a read through the column alone at tt, ss_cold and ff_hot (0.52,
0.88 and 0.39 ns from the read word line to rd, against 1.8 ns; SIGNOFF PASS on commit
165fd24). Its bounding rectangle is 6.40 x
65.07 um, 416.45 um2 (gdstk, `scripts/plot_layout.py`).

The estimated wires of the undrawn periphery take the extracted word line's 0.25 fF/um and the
drawn pitch (`spice/rf_loads.spice`).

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

### Not built yet

Rows of the specification still open are listed in `signoff/pending` with their figures and
reasons, and CI prints that list: the power row, the real-number model and its agreement with
the transistors, the March C- engine with its benches and coverage, and the OpenROAD flow.

There is no feedback amplifier and no self-biased block in the macro, so no stability or
start-up bench applies.

## Sign-off

The project needs the `signoff` command, which holds every figure to the specification's
limits (`signoff/regfile.limits.toml`, a locked copy) and to the project's own rows. Its last
line is the verdict, and only SIGNOFF PASS is signed off. There are two configurations:
`signoff/regfile.toml` (kind models) holds every row of the specification on the whole
macro's benches, and `signoff/column.toml` (kind analog) judges the drawn column's DRC, LVS
and extraction, with a read row on the column alone and the two planted faults (the read
stack's lower gate on qb, once in the cell's schematic and once in its layout), which its LVS
must catch. Today regfile ends SIGNOFF OPEN, with every failing row on the pending list, and
column ends SIGNOFF PASS.

## Getting started

The machine needs ngspice, xschem, Magic, the sky130A PDK under `$PDK_ROOT` and `signoff`.
Missing apt tools and the Python packages are installed by the commands below.

```
make pattern    # main job: the whole macro writes and reads its pattern at typical
make test       # tests, netlists, layout and the whole sign-off (what CI runs)
```

`make bench BENCH=access CORNER=ss_cold` runs one bench at one corner while working, and
`make layout` draws the column into build/layout. Longer runs are make targets outside CI:
`make mc` (the 1000-sample mismatch run), `make sizing` (the sizing loop, which rewrites the
group table, the schematics and `sizing/loop_record.csv`) and `make plots`. `make freeze`
wrote the schematic access time at typical into `sizing/reference.toml` before the first
layout, and is not run again.

In the sign-off run above, each whole-macro run took, on one thread: pattern 245 to 279 s
(263 s at ss_cold), power 760 s, standby 232 s and the input-window bench 197 to 217 s. The
whole `signoff run` of regfile took 1036 s on 8 cores, and that of column about a minute. The
whole `.ci/run`, with an empty HOME in a fresh clone of commit 41f8538, passed in 1011 s on 8
cores (column SIGNOFF PASS, regfile SIGNOFF OPEN with only pending rows failing).

## Documents

`doc/design_review.rst` lists the findings of the design review and what covers each one.
`doc/failures.rst` keeps each design failure met so far, with its cause and fix.
