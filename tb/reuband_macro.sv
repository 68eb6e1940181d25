`timescale 1ns / 1ps

module reuband_macro (
  input  logic        pd_int,
  input  logic        sw_mid,
  input  logic        sw_lo,
  input  logic        det_en,
  input  logic        tsel,
  output logic        powered,
  output logic [12:0] tank_mhz,        // 0 for a switch pair that is no band
  output logic        detector_on,
  output logic        atest_monitor,   // atest shows the monitor, else the detector
  output logic        monitor_zero
);

  // BIAS
  assign powered = !pd_int;

  // TANK
  // sw_mid adds C3 and sw_lo adds C4. C4 alone is never decoded, so it reads as no band.
  assign tank_mhz = sw_mid ? (sw_lo ? 13'd3432 : 13'd3960)
                           : (sw_lo ? 13'd0    : 13'd4488);

  // DETECTOR AND TEST MUX
  // The detector bias vbd is pulled down in power-down, so det_en alone does not start it.
  assign detector_on   = det_en && powered;
  assign atest_monitor = tsel;

  // The monitor sums the M1, M6 and M5 replicas, so it reads 0 V only with every branch off.
  assign monitor_zero = !powered;

endmodule
