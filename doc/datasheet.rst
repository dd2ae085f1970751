rf16x16 register file
=====================

rf16x16 is a 16-word by 16-bit register file for SKY130 with one write port and one read port,
built from 8T cells. It holds the telemetry and configuration space of a power-management chip,
where a sequencer writes one word while a host reads another in the same 50 MHz cycle. It runs
from 1.6 to 1.95 V over -40 to 125 C with zero bit errors while both ports are active. A March C-
engine, ``rf_bist``, sits in front of the macro, so the production tester can screen weak cells
at 1.6 V. A real-number SystemVerilog model stands in for the macro in system simulation.

Every figure below says where it comes from: the transistor schematic, the extracted drawn
column and replica inside the schematic periphery, or the model. Unless a row names another run,
the figures come from ``make signoff`` (``signoff run`` on ``signoff/column.toml`` and
``signoff/regfile.toml``) on commit 966167d, and the rows that the weak-write pass added or
moved from the fresh-clone CI run of commit 725088d, the run of the README's results.

Features
--------

- 16 words of 16 bits, one write port and one read port, both sampled at the rising clk edge
  by input latches that are open while clk is low.
- 8T cells with a decoupled two-transistor read stack, so a read never disturbs a cell.
- Read timed by a replica bitline: the read word line ends, the output latch opens once and the
  precharge restarts when the replica has read, so ``rd`` changes once a read.
- Read access of 4.45 ns at the slowest corner against a 5 ns limit (2.57 ns at 1.8 V, 27 C).
- 249.2 uW with both ports active at 50 MHz on random data, at 1.8 V, 27 C.
- Static decoders and word-line drivers, gated by the port enables, so a cycle with ``we`` low
  writes nothing and a cycle with ``re`` low leaves ``rd`` unchanged.
- Standby current of 0.76 uA at 1.95 V, 125 C, fast corner, with clk stopped low.
- March C- engine with two data backgrounds (0x0000 and 0x5555) and its own input
  multiplexer, 100% coverage of the 6784 injected faults on the model.
- Weak-write test pass: the engine runs March C- a second time with the write word lines at
  0.9 vdd, which fails at 27 C every write-path defect that fails a write at -40 or 125 C.
- Real-number model within 6.6% of the transistors on read access at every corner.
- Drawn critical column of 6.40 x 63.95 um (409.28 um2) and replica bitline of 6.40 x 51.12 um
  (327.17 um2).

Block diagram
-------------

::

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

``rf_bist`` drives the macro's ports from the falling edge in test mode and passes the system's
ports through otherwise.

Pins
----

.. list-table:: rf16x16
   :header-rows: 1
   :widths: 14 10 60

   * - Pin
     - Direction
     - Description
   * - clk
     - input
     - 50 MHz clock, 50% duty; both ports sample at its rising edge
   * - we
     - input
     - write enable; with ``we`` low no write word line rises
   * - wa[3:0]
     - input
     - write address
   * - wd[15:0]
     - input
     - write data
   * - re
     - input
     - read enable; with ``re`` low no read word line rises and ``rd`` holds
   * - ra[3:0]
     - input
     - read address
   * - rd[15:0]
     - output
     - read data, valid from the access time until the next read cycle. The access figures
       hold with each ``rd`` driving one kit flop input (``sky130_fd_sc_hd__dfxtp_1``) and
       10 fF of route. A heavier load lengthens the access past the limit at the slow corner,
       so a longer route must be buffered.
   * - wk
     - input
     - weak-write pass: 1 lowers the write word lines to 0.9 vdd, 0 in normal use; set by
       ``rf_bist`` a cycle before the first write of the pass
   * - vdd, vss
     - supply
     - 1.6 to 1.95 V and ground

.. list-table:: rf_bist
   :header-rows: 1
   :widths: 30 10 50

   * - Port
     - Direction
     - Description
   * - clk, rst_n
     - input
     - the macro's clock; ``rst_n`` low resets every register at once and is released at a
       rising edge
   * - test_mode
     - input
     - 1 hands the macro's ports to the engine, 0 passes the system's ports through; taken at a
       rising edge, effective from the falling edge after it
   * - start
     - input
     - a rising edge starts a run while test mode is on
   * - weak_en
     - input
     - 1 at start adds the weak-write pass after the normal one; taken with ``start``
   * - sys_we, sys_wa[3:0], sys_wd[15:0], sys_re, sys_ra[3:0]
     - input
     - the sequencer's and the host's ports
   * - rd[15:0]
     - input
     - the macro's read data
   * - we, wa[3:0], wd[15:0], re, ra[3:0], wk
     - output
     - to the macro; the engine's own values change on the falling edge, and ``wk`` is 0 outside
       test mode
   * - done, fail
     - output
     - end of the run, and a mismatch seen in it
   * - fail_addr[3:0]
     - output
     - the first failing address
   * - fail_pass
     - output
     - the pass of the first failure: 0 normal, 1 weak-write

