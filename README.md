# rf16x16 register file

rf16x16 is a 16-word by 16-bit register file for SKY130 with one write port and one read
port, built from 8T cells. It holds the telemetry and configuration space of a
power-management chip: a sequencer writes one word while a host reads another in the same
50 MHz cycle. It runs from 1.6 to 1.95 V over -40 to 125 C, and its main figure is zero bit
errors with both ports active. Every block is a transistor circuit on the kit's devices. No
block is drawn yet, so every figure below comes from the schematic.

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

The leaf cells are xschem schematics in `cells/`. The column, the array, the decoders and the
macro are SPICE in `spice/`, and the estimated wire loads sit in `spice/rf_loads.spice`. The
array is typed out by `scripts/gen_array.py`.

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

While the latch is open at the start of a read, a bit that stays 1 dips low until the read
bitline has discharged (0.35 ns in the access bench at tt, see the read cycles below), so rd
must be sampled after the access time.

## Operation

At the rising edge of clk the 26 input registers capture both ports, and the decoders and
write drivers settle behind them. `rf_ctrl` delays clk through a chain that outlasts register
plus decode by at least 25% at every corner, and then raises the word-line enables. The write
word line rises only with we, the read word line and the latch enable only with re. The read
bitline is released from precharge just before the read word line rises. A stored 1
discharges it through the two-transistor read stack, the skewed-inverter sense switches, and
the transparent latch passes the bit to rd. The falling edge of clk closes the word lines and
the latch, and precharge restarts only after the read word line has fallen.

The bitcells, flops and latches power up in an unknown state, so every bench writes or presets
what it reads. With clk stopped low every register and latch holds its state statically.

## Results

Figures are from the schematic and from the run `signoff run signoff/regfile.toml` of
2026-12-25 (commit fe96d13), except where a row names another run. Corners are tt (1.8 V, 27 C),
ss_cold (1.6 V, -40 C), ff_hot (1.95 V, 125 C), sf_cold (1.6 V, -40 C) and fs_hot (1.6 V,
125 C).

| Row | Limit | Figure | Where |
|---|---|---|---|
| Pattern write and read, both ports at 50 MHz (bit errors) | 0 | 0 | all five corners |
| Read access, clk to latched rd | at most 5 ns | 3.12 ns (1.86 ns at tt) | ss_cold, -40 C |
| Read-bitline margin above the sense trip, 15 leaking cells | at least 200 mV | 1010 mV | ff_hot |
| Hold noise margin at 1.6 V, mean of 30 mismatch samples | at least 180 mV | 531 mV | sf_cold |
| Hold noise margin at 1.6 V, sigma (stretch) | at most 50 mV | 31.8 mV | sf_cold |
| Hold noise margin, worst mean less 4 sigma | at least 180 mV | 403 mV | |
| Word-line write margin at 1.6 V, mean of 30 mismatch samples | at least 200 mV | 588 mV | fs_hot |
| Word-line write margin at 1.6 V, sigma (stretch) | at most 50 mV | 29.0 mV | fs_hot |
| Word-line write margin, worst mean less 4 sigma | at least 200 mV | 472 mV | |
| Power, both ports at 50 MHz on random data | at most 250 uW | 238.0 uW | tt |
| Standby current (stretch) | at most 5 uA | 0.69 uA | ff_hot |
| Input setup at the pins | at most 0.3 ns | -0.08 ns | ss_cold |
| Input hold at the pins | at most 0.6 ns | 0.44 ns | sf_cold |
| Precharge restart after the read word line falls | at least 0 | 0.30 ns | ff_hot |
| Read enable over register plus decode delay | at least 1.25 | 1.63 | ff_hot |
| Precharge release before the read word line rises | at least 0 | 0.17 ns | ff_hot |
| Power run, wrong bits over all 16 addresses | 0 | 0 | tt |
| Standby run, weak cells and wrong bits | 0 | 0 | ff_hot |

The last seven rows are the project's own, in `signoff/regfile.toml`. The mismatch rows use
fixed seeds. The read access and read-bitline rows are set on the extracted column, and they
stand on the schematic column until it is drawn. These rows are not measured yet: the model's
agreement with the transistors, the March C- coverage, bench and reset test, the flow's
violations and slack, and the extracted access time against the frozen reference
(1.863 ns at tt, in `sizing/reference.toml`).

The power at tt splits as follows.

| Group | Power (uW) |
|---|---|
| Control and clock buffer (`rf_ctrl`) | 49.7 |
| Write drivers | 46.8 |
| Precharge and sense | 41.4 |
| Input registers (26 `rf_dff`) | 34.2 |
| Decoders and word-line drivers | 33.9 |
| Output latches | 27.9 |
| Cells | 4.2 |
| Total | 238.0 |

Of the 0.69 uA standby current at ff_hot, the cells draw 0.43 uA and the periphery 0.26 uA.

![Read cycles at typical](doc/read_cycle.png)

The plot is made by `make plots` (`scripts/plot_read_cycle.py` on the access bench at tt).

Rows of the specification still open are listed in `signoff/pending` with their figures and
reasons, and CI prints that list. The March C- engine, the model, the OpenROAD flow and the
drawn column are not built yet.

## Sign-off

The project needs the `signoff` command, which holds every figure to the specification's
limits (`signoff/regfile.limits.toml`, a locked copy) and to the project's own rows in
`signoff/regfile.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off.
Today the verdict is SIGNOFF OPEN: every failing row is on the pending list.

## Getting started

The machine needs ngspice, xschem, the sky130A PDK under `$PDK_ROOT` and `signoff`. Missing
apt tools and the Python packages are installed by the commands below.

```
make pattern    # main job: the whole macro writes and reads its pattern at typical
make test       # tests, netlists and the whole sign-off (what CI runs)
```

`make bench BENCH=access CORNER=ss_cold` runs one bench at one corner while working, and
`make freeze` writes the schematic access time at typical into `sizing/reference.toml`.

In the sign-off run above, each whole-macro run took, on one thread: pattern 224 to 250 s
(229 s at ss_cold), power 421 s, leakage 127 s and the input-window bench 187 to 205 s. The
whole `signoff run` took 782 s on 8 cores. The whole `.ci/run`, with an empty HOME in a fresh
clone of commit bb6d26d, passed in 808 s on 8 cores, with pattern at 226 to 243 s (227 s at
ss_cold), power at 468 s and leakage at 169 s.

## Documents

`doc/design_review.rst` lists the findings of the design review and what covers each one.
`doc/failures.rst` keeps each design failure met so far, with its cause and fix.
