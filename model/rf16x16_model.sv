// rf16x16 real-number model: 16 words x 16 bits, one write port, one read port
//
// Writes take effect at the rising clk edge when we is high. A read latches ra at the same edge.
// The replica bitline times the read: it discharges like a column reading 1, its sense output
// opens the output latch once, and rd takes the word then, 0 or 1 alike. A column reading 1 must
// have tripped its own sense by that time, or the bit comes out unknown. With re low, rd holds.
// With wk high (the weak-write pass) a cell marked in weak_fall or weak_rise keeps its old value
// instead of being written from 1 to 0 or from 0 to 1.
`timescale 1ns / 1ps

module rf16x16_model #(
  // defaults are the typical corner's, from the model bench at tt
  // read path, clk to wl_en_r (controller)
  parameter real T_CLK_WLEN_NS   = 1.106,
  // wl_en_r to the far-end read word line (predecoder, row gate and word-line driver, row load)
  parameter real T_WLEN_RWL_NS   = 0.380,
  // wl_en_r to the replica word line (the controller's copy of that path)
  parameter real T_WLEN_RWLR_NS  = 0.292,
  // read bitline, the column's and the replica's: capacitance, swing to the sense trip, stack
  // current less keeper current
  parameter real C_RBL_FF        = 23.05,
  parameter real DV_TRIP_MV      = 965.5,
  parameter real I_STACK_UA      = 183.1,
  parameter real I_KEEPER_UA     = 7.42,
  // sense inverter, rbl at its trip to its output at half supply, at the in-circuit rbl slope
  parameter real T_SENSE_NS      = 0.116,
  // replica sense output to lat_en (read stop, latch pulse gate and lat_en driver)
  parameter real T_RDONE_LATEN_NS = 0.418,
  // output latch, lat_en to rd with the data waiting at its input
  parameter real T_LATEN_RD_NS   = 0.370,
  // published input window around the rising clk edge
  parameter real T_SETUP_NS      = 0.3,
  parameter real T_HOLD_NS       = 0.6
) (
  input  logic        clk,
  input  logic        we,
  input  logic [3:0]  wa,
  input  logic [15:0] wd,
  input  logic        wk,
  input  logic        re,
  input  logic [3:0]  ra,
  output logic [15:0] rd
);

  // bitline discharge from precharge to the sense trip, fF * mV / uA = ps
  localparam real T_BITLINE_NS = C_RBL_FF * DV_TRIP_MV / (I_STACK_UA - I_KEEPER_UA) * 1.0e-3;

  // a column reading 1 has tripped its sense here
  localparam real T_SENSED_NS = T_CLK_WLEN_NS + T_WLEN_RWL_NS + T_BITLINE_NS + T_SENSE_NS;

  // the replica trips the same way from its own word line, and opens the latch
  localparam real T_CLK_LATEN_NS = T_CLK_WLEN_NS + T_WLEN_RWLR_NS + T_BITLINE_NS + T_SENSE_NS
                                   + T_RDONE_LATEN_NS;
  localparam real T_READ_NS = T_CLK_LATEN_NS + T_LATEN_RD_NS;

  logic [15:0] mem [16];
  logic [15:0] read_word;

  // Cells whose write path is too weak for the lowered write word line. They belong to the die
  // like mem, so only a testbench sets them.
  logic [15:0] weak_fall [16];
  logic [15:0] weak_rise [16];
  logic [15:0] write_kept;

  // input window checks, counted for benches and reported as errors
  int  conflicts = 0;
  int  window_violations = 0;
  real t_clk_rise = -1.0e9;
  real t_input_change = -1.0e9;

  initial begin
    rd = '0;
    for (int word = 0; word < 16; word++) begin
      weak_fall[word] = '0;
      weak_rise[word] = '0;
    end
    if (I_STACK_UA <= I_KEEPER_UA)
      $error("rf16x16_model: read stack current %0.1f uA does not beat the keeper's %0.1f uA",
             I_STACK_UA, I_KEEPER_UA);
    if (T_SENSED_NS >= T_CLK_LATEN_NS)
      $error("rf16x16_model: a 1 trips its sense at %0.3f ns, after the latch opens at %0.3f ns",
             T_SENSED_NS, T_CLK_LATEN_NS);
  end

  always @(we, wa, wd, wk, re, ra) begin
    t_input_change = $realtime;
    if (t_input_change - t_clk_rise < T_HOLD_NS) begin
      window_violations++;
      $error("rf16x16_model: input changed %0.3f ns after clk, inside the %0.1f ns hold",
             t_input_change - t_clk_rise, T_HOLD_NS);
    end
  end

  always @(posedge clk) begin
    t_clk_rise = $realtime;
    if (t_clk_rise - t_input_change < T_SETUP_NS) begin
      window_violations++;
      $error("rf16x16_model: input changed %0.3f ns before clk, inside the %0.1f ns setup",
             t_clk_rise - t_input_change, T_SETUP_NS);
    end

    if (re) begin
      read_word = mem[ra];

      // a read and a write of one address in one cycle is outside the contract
      if (we && wa == ra) begin
        conflicts++;
        $error("rf16x16_model: read and write of address %0d in one cycle", ra);
        read_word = 'x;
      end

      // a 1 that has not tripped its sense when the latch opens is unknown
      if (T_SENSED_NS >= T_CLK_LATEN_NS)
        for (int bit_index = 0; bit_index < 16; bit_index++)
          if (read_word[bit_index] === 1'b1)
            read_word[bit_index] = 1'bx;
      rd <= #(T_READ_NS) read_word;
    end

    // an unknown old value of a weak cell stays unknown
    if (we) begin
      write_kept = {16{wk}} & ((weak_fall[wa] & mem[wa] & ~wd) | (weak_rise[wa] & ~mem[wa] & wd));
      mem[wa] <= (mem[wa] & write_kept) | (wd & ~write_kept);
    end
  end

endmodule
