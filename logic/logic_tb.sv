// ----------------------------------------------------------------------------------------------
// logic_tb.sv           trim decoder driving the loop model, all 32 codes
// ----------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module logic_tb;
  // The model's parameters from the same run's block fit (logic/run.py sets them with
  // iverilog -P); an unset one stops the model.
  localparam real UNSET = 1.0e300;
  parameter real GM = UNSET, G_GND = UNSET, G_VIN = UNSET, CC = UNSET, VOS = UNSET;
  parameter real VIN0 = UNSET;
  parameter real VGATE0 = UNSET, GM_P = UNSET, GDS_P = UNSET, CGS = UNSET, CGD = UNSET;
  parameter real VSG0 = UNSET, CL = UNSET, I_BLEED = UNSET, G_DIV = UNSET, BETA0 = UNSET;
  parameter real BETA_STEP = UNSET;
  parameter real VREF = UNSET;

  // run
  localparam real TSTEP_NS  = 100.0;
  localparam real SETTLE_NS = 20000.0;

  // VOUT must lie within 0.05 % of the tap formula, taken from VREF + VOS (the amplifier's
  // input at zero output current). A neighbouring tap is 0.26 % away.
  localparam real TOLERANCE = 0.05e-2;

  logic [4:0] trim;
  logic [31:0] sel_n;
  real vout, vgate, beta;
  logic tap_ok;

  trim_decoder decoder (
      .trim(trim),
      .sel_n(sel_n)
  );

  ldo_model #(
      .GM(GM), .G_GND(G_GND), .G_VIN(G_VIN), .CC(CC), .VOS(VOS), .VIN0(VIN0), .VGATE0(VGATE0),
      .GM_P(GM_P), .GDS_P(GDS_P), .CGS(CGS), .CGD(CGD), .VSG0(VSG0), .CL(CL),
      .I_BLEED(I_BLEED), .G_DIV(G_DIV), .BETA0(BETA0), .BETA_STEP(BETA_STEP),
      .TSTEP_NS(TSTEP_NS)
  ) loop (
      .vin(VIN0), .vref(VREF), .i_load(0.0), .sel_n(sel_n), .vout(vout), .vgate(vgate),
      .beta(beta), .tap_ok(tap_ok)
  );

  // The model steps at n TSTEP_NS; the bench acts half a step later, so that the two never
  // race.
  int failures = 0;
  real expected, error, error_max = 0.0;

  initial begin
    if (VREF == UNSET) $fatal(1, "logic_tb: VREF is unset");
    trim = 5'd0;
    #(TSTEP_NS / 2);

    for (int k = -16; k <= 15; k++) begin
      trim = 5'(k);
      #(SETTLE_NS);

      if (sel_n !== ~(32'b1 << (k + 16))) begin
        failures++;
        $display("code %0d: sel_n %b, expected bit %0d low", k, sel_n, k + 16);
      end

      expected = (VREF + VOS) * 461.0 / (384.0 - k);
      error = (vout - expected) / expected;
      if (error < 0) error = -error;
      if (!(error <= TOLERANCE)) begin
        failures++;
        $display("code %0d: vout %.6f V, expected %.6f V", k, vout, expected);
      end else if (error > error_max)
        error_max = error;
    end

    $display("largest VOUT error of a passing code %.2e %%", error_max * 100);
    $display("failures = %0d", failures);
    $display("logic_tb: done");
    $finish;
  end
endmodule
