* step: load 0.1 -> 10 -> 0.1 mA with 1 us edges, chopper running. Undershoot and overshoot
* against the VOUT averaged over whole periods before the step; chopping ripple (peak to peak)
* over whole periods at 10 mA.
.param vin0=0 vin1={vdd} tv0=0.1u tv1=2.1u acvin=0 acinj=0
.param cklo=0 ckhi=1 tck=30u il0=0.1m il1=10m tl1=32u tl2=35u k=0
.include $ROOT/cells/ldo.spice
.include $ROOT/benches/fixture.inc
.control
set num_threads=1
save v(vout)
* VIN from 0 (ramp 0.1-2.1 us), CLK held low until 30 us (as reg), step up at 32 us, down at 35 us
tran 1n 37.5u
meas tran v0 avg v(vout) from=31u to=32u
meas tran vmin min v(vout) from=32u to=35u
meas tran v10 avg v(vout) from=34u to=35u
meas tran vmax max v(vout) from=35u to=37.5u
meas tran rip pp v(vout) from=34u to=35u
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
