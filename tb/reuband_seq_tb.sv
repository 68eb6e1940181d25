`timescale 1ns / 1ps

module reuband_seq_tb;

  localparam realtime PERIOD       = 20.0;  // 50 MHz, the fastest test clock
  localparam realtime INPUT_DELAY  = 4.0;   // tester pins change this long after a rising edge
  localparam realtime SAMPLE_DELAY = 15.0;
  localparam int      STEP_CLOCKS  = 16;

  // PINS
  logic       clk = 1'b0;
  logic       clk_run = 1'b1;
  logic       rst_n;
  logic       test_en;
  logic       pd;
  logic [1:0] band;

  wire        pd_int;
  wire        sw_mid;
  wire        sw_lo;
  wire        det_en;
  wire        tsel;
  wire  [1:0] test_step;

  wire        powered;
  wire [12:0] tank_mhz;
  wire        detector_on;
  wire        atest_monitor;
  wire        monitor_zero;

  reuband_seq dut (.*);
  reuband_macro macro (.*);

  // CLOCK
  // A stop lets the high phase finish, so the clock rests low.
  always #(PERIOD / 2) if (clk_run || clk) clk = !clk;

  int      rising_edges;
  realtime last_change;

  always @(posedge clk) rising_edges++;
  always @(pd_int, sw_mid, sw_lo, det_en, tsel, test_step) last_change = $realtime;

  // EXPECTED STATE
  typedef struct packed {
    logic        pd_int;
    logic        sw_mid;
    logic        sw_lo;
    logic        det_en;
    logic        tsel;
    logic [1:0]  test_step;
    logic        powered;
    logic [12:0] tank_mhz;
    logic        detector_on;
    logic        atest_monitor;
    logic        monitor_zero;
  } state_t;

  function automatic logic [12:0] band_mhz(input logic [1:0] code);
    case (code)
      2'd0:    return 13'd3432;
      2'd1:    return 13'd3960;
      default: return 13'd4488;
    endcase
  endfunction

  function automatic string step_name(input logic [1:0] step);
    case (step)
      2'd0:    return "B0";
      2'd1:    return "B1";
      2'd2:    return "B2";
      default: return "PD";
    endcase
  endfunction

  function automatic state_t expected(input bit test_mode, input logic [1:0] step,
                                      input logic pin_pd, input logic [1:0] pin_band);
    state_t want;
    if (test_mode) begin
      want.pd_int        = (step == 2'd3);
      want.sw_mid        = (step == 2'd0) || (step == 2'd1);
      want.sw_lo         = (step == 2'd0);
      want.det_en        = (step != 2'd3);
      want.tsel          = (step == 2'd3);
      want.test_step     = step;
      want.powered       = (step != 2'd3);
      want.tank_mhz      = band_mhz(step);
      want.detector_on   = (step != 2'd3);
      want.atest_monitor = (step == 2'd3);
      want.monitor_zero  = (step == 2'd3);
    end else begin
      want.pd_int        = pin_pd;
      want.sw_mid        = !pin_pd && (pin_band <= 2'd1);
      want.sw_lo         = !pin_pd && (pin_band == 2'd0);
      want.det_en        = 1'b0;
      want.tsel          = 1'b0;
      want.test_step     = 2'd0;
      want.powered       = !pin_pd;
      want.tank_mhz      = pin_pd ? 13'd4488 : band_mhz(pin_band);
      want.detector_on   = 1'b0;
      want.atest_monitor = 1'b0;
      want.monitor_zero  = pin_pd;
    end
    return want;
  endfunction

  function automatic string note(input string name, input logic [12:0] got, input logic [12:0] want);
    if (got === want) return "";
    return $sformatf(" %s=%0d (expected %0d)", name, got, want);
  endfunction

  function automatic string differences(input state_t got, input state_t want);
    return {note("pd_int", got.pd_int, want.pd_int),
            note("sw_mid", got.sw_mid, want.sw_mid),
            note("sw_lo", got.sw_lo, want.sw_lo),
            note("det_en", got.det_en, want.det_en),
            note("tsel", got.tsel, want.tsel),
            note("test_step", got.test_step, want.test_step),
            note("powered", got.powered, want.powered),
            note("tank_mhz", got.tank_mhz, want.tank_mhz),
            note("detector_on", got.detector_on, want.detector_on),
            note("atest_monitor", got.atest_monitor, want.atest_monitor),
            note("monitor_zero", got.monitor_zero, want.monitor_zero)};
  endfunction

  // CHECKS
  int failures;
  int checks;
  bit finished;

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %.1f ns: %s", $realtime, message);
  endtask

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) fail(message);
  endtask

  task automatic check_state(input string where, input bit test_mode, input logic [1:0] step);
    state_t got;
    state_t want;
    got = {pd_int, sw_mid, sw_lo, det_en, tsel, test_step,
           powered, tank_mhz, detector_on, atest_monitor, monitor_zero};
    want = expected(test_mode, step, pd, band);
    checks++;
    if (got !== want) fail({where, ":", differences(got, want)});
  endtask

  function automatic string pins();
    return $sformatf("pd=%b band=%0d", pd, band);
  endfunction

  // ENTRY
  // Called once test_en is high and clear_n has been released at release_time. The pins
  // must have been still since before then.
  task automatic check_entry(input string label, input realtime release_time);
    realtime second_edge;

    #1 check_state({label, ", after the release"}, 0, 0);

    @(posedge clk);
    #1 check_state({label, ", after the first edge"}, 0, 0);

    #(PERIOD - 2) check_state({label, ", just before the second edge"}, 0, 0);
    check(last_change < release_time,
          $sformatf("%s: outputs changed at %.1f ns, before the second edge", label, last_change));

    @(posedge clk);
    second_edge = $realtime;
    #1 check_state({label, ", after the second edge"}, 1, 0);
    check(last_change == second_edge,
          $sformatf("%s: B0 started at %.1f ns, not at the second edge (%.1f ns)", label, last_change, second_edge));
  endtask

  // STEP SEQUENCE
  // Starts 1 ns after the second edge of an entry, the first clock of B0. Pins are moved
  // through every code to show that test mode ignores them.
  int         complete_steps [4];
  logic [1:0] run_step;
  int         run_length;

  task automatic run_steps(input string label, input int clocks);
    logic [1:0] step;

    for (int clock = 0; clock < clocks; clock++) begin
      step = 2'((clock / STEP_CLOCKS) % 4);

      if (clock == 0) begin
        run_step   = test_step;
        run_length = 1;
      end else if (test_step === run_step) begin
        run_length++;
      end else begin
        check(run_length == STEP_CLOCKS && test_step === 2'(run_step + 1),
              $sformatf("%s: %s lasted %0d clocks and was followed by %s", label, step_name(run_step),
                        run_length, step_name(test_step)));
        if (run_length == STEP_CLOCKS) complete_steps[run_step]++;
        run_step   = test_step;
        run_length = 1;
      end

      #(INPUT_DELAY - 1) {pd, band} = 3'(clock * 3 + 1);

      #(SAMPLE_DELAY - INPUT_DELAY)
      check_state($sformatf("%s, %s, clock %0d of round %0d (%s)", label, step_name(step),
                            clock % STEP_CLOCKS, clock / (4 * STEP_CLOCKS) + 1, pins()), 1, step);

      @(posedge clk);
      #1;
    end
  endtask

  // MAIN SEQUENCE
  realtime drop_time;
  realtime release_time;
  int      edges_at_stop;

  initial begin
    rst_n   = 1'b0;
    test_en = 1'b0;
    pd      = 1'b1;
    band    = 2'd0;

    // Pass-through, in reset and out of it
    for (int level = 0; level < 2; level++) begin
      for (int code = 0; code < 8; code++) begin
        @(posedge clk);
        #(INPUT_DELAY) {pd, band} = 3'(code);
        #1 check_state($sformatf("pass-through, rst_n=%0d, %s", level, pins()), 0, 0);
      end
      #1 rst_n = 1'b1;
    end

    // Entry on a pin change after the edge
    @(posedge clk);
    #(INPUT_DELAY) {pd, band} = 3'b111;
    @(posedge clk);
    #(INPUT_DELAY) test_en = 1'b1;
    check_entry("entry 4 ns after an edge", $realtime);

    // Two rounds and into the third PD
    run_steps("steps", 11 * STEP_CLOCKS + 6);
    for (int step = 0; step < 4; step++)
      check(complete_steps[step] >= 2,
            $sformatf("only %0d complete %s steps of %0d clocks", complete_steps[step],
                      step_name(2'(step)), STEP_CLOCKS));

    // Exit with clk stopped in PD
    clk_run = 1'b0;
    edges_at_stop = rising_edges;
    #20 check_state("PD with clk stopped", 1, 3);
    {pd, band} = 3'b001;
    #5 check_state($sformatf("PD with clk stopped, pins moved to %s", pins()), 1, 3);

    #7 test_en = 1'b0;
    drop_time = $realtime;
    #1 check_state($sformatf("test_en low with clk stopped, %s", pins()), 0, 0);
    check(last_change == drop_time,
          $sformatf("outputs followed the pins at %.1f ns, not when test_en fell at %.1f ns",
                    last_change, drop_time));

    for (int code = 0; code < 8; code++) begin
      #3 {pd, band} = 3'(code);
      #1 check_state($sformatf("test_en low with clk stopped, %s", pins()), 0, 0);
    end

    // Flops that missed the asynchronous clear would resume PD here.
    #5 test_en = 1'b1;
    release_time = $realtime;
    #1 check_state("test_en high again with clk stopped", 0, 0);
    #30 check_state("test_en high again with clk stopped, 30 ns on", 0, 0);
    check(rising_edges == edges_at_stop,
          $sformatf("%0d clk edges while the clock was stopped", rising_edges - edges_at_stop));

    clk_run = 1'b1;
    check_entry("entry after a stopped clock", release_time);
    run_steps("steps after a stopped clock", STEP_CLOCKS + 4);

    // Exit with rst_n low in B1
    #6 rst_n = 1'b0;
    drop_time = $realtime;
    #1 check_state($sformatf("rst_n low in B1, %s", pins()), 0, 0);
    check(last_change == drop_time,
          $sformatf("outputs followed the pins at %.1f ns, not when rst_n fell at %.1f ns",
                    last_change, drop_time));

    for (int clock = 0; clock < 4; clock++) begin
      @(posedge clk);
      #(INPUT_DELAY) {pd, band} = 3'(2 * clock + 1);
      #(SAMPLE_DELAY - INPUT_DELAY) check_state($sformatf("rst_n low, clk running, %s", pins()), 0, 0);
    end

    // Entry on a release 3 ns before an edge
    #(PERIOD - SAMPLE_DELAY - 3.0) rst_n = 1'b1;
    check_entry("entry 3 ns before an edge", $realtime);
    run_steps("steps after reset", 4 * STEP_CLOCKS + 2);

    // Exit with clk running
    #8 test_en = 1'b0;
    #1 check_state($sformatf("test_en low with clk running, %s", pins()), 0, 0);

    finished = 1'b1;
    $display("logic bench finished, %0d checks", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

  // WATCHDOG
  initial begin
    #50us;
    $display("logic bench timed out");
    $finish(0);
  end

  final if (!finished) $display("logic bench ended early at %.1f ns, no figure", $realtime);

endmodule
