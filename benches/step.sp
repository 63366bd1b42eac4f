* step: load 0.1 -> 10 -> 0.1 mA with 1 us edges, chopper running through both edges.
* ------------------------------------------------------------------------------
* step.sp     0.1 to 10 mA load step and release
* ------------------------------------------------------------------------------
* Undershoot and overshoot against the VOUT averaged over whole periods before the step up (the
* level the release returns to); chopping ripple (peak to peak) over whole periods at
* 10 mA once the loop has settled. Also VOUT's least value after the release and the peak currents
* of the GATE clamp and the GATE sink (device currents of MCLAMP and MSINK in gatectl).
.param vin0=0 vin1={vdd} tv0=0.1u tv1=2.1u acvin=0 acinj=0
.param cklo=0 ckhi=1 tck=30u il0=0.1m il1=10m tl1=32u tl2=43u k=0 tps=1 tpe=2
.include $ROOT/cells/ldo.spice
.include $ROOT/benches/fixture.inc
* the clock in two bursts: 101 periods from 30 us, 100 from 41 us (220 periods after 30 us)
.param ncl=101 tb1=41u nb1=100
* KLU and trapezoidal integration (transient only; the header sets gear): at tt this run took
* 457 CPU-s against 797 with gear and the default solver; undershoot 118.79 against 118.84 mV,
* overshoot 226.3 against 228.8 mV, ripple 0.78 against 0.71 mVpp (signoff sim step --corner
* tt, 2026-12-25 03:55-04:12)
.option klu method=trap
.control
set num_threads=1
save v(vout) @n.xdut.xgatectl.xmclamp.nsg13_hv_pmos[ids] @n.xdut.xgatectl.xmsink.nsg13_hv_nmos[ids]
* VIN from 0 (ramp 0.1-2.1 us), CLK held low until 30 us (as reg); step up at 32-33 us. The
* clock stops (CLK low, chopper frozen) after the period that starts at 35 us while the loop
* settles at 10 mA (at slow_cold it was still 35 mV low 1-2 us after the edge), restarts at
* 41 us; ripple and the 10 mA level over 42-43 us; step down at 43-44 us with the clock running.
* A burst, unlike a pause of the running source, leaves no time-step breakpoints in the stop.
tran 1n 46u 0 5n
meas tran v0 avg v(vout) from=31u to=32u
meas tran vmin min v(vout) from=32u to=35u
meas tran v10 avg v(vout) from=42u to=43u
meas tran vmax max v(vout) from=43u to=46u
meas tran rip pp v(vout) from=42u to=43u
meas tran vrel min v(vout) from=43u to=46u
meas tran iclamp max @n.xdut.xgatectl.xmclamp.nsg13_hv_pmos[ids] from=43u to=46u
meas tran isink max @n.xdut.xgatectl.xmsink.nsg13_hv_nmos[ids] from=32u to=35u
let undershoot = (v0 - vmin) * 1000
let overshoot = (vmax - v0) * 1000
let ripple = rip * 1000
let loadreg = (v0 - v10) * 1000
let clamp_peak = iclamp * 1e6
let sink_peak = isink * 1e6
echo "undershoot_mv = $&undershoot"
echo "overshoot_mv = $&overshoot"
echo "ripple_mvpp = $&ripple"
echo "load_step_dc_mv = $&loadreg"
echo "vout_min_release_v = $&vrel"
echo "clamp_peak_ua = $&clamp_peak"
echo "sink_peak_ua = $&sink_peak"
.endc
.end
