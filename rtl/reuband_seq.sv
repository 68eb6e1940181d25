// Test sequencer that steps the reuband LNA through its bands and power-down.
`timescale 1ns / 1ps

module reuband_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       test_en,
  input  logic       pd,
  input  logic [1:0] band,
  output logic       pd_int,
  output logic       sw_mid,
  output logic       sw_lo,
  output logic       det_en,
  output logic       tsel,
  output logic [1:0] test_step
);

  // ENABLE SYNCHRONISER
  // Dropping test_en clears every flop at once, because the tester stops clk
  // in the PD step before it releases test mode.
  logic       clear_n;
  logic [1:0] enable_sync;
  logic       test_active;

  assign clear_n = rst_n & test_en;

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) enable_sync <= 2'b00;
    else          enable_sync <= {enable_sync[0], 1'b1};
  end

  // The pin gates the outputs too, so they never wait for the flops to clear.
  assign test_active = enable_sync[1] & test_en;

  // STEP COUNTER
  // The counter holds until enable_sync[1] is set, so a release of clear_n
  // close to a clk edge cannot corrupt it.
  logic [5:0] cycle_count;  // 16 cycles per step, wraps after PD
  logic [1:0] step;

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n)            cycle_count <= '0;
    else if (enable_sync[1]) cycle_count <= cycle_count + 6'd1;
  end

  assign step = cycle_count[5:4];

  // OUTPUT DECODE
  logic       power_down;
  logic [1:0] band_code;

  always_comb begin
    if (test_active) begin
      power_down = (step == 2'd3);
      band_code  = step;
      det_en     = (step != 2'd3);
      tsel       = (step == 2'd3);
      test_step  = step;
    end else begin
      power_down = pd;
      band_code  = band;
      det_en     = 1'b0;
      tsel       = 1'b0;
      test_step  = 2'd0;
    end
  end

  assign pd_int = power_down;
  assign sw_mid = !power_down && !band_code[1];
  assign sw_lo  = !power_down && (band_code == 2'd0);

endmodule