Timing
------

The 26 input registers are latches that are open while clk is low and close one inverter delay
after clk rises, so the level at the pins at the rising edge is the one the cycle uses. An input
that changes in the low phase passes straight to the decoders and write drivers, which then
settle before the edge. ``rf_ctrl`` delays clk through a chain that outlasts capture plus decode
by at least 25% at every corner, and then raises the word-line enables. The write word line
rises only with ``we``, the read word line only with ``re``. The read bitline is released from
precharge just before the read word line rises, and a stored 1 discharges it through the read
stack so that the skewed-inverter sense switches.

The read is timed by a replica bitline beside column 0. It holds sixteen read stacks, one of
them on a replica word line that ``rf_ctrl`` drives through a copy of the predecoder gate and
the word-line driver, and it is drawn with the column's bitline wire and the column's own
precharge and sense. Its stack always reads 1, so its sense output ``rdone`` rises when a
column reading 1 has switched. ``rdone`` sets a read stop in ``rf_ctrl`` that ends the read word
line at once, opens the output latch for a pulse of about 0.9 ns at tt, and restarts the
precharge once the latch has closed and the replica word line is low. The stop is cleared while
clk is low. The falling edge of clk closes the write word line, and the input latches open only
after the delayed clock falls, about 1.2 ns later at tt, when both word lines are off.

One cycle, not to scale::

   clk      ____________/^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^\_____________________________/^^^
   inputs   ====X=======valid=====X===============================================X=====
                |<-0.3->|<--0.6-->|
                 setup      hold
   wwl      _________________/^^^^^^^^^^^^^^^^^^^^^^^^^^\______________________________
   rwl      _________________/^^^^^^^\________________________________________________
   rdone    _____________________/^^^^^^^\____________________________________________
   lat_en   _______________________/^^^^\_____________________________________________
   pre_b    ________________/^^^^^^^^^^^^^\___________________________________________
   rclk     ____________/^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^\_______________________
   rd       =========================X==========================================
                        |<---------->|
                        access, clk to rd, at most 5 ns

.. list-table:: Timing at the pins
   :header-rows: 1
   :widths: 50 12 12 10 16

   * - Parameter
     - Min
     - Max
     - Unit
     - Figure
   * - Input setup to the rising clk edge
     - 0.3
     -
     - ns
     - 0.08 ns needed
   * - Input hold after the rising clk edge
     - 0.6
     -
     - ns
     - 0.27 ns needed
   * - Read access, rising clk to rd, each ``rd`` driving one kit flop input
       (``sky130_fd_sc_hd__dfxtp_1``) and 10 fF of route
     -
     - 5
     - ns
     - 4.45 ns

A rising input needs about 0.15 ns more hold than a falling one, because the latch's pass-gate
pfet is turned off by ``rclk`` one inverter after the nfet by ``rclk_b``. A register on the same
clk that drives these inputs must hold its old output for 0.6 ns, which usually means hold
buffers in the driving logic. ``rf_bist`` meets this by driving the macro from the falling edge.
A read and a write to the same address in one cycle is outside the contract, and the model
flags it.

Read data during a read
-----------------------

``rd`` changes once a read, when the latch opens, and only where the data read changes. Both a
1 and a 0 appear at the same time, the access time, because the replica opens the latch only
after the slowest column reading 1 has switched (row ``access_errors`` counts a read whose
``rd`` crosses half supply more than once, and a dip of ``rd`` or of the latch's storage node in
a 1 after a 1). With ``re`` low, ``rd`` holds the last word read, and after power-up ``rd`` is
unknown until the first read. The cells and latches power up in an unknown state.

.. figure:: read_cycle.png

   Read cycles at typical on the extracted column and replica (``scripts/plot_read_cycle.py`` on
   the access bench at tt, commit 87141f3). ``rdone`` ends the read word line and starts the
   ``lat_en`` pulse, the read of row 12 is a 1 after a 1, and ``rd`` stays high through it.

Electrical characteristics
--------------------------

