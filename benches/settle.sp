* settle: how soon the trim bench may read VOUT, frozen from the VIN ramp and chopped after the
* clock starts.
* ------------------------------------------------------------------------------
* settle.sp   settling of the frozen start and of the chopped reading (record, D9)
* ------------------------------------------------------------------------------
* The trim bench (benches/trim_bench.py) starts the clock 12 us (calibration) or 10 us (point)
* after VIN begins to ramp from 0 and reads 5 whole periods from 0.75 us after the clock starts;
* until 2026-12-23 it waited 30 us and read 10 periods from 1 us. This deck shows the margin of
* the shorter windows, at no load, 1 mA and 10 mA (three transients, after alterparam):
*   frozen_err_Tus_mv   VOUT averaged over the 0.5 us before T us, minus its average over
*                       15.5-16 us (CLK low until 16 us; first transient, no load)
*   frozen_1ma_err_Tus_mv  the same with the calibration's 1 mA, which comes on over 5.1-6.1 us
*                       (benches/fixture.inc), CLK low
*   chop_dev_0ma_mv     VOUT averaged over 16.75-17.0 us (5 periods from 0.75 us after the clock
*                       starts at 16 us) minus its average over 17.0-17.5 us, no load
*   chop_dev_10ma_mv    the same with 10 mA (load edge 12-13 us, frozen)
.param vin0=0 vin1={vdd} tv0=0.1u tv1=2.1u acvin=0 acinj=0
.param cklo=0 ckhi=1 tck=16u il0=0 il1=0 tl1=12u tl2=1 k=0 tps=1 tpe=2
.include $ROOT/cells/ldo.spice
.include $ROOT/benches/fixture.inc
.control
set num_threads=1
save v(vout)
tran 1n 17.5u 0 5n
meas tran vf5 avg v(vout) from=4.5u to=5u
meas tran vf10 avg v(vout) from=9.5u to=10u
meas tran vf12 avg v(vout) from=11.5u to=12u
meas tran vf15 avg v(vout) from=14.5u to=15u
meas tran vf16 avg v(vout) from=15.5u to=16u
meas tran vs0 avg v(vout) from=16.75u to=17u
meas tran vl0 avg v(vout) from=17u to=17.5u
let e5 = (vf5 - vf16) * 1000
let e10 = (vf10 - vf16) * 1000
let e12 = (vf12 - vf16) * 1000
let e15 = (vf15 - vf16) * 1000
let d0 = (vs0 - vl0) * 1000
echo "frozen_err_5us_mv = $&e5"
echo "frozen_err_10us_mv = $&e10"
echo "frozen_err_12us_mv = $&e12"
echo "frozen_err_15us_mv = $&e15"
echo "chop_dev_0ma_mv = $&d0"
alterparam il0=1m
alterparam il1=1m
reset
tran 1n 16u 0 5n
meas tran vg8 avg v(vout) from=7.5u to=8u
meas tran vg10 avg v(vout) from=9.5u to=10u
meas tran vg12 avg v(vout) from=11.5u to=12u
meas tran vg16 avg v(vout) from=15.5u to=16u
let g8 = (vg8 - vg16) * 1000
let g10 = (vg10 - vg16) * 1000
let g12 = (vg12 - vg16) * 1000
echo "frozen_1ma_err_8us_mv = $&g8"
echo "frozen_1ma_err_10us_mv = $&g10"
echo "frozen_1ma_err_12us_mv = $&g12"
alterparam il0=0
alterparam il1=10m
reset
tran 1n 17.5u 0 5n
meas tran vs10 avg v(vout) from=16.75u to=17u
meas tran vl10 avg v(vout) from=17u to=17.5u
let d10 = (vs10 - vl10) * 1000
echo "chop_dev_10ma_mv = $&d10"
.endc
.end
