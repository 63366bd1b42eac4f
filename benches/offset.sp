* offset: residual chopped offset of the drawn ea in the regulator loop, 1 mA, code 0
* -----------------------------------------------------------------------------
* offset.sp   ea offset in the loop, averaged over whole periods
* -----------------------------------------------------------------------------
* VFB comes from fbdiv itself at code 0 (SEL_N16 low), so that the input
* chopper's charge sees the divider's own tap resistance.

.include $ROOT/build/cells/bias.spice
.include $ROOT/build/cells/ccomp.spice
.include $ROOT/build/cells/pass.spice
.include $ROOT/build/cells/clkin.spice
.include $ROOT/build/cells/lvlshift.spice
.include $ROOT/build/cells/fbdiv.spice
.include $ROOT/build/cells/gatectl.spice

* ---- sources --------------------------------------------------------------
VVIN   vin_s  0  PWL(0 0 0.1u 0 2.1u {vdd})
RVIN   vin_s  vin   0.2
VVREF  vref_s 0  {vref}
RVREF  vref_s vref  10

* The CLK driver's high level cannot rise far above the LV domain (VOUT)
* while VOUT is still low, so it is limited to VOUT + 0.2 V.
BHI    hi     0  V = min({vclk}, v(vout) + 0.2)
VCLKN  clk_n  0  PULSE(0 1 20u 1n 1n {0.5/fclk - 1n} {1/fclk})
BCLK   clk_s  0  V = v(clk_n) * v(hi)
RCLK   clk_s  clk   1k

* ---- the loop ---------------------------------------------------------------
xbias  vin 0 vout iea1 iea2 bok                         bias
xea    vin 0 vref vfb gate iea1 iea2 bok p1b p2b p1n p2n d1 d1b d2 d2b  ea
xcc    gate vout 0                                      ccomp
xpass  vin gate vout                                    pass
xclk   vout 0 clk iea1 ck ckb ckd ckdb                  clkin
xlvl   vin vout 0 ck ckb ckd ckdb p1b p2b p1n p2n d1 d1b d2 d2b  lvlshift
xgc    vin 0 vout vref iea1 bok gate                    gatectl
xfb    vout 0 vout vfb 0 0 0 0 0
+      vout vout vout vout vout vout vout vout vout vout vout vout vout vout vout
+      0
+      vout vout vout vout vout vout vout vout vout vout vout vout vout vout vout vout
+      fbdiv

* ---- load -------------------------------------------------------------------
XCL    vout 0  cap_cmim w=258.2e-6 l=258.2e-6 m=1
* No current while VIN ramps: 1 mA with an edge over 5.1-6.1 us, 3 us after the ramp (as
* benches/fixture.inc)
IL     vout 0  PWL(0 0 5.1u 0 6.1u 1m)

* ---- run --------------------------------------------------------------------
* VIN ramps from 0 with CLK low (phase 2), the loop settles, the clock starts
* at 20 us, and the averages take 20 whole periods from 22 us. Frozen, VOUT
* settles within 30 uV in 10 us of the ramp at ss, -40 C, 1.6 V and 1 mA
* (records/records.toml, bench settle); the clock started at 30 us until
* 2026-12-23. The chopped average took 40 periods from 23 us until 2026-12-24:
* at tt the five samples moved by 0.02 mV at most (doc/design_notes.rst).

* KLU (transient only; integration stays gear): the five samples at tt read the same within
* 0.004 mV in 660 CPU-s against 886 (signoff sim offset --corner tt, 2026-12-25 04:41-04:45).
* Trapezoidal integration was dropped here: it read 0.04-0.10 mV lower (sample 2: 0.128 mV,
* against 0.232 with gear and 0.193 with gear at reltol 1e-4).
.option klu
.control
set num_threads=1
save v(vout) v(vfb) v(vref)
tran 1n 23u 0 5n

* frozen (phase 2) just before the clock starts, then chopped
meas tran vfb_frozen  avg v(vfb)  from=18u to=20u
meas tran vref_frozen avg v(vref) from=18u to=20u
meas tran vfb_avg     avg v(vfb)  from=22u to=23u
meas tran vref_avg    avg v(vref) from=22u to=23u
meas tran vout_avg    avg v(vout) from=22u to=23u
let offset = (vfb_avg - vref_avg) * 1000
let offset_frozen = (vfb_frozen - vref_frozen) * 1000
echo "offset_mv = $&offset"
echo "offset_frozen_mv = $&offset_frozen"
echo "vout_v = $&vout_avg"
.endc
.end