.. list-table:: Electrical characteristics, from the run named at the top
   :header-rows: 1
   :widths: 40 18 16 14 12

   * - Parameter
     - Limit
     - Figure
     - Where
     - From
   * - Pattern write and read, both ports at 50 MHz (bit errors)
     - 0
     - 0
     - all five corners
     - extracted
   * - Read access, rising clk to latched rd, each ``rd`` driving one kit flop input
       (``sky130_fd_sc_hd__dfxtp_1``) and 10 fF of route
     - at most 5 ns
     - 4.45 ns
     - ss_cold, -40 C
     - extracted
   * - Read access at typical, with the same ``rd`` load
     -
     - 2.57 ns
     - tt
     - extracted
   * - Read-bitline margin above the sense trip, 15 leaking cells
     - at least 200 mV
     - 1009 mV
     - ff_hot
     - extracted
   * - Hold noise margin at 1.6 V, mean of 30 samples
     - at least 180 mV
     - 531 mV
     - sf_cold
     - schematic
   * - Hold noise margin at 1.6 V, sigma of 30 samples
     - at most 50 mV (stretch)
     - 31.8 mV
     - sf_cold
     - schematic
   * - Hold noise margin, worst mean less 4 sigma
     - at least 180 mV
     - 403 mV
     -
     - schematic
   * - Word-line write margin at 1.6 V, mean of 30 samples
     - at least 200 mV
     - 575 mV
     - fs_hot
     - schematic
   * - Word-line write margin at 1.6 V, sigma of 30 samples
     - at most 50 mV (stretch)
     - 28.9 mV
     - fs_hot
     - schematic
   * - Word-line write margin, worst mean less 4 sigma
     - at least 200 mV
     - 459 mV
     -
     - schematic
   * - Power, both ports active at 50 MHz, random data
     - at most 250 uW
     - 249.2 uW
     - tt
     - extracted
   * - Power drawn through the input pins (apart)
     -
     - 8.7 uW
     - tt
     - extracted
   * - Standby current, clk stopped low
     - at most 5 uA (stretch)
     - 0.76 uA
     - ff_hot
     - extracted
   * - Extracted access against the schematic access at typical (stretch)
     - at most 3.5%
     - missed: 11 to 13% (Layout table)
     - tt
     - extracted
   * - Model against the transistors on read access
     - at most 10%
     - 6.6%
     - ff_hot
     - model
   * - March C- coverage of the injected faults
     - 100%
     - 100%
     -
     - model
   * - Input setup needed at the pins
     - at most 0.3 ns
     - 0.08 ns
     - ss_cold
     - schematic
   * - Input hold needed at the pins
     - at most 0.6 ns
     - 0.27 ns
     - fs_hot
     - schematic
   * - Read timing: rbl below the sense trip when the latch opens, mean of 30 samples
     - at least 100 mV
     - 626 mV
     - sf_cold
     - extracted
   * - Read timing, sigma of 30 samples
     - at most 50 mV (stretch)
     - 36.0 mV
     - ss_cold
     - extracted
   * - Read timing, worst mean less 4 sigma
     - at least 100 mV
     - 481 mV
     -
     - extracted
   * - Precharge restart after the read word line is off
     - at least 0
     - 0.51 ns
     - ff_hot, -40 C
     - extracted
   * - Precharge release before the read word line rises
     - at least 0
     - 0.10 ns
     - ff_hot, -40 C
     - extracted
   * - Read enable over capture plus decode delay
     - at least 1.25
     - 2.10
     - sf_cold, -40 C
     - schematic
   * - Input latches open after both word lines are off
     - at least 0
     - 0.49 ns
     - ff_hot
     - extracted

Where names the corner that gives the worst figure over the five corners (tt 1.8 V 27 C,
ss_cold 1.6 V -40 C, ff_hot 1.95 V 125 C, sf_cold 1.6 V -40 C, fs_hot 1.6 V 125 C), each at
its own temperature and, for the rows of the access bench, at -40, 27 and 125 C too. The cell
margins under mismatch use 30 fixed-seed samples at every corner in CI, and the read timing 30
at ss_cold, sf_cold and fs_hot. A run of 1000 samples of the cell margins (``make mc`` on commit
abe0ca8) gave 429 mV for the hold margin's mean less 4 sigma and 478 mV for the write margin's;
the cell's core has not changed since. A run of 500 samples of the read timing at sf_cold
(commit 46f4be9, in the README) gave 500.6 mV for its mean less 4 sigma, with no wrong read.
The power row is met with 0.8 uW to spare, and the plan's 235 uW is not reached; the table below
and the failure notes give the reasons.

