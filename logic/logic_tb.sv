// ----------------------------------------------------------------------------------------------
// logic_tb.sv           trim decoder driving the loop model, all 32 codes
// ----------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module logic_tb;
  // Block fits of the model bench (benches/model_bench.py) at tt, VIN 3.6 V, 0 mA, phase 2
  localparam real GM        = 199.684e-6;
  localparam real G_GND     = 173.420e-9;
  localparam real G_VIN     = 17.755e-9;
  localparam real CC        = 40.005e-12;
  localparam real VOS       = 0.0;
  localparam real VIN0      = 3.6;
  localparam real VGATE0    = 2.722;
  localparam real GM_P      = 1.4127e-3;
  localparam real GDS_P     = 4.892e-6;
  localparam real CGS       = 2.454e-12;
  localparam real CGD       = 0.417e-12;
  localparam real CL        = 100e-12;
  localparam real I_BLEED   = 50e-6;
  localparam real G_DIV     = 0.8e-6;
  localparam real BETA0     = 384.0 / 461.0;
  localparam real BETA_STEP = 1.0 / 461.0;

  // operating point
  localparam real VREF   = 1.0;
  localparam real VOUT0  = VREF / BETA0;
  localparam real I_PASS = I_BLEED + G_DIV * VOUT0;

  // VSG0 is solved from the model's pass device equation (0.8502 V), so that its DC VOUT at
  // code 0 and VIN0 is exactly VREF / BETA0 with the 51 uA of I_PASS.
  localparam real VSG0 = VIN0 - VGATE0 - (I_PASS - GDS_P * (VIN0 - VOUT0)) / GM_P;

  // run
  localparam real TSTEP_NS  = 100.0;
  localparam real SETTLE_NS = 20000.0;

  // VOUT must lie within 0.05 % of the tap formula. With VOS at 0 the loop's own static error
  // is about 2e-5 %, and a neighbouring tap is 0.26 % away.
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
    trim = 5'd0;
    #(TSTEP_NS / 2);

    for (int k = -16; k <= 15; k++) begin
      trim = 5'(k);
      #(SETTLE_NS);

      if (sel_n !== ~(32'b1 << (k + 16))) begin
        failures++;
        $display("code %0d: sel_n %b, expected bit %0d low", k, sel_n, k + 16);
      end

      expected = VREF * 461.0 / (384.0 - k);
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
