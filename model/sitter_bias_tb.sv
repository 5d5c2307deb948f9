// Self-checking testbench of the sitter_bias model
`timescale 1ns / 1ps

module sitter_bias_tb;

  localparam real UA = 1e-6;
  localparam real US = 1000.0;  // in time units
  localparam real DELAY = 200e-9;
  localparam real TAU = 5e-6;
  localparam real LN2 = 0.6931471805599453;

  real vdd;
  logic pwd;
  real isrc0, isrc1, isnk0, isnk1;
  real slow_src0, slow_src1, slow_snk0, slow_snk1;
  integer errors = 0;
  logic expect_known = 1'b1;

  // Drive equal to the knee, so each output sits at ln(2)^2 of its specific current:
  // 1 uA for the sources and 2 uA for the sinks
  sitter_bias #(
      .VDD_NOMINAL(1.8), .VDD_ON(1.2), .LOOP_DELAY(DELAY), .VSG_FINAL(1.0), .VSG_LINE(0.0),
      .SLEW(1e12), .TAU(TAU),
      .SRC_ISPEC(1e-6 / (LN2 * LN2)), .SRC_VT(1.0), .SRC_SLOPE(0.04), .SRC_LINE(0.05),
      .SNK_ISPEC(2e-6 / (LN2 * LN2)), .SNK_VT(1.0), .SNK_SLOPE(0.04), .SNK_LINE(-0.02)
  ) fast (
      .vdd(vdd), .pwd(pwd), .isrc0(isrc0), .isrc1(isrc1), .isnk0(isnk0), .isnk1(isnk1)
  );

  // Slew of 0.1 V/us: a straight ramp up to 0.5 V short of the target, then the exponential
  sitter_bias #(
      .VDD_NOMINAL(1.8), .VDD_ON(1.2), .LOOP_DELAY(DELAY), .VSG_FINAL(1.0), .VSG_LINE(0.1),
      .SLEW(0.1e6), .TAU(TAU)
  ) slewed (
      .vdd(vdd), .pwd(pwd), .isrc0(slow_src0), .isrc1(slow_src1), .isnk0(slow_snk0),
      .isnk1(slow_snk1)
  );

  task automatic check(input string what, input real got, input real expected, input real tolerance);
    if (got != got || got < expected - tolerance || got > expected + tolerance) begin
      $display("FAIL %s: %g, expected %g +/- %g at %0.3f us", what, got, expected, tolerance,
               $realtime / US);
      errors = errors + 1;
    end
  endtask

  task automatic check_all(input string what, input real source, input real sink, input real tolerance);
    check({what, ", isrc0"}, isrc0, source, tolerance);
    check({what, ", isrc1"}, isrc1, source, tolerance);
    check({what, ", isnk0"}, isnk0, sink, tolerance);
    check({what, ", isnk1"}, isnk1, sink, tolerance);
  endtask

  task automatic check_unknown(input string what, input real got);
    if (got == got) begin
      $display("FAIL %s: %g where NaN was expected at %0.3f us", what, got, $realtime / US);
      errors = errors + 1;
    end
  endtask

  // No unknown output outside the unknown-input case
  always #(1 * US) begin
    if (expect_known && (isrc0 != isrc0 || isrc1 != isrc1 || isnk0 != isnk0 || isnk1 != isnk1 ||
                         slow_src0 != slow_src0 || slow_snk0 != slow_snk0)) begin
      $display("FAIL unknown output at %0.3f us", $realtime / US);
      errors = errors + 1;
    end
  end

  initial begin
    vdd = 1.8;
    pwd = 1'b1;

    // power-down
    #(20 * US);
    check_all("power-down", 0.0, 0.0, 1e-12);

    // release: nothing moves before the loop delay, then the filter
    pwd = 1'b0;
    #(DELAY * 1e9 - 20);
    check("drive before the loop delay", fast.vsg, 0.0, 1e-12);
    #40;
    if (!(fast.vsg > 0.0)) begin
      $display("FAIL drive still zero 20 ns after the loop delay");
      errors = errors + 1;
    end
    #(2 * US - 20);
    check("slewed drive 2 us after the delay", slewed.vsg, 0.2, 0.002);
    #(TAU * 1e9 - 2 * US);
    check("drive one time constant after the delay", fast.vsg, 1.0 - $exp(-1.0), 0.005);
    #(10 * US - TAU * 1e9);
    check("slewed drive 10 us after the delay", slewed.vsg, 1.0 - 0.5 * $exp(-1.0), 0.005);

    // settled
    #(100 * US - 10 * US - DELAY * 1e9);
    check_all("settled", 1.0 * UA, 2.0 * UA, 0.001 * UA);

    // supply step: output sensitivities at once, the drive's through the filter
    vdd = 1.9;
    #10;
    check_all("just after a 0.1 V supply step", 1.005 * UA, 1.996 * UA, 0.0005 * UA);
    #(100 * US);
    check("slewed drive after the supply step", slewed.vsg, 1.01, 0.0002);

    // brown-out below the start level, then recovery
    vdd = 1.0;
    #(100 * US);
    check_all("100 us into a brown-out", 0.0, 0.0, 1e-12);
    vdd = 1.8;
    #(DELAY * 1e9 - 20);
    check("drive before the loop delay after the brown-out", fast.vsg, 0.0, 1e-6);
    #(150 * US);
    check_all("settled after the brown-out", 1.0 * UA, 2.0 * UA, 0.001 * UA);

    // power-down: sinks clamped at once, sources fade with the filter
    pwd = 1'b1;
    #10;
    check("isnk0 10 ns into power-down", isnk0, 0.0, 0.0);
    check("isnk1 10 ns into power-down", isnk1, 0.0, 0.0);
    check("isrc0 10 ns into power-down", isrc0, 1.0 * UA, 0.1 * UA);
    #(100 * US);
    check_all("100 us into power-down", 0.0, 0.0, 1e-12);

    // unknown PWD
    expect_known = 1'b0;
    pwd = 1'bx;
    #(1 * US);
    check_unknown("isrc0 with PWD unknown", isrc0);
    check_unknown("isrc1 with PWD unknown", isrc1);
    check_unknown("isnk0 with PWD unknown", isnk0);
    check_unknown("isnk1 with PWD unknown", isnk1);
    pwd = 1'b1;
    #(1 * US);
    expect_known = 1'b1;
    check_all("power-down after PWD unknown", 0.0, 0.0, 1e-12);

    #(1 * US);
    if (errors != 0) $fatal(1, "%0d check(s) failed", errors);
    $display("PASS sitter_bias model");
    $finish;
  end

endmodule
