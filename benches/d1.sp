* d1: the D1/D5 record (outside the sign-off, make record-d1): the whole regulator at code 0,
* 1 mA: VOUT with the chopper frozen in each phase (operating points), VOUT averaged over whole
* periods with it running, and the difference of the running average from the frozen mean.
.param vin0={vdd} vin1={vdd} tv0=1 tv1=2 acvin=0 acinj=0
.param cklo=0 ckhi=1 tck=10n il0=1m il1=1m tl1=1 tl2=2 k=0 tps=1 tpe=2
.include $ROOT/cells/ldo.spice
.include $ROOT/benches/fixture.inc
.control
set num_threads=1
let vfz1 = 0
let vfz2 = 0
* frozen in phase 1 (CLK held high), then in phase 2 (CLK held low)
alterparam cklo = 1
alterparam ckhi = 1
reset
op
let vfz1 = v(vout)
alterparam cklo = 0
alterparam ckhi = 0
reset
op
let vfz2 = v(vout)
* chopper running: starts from the phase-2 (CLK low) operating point (the loop settles in
* < 2 us, D9); 4 us = 80 periods, averaged over the last 40
alterparam ckhi = 1
reset
save v(vout)
tran 0.2n 4u 0 1n
meas tran vout_v avg v(vout) from=2u to=4u
meas tran vout_pp pp v(vout) from=2u to=4u
let ripple_mvpp = vout_pp * 1000
let d1 = (vout_v - (vfz1 + vfz2) / 2) / 1.2 * 100
echo "vout_v = $&vout_v"
echo "vout_ripple_mvpp = $&ripple_mvpp"
echo "vout_frozen_ph1_v = $&vfz1"
echo "vout_frozen_ph2_v = $&vfz2"
echo "chopped_minus_frozen_pct = $&d1"
.endc
.end