.. list-table:: Power by supply group at tt, both ports active at 50 MHz on random data
   :header-rows: 1
   :widths: 20 9 35 9 8 9 10

   * - Group (supply)
     - Switched per cycle (fF)
     - Activity on random data
     - C V\ :sup:`2` f (uW)
     - Budget (uW)
     - Measured (uW), ebd607b
     - Measured (uW), 966167d
   * - Control and register clock (``vctrl``)
     - 370
     - ``rclk`` and ``rclk_b`` with the 26 latches (53 and 57 fF), ``lat_en`` (71 fF), ``pre_b`` (48 fF), the enables and the delay chain once a cycle, and the read stop, latch pulse and replica word line once a read
     - 59.9
     - 50
     - 60.2
     - 61.6
   * - Precharge and sense (``vrs``)
     - 255
     - ``rbl`` (23.0 fF) and ``sout`` in the half of the columns that read a 1, and the latch node where ``rd`` rises
     - 41.2
     - 40
     - 58.3
     - 55.8 (with the replica)
   * - Replica bitline (on ``vrs``)
     - 32
     - ``rblr`` and ``rdone`` once a read
     - 5.1
     - 5
     -
     -
   * - Write drivers (``vwd``)
     - 226
     - ``wbl`` (19.2 fF) or ``wblb`` (21.9 fF) and one inner node in the half of the columns whose data changes
     - 36.7
     - 46
     - 48.6
     - 44.9
   * - Decoders and word lines (``vdec``)
     - 241
     - one write and one read word line a cycle (57 and 42 fF), one enabled predecoded line a port, the other predecoded lines when their address bits move, the address inverters
     - 39.0
     - 44
     - 47.0
     - 40.7
   * - Input registers (``vreg``)
     - 103
     - the 24 data and address latches whose input changes (their outputs and wires); the 26 flops' local clock inverters are gone
     - 16.6
     - 29
     - 39.4
     - 17.7
   * - Output latches (``vlat``)
     - 132
     - the 16 local enable inverters once a read, and ``rd`` (12.7 fF with its load) where the word read changes
     - 21.3
     - 14
     - 23.0
     - 22.0
   * - Cells (``vcell``)
     - 31
     - one node of each of the 8 cells that a write flips
     - 5.0
     - 7
     - 5.9
     - 6.7
   * - Total
     - 1388
     -
     - 224.9
     - 235
     - 282.5
     - 249.2
   * - Input pins (apart)
     - 33
     - ``clk`` once a cycle, and the data and address pins that change with the latch nodes behind them
     - 5.3
     -
     - 5.4
     - 8.7

Each group is fed from its own supply in the power bench. Inputs change once a cycle at
mid-cycle on random data and addresses, every address is written and read, and the charge into
the input pins comes from the driving logic's supply, so it is printed apart. The budget column
is the second power budget of the plan, which adds a group for the replica bitline. The
replica is fed from the sense supply, so its power is measured with that group. The first
measured column is the landed design before the replica and the input latches (``make signoff``
on commit ebd607b), the second the present design (``make signoff`` on commit 966167d, the run
of the figures above). The steps between them, each with its power run, are in
doc/failures.rst. The weak-write rail ``rf_vwl`` sits in the decoder group and switches
nothing in normal use. Its first, 8 um switch slowed the write word line and cost 1.1 uW in the
cells and write drivers, and with the 32 um switch the power bench at tt gives 249.2 uW again
(doc/failures.rst).

The switched capacitance of a group is the sum, over the nets that its supply charges, of each
net's capacitance times the number of times that net charges from 0 to vdd in a cycle. For
example, both register clock phases charge once a cycle, each of the 16 read word lines once in
16 reads, ``rbl`` in the half of the columns that read a 1, and ``wbl`` or ``wblb`` in the half
of the columns whose data changes. A net behind a pass gate is charged by the supply of the net
that drives it, so the output latch node counts with the sense and the input latches' storage
nodes with the pins. The activity of every net is listed in ``benches/budget/activity.toml``.

We measure every net's capacitance rather than sum it by hand. ``scripts/power_budget.py``
flattens the power bench's circuit, with the extracted column and replica and the estimated
wires of ``spice/rf_loads.spice``, and ramps each net of the macro from 0 to vdd and back in one
ngspice deck at tt. Every device on the net keeps its kit model, with its other terminals held
where it is off, so the charge holds the gate, junction and overlap capacitance as well as the
wiring. The capacitances and C V\ :sup:`2` f in the table are from ``python3
scripts/power_budget.py`` on the circuit of commit 966167d. As a check, ``rbl`` comes out at
23.0 fF, against 22.2 fF from the model bench at tt.

