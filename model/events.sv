// Events of the start-up benches on the model, written as a wrdata-style table
`timescale 1ns / 1ps

// The event is a bit, not a string: Icarus 13 aborts (an eval_tree assertion) when a string
// parameter is compared with a literal of another length.
module sitter_bias_event #(
    parameter bit RAMP = 1'b0,         // 0: PWD falls at a steady supply; 1: VDD rises from 0 V, PWD low
    parameter real VDD = 1.8,
    parameter real T_EVENT = 20e-6,    // PWD starts to fall (s)
    parameter real T_FALL = 10e-9,     // PWD fall time; the model sees the edge half way (s)
    parameter real T_RAMP_START = 2e-6,  // VDD leaves 0 V (s)
    parameter real T_RAMP_END = 12e-6,   // VDD reaches its final value (s)
    parameter real T_END = 190e-6,
    parameter real SAMPLE = 50e-9,
    parameter real UPDATE = 10e-9,     // step of the supply's staircase (s)
    parameter string OUT = "model_event.txt",

    parameter real VDD_NOMINAL = 1.8,
    parameter real VDD_ON = 1.2,
    parameter real LOOP_DELAY = 60e-9,
    parameter real VSG_FINAL = 1.2,
    parameter real VSG_LINE = 0.0,
    parameter real SLEW = 0.16e6,
    parameter real TAU = 6.3e-6,
    parameter real SRC_ISPEC = 0.4e-6,
    parameter real SRC_VT = 0.9,
    parameter real SRC_SLOPE = 0.035,
    parameter real SRC_LINE = 0.0,
    parameter real SNK_ISPEC = 0.4e-6,
    parameter real SNK_VT = 0.9,
    parameter real SNK_SLOPE = 0.035,
    parameter real SNK_LINE = 0.0
);

  localparam real NS = 1e-9;

  real vdd;
  logic pwd;
  real isrc0, isrc1, isnk0, isnk1;
  integer file;

  sitter_bias #(
      .VDD_NOMINAL(VDD_NOMINAL), .VDD_ON(VDD_ON), .LOOP_DELAY(LOOP_DELAY),
      .VSG_FINAL(VSG_FINAL), .VSG_LINE(VSG_LINE), .SLEW(SLEW), .TAU(TAU),
      .SRC_ISPEC(SRC_ISPEC), .SRC_VT(SRC_VT), .SRC_SLOPE(SRC_SLOPE), .SRC_LINE(SRC_LINE),
      .SNK_ISPEC(SNK_ISPEC), .SNK_VT(SNK_VT), .SNK_SLOPE(SNK_SLOPE), .SNK_LINE(SNK_LINE)
  ) dut (
      .vdd(vdd), .pwd(pwd), .isrc0(isrc0), .isrc1(isrc1), .isnk0(isnk0), .isnk1(isnk1)
  );

  // PWD release
  initial begin
    if (!RAMP) begin
      vdd = VDD;
      pwd = 1'b1;
      #((T_EVENT + T_FALL / 2.0) / NS);
      pwd = 1'b0;
    end
  end

  // Supply ramp
  initial begin
    if (RAMP) begin
      if (!(T_RAMP_END > T_RAMP_START && T_RAMP_START >= 0.0))
        $fatal(1, "ramp from %g to %g s is not a ramp", T_RAMP_START, T_RAMP_END);
      vdd = 0.0;
      pwd = 1'b0;
      #(T_RAMP_START / NS);
      while ($realtime * NS < T_RAMP_END) begin
        vdd = VDD * ($realtime * NS - T_RAMP_START) / (T_RAMP_END - T_RAMP_START);
        #(UPDATE / NS);
      end
      vdd = VDD;
    end
  end

  initial begin
    file = $fopen(OUT, "w");
    if (file == 0) $fatal(1, "cannot write %s", OUT);
    $fdisplay(file, "time isrc0 isrc1 isnk0 isnk1");

    // sample just after each step of the model
    #1;
    while ($realtime * NS <= T_END) begin
      $fdisplay(file, "%.9e %.9e %.9e %.9e %.9e", $realtime * NS, isrc0, isrc1, isnk0, isnk1);
      #(SAMPLE / NS);
    end
    $fclose(file);
    $finish;
  end

endmodule
