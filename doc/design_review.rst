Design review
=============

The plan was reviewed before design work by reviewers who saw only the requirements and the
plan, each hunting one kind of failure (ordinary operation, limits and mode changes, budgets) by
hand calculation. A second review read the plan and the specification again and added cases
SR1 to SR4. Every finding is listed below with the run or test that covers it now, or the later
work that will. Runs named here are ``signoff run signoff/regfile.toml`` (the whole sign-off) or
``signoff sim signoff/regfile.toml BENCH`` (one bench).

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - critical
     - ``we`` and ``re`` reached no gate, so a cycle with ``we`` low rewrote the addressed row
       and a cycle with ``re`` low still changed ``rd``.
     - ``rf_ctrl`` gates ``wl_en`` with ``we_q`` and ``re_q`` into one predecoder per port, and
       ``lat_en`` with ``re_q``.
     - Pattern bench, cycle 3 (``we`` low aimed at row B with inverted data) and cycle 5 (``re``
       low, ``rd`` must hold), counted in ``pattern.errors`` at every corner.
   * - DR2
     - critical
     - Kit flops and ``wl_en`` into 32 gates put the power at 239 to 289 uW against 250 uW.
     - Own ``rf_dff`` with clocked minimum feedback (35 fJ per cycle when toggling), port enable
       into one predecoder, precharge restarted after ``rwl`` falls. The flops later gave way to
       the latches of RV7.
     - Power bench at tt, with every block group on its own supply and the breakdown printed.
   * - DR3
     - critical
     - The model left out ``wl_en`` to far-end ``rwl`` and the keeper's contention, 10 to 13%
       error at ss_cold.
     - Model parameters from block benches, including those two terms.
     - Model bench (row ``model_access`` at all five corners, 5.3 to 6.6%): it runs the block
       decks and the transistor read path at each corner and prints each model stage beside
       the read path's stage delay (``stage_*_model_ns`` and ``stage_*_path_ns``).
   * - DR4
     - major
     - The latch passed the precharged ``rbl`` before the discharge, so a 1 after a 1 glitched
       and the access figure caught the glitch.
     - ``lat_en`` needs ``re_q``; the access figure is the last 50% crossing before the sense
       instant.
     - Access bench reads 0 to 1, 1 to 1 and 1 to 0 and reports the worst.
   * - DR5
     - major
     - Minimum write access devices gave a write-margin sigma near 60 mV, so the 4-sigma goal
       passed on some seeds only.
     - Write access at least 0.6 um wide; targets of 500 mV mean and 45 mV sigma.
     - Write row at every corner with 30 samples, and the 1000-sample ``make mc`` run at
       sf_cold, fs_hot and ss_cold (README, mismatch record).
   * - DR6
     - major
     - The largest square of the larger lobe overstates the hold margin under mismatch.
     - Largest square of the smaller lobe.
     - ``tests/test_snm.py``: butterflies skewed one way and then the other must give the
       smaller lobe both times.
   * - DR7
     - major
     - Whole-macro runs could exceed the time-out and CI its 30 minutes.
     - Pattern at 8 cycles, no forced step, faults on short benches, long sweeps as make targets.
     - The timed CI run in a clean clone; its wall time and each whole-macro run's time are in
       the README.
   * - DR8
     - minor
     - Precharge restarted while the far-end ``rwl`` was still high, a crowbar in the columns
       reading 1.
     - ``pre_b`` falls after a delay that copies the word-line path.
     - Own row ``precharge_gap`` (``access.precharge_gap_ns`` above 0) at every corner, and
       for the opposite edge own row ``precharge_lead``: ``pre_b`` must be released before the
       read word line rises.
   * - DR9
     - minor
     - With no state set, cells and latches could sit metastable and draw 1000 times the
       standby row.
     - Every cell is preset and every latch and register set by two cycles before the clock
       stops.
     - Own row ``standby_state``: the leakage bench counts cells holding less than 0.8 vdd.
   * - DR10
     - minor
     - The periphery leaks 2 to 4 times its budget at 125 C.
     - 4 uA periphery and 1 uA cell budget, long devices in the drivers and ``rf_dff``.
     - The leakage bench prints the array and periphery currents apart. Closing the stretch row
       is later work.
   * - DR11
     - minor
     - Access line items at ss did not match the budget.
     - Lines reallocated to 1.8, 0.6, 0.7, 0.3 and 0.8 ns.
     - Access bench stage delays at ss_cold, -40 and 125 C (row ``read_access``).
   * - DR12
     - note
     - The written row held no known value before the checkerboard.
     - Row A is first written with the inverse checkerboard.
     - Pattern bench, cycle 1.
   * - DR13
     - note
     - March C- at full word-line level passes a cell with about 50 mV of write margin.
     - None within the specification. The weak-write pass of RV12 screens it.
     - The rows of RV12.
   * - DR14
     - note
     - A configuration of kind analog cannot include the locked limits.
     - The drawn column gets its own analog configuration.
     - ``signoff/column.toml`` (DRC, LVS, extraction and the rows ``column_read`` and
       ``column_errors`` at tt, ss_cold and ff_hot), and the column's layout key in
       ``signoff/regfile.toml``, so that the locked rows run on its extraction.
   * - SR1
     - major
     - The pattern bench read row A only after both writes, expecting the value it held before
       them, so lost writes passed.
     - Cycle 3 has ``we`` low and reads row A, which must hold the checkerboard.
     - Pattern bench, cycle 3, at every corner.
   * - SR2
     - major
     - Only two rows were checked on transistors, so a decoder or word-line wiring slip could
       ship.
     - The power bench writes and reads all 16 addresses from distinct preset words.
     - Own row ``power_readback``: wrong read bits and wrong final cell states over the 256
       cells.
   * - SR3
     - major
     - No input setup or hold time was published, although the register clock lags ``clk``.
     - Setup and hold are given in the datasheet's port table; whole-macro benches drive each
       input valid only inside that window and its inverse outside it.
     - Input-window bench ``inputs`` with own rows ``input_setup`` and ``input_hold`` at every
       corner; the pattern and leakage benches drive inputs only inside the window (the power
       bench changes them once a cycle, see RV3). The flow constrains the March C- engine's
       outputs with the same figures (rows ``flow_setup_slow`` to ``flow_hold_fast``), and the
       model counts every input change inside the window, which the logic bench holds at 0.
   * - SR4
     - major
     - Nothing selects between the March C- engine and the normal users of the ports.
     - The input multiplexer goes into the March C- engine with a test-mode input.
       ``test_mode`` is taken at a rising edge and switches the multiplexer at the falling edge
       after it, so the macro's inputs change only inside their window.
     - Logic bench (row ``logic_bench``): normal accesses through the multiplexer, entry and
       exit at a clock edge, a one-cycle exit during a run, and the model's window and conflict
       counts.