C V\ :sup:`2` f accounts for 224.9 of the 249.2 uW. The rest is crowbar and short-circuit
current, mostly in the write drivers (8.2 uW) and in the sense group with the replica (9.5 uW),
where ``rbl`` and the slow edge of the precharge pass through the skewed inverter's trip. The
bench's own data change 55.4% of the write-data bits and read 53.5% ones, against the half
assumed here, which accounts for about 4 of those uW.

The input latches took the input registers from 39.4 to 17.7 uW, because the 26 local clock
inverters are gone and each latch puts two gates on each clock phase. The two phases and their
wires cost about 18 uW in the control group, which is why the control group did not fall. The
plan also counted on a read bitline that swings only to the sense trip. With an inverter sense
that saving is not there: ``rbl`` falls about 6 mV/ps at tt, and seven gates lie between the
replica's trip and the end of the read word line, so ``rbl`` reaches 0 V as before. C V\ :sup:`2` f
alone is now 224.9 uW, so the 235 uW of the second budget would need about 10 uW more from the
loads. The largest left are the two clock phases (110 fF), ``lat_en`` (71 fF) and ``pre_b``
(48 fF).

After a change of the circuit, run ``make netlist layout`` and ``signoff extract
signoff/column.toml rf_column`` (and ``rf_replica``), then ``python3 scripts/power_budget.py``
with ``PDK_ROOT`` set. It measures every net again and prints the table with a line for each
entry of the activity list, and ``--measured`` adds the figures of a power run from its
``run.log``. It stops on any net of the macro that the activity list does not cover and on any
entry that no longer matches a net, so the list must follow the circuit.

