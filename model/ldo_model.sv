// ----------------------------------------------------------------------------------------------
// ldo_model.sv          real-number model of the averaged loop
// ----------------------------------------------------------------------------------------------
// The chopped error amplifier averaged over whole periods, the pass device linearised about
// its operating point, and the divider as a tap ratio. Every parameter comes from block
// simulations of the cells (benches/model_bench.py) and has no default: an unset one stops the
// simulation.
//
//   error amplifier   i_gate = GM (beta VOUT - VREF - VOS) - G_GND (VGATE - VGATE0)
//                              + G_VIN ((VIN - VGATE) - (VIN0 - VGATE0))
//   GATE node         i_gate = (CC + CGD) d(VGATE - VOUT)/dt + CGS d(VGATE - VIN)/dt
//   pass device       i_pass = GM_P (VIN - VGATE - VSG0) + GDS_P (VIN - VOUT)
//   VOUT node         CL dVOUT/dt = i_pass + (CC + CGD) d(VGATE - VOUT)/dt - i_load
//                                   - I_BLEED - G_DIV VOUT
//   divider           beta = BETA0 - k BETA_STEP, sel_n[k + 16] low selects code k
//
// The amplifier is linearised about the block runs' operating point (VIN0, VGATE0, VFB =
// VREF + VOS), where its averaged output current is zero: VOS is the input that the output
// stage needs at that GATE voltage, not an offset of the pair, which the chopper removes.
// The two nodes are integrated by backward Euler every TSTEP_NS, which stays stable with a
// step far longer than the loop's own time constants (about 0.3 us), so a 10 Hz run needs no
// nanosecond steps. The GATE resistor of the compensation and the pass device's drain
// capacitance to VIN are left out: their poles and zeros lie above 1 MHz.
`timescale 1ns / 1ps

module ldo_model #(
    parameter real UNSET     = 1.0e300,
    // error amplifier
    parameter real GM        = UNSET,  // S
    parameter real G_GND     = UNSET,  // S, GATE to ground
    parameter real G_VIN     = UNSET,  // S, GATE to VIN
    parameter real CC        = UNSET,  // F, Miller capacitance GATE to VOUT
    parameter real VOS       = UNSET,  // V, VFB - VREF at zero output current
    parameter real VIN0      = UNSET,  // V, VIN and GATE of the block runs
    parameter real VGATE0    = UNSET,  // V
    // pass device at the load's operating point
    parameter real GM_P      = UNSET,  // S
    parameter real GDS_P     = UNSET,  // S
    parameter real CGS       = UNSET,  // F, gate to source and bulk (VIN)
    parameter real CGD       = UNSET,  // F
    parameter real VSG0      = UNSET,  // V
    // VOUT node
    parameter real CL        = UNSET,  // F
    parameter real I_BLEED   = UNSET,  // A, bias bleed and the other loads on VOUT
    parameter real G_DIV     = UNSET,  // S, divider, VSNS to ground
    // divider
    parameter real BETA0     = UNSET,  // VFB / VOUT at code 0
    parameter real BETA_STEP = UNSET,  // VFB / VOUT per code
    // integration step
    parameter real TSTEP_NS  = 0.0
) (
    input  real         vin,
    input  real         vref,
    input  real         i_load,
    input  logic [31:0] sel_n,
    output real         vout,
    output real         vgate,
    output real         beta,
    output logic        tap_ok    // exactly one tap selected
);

  // --- parameter check ------------------------------------------------------------------------
  initial begin
    if (GM == UNSET || G_GND == UNSET || G_VIN == UNSET || CC == UNSET || VOS == UNSET
        || VIN0 == UNSET
        || VGATE0 == UNSET || GM_P == UNSET || GDS_P == UNSET || CGS == UNSET || CGD == UNSET
        || VSG0 == UNSET || CL == UNSET || I_BLEED == UNSET || G_DIV == UNSET || BETA0 == UNSET
        || BETA_STEP == UNSET || TSTEP_NS == UNSET)
      $fatal(1, "ldo_model: a parameter is unset");
    // G_GND and G_VIN may have either sign: G_VIN also carries the bias currents' dependence on
    // VIN, and with the PMOS side in triode (VIN 1.8 V, fast and hot) G_GND came out negative
    if (!(GM > 0 && G_GND + G_VIN > 0 && CC > 0 && GM_P > 0 && GDS_P > 0 && CGS >= 0
          && CGD >= 0 && CL > 0 && I_BLEED >= 0 && G_DIV >= 0 && BETA0 > 0 && BETA_STEP > 0
          && TSTEP_NS > 0))
      $fatal(1, "ldo_model: a parameter is out of range");
  end

  // --- divider tap ----------------------------------------------------------------------------
  always_comb begin
    int taps;
    int k;
    taps = 0;
    k = 0;
    for (int i = 0; i < 32; i++)
      if (sel_n[i] === 1'b0) begin
        taps++;
        k = i - 16;
      end
    tap_ok = (taps == 1);
    beta = tap_ok ? BETA0 - k * BETA_STEP : 0.0;
  end

  // --- loop -----------------------------------------------------------------------------------
  real c_miller;
  real vin_last;

  // Solves a11 vg + a12 vo = b1, a21 vg + a22 vo = b2 (Cramer)
  task automatic solve_nodes(input real a11, input real a12, input real b1, input real a21,
                      input real a22, input real b2);
    real det;
    det = a11 * a22 - a12 * a21;
    if (det == 0.0) $fatal(1, "ldo_model: singular loop equations");
    vgate = (b1 * a22 - a12 * b2) / det;
    vout  = (a11 * b2 - a21 * b1) / det;
  endtask

  // Backward Euler: rate = 1 / dt; rate 0 gives the DC operating point
  task automatic advance(input real rate);
    real vg_old, vo_old;
    vg_old = vgate;
    vo_old = vout;
    solve_nodes(rate * (c_miller + CGS) + G_GND + G_VIN,
          -rate * c_miller - GM * beta,
          rate * c_miller * (vg_old - vo_old) + rate * CGS * (vg_old - vin_last + vin)
            - GM * (vref + VOS) + G_VIN * vin + G_GND * VGATE0 - G_VIN * (VIN0 - VGATE0),
          GM_P - rate * c_miller,
          rate * (CL + c_miller) + GDS_P + G_DIV,
          rate * CL * vo_old - rate * c_miller * (vg_old - vo_old)
            + GM_P * (vin - VSG0) + GDS_P * vin - i_load - I_BLEED);
    vin_last = vin;
  endtask

  initial begin
    c_miller = CC + CGD;
    vout = 0.0;
    vgate = 0.0;
    // the DC operating point at the first step, from the inputs set by then, then the
    // transient
    #(TSTEP_NS);
    vin_last = vin;
    advance(0.0);
    forever begin
      #(TSTEP_NS);
      advance(1.0 / (TSTEP_NS * 1e-9));
    end
  end
endmodule