The first landed circuit was then read again as a designer reads it, with two extra access
runs (ff_hot at 125 C, sf_cold at -40 C). No fault that makes the macro fail was found. The
findings below are figures that read better than the circuit is and measurement details.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - RV1
     - major
     - ``decode_guard`` timed only the new predecoded line rising. The old line fell later, so
       the true guard was 1.48 at ff_hot against 1.63 printed.
     - The denominator is the later of the new line rising and the old line falling in the
       y predecoder, and of the address complements in the x predecoder, which takes the
       enable. The predecoder's output nfets were widened to keep the guard above 1.25 with
       the new wire loads (doc/failures.rst).
     - Own row ``decode_guard`` at every corner. The access bench reads rows 3, 7, 12 and 15,
       and the worst case printed is the old ``py1`` line falling (edge 3).
   * - RV2
     - major
     - The write bench flipped only q from 1 to 0, so a weak qb side was never seen.
     - Both directions are swept on the same mismatch sample, and the smaller is printed as
       ``write.wl_margin_mv``.
     - Rows ``write_margin_mean`` and ``write_margin_sigma`` at every corner, and ``make mc``.
   * - RV3
     - minor
     - The power stimulus toggled each input about 1.5 times a cycle, and the charge into the
       register inputs was drawn from the bench supply.
     - The power bench changes each input at most once a cycle, at mid-cycle. The power drawn
       through the input pins is printed apart (``power.p_pins_uw``), as the input drivers'
       supply less that of an unloaded twin set of drivers.
     - Row ``power`` and own row ``power_readback`` at tt, and the test
       ``test_power_inputs_change_at_most_once_a_cycle``.
   * - RV4
     - minor
     - The access bench checked timing, not data, and the read-bitline bench took the sense
       instant at ``clk`` falling, about 0.2 ns before the latch closes.
     - Wrong final ``rd`` values are counted as ``access.errors``. The sense instant is
       ``lat_en`` falling through half supply.
     - Own row ``access_errors`` at every corner, and row ``rbl_margin``.
   * - RV5
     - minor
     - Stale and missing loads: 18 um of write-access gate on the other columns where the cell
       has 21 um, no wire load on the predecoded lines and register outputs, and 0.2 fF/um at
       the low end for met1.
     - The other columns' loads follow the cell and the group table (``spice/rf_groups.spice``).
       The predecoded lines and register outputs have wire loads. After the column was drawn,
       the per-um capacitance of the wires still estimated became the extracted word line's
       (0.25 fF/um) and their lengths follow the drawn pitch.
     - The access and pattern benches, with the changes recorded in the README.
   * - RV6
     - note
     - ``rd`` dips for about 0.35 ns during a 1 after 1 read while the latch is open.
     - The review left this to a later mode with a replica bitline. It was taken up for power
       (about 10 uW over 16 outputs): ``lat_en`` is now the NOR of ``rnb`` and a two-inverter
       delay of it, so the latch opened once the bitline had had time to discharge. That fixed
       delay did not track the bitline (RV8), and the replica bitline of RV7 now times the
       latch.
     - Own row ``access_errors`` at every corner counts a 1 after 1 read whose ``rd`` falls
       below half supply (``access.rd_low11``).