Of the 0.76 uA standby current at ff_hot the cells draw 0.43 uA and the periphery 0.33 uA
(CI run of commit 725088d; the weak-write rail's footer adds about 0.02 uA).

Curves
------

.. figure:: access_vs_supply.png

   Read access against supply at -40, 27 and 125 C, typical process, extracted column and
   replica (the access-curve step of ``make plots``, commit 87141f3). At 1.6 V it is 3.68 ns at
   -40 C and 3.20 ns at 125 C, and at 1.95 V 2.09 and 2.23 ns.

.. figure:: butterfly.png

   Hold butterfly at 1.6 V with no mismatch at tt, sf_cold and fs_hot, with the largest square
   of the smaller lobe (``make plots``, commit ebd607b). The cell's storage core has not changed
   since, so the curve was not run again.

.. figure:: write_margin.png

   Word-line write margin at 1.6 V over 1000 fixed-seed mismatch samples at the three corners
   where it is lowest (``make mc`` on commit abe0ca8, plotted by ``make plots``).

.. figure:: power.png

   Power at tt with both ports active at 50 MHz on random data, by block group (the power run
   of ``make signoff`` on commit 966167d, plotted by ``scripts/plot_datasheet.py``). The replica
   is in the precharge and sense group.

Test mode
---------

The tester runs the engine at 1.6 V and 50 MHz as follows.

1. Hold ``rst_n`` low for a cycle, then release it.
2. Raise ``test_mode``. The rising edge takes it, and from the next falling edge the engine owns
   the macro's ports and leaves them idle (``we`` and ``re`` low).
3. Set ``weak_en`` and raise ``start`` for at least one rising edge. The engine runs
   {c(w0); up(r0,w1); up(r1,w0); down(r0,w1); down(r1,w0); c(r0)} with the background 0x0000 and
   then with 0x5555, where 0 stands for the background and 1 for its inverse. That is 320
   operations, one a cycle. With ``weak_en`` high the weak-write pass follows: ``wk`` rises, one
   cycle passes with no operation while the write word-line rail settles, and the same 640
   operations run again with ``wk`` high. ``wk`` falls after the last read of that pass.
4. Read ``fail``, ``fail_addr`` and ``fail_pass`` once ``done`` is high. They hold until the
   next start. ``done`` rises 324 falling edges after start for the normal pass alone (about
   6.5 us at 50 MHz), and 646 with the weak-write pass (about 12.9 us).

The two passes screen different defects. The normal pass finds stuck-at, transition and
coupling faults. The weak-write pass finds cells whose write path is weak enough to fail hot in
the field although they still write at room temperature: a resistance in series with a write
access device lowers the write margin as the die warms, so a plain March C- at 27 C passes it.
In the weak-write pass ``rf_vwl`` lowers the write word lines to 0.9 vdd (159 mV below vdd at
1.6 V), which takes more margin from a weak write path than heating the die to 125 C does. The
reads are unchanged. The table gives the series resistance at the bitline end of one write
access device at which a write fails at 1.6 V, on the q side and the qb side, from the screen
bench (``signoff sim signoff/regfile.toml screen`` at the five corners, which take the
process from the corner and set 1.6 V and the temperatures themselves).

.. list-table:: Failing defect resistance at 1.6 V (kOhm, q side / qb side)
   :header-rows: 1
   :widths: 16 20 20 24 12

   * - Process
     - Normal, -40 C
     - Normal, 125 C
     - Weak-write pass, 27 C
     - Ratio
   * - tt
     - 93.8 / 98.6
     - 62.5 / 62.5
     - 45.9 / 46.9
     - 0.750
   * - ss
     - 139.6 / 143.6
     - 83.0 / 83.0
     - 58.6 / 58.6
     - 0.706
   * - ff
     - 70.3 / 73.2
     - 50.8 / 50.8
     - 39.1 / 39.1
     - 0.769
   * - sf
     - 89.8 / 102.5
     - 85.9 / 87.9
     - 57.6 / 57.6
     - 0.670
   * - fs
     - 69.3 / 69.3
     - 41.0 / 41.0
     - 27.3 / 27.3
     - 0.667

The ratio is the weak-write pass's figure over the smaller normal-mode one, the larger of the
two sides. It is below 1 at every process, so a defect that fails a write in the field at
either temperature fails the weak-write pass at 27 C. A good cell must still write in the
pass: its word-line write margin against the lowered rail at 1.6 V, 27 C has a mean of 414 to
616 mV over the five processes with 30 mismatch samples each, lowest at fs. A 1000-sample run
at fs (``make mc-weak``) gave a mean of 419.2 mV, a sigma of 25.5 mV and a lowest sample of
330.0 mV.

.. figure:: weak_write_margin.png

   Word-line write margin in the weak-write pass at 1.6 V, 27 C over 1000 fixed-seed mismatch
   samples at fs, where the CI run finds it lowest (``make mc-weak`` on the design of commit
   2594335, plotted by the ``make plots`` step ``plot_datasheet.py write-margin
   --bench write_weak``).

A read cycle of the engine holds ``we`` low and a write cycle holds ``re`` low, so no cycle reads
and writes one address. The engine compares ``rd`` half a cycle (10 ns) after the rising edge
that started the read, twice the 5 ns access limit.

.. list-table:: Coverage on the model (``signoff sim signoff/regfile.toml coverage``)
   :header-rows: 1
   :widths: 40 15 15 15

   * - Fault class
     - Faults
     - Missed
     - Coverage
   * - Stuck-at 0 and 1, each of the 256 bits
     - 512
     - 0
     - 100%
   * - Rising and falling transition, each bit
     - 512
     - 0
     - 100%
   * - Idempotent coupling, adjacent cells, both orders
     - 3840
     - 0
     - 100%
   * - Inversion coupling, adjacent cells, both orders
     - 1920
     - 0
     - 100%
   * - Weak write path, each bit, each direction (weak-write pass only)
     - 512
     - 0
     - 100%

Adjacent cells are bits i and i+1 of one word, and bit i of words w and w+1. A coupling fault
takes effect once the aggressor's write has completed. The 0x5555 background is what finds the
coupling faults inside a word that force the victim to the value just written to it (960 of
them), which a solid background writes into both cells at once.

Every fault runs with ``weak_en`` high, as on the tester. The first four classes count as found
only when the normal pass fails, with the right address. A weak-write cell in the model writes
in normal mode and keeps its old value in one direction in the weak-write pass; the normal pass
of all 512 such runs passed, and the weak-write pass failed every one with ``fail_pass`` high
and the right address.

The engine goes through the stock OpenROAD flow on sky130hd (the flow bench of the run above).
Synthesis gives 242 cells with 43 flip-flops, 37 of them on the falling edge, and the placed
block holds 3314 um2 of cells at 52% utilisation. The routed block has no routing or antenna
violation. With a 5% derate early and late, its worst setup slack is 2.095 ns at the slow
corner and 4.125 ns at the fast one, and its worst hold slack 0.666 and 0.207 ns. The outputs
to the macro, ``wk`` among them, are constrained by the macro's own setup (0.3 ns) and hold
(0.6 ns), rd arrives between 1.0 and 5.0 ns after the rising edge, and the other inputs, with
``weak_en``, between 1.0 and 10.0 ns.

Model
-----

``model/rf16x16_model.sv`` has the macro's ports. It stores 16 words, writes at the rising edge
when ``we`` is high, and drives ``rd`` at the modelled time when ``re`` is high. A read takes the
replica's path, for a 0 and a 1 alike:

   t_clk_wlen + t_wlen_rwlr + c_rbl * dv_trip / (i_stack - i_keeper) + t_sense + t_rdone_laten
   + t_laten_rd

The replica is drawn to the column's bitline, stack and sense, so the column's figures stand for
its bitline term. A column reading 1 trips its sense at t_clk_wlen + t_wlen_rwl + the same
bitline term + t_sense. If that came after the latch opens, the model gives X on the bit and
prints an error at start-up, since the macro would then read a 1 late. A read and a write to one
address in one cycle prints an error and gives X on the word, and an input change inside the
0.3 ns setup or 0.6 ns hold is counted and reported.

The model has the ``wk`` input too. Two arrays in it, ``weak_fall`` and ``weak_rise``, mark the
cells whose write path is too weak for the lowered word line in that direction. They are clear
at start, since a good die has no such cell, and only a testbench sets them (the coverage run's
fault wrapper does). With ``wk`` high a marked cell keeps its old value instead of being
written, and with ``wk`` low every cell writes.

.. list-table:: Model parameters and error at each corner (model bench of the run named at the top)
   :header-rows: 1
   :widths: 26 12 12 12 12 12

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - ``T_CLK_WLEN_NS``
     - 1.106
     - 1.960
     - 0.784
     - 1.711
     - 1.386
   * - ``T_WLEN_RWL_NS``
     - 0.380
     - 0.600
     - 0.301
     - 0.578
     - 0.470
   * - ``T_WLEN_RWLR_NS``
     - 0.292
     - 0.485
     - 0.217
     - 0.438
     - 0.366
   * - ``C_RBL_FF``
     - 23.05
     - 22.69
     - 23.15
     - 21.13
     - 24.38
   * - ``DV_TRIP_MV``
     - 965
     - 874
     - 1008
     - 997
     - 701
   * - ``I_STACK_UA``
     - 183.1
     - 127.3
     - 221.3
     - 175.7
     - 99.8
   * - ``I_KEEPER_UA``
     - 7.42
     - 4.16
     - 9.54
     - 3.95
     - 5.03
   * - ``T_SENSE_NS``
     - 0.116
     - 0.184
     - 0.085
     - 0.149
     - 0.174
   * - ``T_RDONE_LATEN_NS``
     - 0.418
     - 0.740
     - 0.313
     - 0.704
     - 0.480
   * - ``T_LATEN_RD_NS``
     - 0.370
     - 0.687
     - 0.262
     - 0.580
     - 0.474
   * - Model access (ns)
     - 2.429
     - 4.217
     - 1.771
     - 3.704
     - 3.060
   * - Transistor access (ns)
     - 2.567
     - 4.452
     - 1.896
     - 3.933
     - 3.252
   * - Error (%)
     - 5.4
     - 5.3
     - 6.6
     - 5.8
     - 5.9

The transistor access is the bench's own run of the access bench's circuit and reads, which no
parameter is taken from. The ctrl bench drives ``rdone`` from a kit buffer to time
t_rdone_laten, and the latch bench drives ``lat_en`` with a ramp of the ctrl bench's edge. The
model is 5 to 7% fast at every corner, mostly in the bitline term: it starts the full stack
current at the word line's half-supply point, and so takes 0.11 to 0.18 ns where the replica's
bitline in the read path takes 0.16 to 0.33 ns from its word line to the trip.

An integrator compiles ``model/rf16x16_model.sv`` with the design (Icarus needs ``-g2012``)
and sets the parameters of the corner of interest, or keeps the typical defaults. For the slow
corner, for example::

   rf16x16_model #(
     .T_CLK_WLEN_NS(1.960), .T_WLEN_RWL_NS(0.600), .T_WLEN_RWLR_NS(0.485), .C_RBL_FF(22.69),
     .DV_TRIP_MV(873.5), .I_STACK_UA(127.3), .I_KEEPER_UA(4.16), .T_SENSE_NS(0.184),
     .T_RDONE_LATEN_NS(0.740), .T_LATEN_RD_NS(0.687)
   ) u_regfile (.clk, .we, .wa, .wd, .re, .ra, .rd);

