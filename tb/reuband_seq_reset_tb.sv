`timescale 1ns / 1ps

module reuband_seq_reset_tb;

  localparam realtime PERIOD        = 20.0;
  localparam realtime PINS_DEFINED  = 1.0;    // the tester drives nothing before this
  localparam realtime RELEASE_TIME  = 105.0;
  localparam realtime CLOCK_START   = 147.0;  // stopped clocks resume after the release
  localparam int      CLOCKS_AFTER  = 80;
  localparam realtime SAMPLE_PERIOD = 5.0;
  localparam int      CASES         = 5;

  // PINS
  logic       rst_n;
  logic       pd;
  logic [1:0] band;
  logic       clk_running;
  logic       clk_held_low;

  // Set at declaration to avoid an X to 1 step, which would count as a rising edge.
  logic       clk_held_high = 1'b1;

  // CASES
  logic [CASES-1:0] clk_of;
  logic [CASES-1:0] test_en_of;
  string            case_name [CASES] = '{"test_en low, clk running", "test_en high, clk running",
                                           "test_en low, clk held low", "test_en high, clk held low",
                                           "test_en high, clk held high"};

  assign clk_of = {clk_held_high, clk_held_low, clk_held_low, clk_running, clk_running};

  wire [CASES-1:0] pd_int;
  wire [CASES-1:0] sw_mid;
  wire [CASES-1:0] sw_lo;
  wire [CASES-1:0] det_en;
  wire [CASES-1:0] tsel;
  wire [1:0]       test_step [CASES];

  for (genvar index = 0; index < CASES; index++) begin : seq
    reuband_seq dut (
      .clk       (clk_of[index]),
      .rst_n     (rst_n),
      .test_en   (test_en_of[index]),
      .pd        (pd),
      .band      (band),
      .pd_int    (pd_int[index]),
      .sw_mid    (sw_mid[index]),
      .sw_lo     (sw_lo[index]),
      .det_en    (det_en[index]),
      .tsel      (tsel[index]),
      .test_step (test_step[index])
    );
  end

  // STIMULUS
  initial begin
    #(PINS_DEFINED);
    rst_n         = 1'b0;
    test_en_of    = 5'b11010;
    {pd, band}    = 3'b001;
    clk_running   = 1'b0;
    clk_held_low  = 1'b0;

    #(RELEASE_TIME - PINS_DEFINED) rst_n = 1'b1;
  end

  initial begin
    #(PINS_DEFINED);
    forever #(PERIOD / 2) clk_running = !clk_running;
  end

  initial begin
    #(CLOCK_START);
    forever begin
      #(PERIOD / 2);
      clk_held_low  = !clk_held_low;
      clk_held_high = !clk_held_high;
    end
  end

  // Pins move off the clock edges through every code.
  initial begin
    #(PINS_DEFINED + 26.0);
    forever #(2 * PERIOD + 3.0) {pd, band} = 3'({pd, band} + 3'd3);
  end

  // SAMPLING
  int samples;
  int unknowns;
  bit reported [CASES][6];
  bit finished;

  task automatic sample(input int index, input int output_index, input string name, input logic [1:0] value,
                       input int width);
    string shown;

    samples++;
    if ($isunknown(value)) begin
      unknowns++;
      if (width == 1) shown = $sformatf("%b", value[0]);
      else            shown = $sformatf("%b", value);
      if (!reported[index][output_index])
        $display("UNKNOWN at %.1f ns: %s is %s (%s, rst_n=%b)", $realtime, name, shown,
                 case_name[index], rst_n);
      reported[index][output_index] = 1'b1;
    end
  endtask

  initial begin
    #(PINS_DEFINED + 1.0);
    while ($realtime < RELEASE_TIME + CLOCKS_AFTER * PERIOD) begin
      for (int index = 0; index < CASES; index++) begin
        sample(index, 0, "pd_int", {1'b0, pd_int[index]}, 1);
        sample(index, 1, "sw_mid", {1'b0, sw_mid[index]}, 1);
        sample(index, 2, "sw_lo", {1'b0, sw_lo[index]}, 1);
        sample(index, 3, "det_en", {1'b0, det_en[index]}, 1);
        sample(index, 4, "tsel", {1'b0, tsel[index]}, 1);
        sample(index, 5, "test_step", test_step[index], 2);
      end
      #(SAMPLE_PERIOD);
    end

    finished = 1'b1;
    $display("logic reset test finished, %0d samples", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish(0);
  end

  // WATCHDOG
  initial begin
    #20us;
    $display("logic reset test timed out");
    $finish(0);
  end

  final if (!finished) $display("logic reset test ended early at %.1f ns, no figure", $realtime);

endmodule
