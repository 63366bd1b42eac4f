// ----------------------------------------------------------------------------------------------
// psrr_tb.sv            model's VOUT under a sine on VIN
// ----------------------------------------------------------------------------------------------
// Writes "time vin vout" for whole periods of the sine, after settling, to the file named by
// +out=PATH. The amplitudes are taken from that file (benches/model_bench.py). Parameters are set
// with iverilog -P; the model's own parameters pass through unchanged.
`timescale 1ns / 1ps

module psrr_tb;
  localparam real UNSET = 1.0e300;
  parameter real GM = UNSET, G_GND = UNSET, G_VIN = UNSET, CC = UNSET, VOS = UNSET;
  parameter real VIN0 = UNSET;
  parameter real VGATE0 = UNSET, GM_P = UNSET, GDS_P = UNSET, CGS = UNSET, CGD = UNSET;
  parameter real VSG0 = UNSET, CL = UNSET, I_BLEED = UNSET, G_DIV = UNSET, BETA0 = UNSET;
  parameter real BETA_STEP = UNSET;

  // operating point and stimulus
  parameter real VDD   = 0.0;   // V
  parameter real VREF  = 0.0;   // V
  parameter real ILOAD = 0.0;   // A
  parameter real FREQ  = 0.0;   // Hz
  parameter real AMP   = 1e-3;  // V
  parameter int  STEPS = 4000;  // a period
  parameter int  SETTLE = 2;    // periods
  parameter int  PERIODS = 3;   // periods written

  localparam real PI = 3.14159265358979323846;
  localparam real TSTEP_NS = 1e9 / (FREQ * STEPS);

  real vin, vout, vgate, beta;
  logic tap_ok;
  logic [31:0] sel_n = ~(32'b1 << 16);  // code 0

  ldo_model #(
      .GM(GM), .G_GND(G_GND), .G_VIN(G_VIN), .CC(CC), .VOS(VOS), .VIN0(VIN0), .VGATE0(VGATE0),
      .GM_P(GM_P), .GDS_P(GDS_P), .CGS(CGS), .CGD(CGD), .VSG0(VSG0), .CL(CL),
      .I_BLEED(I_BLEED), .G_DIV(G_DIV), .BETA0(BETA0), .BETA_STEP(BETA_STEP),
      .TSTEP_NS(TSTEP_NS)
  ) dut (
      .vin(vin), .vref(VREF), .i_load(ILOAD), .sel_n(sel_n), .vout(vout), .vgate(vgate),
      .beta(beta), .tap_ok(tap_ok)
  );

  // The model steps at n TSTEP_NS; the bench acts half a step later, reading step n and
  // setting VIN for step n + 1, so that the two never race.
  int fd;
  string path;
  initial begin
    if (!(FREQ > 0 && VDD > 0 && VREF > 0)) $fatal(1, "psrr_tb: FREQ, VDD or VREF unset");
    if (!$value$plusargs("out=%s", path)) $fatal(1, "psrr_tb: no +out=PATH");
    fd = $fopen(path, "w");
    if (fd == 0) $fatal(1, "psrr_tb: cannot write %s", path);
    vin = VDD;
    #(TSTEP_NS / 2);
    if (!tap_ok) $fatal(1, "psrr_tb: no single tap selected");
    for (int n = 1; n <= STEPS * (SETTLE + PERIODS); n++) begin
      vin = VDD + AMP * $sin(2.0 * PI * n / STEPS);
      #(TSTEP_NS);
      if (n > STEPS * SETTLE)
        $fdisplay(fd, "%.12e %.15e %.15e", n * TSTEP_NS * 1e-9, vin, vout);
    end
    $fclose(fd);
    $display("psrr_tb: done, vout %.6f V, vgate %.6f V", vout, vgate);
    $finish;
  end
endmodule