The counters ``conflicts`` and ``window_violations`` inside the instance can be checked at the
end of a test. Note that the cells power up unknown, so a word read before it is written
returns X.

Layout
------

.. figure:: column_layout.png

   The drawn column: write driver at the left, cells 0 to 15, then sense and latch.

.. figure:: replica_layout.png

   The drawn replica bitline: read stacks 0 to 15 (stack 0 on the replica word line), then the
   column's sense block.

The critical column is drawn by Magic Tcl scripts in ``layout/``, one a leaf block and one that
stacks the write driver, sixteen cells at a 2.845 um pitch, the sense block and the latch. Its
bounding rectangle is 6.40 x 63.95 um (409.28 um2, from gdstk). The replica bitline is drawn
the same way beside it: sixteen replica cells at the same pitch, each the cell's read stack
with its storage gate tied to vdd and the cell's metal1 write word line drawn and tied to vss,
so that its bitline wire extracts at 12.40 fF against the column's 12.38 fF, and the column's
own sense block above them. Its rectangle is 6.40 x 51.12 um (327.17 um2). DRC, LVS and
extraction of both pass in ``signoff run signoff/column.toml``, where a read through the column
alone takes 0.57, 0.96 and 0.42 ns from the read word line to ``rd`` at tt, ss_cold and
ff_hot, and the replica alone 0.28, 0.43 and 0.21 ns from its word line to ``rdone``. The table
compares the drawn column and replica with their schematics, the same netlists with no wiring
(``signoff sim signoff/regfile.toml access --schematic`` on commit 2f470f2), against the
extracted runs of ``make signoff`` on commit 966167d, whose circuits are the same. The wiring
adds 10 to 15%.

