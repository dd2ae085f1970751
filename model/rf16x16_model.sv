// rf16x16 real-number model: 16 words x 16 bits, one write port, one read port
//
// Writes take effect at the rising clk edge when we is high. A read latches ra at the same edge
// and drives each bit of rd at the time the transistors take for that bit: a 1 discharges the
// read bitline, trips the skewed sense inverter and passes the latch, and a 0 leaves the bitline
// high, so rd falls only when the latch enable opens. With re low, rd holds.
`timescale 1ns / 1ps

module rf16x16_model #(
  // defaults are the typical corner's, from the model bench at tt
  // read path, clk to wl_en_r (controller)
  parameter real T_CLK_WLEN_NS  = 1.162,
  // wl_en_r to the far-end read word line (predecoder, row gate and word-line driver, row load)
  parameter real T_WLEN_RWL_NS  = 0.351,
  // read bitline: capacitance, swing to the sense trip, stack current less keeper current
  parameter real C_RBL_FF       = 28.08,
  parameter real DV_TRIP_MV     = 965.5,
  parameter real I_STACK_UA     = 292.7,
  parameter real I_KEEPER_UA    = 7.41,
  // sense inverter, rbl at its trip to sout at half supply, at the in-circuit rbl slope
  parameter real T_SENSE_NS     = 0.101,
  // output latch into the rd load: from sout with the latch open, and from lat_en
  parameter real T_LATCH_NS     = 0.274,
  parameter real T_CLK_LATEN_NS = 1.536,
  parameter real T_LATEN_RD_NS  = 0.402,
  // published input window around the rising clk edge
  parameter real T_SETUP_NS     = 0.3,
  parameter real T_HOLD_NS      = 0.6
) (
  input  logic        clk,
  input  logic        we,
  input  logic [3:0]  wa,
  input  logic [15:0] wd,
  input  logic        re,
  input  logic [3:0]  ra,
  output logic [15:0] rd
);

  // bitline discharge from precharge to the sense trip, fF * mV / uA = ps
  localparam real T_BITLINE_NS = C_RBL_FF * DV_TRIP_MV / (I_STACK_UA - I_KEEPER_UA) * 1.0e-3;

  // a 1 waits for the bitline, sense and latch, and never passes before the latch opens
  localparam real T_SENSED_NS   = T_CLK_WLEN_NS + T_WLEN_RWL_NS + T_BITLINE_NS + T_SENSE_NS;
  localparam real T_READ_ONE_NS = (T_SENSED_NS + T_LATCH_NS > T_CLK_LATEN_NS + T_LATEN_RD_NS)
                                  ? T_SENSED_NS + T_LATCH_NS : T_CLK_LATEN_NS + T_LATEN_RD_NS;

  // a 0 leaves rbl high, so rd falls once the latch opens
  localparam real T_READ_ZERO_NS = T_CLK_LATEN_NS + T_LATEN_RD_NS;

  logic [15:0] mem [16];
  logic [15:0] read_word;

  // input window checks, counted for benches and reported as errors
  int  conflicts = 0;
  int  window_violations = 0;
  real t_clk_rise = -1.0e9;
  real t_input_change = -1.0e9;

  initial begin
    rd = '0;
    if (I_STACK_UA <= I_KEEPER_UA)
      $error("rf16x16_model: read stack current %0.1f uA does not beat the keeper's %0.1f uA",
             I_STACK_UA, I_KEEPER_UA);
  end

  always @(we, wa, wd, re, ra) begin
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

      for (int bit_index = 0; bit_index < 16; bit_index++) begin
        if (read_word[bit_index] === 1'b1)
          rd[bit_index] <= #(T_READ_ONE_NS) 1'b1;
        else if (read_word[bit_index] === 1'b0)
          rd[bit_index] <= #(T_READ_ZERO_NS) 1'b0;
        else
          rd[bit_index] <= #(T_READ_ZERO_NS) 1'bx;
      end
    end

    if (we)
      mem[wa] <= wd;
  end

endmodule
