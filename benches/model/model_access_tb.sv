// Read access of rf16x16_model: the reads of the transistor access bench, clk to rd in simulation
`timescale 1ns / 1ps

module model_access_tb #(
  parameter real T_CLK_WLEN_NS    = 0.0,
  parameter real T_WLEN_RWL_NS    = 0.0,
  parameter real T_WLEN_RWLR_NS   = 0.0,
  parameter real C_RBL_FF         = 0.0,
  parameter real DV_TRIP_MV       = 0.0,
  parameter real I_STACK_UA       = 0.0,
  parameter real I_KEEPER_UA      = 0.0,
  parameter real T_SENSE_NS       = 0.0,
  parameter real T_RDONE_LATEN_NS = 0.0,
  parameter real T_LATEN_RD_NS    = 0.0
);

  localparam real PERIOD_NS = 20.0;

  logic        clk = 1'b0;
  logic        we = 1'b0;
  logic [3:0]  wa = '0;
  logic [15:0] wd = '0;
  logic        re = 1'b0;
  logic [3:0]  ra = '0;
  logic [15:0] rd;

  rf16x16_model #(
    .T_CLK_WLEN_NS(T_CLK_WLEN_NS), .T_WLEN_RWL_NS(T_WLEN_RWL_NS), .T_WLEN_RWLR_NS(T_WLEN_RWLR_NS),
    .C_RBL_FF(C_RBL_FF), .DV_TRIP_MV(DV_TRIP_MV), .I_STACK_UA(I_STACK_UA), .I_KEEPER_UA(I_KEEPER_UA),
    .T_SENSE_NS(T_SENSE_NS), .T_RDONE_LATEN_NS(T_RDONE_LATEN_NS), .T_LATEN_RD_NS(T_LATEN_RD_NS)
  ) dut (.wk(1'b0), .*);

  always #(PERIOD_NS / 2) clk = ~clk;

  // last change of rd, to time each read from its clk edge
  real t_rd_change = -1.0;
  always @(rd) t_rd_change = $realtime;

  int  read_errors = 0;
  real t_edge;
  real t_access_01 = -1.0;
  real t_access_10 = -1.0;

  // one read: address set half a period ahead of the edge, rd checked at the end of the cycle
  task automatic read_row(input logic [3:0] row, input logic [15:0] expected, output real t_access);
    @(negedge clk);
    re = 1'b1;
    ra = row;
    @(posedge clk);
    t_edge = $realtime;
    #(PERIOD_NS - 0.1);
    t_access = (t_rd_change > t_edge) ? t_rd_change - t_edge : -1.0;
    if (rd !== expected) begin
      read_errors++;
      $display("read_error: row %0d gave %h, expected %h", row, rd, expected);
    end
  endtask

  real t_unused;

  initial begin
    $display("T_CLK_WLEN_NS = %0.6g", T_CLK_WLEN_NS);
    $display("T_WLEN_RWL_NS = %0.6g", T_WLEN_RWL_NS);
    $display("T_WLEN_RWLR_NS = %0.6g", T_WLEN_RWLR_NS);
    $display("C_RBL_FF = %0.6g", C_RBL_FF);
    $display("DV_TRIP_MV = %0.6g", DV_TRIP_MV);
    $display("I_STACK_UA = %0.6g", I_STACK_UA);
    $display("I_KEEPER_UA = %0.6g", I_KEEPER_UA);
    $display("T_SENSE_NS = %0.6g", T_SENSE_NS);
    $display("T_RDONE_LATEN_NS = %0.6g", T_RDONE_LATEN_NS);
    $display("T_LATEN_RD_NS = %0.6g", T_LATEN_RD_NS);

    // rows 7 and 12 hold 1, every other row 0, as in the access bench
    for (int row = 0; row < 16; row++) begin
      @(negedge clk);
      we = 1'b1;
      wa = row;
      wd = (row == 7 || row == 12) ? '1 : '0;
    end
    @(negedge clk);
    we = 1'b0;

    // rows 3, 7, 12 and 15: rd rises on the second read and falls on the fourth
    read_row(4'd3, 16'h0000, t_unused);
    read_row(4'd7, 16'hffff, t_access_01);
    read_row(4'd12, 16'hffff, t_unused);
    if (t_unused >= 0.0) begin
      read_errors++;
      $display("read_error: rd moved in the 1 after 1 read");
    end
    read_row(4'd15, 16'h0000, t_access_10);

    $display("t_access_01_ns = %0.6f", t_access_01);
    $display("t_access_10_ns = %0.6f", t_access_10);
    $display("read_errors = %0d", read_errors);
    $display("conflicts = %0d", dut.conflicts);
    $display("window_violations = %0d", dut.window_violations);
    $finish;
  end

endmodule
