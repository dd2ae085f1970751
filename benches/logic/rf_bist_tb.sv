// Self-checking testbench of rf_bist in front of the rf16x16 model, with the reset test
`timescale 1ns / 1ps

module rf_bist_tb;

  import rf_fault_pkg::*;

  localparam real HalfPeriodNs = 10.0;  // 50 MHz
  localparam int  Words        = 16;
  localparam int  MarchOps     = 2 * 10 * Words;

  // Counted in falling edges from raising start half a cycle after a rising edge: the next
  // rising edge takes start, one falling edge passes it on, one enters the run, one issues each
  // operation, and the last raises done as it checks the final read. The weak-write pass adds
  // its own operations, the idle cycle ahead of them and the cycle in which wk falls.
  localparam int  RunEdges     = MarchOps + 4;
  localparam int  WeakRunEdges = 2 * MarchOps + 6;
  localparam int  EdgeLimit    = 2 * WeakRunEdges;
  localparam int  CycleLimit   = 20000;

  logic        clk = 1'b0;
  logic        rst_n, test_mode, start, weak_en;
  logic        sys_we, sys_re;
  logic [3:0]  sys_wa, sys_ra;
  logic [15:0] sys_wd;
  logic        we, re, wk;
  logic [3:0]  wa, ra;
  logic [15:0] wd, rd;
  logic        done, fail, fail_pass;
  logic [3:0]  fail_addr;

  logic [25:0] macro_in, sys_in;

  int checks          = 0;
  int failures        = 0;
  int unknown_outputs = 0;
  int own_conflicts   = 0;

  rf_bist u_bist (
    .clk       (clk),
    .rst_n     (rst_n),
    .test_mode (test_mode),
    .start     (start),
    .weak_en   (weak_en),
    .sys_we    (sys_we),
    .sys_wa    (sys_wa),
    .sys_wd    (sys_wd),
    .sys_re    (sys_re),
    .sys_ra    (sys_ra),
    .rd        (rd),
    .we        (we),
    .wa        (wa),
    .wd        (wd),
    .re        (re),
    .ra        (ra),
    .wk        (wk),
    .done      (done),
    .fail      (fail),
    .fail_addr (fail_addr),
    .fail_pass (fail_pass)
  );

  rf_fault_wrapper u_macro (
    .clk (clk),
    .we  (we),
    .wa  (wa),
    .wd  (wd),
    .wk  (wk),
    .re  (re),
    .ra  (ra),
    .rd  (rd)
  );

  always #(HalfPeriodNs) clk = ~clk;

  assign macro_in = {we, wa, wd, re, ra};
  assign sys_in   = {sys_we, sys_wa, sys_wd, sys_re, sys_ra};

  task automatic check(input logic ok, input string what);
    checks++;
    if (ok !== 1'b1) begin
      failures++;
      $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  // Reset test

  function automatic int count_unknown();
    return int'($isunknown(we)) + int'($isunknown(wa)) + int'($isunknown(wd)) +
           int'($isunknown(re)) + int'($isunknown(ra)) + int'($isunknown(wk)) +
           int'($isunknown(done)) + int'($isunknown(fail)) + int'($isunknown(fail_addr)) +
           int'($isunknown(fail_pass));
  endfunction

  // Sampled at both edges and on every change, from the first edge with reset asserted onwards
  always @(posedge clk or negedge clk or macro_in or wk or done or fail or fail_addr or fail_pass) begin
    int unknown;
    unknown = count_unknown();
    if ($realtime > 0.0 && unknown > 0) begin
      if (unknown_outputs < 10)
        $display("FAIL at %0.1f ns: unknown output of rf_bist: we %b wa %b wd %h re %b ra %b wk %b done %b fail %b fail_addr %b fail_pass %b",
                 $realtime, we, wa, wd, re, ra, wk, done, fail, fail_addr, fail_pass);
      unknown_outputs += unknown;
    end
  end

  // March C- reference

  // the normal pass, then the same operations again as the weak-write pass
  logic        expect_write [2 * MarchOps];
  logic [3:0]  expect_addr  [2 * MarchOps];
  logic [15:0] expect_data  [2 * MarchOps];

  task automatic add_op(inout int index, input logic write, input int addr, input logic [15:0] data);
    expect_write[index] = write;
    expect_addr[index]  = addr[3:0];
    expect_data[index]  = data;
    index++;
  endtask

  task automatic build_march();
    int          index;
    logic [15:0] background;

    index = 0;
    for (int pass = 0; pass < 2; pass++) begin
      background = (pass == 0) ? 16'h0000 : 16'h5555;
      for (int a = 0; a < Words; a++)
        add_op(index, 1'b1, a, background);
      for (int a = 0; a < Words; a++) begin
        add_op(index, 1'b0, a, background);
        add_op(index, 1'b1, a, ~background);
      end
      for (int a = 0; a < Words; a++) begin
        add_op(index, 1'b0, a, ~background);
        add_op(index, 1'b1, a, background);
      end
      for (int a = Words - 1; a >= 0; a--) begin
        add_op(index, 1'b0, a, background);
        add_op(index, 1'b1, a, ~background);
      end
      for (int a = Words - 1; a >= 0; a--) begin
        add_op(index, 1'b0, a, ~background);
        add_op(index, 1'b1, a, background);
      end
      for (int a = 0; a < Words; a++)
        add_op(index, 1'b0, a, background);
    end

    for (int op = 0; op < MarchOps; op++)
      add_op(index, expect_write[op], expect_addr[op], expect_data[op]);
  endtask

  // Macro monitor

  logic        march_watch      = 1'b0;
  logic        march_check_data = 1'b1;
  logic        weak_watch       = 1'b0;
  int          march_ops        = MarchOps;
  int          op_index         = 0;
  int          settle_cycles    = 0;
  int          wk_high_edge     = -1;
  int          macro_ops        = 0;
  logic        read_pending     = 1'b0;
  logic [3:0]  read_addr;
  logic [15:0] read_expect;
  logic [15:0] mismatched_words = '0;

  always @(posedge clk) begin
    if (we === 1'b1 && re === 1'b1 && wa === ra) begin
      own_conflicts++;
      $display("FAIL at %0.1f ns: read and write of address %0d in one cycle", $realtime, ra);
    end

    if (we === 1'b1 || re === 1'b1)
      macro_ops++;

    if (march_watch) begin
      if (we === 1'b1 || re === 1'b1) begin
        if (op_index >= march_ops) begin
          check(1'b0, "macro operation after the end of the march");
        end else begin
          check(wk === (op_index >= MarchOps),
                $sformatf("operation %0d: wk %b, expected %b", op_index, wk, op_index >= MarchOps));
          check(we === expect_write[op_index] && re === !expect_write[op_index],
                $sformatf("operation %0d: we %b re %b, expected a %s", op_index, we, re,
                          expect_write[op_index] ? "write" : "read"));
          if (expect_write[op_index])
            check(wa === expect_addr[op_index] && wd === expect_data[op_index],
                  $sformatf("operation %0d: write %h to %0d, expected %h to %0d", op_index,
                            wd, wa, expect_data[op_index], expect_addr[op_index]));
          else
            check(ra === expect_addr[op_index],
                  $sformatf("operation %0d: read of %0d, expected %0d", op_index, ra,
                            expect_addr[op_index]));
          if (!expect_write[op_index]) begin
            read_pending = 1'b1;
            read_addr    = expect_addr[op_index];
            read_expect  = expect_data[op_index];
          end
          op_index++;
        end
      end else if (weak_watch && op_index == MarchOps) begin
        // the rail settles with wk high before the weak-write pass
        settle_cycles++;
        check(wk === 1'b1, $sformatf("wk %b in the idle cycle before the weak-write pass", wk));
      end else begin
        if (op_index > 0 && op_index < march_ops)
          check(1'b0, $sformatf("idle cycle after march operation %0d", op_index));
        check(wk === 1'b0, $sformatf("wk %b in an idle cycle after march operation %0d", wk, op_index));
      end
    end
  end

  // rd is compared late in the cycle, well after the model's access time
  always @(negedge clk) begin
    #(HalfPeriodNs / 2);
    if (read_pending) begin
      read_pending = 1'b0;
      if (rd !== read_expect)
        mismatched_words[read_addr] = 1'b1;
      if (march_check_data)
        check(rd === read_expect, $sformatf("march read of %0d returned %h, expected %h",
                                            read_addr, rd, read_expect));
    end
  end

  // Stimulus helpers, each starting and ending 5 ns after a rising edge

  task automatic next_cycle();
    @(posedge clk);
    #(HalfPeriodNs / 2);
  endtask

  task automatic sys_idle();
    sys_we = 1'b0;
    sys_wa = 4'd0;
    sys_wd = 16'h0000;
    sys_re = 1'b0;
    sys_ra = 4'd0;
  endtask

  task automatic sys_write(input int addr, input logic [15:0] data);
    sys_we = 1'b1;
    sys_wa = addr[3:0];
    sys_wd = data;
    next_cycle();
    check(wk === 1'b0, $sformatf("wk %b at a system write", wk));
    sys_idle();
  endtask

  task automatic sys_read(input int addr, input logic [15:0] data);
    sys_re = 1'b1;
    sys_ra = addr[3:0];
    next_cycle();
    sys_idle();
    #(HalfPeriodNs);
    check(rd === data, $sformatf("system read of %0d returned %h, expected %h", addr, rd, data));
    check(wk === 1'b0, $sformatf("wk %b at a system read", wk));
    next_cycle();
  endtask

  // the engine between runs: no operation, and one address on both ports
  function automatic logic engine_idle();
    return we === 1'b0 && re === 1'b0 && wd === 16'h0000 && wa === ra;
  endfunction

  function automatic logic [15:0] word_pattern(input int addr);
    return 16'hA5C3 ^ (16'h0F1D * (addr + 1));
  endfunction

  // Runs the engine and counts falling edges from raising start, with weak_en raised beside it
  // for a weak-write run. With hold_start, both stay high through the whole run, which must
  // still give a single run.
  task automatic run_march(input logic weak_run, input logic hold_start, input logic stop_at_fail,
                           output int done_edge, output int fail_edge, output int fail_op);
    int   edge_count;
    logic done_seen, fail_seen;

    done_edge     = -1;
    fail_edge     = -1;
    fail_op       = -1;
    wk_high_edge  = -1;
    op_index      = 0;
    settle_cycles = 0;
    weak_watch    = weak_run;
    march_ops     = weak_run ? 2 * MarchOps : MarchOps;
    march_watch   = 1'b1;
    // done and fail of the previous run stay up until this one begins
    done_seen     = (done === 1'b1);
    fail_seen     = (fail === 1'b1);
    start         = 1'b1;
    weak_en       = weak_run;

    for (edge_count = 1; edge_count <= EdgeLimit; edge_count++) begin
      @(negedge clk);
      #1;
      // start is taken at a rising edge, so it stays high past the first one
      if (!hold_start && edge_count == 2) begin
        start   = 1'b0;
        weak_en = 1'b0;
      end
      if (wk === 1'b1)
        wk_high_edge = edge_count;
      if (done_seen && done === 1'b0)
        done_seen = 1'b0;
      if (fail_seen && fail === 1'b0)
        fail_seen = 1'b0;
      if (!fail_seen && fail === 1'b1 && fail_edge < 0) begin
        fail_edge = edge_count;
        fail_op   = op_index;
      end
      if (!done_seen && done === 1'b1) begin
        done_edge = edge_count;
        break;
      end
      if (stop_at_fail && fail_edge > 0)
        break;
    end

    // done must hold and nothing may start again while start stays high
    if (done_edge > 0) begin
      repeat (4) begin
        @(negedge clk);
        #1;
        check(done === 1'b1, "done fell after the run");
        check(wk === 1'b0, "wk rose after the run");
      end
    end
    // start must be seen low at a rising edge before the next run
    start       = 1'b0;
    weak_en     = 1'b0;
    march_watch = 1'b0;
    @(negedge clk);
    next_cycle();
  endtask

  task automatic expect_pass(input int done_edge, input int fail_edge, input string name);
    check(done_edge == RunEdges, $sformatf("%s: done rose %0d falling edges after start, expected %0d",
                                           name, done_edge, RunEdges));
    check(fail_edge < 0 && fail === 1'b0, $sformatf("%s: fail rose on a fault-free run", name));
    check(op_index == MarchOps, $sformatf("%s: %0d operations reached the macro, expected %0d",
                                          name, op_index, MarchOps));
    check(wk_high_edge < 0, $sformatf("%s: wk rose in a run without the weak-write pass", name));
  endtask

  // wk is sampled a nanosecond after each falling edge, so it was last seen high two edges
  // before done when it falls one edge ahead of it
  task automatic expect_weak_run(input int done_edge, input string name);
    check(done_edge == WeakRunEdges,
          $sformatf("%s: done rose %0d falling edges after start, expected %0d", name, done_edge,
                    WeakRunEdges));
    check(op_index == 2 * MarchOps, $sformatf("%s: %0d operations reached the macro, expected %0d",
                                              name, op_index, 2 * MarchOps));
    check(settle_cycles == 1, $sformatf("%s: %0d idle cycles before the weak-write pass, expected 1",
                                        name, settle_cycles));
    check(wk_high_edge == done_edge - 2,
          $sformatf("%s: wk last high at falling edge %0d, done at %0d", name, wk_high_edge,
                    done_edge));
  endtask

  // Inverts word 15 in the model, or makes it unknown, once the engine is four operations from
  // the end of a pass, so only the final c(r0) of that pass reads it
  task automatic corrupt_word15_late(input logic unknown, input int pass_end);
    @(negedge clk);
    for (int edge_count = 0; edge_count < EdgeLimit && op_index < pass_end - 4; edge_count++)
      @(negedge clk);
    #1;
    u_macro.u_model.mem[15] = unknown ? 'x : ~u_macro.u_model.mem[15];
  endtask

  task automatic enter_test_mode();
    test_mode = 1'b1;
    next_cycle();
  endtask

  // Test sequence

  initial begin
    int          done_edge, fail_edge, fail_op;
    int          ops_before;

    build_march();
    rst_n     = 1'b0;
    test_mode = 1'b0;
    start     = 1'b0;
    weak_en   = 1'b0;
    sys_idle();
    #(3 * HalfPeriodNs + HalfPeriodNs / 2);
    rst_n = 1'b1;
    next_cycle();

    // Normal accesses with test_mode low
    for (int a = 0; a < Words; a++)
      sys_write(a, word_pattern(a));
    for (int a = Words - 1; a >= 0; a--)
      sys_read(a, word_pattern(a));

    // both ports in one cycle, different addresses
    sys_we = 1'b1;
    sys_wa = 4'd2;
    sys_wd = 16'h3C3C;
    sys_re = 1'b1;
    sys_ra = 4'd9;
    next_cycle();
    sys_idle();
    #(HalfPeriodNs);
    check(rd === word_pattern(9), $sformatf("read of 9 beside a write returned %h", rd));
    next_cycle();
    sys_read(2, 16'h3C3C);

    // start and weak_en are ignored outside test mode
    start   = 1'b1;
    weak_en = 1'b1;
    repeat (4) begin
      next_cycle();
      check(done === 1'b0 && macro_in === sys_in, "start ran the engine with test_mode low");
      check(wk === 1'b0, "wk rose with test_mode low");
    end
    start   = 1'b0;
    weak_en = 1'b0;
    sys_read(7, word_pattern(7));

    // a test_mode pulse between two rising edges is never sampled
    sys_we = 1'b1;
    sys_wa = 4'd3;
    sys_wd = 16'hBEEF;
    sys_re = 1'b1;
    sys_ra = 4'd10;
    #(HalfPeriodNs / 2 + 2);
    test_mode = 1'b1;
    #6;
    test_mode = 1'b0;
    #(HalfPeriodNs + HalfPeriodNs / 2);
    check(macro_in === sys_in, "a test_mode pulse between rising edges took effect");
    next_cycle();

    // Entry: the rising edge takes test_mode, and the macro follows the engine from the
    // falling edge after it
    test_mode = 1'b1;
    #(2 * HalfPeriodNs + HalfPeriodNs / 2 - 1);
    check(macro_in === sys_in, "macro ports left the system ports before the clock edge");
    #2;
    check(macro_in === 26'd0, $sformatf("macro ports %h after entry, expected the idle engine", macro_in));
    next_cycle();
    repeat (3) begin
      check(engine_idle(), "system ports reached the macro in test mode");
      next_cycle();
    end

    // Fault-free run with start held high, then a second run from a one-cycle start
    run_march(1'b0, 1'b1, 1'b0, done_edge, fail_edge, fail_op);
    expect_pass(done_edge, fail_edge, "first run");

    run_march(1'b0, 1'b0, 1'b0, done_edge, fail_edge, fail_op);
    expect_pass(done_edge, fail_edge, "second run");

    // Exit: lowered after a falling edge, it takes effect at the next one
    sys_we = 1'b0;
    sys_wa = 4'd7;
    sys_wd = 16'h0F0F;
    sys_re = 1'b1;
    sys_ra = 4'd5;
    @(negedge clk);
    #3;
    test_mode = 1'b0;
    #(2 * HalfPeriodNs - 4);
    check(engine_idle(), $sformatf("macro ports %h left the engine before the clock edge", macro_in));
    #2;
    check(macro_in === sys_in, "macro ports did not return to the system ports");
    next_cycle();
    sys_idle();
    sys_write(4, 16'hC0DE);
    sys_read(4, 16'hC0DE);
    sys_read(5, 16'h5555);
    sys_read(3, 16'h5555);

    // Faults: the first failing address, and a fault that only the 0x5555 background finds
    enter_test_mode();
    march_check_data = 1'b0;
    mismatched_words = '0;
    u_macro.inject(single_fault(FaultStuckAt0, 11, 14));
    // word 15 corrupted just before the final read, which must leave fail_addr alone
    fork
      run_march(1'b0, 1'b0, 1'b0, done_edge, fail_edge, fail_op);
      corrupt_word15_late(1'b0, MarchOps);
    join
    check(done_edge == RunEdges, $sformatf("stuck-at run: done at falling edge %0d", done_edge));
    check(fail === 1'b1 && fail_addr === 4'd11,
          $sformatf("stuck-at 0 on w11.b14: fail %b fail_addr %0d, expected 1 and 11", fail, fail_addr));
    check(mismatched_words[15] === 1'b1, "the corrupted word 15 was never read back wrong");

    u_macro.inject(coupling_fault(FaultIdemRise1, 6, 4, 6, 5));
    run_march(1'b0, 1'b0, 1'b0, done_edge, fail_edge, fail_op);
    check(done_edge == RunEdges, $sformatf("coupling run: done at falling edge %0d", done_edge));
    check(fail === 1'b1 && fail_addr === 4'd6,
          $sformatf("cfid_rise_1 w6.b4 -> w6.b5: fail %b fail_addr %0d, expected 1 and 6", fail, fail_addr));
    check(fail_op > MarchOps / 2,
          $sformatf("cfid_rise_1 w6.b4 -> w6.b5 failed at operation %0d, before the 0x5555 pass", fail_op));
    u_macro.inject('0);

    // A read that returns an unknown word: word 15 made unknown before the final c(r0)
    fork
      run_march(1'b0, 1'b0, 1'b0, done_edge, fail_edge, fail_op);
      corrupt_word15_late(1'b1, MarchOps);
    join
    check(done_edge == RunEdges, $sformatf("unknown-read run: done at falling edge %0d", done_edge));
    check(fail === 1'b1 && fail_addr === 4'd15,
          $sformatf("unknown word 15: fail %b fail_addr %0d, expected 1 and 15", fail, fail_addr));
    march_check_data = 1'b1;

    // A run aborted by a one-cycle exit issues no further operation and reports nothing. The
    // exit comes while the engine has a read of word 12 in flight in up(r0,w1), expecting 0x0000,
    // and the system reads word 0, which already holds 0xFFFF.
    sys_idle();
    start = 1'b1;
    next_cycle();
    start = 1'b0;
    repeat (42) next_cycle();
    test_mode = 1'b0;
    sys_re = 1'b1;
    sys_ra = 4'd0;
    next_cycle();
    test_mode = 1'b1;
    sys_idle();
    ops_before = macro_ops;
    repeat (8) next_cycle();
    check(macro_ops == ops_before,
          $sformatf("%0d macro operations after the run was aborted", macro_ops - ops_before));
    check(done === 1'b0 && fail === 1'b0 && engine_idle(),
          $sformatf("aborted run left done %b fail %b", done, fail));
    run_march(1'b0, 1'b0, 1'b0, done_edge, fail_edge, fail_op);
    expect_pass(done_edge, fail_edge, "run after an abort");

    // Reset in the middle of a failing run, then a clean run
    u_macro.inject(coupling_fault(FaultInvRise, 9, 2, 10, 2));
    march_check_data = 1'b0;
    run_march(1'b0, 1'b0, 1'b1, done_edge, fail_edge, fail_op);
    check(fail === 1'b1 && fail_addr === 4'd10,
          $sformatf("cfin_rise w9.b2 -> w10.b2: fail %b fail_addr %0d, expected 1 and 10", fail, fail_addr));
    sys_we = 1'b1;
    sys_wa = 4'd1;
    sys_wd = 16'h1234;
    rst_n  = 1'b0;
    #1;
    check(done === 1'b0 && fail === 1'b0 && fail_addr === 4'd0, "reset left a result");
    check(macro_in === sys_in, "reset left the engine on the macro ports");
    sys_idle();
    next_cycle();
    rst_n = 1'b1;
    next_cycle();
    next_cycle();
    check(macro_in === 26'd0, "the engine did not take the macro after reset");
    u_macro.inject('0);
    march_check_data = 1'b1;
    run_march(1'b0, 1'b0, 1'b0, done_edge, fail_edge, fail_op);
    expect_pass(done_edge, fail_edge, "run after reset");

    // Weak-write pass, fault-free, with start and weak_en held high and from one-cycle pulses
    run_march(1'b1, 1'b1, 1'b0, done_edge, fail_edge, fail_op);
    expect_weak_run(done_edge, "weak-write run with start held");
    check(fail_edge < 0 && fail === 1'b0, "weak-write run with start held: fail rose");
    run_march(1'b1, 1'b0, 1'b0, done_edge, fail_edge, fail_op);
    expect_weak_run(done_edge, "weak-write run");
    check(fail_edge < 0 && fail === 1'b0 && fail_pass === 1'b0,
          $sformatf("weak-write run: fail %b fail_pass %b on a fault-free run", fail, fail_pass));

    // weak_en raised after start was taken adds no weak-write pass
    fork
      run_march(1'b0, 1'b0, 1'b0, done_edge, fail_edge, fail_op);
      begin
        repeat (8) @(negedge clk);
        weak_en = 1'b1;
      end
    join
    expect_pass(done_edge, fail_edge, "run with weak_en raised after start");

    // Weak cells: found only by the weak-write pass, at their word
    u_macro.inject(single_fault(FaultWeakFall, 6, 9));
    run_march(1'b0, 1'b0, 1'b0, done_edge, fail_edge, fail_op);
    expect_pass(done_edge, fail_edge, "weak_fall w6.b9 without the weak-write pass");
    march_check_data = 1'b0;
    run_march(1'b1, 1'b0, 1'b0, done_edge, fail_edge, fail_op);
    expect_weak_run(done_edge, "weak_fall w6.b9 run");
    check(fail === 1'b1 && fail_addr === 4'd6 && fail_pass === 1'b1,
          $sformatf("weak_fall w6.b9: fail %b fail_addr %0d fail_pass %b, expected 1, 6 and 1",
                    fail, fail_addr, fail_pass));
    check(fail_op > MarchOps,
          $sformatf("weak_fall w6.b9 failed at operation %0d, before the weak-write pass", fail_op));

    u_macro.inject(single_fault(FaultWeakRise, 13, 0));
    run_march(1'b1, 1'b0, 1'b0, done_edge, fail_edge, fail_op);
    expect_weak_run(done_edge, "weak_rise w13.b0 run");
    check(fail === 1'b1 && fail_addr === 4'd13 && fail_pass === 1'b1,
          $sformatf("weak_rise w13.b0: fail %b fail_addr %0d fail_pass %b, expected 1, 13 and 1",
                    fail, fail_addr, fail_pass));
    check(fail_op > MarchOps,
          $sformatf("weak_rise w13.b0 failed at operation %0d, before the weak-write pass", fail_op));

    // the next run clears fail_pass
    u_macro.inject('0);
    march_check_data = 1'b1;
    run_march(1'b0, 1'b0, 1'b0, done_edge, fail_edge, fail_op);
    expect_pass(done_edge, fail_edge, "run after a weak-write failure");
    check(fail_pass === 1'b0, "fail_pass stayed high into a passing run");

    // A stuck-at cell fails the normal pass, and the weak-write pass keeps that first failure
    u_macro.inject(single_fault(FaultStuckAt1, 3, 7));
    march_check_data = 1'b0;
    run_march(1'b1, 1'b0, 1'b0, done_edge, fail_edge, fail_op);
    expect_weak_run(done_edge, "stuck-at run with the weak-write pass");
    check(fail === 1'b1 && fail_addr === 4'd3 && fail_pass === 1'b0,
          $sformatf("sa1 w3.b7: fail %b fail_addr %0d fail_pass %b, expected 1, 3 and 0",
                    fail, fail_addr, fail_pass));
    check(fail_op <= MarchOps,
          $sformatf("sa1 w3.b7 failed at operation %0d, in the weak-write pass", fail_op));
    u_macro.inject('0);

    // A failure in the last read of the normal pass is checked after the weak-write pass has
    // begun, and must still count for the normal pass
    fork
      run_march(1'b1, 1'b0, 1'b0, done_edge, fail_edge, fail_op);
      corrupt_word15_late(1'b0, MarchOps);
    join
    expect_weak_run(done_edge, "run with word 15 corrupted at the end of the normal pass");
    check(fail === 1'b1 && fail_addr === 4'd15 && fail_pass === 1'b0,
          $sformatf("word 15 corrupted: fail %b fail_addr %0d fail_pass %b, expected 1, 15 and 0",
                    fail, fail_addr, fail_pass));
    march_check_data = 1'b1;

    // Exit in the middle of the weak-write pass drops wk with the multiplexer's select
    start   = 1'b1;
    weak_en = 1'b1;
    next_cycle();
    start   = 1'b0;
    weak_en = 1'b0;
    repeat (MarchOps + 40) next_cycle();
    check(wk === 1'b1, "wk low in the middle of the weak-write pass");
    sys_re = 1'b1;
    sys_ra = 4'd5;
    @(negedge clk);
    #3;
    test_mode = 1'b0;
    #(2 * HalfPeriodNs - 4);
    check(wk === 1'b1, "wk fell before the clock edge that left test mode");
    #2;
    check(wk === 1'b0 && macro_in === sys_in, $sformatf("wk %b after leaving test mode", wk));
    next_cycle();
    sys_idle();
    repeat (3) begin
      next_cycle();
      check(wk === 1'b0, "wk rose in system mode after an exit from the weak-write pass");
    end
    enter_test_mode();
    repeat (4) begin
      check(wk === 1'b0 && engine_idle() && done === 1'b0 && fail === 1'b0,
            $sformatf("the stopped weak-write run left wk %b done %b fail %b", wk, done, fail));
      next_cycle();
    end
    run_march(1'b1, 1'b0, 1'b0, done_edge, fail_edge, fail_op);
    expect_weak_run(done_edge, "weak-write run after an exit");
    check(fail_edge < 0 && fail === 1'b0, "weak-write run after an exit: fail rose");

    // Input window and conflicts at the model
    check(u_macro.u_model.window_violations == 0,
          $sformatf("%0d input changes inside the macro's window", u_macro.u_model.window_violations));
    check(u_macro.u_model.conflicts == 0 && own_conflicts == 0,
          $sformatf("%0d same-address read and write cycles", u_macro.u_model.conflicts + own_conflicts));

    $display("logic.checks = %0d", checks);
    $display("logic.failures = %0d", failures);
    $display("logic.unknown_outputs = %0d", unknown_outputs);
    $display("logic.window_violations = %0d", u_macro.u_model.window_violations);
    $display("logic.conflicts = %0d", u_macro.u_model.conflicts + own_conflicts);
    $finish;
  end

  // a hung sequence ends the run with no figures
  initial begin
    repeat (CycleLimit) @(posedge clk);
    $fatal(1, "rf_bist_tb: no end after %0d cycles", CycleLimit);
  end

endmodule
