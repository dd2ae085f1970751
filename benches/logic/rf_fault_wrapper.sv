// rf16x16 model with one injectable memory fault, for the testbenches only
`timescale 1ns / 1ps

module rf_fault_wrapper
  import rf_fault_pkg::*;
(
  input  logic        clk,
  input  logic        we,
  input  logic [3:0]  wa,
  input  logic [15:0] wd,
  input  logic        wk,
  input  logic        re,
  input  logic [3:0]  ra,
  output logic [15:0] rd
);

  // The model writes with a nonblocking assignment at the rising edge and reads mem at the next
  // one, so we correct the cells this long after the edge, once the write has landed.
  localparam real SettleNs = 1.0;

  fault_t      fault_q = '0;
  logic        write_seen;
  logic [3:0]  write_word;
  logic [15:0] word_before, word_written;

  rf16x16_model u_model (
    .clk (clk),
    .we  (we),
    .wa  (wa),
    .wd  (wd),
    .wk  (wk),
    .re  (re),
    .ra  (ra),
    .rd  (rd)
  );

  // unknown cells and no fault, as at power-up
  task automatic power_up();
    fault_q = '0;
    for (int word = 0; word < 16; word++)
      u_model.mem[word] = 'x;
    clear_weak();
  endtask

  task automatic clear_weak();
    for (int word = 0; word < 16; word++) begin
      u_model.weak_fall[word] = '0;
      u_model.weak_rise[word] = '0;
    end
  endtask

  // A weak cell lives in the model itself, which keeps its old value on a write with wk high.
  task automatic inject(input fault_t fault);
    fault_q = fault;
    clear_weak();
    if (fault.kind == FaultWeakFall)
      u_model.weak_fall[fault.word][fault.bit_index] = 1'b1;
    else if (fault.kind == FaultWeakRise)
      u_model.weak_rise[fault.word][fault.bit_index] = 1'b1;
    apply_stuck();
  endtask

  task automatic apply_stuck();
    if (fault_q.kind == FaultStuckAt0)
      u_model.mem[fault_q.word][fault_q.bit_index] = 1'b0;
    else if (fault_q.kind == FaultStuckAt1)
      u_model.mem[fault_q.word][fault_q.bit_index] = 1'b1;
  endtask

  task automatic set_victim(input logic value);
    u_model.mem[fault_q.victim_word][fault_q.victim_bit] = value;
  endtask

  // An unknown old value is no transition, so the power-up writes of c(w0) never trigger a fault.
  task automatic apply_write();
    logic rising, falling;

    rising  = (word_before[fault_q.bit_index] === 1'b0) && (word_written[fault_q.bit_index] === 1'b1);
    falling = (word_before[fault_q.bit_index] === 1'b1) && (word_written[fault_q.bit_index] === 1'b0);

    if (write_word === fault_q.word) begin
      case (fault_q.kind)
        FaultNoRise:    if (rising)  u_model.mem[fault_q.word][fault_q.bit_index] = 1'b0;
        FaultNoFall:    if (falling) u_model.mem[fault_q.word][fault_q.bit_index] = 1'b1;
        FaultIdemRise0: if (rising)  set_victim(1'b0);
        FaultIdemRise1: if (rising)  set_victim(1'b1);
        FaultIdemFall0: if (falling) set_victim(1'b0);
        FaultIdemFall1: if (falling) set_victim(1'b1);
        FaultInvRise:   if (rising)  set_victim(~u_model.mem[fault_q.victim_word][fault_q.victim_bit]);
        FaultInvFall:   if (falling) set_victim(~u_model.mem[fault_q.victim_word][fault_q.victim_bit]);
        default: ;
      endcase
    end
  endtask

  // word before the write, read ahead of the model's nonblocking update
  always begin
    @(posedge clk);
    write_seen   = (we === 1'b1);
    write_word   = wa;
    word_before  = u_model.mem[wa];
    word_written = wd;

    #(SettleNs);
    if (write_seen)
      apply_write();
    apply_stuck();
  end

endmodule
