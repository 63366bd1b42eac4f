* step: load 0.1 -> 10 -> 0.1 mA with 1 us edges, chopper running. Undershoot and overshoot
* against the VOUT averaged over whole periods before the step; chopping ripple (peak to peak)
* over whole periods at 10 mA.
.param vin0={vdd} vin1={vdd} tv0=1 tv1=2 acvin=0 acinj=0
.param cklo=0 ckhi=1 il0=0.1m il1=10m tl1=2u tl2=5u k=0
.include $ROOT/cells/ldo.spice
.include $ROOT/benches/fixture.inc
.control
set num_threads=1
save v(vout)
tran 0.2n 7.5u 0 1n
meas tran v0 avg v(vout) from=1u to=2u
meas tran vmin min v(vout) from=2u to=5u
meas tran v10 avg v(vout) from=4u to=5u
meas tran vmax max v(vout) from=5u to=7.5u
meas tran rip pp v(vout) from=4u to=5u
let undershoot = (v0 - vmin) * 1000
let overshoot = (vmax - v0) * 1000
let ripple = rip * 1000
let loadreg = (v0 - v10) * 1000
echo "undershoot_mv = $&undershoot"
echo "overshoot_mv = $&overshoot"
echo "ripple_mvpp = $&ripple"
echo "load_step_dc_mv = $&loadreg"
.endc
.end
