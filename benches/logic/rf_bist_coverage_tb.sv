// Fault coverage of the rf_bist March C- run, every fault in turn in one simulation
`timescale 1ns / 1ps

module rf_bist_coverage_tb;

  import rf_fault_pkg::*;

  localparam real HalfPeriodNs = 10.0;  // 50 MHz
  localparam int  Words        = 16;
  localparam int  Bits         = 16;
  localparam int  MarchOps     = 2 * 10 * Words;
  localparam int  EdgeLimit    = 2 * (2 * MarchOps + 6);

  // adjacent ordered pairs: bit i and i+1 of a word, and one bit of words w and w+1
  localparam int  Pairs        = 2 * (Words * (Bits - 1) + (Words - 1) * Bits);

  localparam int  ExpectStuckAt    = 2 * Words * Bits;
  localparam int  ExpectTransition = 2 * Words * Bits;
  localparam int  ExpectIdempotent = 4 * Pairs;
  localparam int  ExpectInversion  = 2 * Pairs;
  localparam int  ExpectTotal      = 6784;
  localparam int  ExpectWeakWrite  = 2 * Words * Bits;

  logic        clk = 1'b0;
  logic        rst_n, test_mode, start, weak_en;
  logic        we, re, wk;
  logic [3:0]  wa, ra;
  logic [15:0] wd, rd;
  logic        done, fail, fail_pass;
  logic [3:0]  fail_addr;

  // Icarus keeps no queue of structs, so the lists hold the packed bits of each fault
  logic [$bits(fault_t)-1:0] faults [$];
  logic [$bits(fault_t)-1:0] weak_faults [$];
  int     selfcheck_failures = 0;

  rf_bist u_bist (
    .clk       (clk),
    .rst_n     (rst_n),
    .test_mode (test_mode),
    .start     (start),
    .weak_en   (weak_en),
    .sys_we    (1'b0),
    .sys_wa    (4'd0),
    .sys_wd    (16'h0000),
    .sys_re    (1'b0),
    .sys_ra    (4'd0),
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

  task automatic selfcheck(input logic ok, input string what);
    if (ok !== 1'b1) begin
      selfcheck_failures++;
      $display("selfcheck failed: %s", what);
    end
  endtask

  // Fault list

  function automatic fault_t fault_at(input int index);
    return fault_t'(faults[index]);
  endfunction

  function automatic fault_t weak_fault_at(input int index);
    return fault_t'(weak_faults[index]);
  endfunction

  task automatic add_pair(input int word, input int bit_index, input int victim_word,
                          input int victim_bit);
    faults.push_back(coupling_fault(FaultIdemRise0, word, bit_index, victim_word, victim_bit));
    faults.push_back(coupling_fault(FaultIdemRise1, word, bit_index, victim_word, victim_bit));
    faults.push_back(coupling_fault(FaultIdemFall0, word, bit_index, victim_word, victim_bit));
    faults.push_back(coupling_fault(FaultIdemFall1, word, bit_index, victim_word, victim_bit));
    faults.push_back(coupling_fault(FaultInvRise, word, bit_index, victim_word, victim_bit));
    faults.push_back(coupling_fault(FaultInvFall, word, bit_index, victim_word, victim_bit));
  endtask

  task automatic build_faults();
    for (int word = 0; word < Words; word++)
      for (int bit_index = 0; bit_index < Bits; bit_index++) begin
        faults.push_back(single_fault(FaultStuckAt0, word, bit_index));
        faults.push_back(single_fault(FaultStuckAt1, word, bit_index));
        faults.push_back(single_fault(FaultNoRise, word, bit_index));
        faults.push_back(single_fault(FaultNoFall, word, bit_index));
      end

    // each pair in both directions
    for (int word = 0; word < Words; word++)
      for (int bit_index = 0; bit_index < Bits - 1; bit_index++) begin
        add_pair(word, bit_index, word, bit_index + 1);
        add_pair(word, bit_index + 1, word, bit_index);
      end
    for (int word = 0; word < Words - 1; word++)
      for (int bit_index = 0; bit_index < Bits; bit_index++) begin
        add_pair(word, bit_index, word + 1, bit_index);
        add_pair(word + 1, bit_index, word, bit_index);
      end

    for (int word = 0; word < Words; word++)
      for (int bit_index = 0; bit_index < Bits; bit_index++) begin
        weak_faults.push_back(single_fault(FaultWeakFall, word, bit_index));
        weak_faults.push_back(single_fault(FaultWeakRise, word, bit_index));
      end
  endtask

  // class sizes, adjacency and duplicates
  logic seen [1 << $bits(fault_t)];

  task automatic check_faults();
    int count [NumClasses];
    int duplicates, far_pairs, distance, not_weak;

    foreach (count[class_index])
      count[class_index] = 0;
    duplicates = 0;
    far_pairs  = 0;

    foreach (faults[index]) begin
      fault_t       fault;
      fault_class_e class_index;
      fault       = fault_at(index);
      class_index = fault_class(fault.kind);
      if (int'(class_index) >= NumClasses) begin
        selfcheck(1'b0, $sformatf("fault %0d has no March C- class", index));
      end else begin
        count[class_index]++;
      end

      if (seen[faults[index]] === 1'b1)
        duplicates++;
      seen[faults[index]] = 1'b1;

      if (class_index == ClassIdempotent || class_index == ClassInversion) begin
        distance = (fault.word > fault.victim_word ? fault.word - fault.victim_word :
                                                     fault.victim_word - fault.word) +
                   (fault.bit_index > fault.victim_bit ? fault.bit_index - fault.victim_bit :
                                                         fault.victim_bit - fault.bit_index);
        if (distance != 1)
          far_pairs++;
      end
    end

    selfcheck(count[ClassStuckAt] == ExpectStuckAt,
              $sformatf("%0d stuck-at faults, expected %0d", count[ClassStuckAt], ExpectStuckAt));
    selfcheck(count[ClassTransition] == ExpectTransition,
              $sformatf("%0d transition faults, expected %0d", count[ClassTransition], ExpectTransition));
    selfcheck(count[ClassIdempotent] == ExpectIdempotent,
              $sformatf("%0d idempotent coupling faults, expected %0d", count[ClassIdempotent],
                        ExpectIdempotent));
    selfcheck(count[ClassInversion] == ExpectInversion,
              $sformatf("%0d inversion coupling faults, expected %0d", count[ClassInversion],
                        ExpectInversion));
    selfcheck(faults.size() == ExpectTotal,
              $sformatf("%0d faults, expected %0d", faults.size(), ExpectTotal));
    selfcheck(far_pairs == 0, $sformatf("%0d coupling faults between cells that are not adjacent", far_pairs));

    not_weak = 0;
    foreach (weak_faults[index]) begin
      fault_t fault;
      fault = weak_fault_at(index);
      if (fault_class(fault.kind) != ClassWeakWrite)
        not_weak++;
      if (seen[weak_faults[index]] === 1'b1)
        duplicates++;
      seen[weak_faults[index]] = 1'b1;
    end
    selfcheck(weak_faults.size() == ExpectWeakWrite,
              $sformatf("%0d weak-write faults, expected %0d", weak_faults.size(), ExpectWeakWrite));
    selfcheck(not_weak == 0, $sformatf("%0d faults in the weak-write list are of another class", not_weak));
    selfcheck(duplicates == 0, $sformatf("%0d duplicate faults", duplicates));
  endtask

  // One run

  task automatic next_cycle();
    @(posedge clk);
    #(HalfPeriodNs / 2);
  endtask

  // From power-up and reset, with test_mode held high. The run stops at the first failure,
  // because only the first failing address and its pass are recorded.
  task automatic run_fault(input fault_t fault, input logic weak_run, output logic detected,
                           output logic [3:0] address, output logic weak_pass,
                           output logic finished);
    u_macro.power_up();
    u_macro.inject(fault);
    rst_n = 1'b0;
    next_cycle();
    rst_n = 1'b1;
    next_cycle();

    // start and weak_en are taken at a rising edge
    start   = 1'b1;
    weak_en = weak_run;
    next_cycle();
    start   = 1'b0;
    weak_en = 1'b0;

    detected  = 1'b0;
    finished  = 1'b0;
    address   = 4'd0;
    weak_pass = 1'b0;
    for (int edge_count = 1; edge_count < EdgeLimit; edge_count++) begin
      @(negedge clk);
      #1;
      if (fail === 1'b1) begin
        detected  = 1'b1;
        address   = fail_addr;
        weak_pass = fail_pass;
        finished  = 1'b1;
        break;
      end
      if (done === 1'b1) begin
        finished = 1'b1;
        break;
      end
    end
    next_cycle();
  endtask

  function automatic logic [3:0] faulty_word(input fault_t fault);
    fault_class_e class_index;
    class_index = fault_class(fault.kind);
    return (class_index == ClassIdempotent || class_index == ClassInversion) ?
           fault.victim_word : fault.word;
  endfunction

  // Coverage run

  // The tester runs with weak_en high, so every fault runs that way too. A March C- fault counts
  // as found only in the normal pass, because the weak-write pass is optional on the tester.
  initial begin
    fault_t     fault;
    logic       detected, finished, weak_pass;
    logic [3:0] address;
    int         faults_in [NumClasses];
    int         missed_in [NumClasses];
    int         total_missed, address_errors, unfinished;
    int         weak_normal_fails, weak_missed;
    int         results;
    fault_class_e class_index;

    rst_n     = 1'b0;
    test_mode = 1'b1;
    start     = 1'b0;
    weak_en   = 1'b0;
    next_cycle();

    build_faults();
    check_faults();

    // fault-free runs must pass, and known faults must fail at their word in their pass
    run_fault('0, 1'b0, detected, address, weak_pass, finished);
    selfcheck(finished && !detected && done === 1'b1, "the fault-free run did not pass");
    run_fault('0, 1'b1, detected, address, weak_pass, finished);
    selfcheck(finished && !detected && done === 1'b1,
              "the fault-free run with the weak-write pass did not pass");
    run_fault(single_fault(FaultStuckAt1, 5, 3), 1'b1, detected, address, weak_pass, finished);
    selfcheck(detected && address == 4'd5 && !weak_pass,
              $sformatf("sa1 w5.b3: fail %b fail_addr %0d fail_pass %b, expected 1, 5 and 0",
                        detected, address, weak_pass));
    run_fault(single_fault(FaultWeakRise, 9, 12), 1'b0, detected, address, weak_pass, finished);
    selfcheck(finished && !detected, "weak_rise w9.b12 failed a run without the weak-write pass");
    run_fault(single_fault(FaultWeakRise, 9, 12), 1'b1, detected, address, weak_pass, finished);
    selfcheck(detected && address == 4'd9 && weak_pass,
              $sformatf("weak_rise w9.b12: fail %b fail_addr %0d fail_pass %b, expected 1, 9 and 1",
                        detected, address, weak_pass));

    foreach (faults_in[index]) begin
      faults_in[index] = 0;
      missed_in[index] = 0;
    end
    total_missed      = 0;
    address_errors    = 0;
    unfinished        = 0;
    weak_normal_fails = 0;
    weak_missed       = 0;
    results = $fopen("fault_results.txt", "w");
    if (results == 0)
      $fatal(1, "rf_bist_coverage_tb: can't write fault_results.txt");

    foreach (faults[index]) begin
      fault = fault_at(index);
      run_fault(fault, 1'b1, detected, address, weak_pass, finished);
      class_index = fault_class(fault.kind);
      faults_in[class_index]++;
      if (!finished)
        unfinished++;
      if (detected && !weak_pass) begin
        $fdisplay(results, "%s detected fail_addr %0d", fault_name(fault), address);
        if (address != faulty_word(fault)) begin
          address_errors++;
          $display("selfcheck failed: %s gave fail_addr %0d", fault_name(fault), address);
        end
      end else begin
        if (detected)
          $fdisplay(results, "%s missed, found in the weak-write pass at fail_addr %0d",
                    fault_name(fault), address);
        else
          $fdisplay(results, "%s missed", fault_name(fault));
        $display("missed: %s", fault_name(fault));
        missed_in[class_index]++;
        total_missed++;
      end
    end

    // A weak-write fault that fails the normal pass would cost yield, and it is a miss too,
    // because only the first failure is reported.
    foreach (weak_faults[index]) begin
      fault = weak_fault_at(index);
      run_fault(fault, 1'b1, detected, address, weak_pass, finished);
      if (!finished)
        unfinished++;
      if (detected && !weak_pass)
        weak_normal_fails++;
      if (detected && weak_pass && address == fault.word) begin
        $fdisplay(results, "%s detected fail_addr %0d fail_pass 1", fault_name(fault), address);
      end else begin
        if (detected)
          $fdisplay(results, "%s missed, fail_addr %0d fail_pass %b", fault_name(fault), address,
                    weak_pass);
        else
          $fdisplay(results, "%s missed", fault_name(fault));
        $display("missed: %s", fault_name(fault));
        weak_missed++;
      end
    end
    $fclose(results);
    selfcheck_failures += address_errors + unfinished;

    for (int index = 0; index < NumClasses; index++) begin
      $display("coverage.%s_faults = %0d", class_name(fault_class_e'(index)), faults_in[index]);
      $display("coverage.%s_missed = %0d", class_name(fault_class_e'(index)), missed_in[index]);
    end
    $display("coverage.faults = %0d", faults.size());
    $display("coverage.missed = %0d", total_missed);
    $display("coverage.coverage_pct = %0.4f",
             100.0 * (faults.size() - total_missed) / faults.size());
    $display("coverage.weak_write_faults = %0d", weak_faults.size());
    $display("coverage.weak_write_normal_fails = %0d", weak_normal_fails);
    $display("coverage.weak_write_missed = %0d", weak_missed);
    $display("coverage.address_errors = %0d", address_errors);
    $display("coverage.unfinished = %0d", unfinished);
    $display("coverage.selfcheck_failures = %0d", selfcheck_failures);
    $finish;
  end

endmodule