.. list-table:: Read access, schematic and extracted column and replica (ns)
   :header-rows: 1
   :widths: 30 20 20

   * - Corner, -40 C / 125 C
     - Schematic
     - Extracted
   * - tt
     - 2.27 / 2.29
     - 2.56 / 2.54
   * - ss_cold
     - 3.98 / 3.54
     - 4.45 / 3.96
   * - ff_hot
     - 1.55 / 1.66
     - 1.70 / 1.90
   * - sf_cold
     - 3.53 / 2.88
     - 3.93 / 3.23
   * - fs_hot
     - 3.09 / 2.90
     - 3.47 / 3.25

The periphery leaves are drawn by their own scripts too, with devices from the kit's generators
and wires painted by each script. They pass DRC and LVS alone in ``signoff run
signoff/macro.toml``, and the weak-write rail's drop on the extracted rail, word-line driver and
cells is 157.7 to 162.2 mV at 1.6 V and 192.5 to 194.2 mV at 1.95 V over tt, ss_cold and ff_hot
(row ``rail_drop_drawn``, in the fresh-clone CI run of commit d0877c9). They are not yet
placed into a macro, so the macro's benches still simulate their schematics. A trial with their
extraction in every bench gave a read access of 5.65 ns at ss_cold, -40 C against the 5 ns
limit, after the control block was drawn a second time (7.33 ns with the first), so the
control block's slow stages must be sized again on its extraction before the periphery's
extraction joins the sign-off (doc/failures.rst).

.. list-table:: Drawn periphery leaves (bounding rectangles, whose areas signoff reports)
   :header-rows: 1
   :widths: 30 25 45

   * - Leaf
     - Size (um)
     - Drawn as
   * - ``rf_wldrv``
     - 7.75 x 2.845
     - at the cell pitch, so 16 stack beside 16 rows; supplies and ``vwl`` on full-height metal2
   * - ``rf_predec``
     - 18.40 x 6.70
     - address inverters, then four NAND3 and inverter slices with outputs on metal2
   * - ``rf_ctrl``
     - 27.60 x 18.50
     - two mirrored rows of gates on a shared vdd rail, each slow stage beside the one it drives
   * - ``rf_dlat``
     - 4.40 x 4.25
     - a slice whose clock phases and rails run edge to edge, so 26 abut in a row
   * - ``rf_vwl``
     - 9.80 x 16.50
     - ten resistor units side by side in one orientation, the switch as one 16-finger device


The other fifteen columns, the decoders, the control and the
input latches are not drawn yet, so the macro's area is not given.