The landed specification was then reviewed once more, with probed power and access runs, one-cell
write decks and the March C- engine against fault classes outside the injected ones. Its
findings RV7 to RV12 changed the read timing, the input capture and the power budget, and added
a weak-write test mode to the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - RV7
     - major
     - Power, the one binding row unmet (282.5 uW against 250 uW). The loads were larger than
       they needed to be: the sizing loop had widened the read stack to 1.05 um for 57 ps,
       ``rwl`` stayed high for 9.3 ns of every read, and 42 local clock inverters switched
       every cycle.
     - The read is timed by a replica bitline (``rf_replica``) whose sense output stops the read
       word line, pulses the output latch and restarts the precharge. The 26 input flops became
       latches (``rf_dlat``) on two shared clock phases. The read stack went to 0.63 um, the
       precharge pair to 0.5 um, and the periphery was resized to the budget. The read stack's
       upper bound in the group table now comes from the power budget.
     - Row ``power`` at tt and the per-group budget table in the datasheet, every other row at
       every corner, and the sizing loop run again (``make sizing``). The steps and their
       figures are in doc/failures.rst.
   * - RV8
     - major
     - ``lat_en`` was the read enable plus a fixed delay, so the latch opened before ``sout``
       settled, and with a 0.63 um read stack ``rd`` dipped to 0.55 V at tt, 125 C while
       ``access_errors`` passed, as it was judged at each corner's own temperature only.
     - The latch opens once, for a pulse started by the replica's sense output, which trips
       after the main column's sense. ``access_errors`` also counts a dip of the latch's storage
       node and a read whose ``rd`` crosses half supply more than once.
     - Own row ``access_errors`` at -40, 27 and 125 C at every corner. The read-timing bench
       (``benches/timing.sp``) prints how far the main ``rbl`` is below its sense trip when the
       latch opens, with 30 fixed-seed mismatch samples at ss_cold, sf_cold and fs_hot (rows
       ``read_margin_mean``, ``read_margin_sigma``, ``read_timing_errors`` and the goal on mean
       less 4 sigma), and a 500-sample run at sf_cold, where CI finds the margin lowest.
   * - RV9
     - minor
     - ``precharge_gap`` was taken at half supply on both edges, while the precharge devices
       start to conduct at ``pre_b`` near 0.9 vdd.
     - The gap runs from ``rwl`` falling through 0.1 vdd to ``pre_b`` falling through 0.9 vdd,
       in each of the four reads.
     - Own row ``precharge_gap`` at -40, 27 and 125 C at every corner.
   * - RV10
     - minor
     - The engine compared the read word with ``!=``, so an unknown read never raised ``fail``
       in simulation.
     - The compare is ``!==``, which synthesis treats as ``!=``.
     - Logic bench (row ``logic_bench``): a run in which word 15 is made unknown before the
       final c(r0) must end with ``fail`` and ``fail_addr`` 15. It fails with ``!=``.
   * - RV11
     - minor
     - The neighbouring column's ``wbl`` runs 1.0 um from ``rbl`` over 45.5 um, outside the
       single-column extraction (about 2.2 fF, a kick of about 130 mV on ``rbl``).
     - None yet. The write data latches open only in the low phase, so the write bitlines
       switch only while ``rbl`` is precharged. Seeing the coupling needs the whole macro drawn.
     - Later work: ``rbl_margin`` on the extracted array once the whole macro is drawn.
   * - RV12
     - major for the test mode
     - March C- at 1.6 V and room temperature passes a cell whose write path holds a resistance
       that stops the write only when hot.
     - ``rf_vwl`` feeds the write word-line drivers. The test input ``wk`` turns its rail switch
       off and a divider of ten equal poly units holds the rail at 0.9 vdd (158 to 194 mV low
       from 1.6 to 1.95 V). ``rf_bist`` runs March C- again with ``wk`` high as a second pass
       when ``weak_en`` is set, and ``fail_pass`` says which pass failed first.
     - Own rows ``rail_drop`` (every corner, 1.6 and 1.95 V), ``screen_ratio`` (the screen bench
       at every process), ``weak_write_margin_mean`` and ``_sigma`` with the goal on mean less
       4 sigma (30 samples at each process, 1.6 V, 27 C), ``weak_pass_coverage`` and
       ``weak_pass_normal_fails`` (512 weak-cell faults in the coverage run), the planted fault
       ``weak_pass_rail_shorted``, and a 1000-sample run of the weak-pass margin at fs_hot
       (``make mc-weak``).
   * - RV13
     - minor
     - The stretch row's reference was frozen with the drawn column extracted, so its 1.8%
       leaves out the column's wiring.
     - None in the circuit. The documents report the row missed at 11 to 13%.
     - Datasheet, Layout table at tt.
