// sitter_bias: real-number, timed model of the 1 uA bias generator.
//
// A loop delay after PWD falls, or after VDD passes the loop's start level, the replica pulls
// PBIAS_F down through the filter, first at a limited slew rate and then along the filter's
// exponential. We keep the gate drive VDD - PBIAS_F as the state, since the filter capacitor to
// VDD holds it across a supply step, and map it to each output through its mirror's
// characteristic. Unknown inputs give NaN outputs.

`timescale 1ns / 1ps

// One output: EKV characteristic of its mirror, scaled by its own supply sensitivity
module sitter_bias_output #(
    parameter real ISPEC = 0.4e-6,  // specific current (A)
    parameter real VT = 0.9,        // gate drive at the knee (V)
    parameter real SLOPE = 0.035,   // slope factor times thermal voltage (V)
    parameter real LINE = 0.0,      // relative change per volt of VDD (1/V)
    parameter real VDD_NOMINAL = 1.8
) (
    input real vsg,
    input real vdd,
    input logic enable,
    output real iout
);

  function automatic real characteristic(input real drive);
    real knee;
    knee = $ln(1.0 + $exp((drive - VT) / (2.0 * SLOPE)));
    return ISPEC * knee * knee;
  endfunction

  assign iout = enable === 1'b1 ? characteristic(vsg) * (1.0 + LINE * (vdd - VDD_NOMINAL))
              : enable === 1'b0 ? 0.0 : 0.0 / 0.0;

endmodule


module sitter_bias #(
    // loop
    parameter real VDD_NOMINAL = 1.8,   // supply at which the parameters were taken (V)
    parameter real VDD_ON = 1.2,        // supply above which the loop runs (V)
    parameter real LOOP_DELAY = 60e-9,  // from enable to the loop's operating point (s)
    parameter real VSG_FINAL = 1.2,     // settled VDD - PBIAS_F at VDD_NOMINAL (V)
    parameter real VSG_LINE = 0.0,      // change of the settled drive per volt of VDD

    // filter
    parameter real SLEW = 0.16e6,       // fastest rise of the drive while the replica pulls (V/s)
    parameter real TAU = 6.3e-6,        // filter time constant with its load (s)

    // sources
    parameter real SRC_ISPEC = 0.4e-6,
    parameter real SRC_VT = 0.9,
    parameter real SRC_SLOPE = 0.035,
    parameter real SRC_LINE = 0.0,

    // sinks
    parameter real SNK_ISPEC = 0.4e-6,
    parameter real SNK_VT = 0.9,
    parameter real SNK_SLOPE = 0.035,
    parameter real SNK_LINE = 0.0,

    parameter real STEP = 10e-9         // integration step (s)
) (
    input real vdd,
    input logic pwd,
    output real isrc0,
    output real isrc1,
    output real isnk0,
    output real isnk1
);

  localparam real NS = 1e-9;

  real vsg = 0.0;
  real enabled_at = 0.0;
  logic running = 1'b0;
  wire known = (pwd === 1'b0 || pwd === 1'b1) && vdd == vdd;
  wire enabled = known && pwd == 1'b0 && vdd >= VDD_ON;
  wire sinks_on;

  // Loop enable and delay
  always @(posedge enabled) enabled_at = $realtime * NS;

  // Filter: slew, then exponential approach; back to zero drive when the loop stops
  initial forever begin
    real target, change;

    running = enabled && $realtime * NS - enabled_at >= LOOP_DELAY - STEP / 2.0;
    if (!known) vsg = 0.0 / 0.0;
    else if (vsg != vsg) vsg = 0.0;

    target = running ? VSG_FINAL + VSG_LINE * (vdd - VDD_NOMINAL) : 0.0;
    change = (target - vsg) * (1.0 - $exp(-STEP / TAU));
    if (running && change > SLEW * STEP) change = SLEW * STEP;
    vsg = vsg + change;

    // PBIAS_F stays between VSS and VDD
    if (vsg > vdd) vsg = vdd;
    if (vsg < 0.0) vsg = 0.0;

    #(STEP / NS);
  end

  // The sinks' gate is clamped at once in power-down; the sources fade with the filter
  assign sinks_on = known ? !pwd : 1'bx;

  sitter_bias_output #(
      .ISPEC(SRC_ISPEC), .VT(SRC_VT), .SLOPE(SRC_SLOPE), .LINE(SRC_LINE), .VDD_NOMINAL(VDD_NOMINAL)
  ) source0 (.vsg(vsg), .vdd(vdd), .enable(known ? 1'b1 : 1'bx), .iout(isrc0));

  sitter_bias_output #(
      .ISPEC(SRC_ISPEC), .VT(SRC_VT), .SLOPE(SRC_SLOPE), .LINE(SRC_LINE), .VDD_NOMINAL(VDD_NOMINAL)
  ) source1 (.vsg(vsg), .vdd(vdd), .enable(known ? 1'b1 : 1'bx), .iout(isrc1));

  sitter_bias_output #(
      .ISPEC(SNK_ISPEC), .VT(SNK_VT), .SLOPE(SNK_SLOPE), .LINE(SNK_LINE), .VDD_NOMINAL(VDD_NOMINAL)
  ) sink0 (.vsg(vsg), .vdd(vdd), .enable(sinks_on), .iout(isnk0));

  sitter_bias_output #(
      .ISPEC(SNK_ISPEC), .VT(SNK_VT), .SLOPE(SNK_SLOPE), .LINE(SNK_LINE), .VDD_NOMINAL(VDD_NOMINAL)
  ) sink1 (.vsg(vsg), .vdd(vdd), .enable(sinks_on), .iout(isnk1));

endmodule
