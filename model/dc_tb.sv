// ----------------------------------------------------------------------------------------------
// dc_tb.sv              model's DC VOUT at all 32 trim codes
// ----------------------------------------------------------------------------------------------
// One model a code, each with its tap fixed from the start, so that every VOUT is the model's
// own DC point (solved at its first step) with no settling of a code change. VIN and the load
// are constant. Parameters are set with iverilog -P, as in psrr_tb.
`timescale 1ns / 1ps

module dc_tb;
  localparam real UNSET = 1.0e300;
  parameter real GM = UNSET, G_GND = UNSET, G_VIN = UNSET, CC = UNSET, VOS = UNSET;
  parameter real VIN0 = UNSET;
  parameter real VGATE0 = UNSET, GM_P = UNSET, GDS_P = UNSET, CGS = UNSET, CGD = UNSET;
  parameter real VSG0 = UNSET, CL = UNSET, I_BLEED = UNSET, G_DIV = UNSET, BETA0 = UNSET;
  parameter real BETA_STEP = UNSET;

  // operating point
  parameter real VDD   = 0.0;   // V
  parameter real VREF  = 0.0;   // V
  parameter real ILOAD = 0.0;   // A

  // run
  localparam real TSTEP_NS = 100.0;
  localparam int  STEPS    = 10;

  initial
    if (!(VDD > 0 && VREF > 0 && ILOAD >= 0)) $fatal(1, "dc_tb: VDD, VREF or ILOAD unset");

  // One model a code. Each prints its VOUT and GATE half a step after step STEPS, so that it
  // never races the model's own step.
  for (genvar i = 0; i < 32; i++) begin : tap
    localparam int CODE = i - 16;
    logic [31:0] sel_n = ~(32'b1 << i);
    real vout, vgate, beta;
    logic tap_ok;

    ldo_model #(
        .GM(GM), .G_GND(G_GND), .G_VIN(G_VIN), .CC(CC), .VOS(VOS), .VIN0(VIN0),
        .VGATE0(VGATE0), .GM_P(GM_P), .GDS_P(GDS_P), .CGS(CGS), .CGD(CGD), .VSG0(VSG0),
        .CL(CL), .I_BLEED(I_BLEED), .G_DIV(G_DIV), .BETA0(BETA0), .BETA_STEP(BETA_STEP),
        .TSTEP_NS(TSTEP_NS)
    ) loop (
        .vin(VDD), .vref(VREF), .i_load(ILOAD), .sel_n(sel_n), .vout(vout),
        .vgate(vgate), .beta(beta), .tap_ok(tap_ok)
    );

    initial begin
      #(TSTEP_NS * (STEPS + 0.5));
      if (!tap_ok) $fatal(1, "dc_tb: code %0d selects no single tap", CODE);
      $display("dc_tb: code %0d vout %.9f vgate %.9f", CODE, vout, vgate);
    end
  end

  initial begin
    #(TSTEP_NS * (STEPS + 1));
    $display("dc_tb: done");
    $finish;
  end
endmodule
