* Bench fixture shared by the whole-circuit decks: the ldo from cells/ldo.spice, its pins fed
* through source impedances with real edges, a 100 pF cap_cmim load and a load current.
* The deck sets these .params before including this file:
*   vin0, vin1, tv0, tv1   VIN: vin0 until tv0, ramps to vin1 at tv1 (DC and .op see vin0)
*   acvin, acinj           AC on VIN (psrr) / Middlebrook injection between VOUT and VSNS (stab)
*   cklo, ckhi             CLK levels: 0/vclk runs the chopper; equal values hold it in one phase
*   il0, il1, tl1, tl2     load: il0, 1 us edge to il1 at tl1, back to il0 at tl2
*   k                      trim code -16..15 (two's complement on TRIM4..TRIM0)
.param kk = {k < 0 ? k + 32 : k}
VVIN vin_s 0 PWL(0 {vin0} {tv0} {vin0} {tv1} {vin1}) AC {acvin}
RVIN vin_s vin 0.2
VVREF vref_s 0 {vref}
RVREF vref_s vref 10
* 1 ns edges; the first edge comes after 10 ns, so the operating point is phase 2 (CLK low)
VCLK clk_s 0 PULSE({cklo} {ckhi} 10n 1n 1n {0.5/fclk - 1n} {1/fclk})
RCLK clk_s clk 1k
VT4 t4_s 0 {vclk * (floor(kk / 16) - 2 * floor(kk / 32))}
VT3 t3_s 0 {vclk * (floor(kk / 8) - 2 * floor(kk / 16))}
VT2 t2_s 0 {vclk * (floor(kk / 4) - 2 * floor(kk / 8))}
VT1 t1_s 0 {vclk * (floor(kk / 2) - 2 * floor(kk / 4))}
VT0 t0_s 0 {vclk * (kk - 2 * floor(kk / 2))}
RT4 t4_s t4 1k
RT3 t3_s t3 1k
RT2 t2_s t2 1k
RT1 t1_s t1 1k
RT0 t0_s t0 1k
xdut vin 0 vout vsns vref clk t4 t3 t2 t1 t0 ldo
* VSNS is tied to VOUT at the load; stab injects here
VINJ vsns vout DC 0 AC {acinj}
XCL vout 0 cap_cmim w=258.2e-6 l=258.2e-6 m=1
IL vout 0 PWL(0 {il0} {tl1} {il0} {tl1 + 1u} {il1} {tl2} {il1} {tl2 + 1u} {il0})
