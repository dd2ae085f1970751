// rf_bist: March C- engine and input multiplexer in front of the rf16x16 macro
//
// With test_mode high the engine owns the macro's ports and runs
// {c(w0); up(r0,w1); up(r1,w0); down(r0,w1); down(r1,w0); c(r0)} with the backgrounds 0x0000 and
// 0x5555, one operation per cycle, and reports done, fail, the first failing address and the pass
// it failed in. If weak_en was high at start, a weak-write pass with wk high follows, which waits
// one idle cycle for the lowered write word-line rail to settle and runs both backgrounds again.
// With test_mode low the system's ports pass straight through and wk stays low. rst_n, test_mode,
// start and weak_en are taken at the rising clk edge like the macro's own inputs, while the engine
// runs on the falling edge, so everything it drives changes mid-cycle, well inside the macro's
// input window, and it samples rd half a cycle after the macro's access.

module rf_bist (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        test_mode,
  input  logic        start,
  input  logic        weak_en,

  // system ports
  input  logic        sys_we,
  input  logic [3:0]  sys_wa,
  input  logic [15:0] sys_wd,
  input  logic        sys_re,
  input  logic [3:0]  sys_ra,

  // macro ports
  input  logic [15:0] rd,
  output logic        we,
  output logic [3:0]  wa,
  output logic [15:0] wd,
  output logic        re,
  output logic [3:0]  ra,
  output logic        wk,

  // result
  output logic        done,
  output logic        fail,
  output logic [3:0]  fail_addr,
  output logic        fail_pass
);

  typedef enum logic [2:0] {
    Idle,
    Run,
    Settle,
    Drain,
    Finished
  } state_e;

  // March C- elements
  localparam logic [2:0] ElemInit     = 3'd0;  // c(w0)
  localparam logic [2:0] ElemUpR0W1   = 3'd1;
  localparam logic [2:0] ElemUpR1W0   = 3'd2;
  localparam logic [2:0] ElemDownR0W1 = 3'd3;
  localparam logic [2:0] ElemDownR1W0 = 3'd4;
  localparam logic [2:0] ElemFinalR0  = 3'd5;  // c(r0)

  localparam logic [15:0] Background1 = 16'h5555;

  state_e      state_q, state_d;
  logic        reset_release_q;
  logic        test_mode_in_q, start_in_q, weak_en_in_q;
  logic        mode_q;
  logic        start_q, start_prev_q, weak_en_q;
  logic        start_pulse;
  logic        weak_run_q, weak_run_d;
  logic        weak_pass_q, weak_pass_d;
  logic        background_q, background_d;
  logic [2:0]  element_q, element_d;
  logic [3:0]  address_q, address_d;
  logic        write_phase_q, write_phase_d;

  // operation of this cycle, to the macro
  logic        op_we, op_re;
  logic [15:0] op_data;

  logic        test_we_q, test_re_q;
  logic [3:0]  test_addr_q;
  logic [15:0] test_wd_q;
  logic        wk_q;

  // the read in flight and what it must return
  logic        expect_valid_q;
  logic [15:0] expect_data_q;
  logic [3:0]  expect_addr_q;
  logic        expect_weak_q;

  logic        done_q, fail_q, fail_pass_q;
  logic [3:0]  fail_addr_q;

  logic [15:0] background;
  logic        element_down, element_read, element_write, element_data;
  logic        last_address, last_op;
  logic        mismatch;

  // a run starts on the rising edge of start, so a start held high runs once
  assign start_pulse = start_q && !start_prev_q;

  assign background = background_q ? Background1 : 16'h0000;

  // shape of the current element
  always_comb begin
    element_down  = (element_q == ElemDownR0W1) || (element_q == ElemDownR1W0);
    element_read  = (element_q != ElemInit);
    element_write = (element_q != ElemFinalR0);
    element_data  = 1'b0;
    case (element_q)
      ElemInit:     element_data = 1'b0;
      ElemUpR0W1:   element_data = write_phase_q ? 1'b1 : 1'b0;
      ElemUpR1W0:   element_data = write_phase_q ? 1'b0 : 1'b1;
      ElemDownR0W1: element_data = write_phase_q ? 1'b1 : 1'b0;
      ElemDownR1W0: element_data = write_phase_q ? 1'b0 : 1'b1;
      ElemFinalR0:  element_data = 1'b0;
      default:      element_data = 1'b0;
    endcase
  end

  // one operation per cycle: a read, then the write of the same address in the next cycle.
  // state_q still says Run for one cycle after test mode is left, so mode_q gates the operation.
  always_comb begin
    op_we   = mode_q && (state_q == Run) && write_phase_q;
    op_re   = mode_q && (state_q == Run) && !write_phase_q;
    op_data = element_data ? ~background : background;
  end

  assign last_address = element_down ? (address_q == 4'd0) : (address_q == 4'd15);
  assign last_op      = write_phase_q || !element_write;

  // next operation
  always_comb begin
    state_d       = state_q;
    weak_run_d    = weak_run_q;
    weak_pass_d   = weak_pass_q;
    background_d  = background_q;
    element_d     = element_q;
    address_d     = address_q;
    write_phase_d = write_phase_q;

    case (state_q)
      Idle, Finished: begin
        if (mode_q && start_pulse) begin
          state_d       = Run;
          weak_run_d    = weak_en_q;
          weak_pass_d   = 1'b0;
          background_d  = 1'b0;
          element_d     = ElemInit;
          address_d     = 4'd0;
          write_phase_d = 1'b1;
        end
      end

      Run: begin
        if (!last_op) begin
          write_phase_d = 1'b1;
        end else if (!last_address) begin
          address_d     = element_down ? address_q - 4'd1 : address_q + 4'd1;
          write_phase_d = !element_read;
        end else if (element_q != ElemFinalR0) begin
          element_d     = element_q + 3'd1;
          address_d     = (element_q == ElemUpR1W0 || element_q == ElemDownR0W1) ? 4'd15 : 4'd0;
          write_phase_d = 1'b0;
        end else if (!background_q) begin
          background_d  = 1'b1;
          element_d     = ElemInit;
          address_d     = 4'd0;
          write_phase_d = 1'b1;
        end else if (weak_run_q && !weak_pass_q) begin
          state_d       = Settle;
          weak_pass_d   = 1'b1;
          background_d  = 1'b0;
          element_d     = ElemInit;
          address_d     = 4'd0;
          write_phase_d = 1'b1;
        end else begin
          state_d = Drain;
        end
      end

      // wk is up and no operation goes out for one cycle
      Settle: state_d = Run;

      // After the weak pass, done waits a cycle for wk to fall, so the tester never sees done
      // while the write rail is still lowered.
      Drain: if (!wk_q) state_d = Finished;

      default: state_d = Idle;
    endcase

    // leaving test mode stops a run
    if (!mode_q)
      state_d = Idle;
  end

  // An unknown read word must fail in simulation too, so the compare is a case inequality;
  // synthesis treats it as the plain one
  assign mismatch = (rd !== expect_data_q);

  // rising-edge inputs; reset is asserted at once and released at a rising edge, so the
  // falling-edge registers leave reset half a cycle after it
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_release_q <= 1'b0;
      test_mode_in_q  <= 1'b0;
      start_in_q      <= 1'b0;
      weak_en_in_q    <= 1'b0;
    end else begin
      reset_release_q <= 1'b1;
      test_mode_in_q  <= test_mode;
      start_in_q      <= start;
      weak_en_in_q    <= weak_en;
    end
  end

  always_ff @(negedge clk or negedge reset_release_q) begin
    if (!reset_release_q) begin
      mode_q         <= 1'b0;
      start_q        <= 1'b0;
      start_prev_q   <= 1'b0;
      weak_en_q      <= 1'b0;
      state_q        <= Idle;
      weak_run_q     <= 1'b0;
      weak_pass_q    <= 1'b0;
      background_q   <= 1'b0;
      element_q      <= ElemInit;
      address_q      <= 4'd0;
      write_phase_q  <= 1'b1;
      test_we_q      <= 1'b0;
      test_re_q      <= 1'b0;
      test_addr_q    <= 4'd0;
      test_wd_q      <= 16'h0000;
      wk_q           <= 1'b0;
      expect_valid_q <= 1'b0;
      expect_data_q  <= 16'h0000;
      expect_addr_q  <= 4'd0;
      expect_weak_q  <= 1'b0;
      done_q         <= 1'b0;
      fail_q         <= 1'b0;
      fail_addr_q    <= 4'd0;
      fail_pass_q    <= 1'b0;
    end else begin
      mode_q        <= test_mode_in_q;
      start_q       <= start_in_q && test_mode_in_q;
      start_prev_q  <= start_q;
      weak_en_q     <= weak_en_in_q;
      state_q       <= state_d;
      weak_run_q    <= weak_run_d;
      weak_pass_q   <= weak_pass_d;
      background_q  <= background_d;
      element_q     <= element_d;
      address_q     <= address_d;
      write_phase_q <= write_phase_d;

      test_we_q   <= op_we;
      test_re_q   <= op_re;
      test_addr_q <= address_q;
      test_wd_q   <= op_we ? op_data : 16'h0000;

      // wk rises as the weak pass settles and falls after its last operation
      wk_q <= mode_q && weak_pass_q && (state_q == Settle || state_q == Run);

      expect_valid_q <= op_re;
      expect_data_q  <= op_data;
      expect_addr_q  <= address_q;
      expect_weak_q  <= weak_pass_q;

      // rd of the read issued half a cycle before the last rising edge; after an exit from test
      // mode that read never reached the macro
      if (mode_q && expect_valid_q && mismatch && !fail_q) begin
        fail_q      <= 1'b1;
        fail_addr_q <= expect_addr_q;
        fail_pass_q <= expect_weak_q;
      end

      if (state_q == Drain && !wk_q)
        done_q <= 1'b1;

      if ((state_q == Idle || state_q == Finished) && state_d == Run) begin
        done_q      <= 1'b0;
        fail_q      <= 1'b0;
        fail_addr_q <= 4'd0;
        fail_pass_q <= 1'b0;
      end
    end
  end

  // input multiplexer; the select changes on the falling edge like the engine's own outputs
  always_comb begin
    if (mode_q) begin
      we = test_we_q;
      wa = test_addr_q;
      wd = test_wd_q;
      re = test_re_q;
      ra = test_addr_q;
      wk = wk_q;
    end else begin
      we = sys_we;
      wa = sys_wa;
      wd = sys_wd;
      re = sys_re;
      ra = sys_ra;
      wk = 1'b0;
    end
  end

  assign done      = done_q;
  assign fail      = fail_q;
  assign fail_addr = fail_addr_q;
  assign fail_pass = fail_pass_q;

endmodule
