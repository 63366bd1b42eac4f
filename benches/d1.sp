* d1: chopped minus frozen VOUT (record, make record-d1)
* ------------------------------------------------------------------------------
* d1.sp       chopped against frozen VOUT (D1 record)
* ------------------------------------------------------------------------------
* The whole regulator at code 0 and 1 mA, from VIN = 0 as in reg: VOUT frozen in phase 2 (CLK
* held low) just before the clock starts at 30 us, then averaged over 40 whole periods with the
* chopper running. A transient, since the held operating point fails at slow_cold.
.param vin0=0 vin1={vdd} tv0=0.1u tv1=2.1u acvin=0 acinj=0
.param cklo=0 ckhi=1 tck=30u il0=1m il1=1m tl1=1 tl2=2 k=0 tps=1 tpe=2
.include $ROOT/cells/ldo.spice
.include $ROOT/benches/fixture.inc
.control
set num_threads=1
save v(vout)
tran 1n 34u 0 5n
meas tran vfz avg v(vout) from=28u to=30u
meas tran vout_v avg v(vout) from=32u to=34u
meas tran vout_pp pp v(vout) from=32u to=34u
let ripple_mvpp = vout_pp * 1000
let d1 = (vout_v - vfz) / 1.2 * 100
echo "vout_v = $&vout_v"
echo "vout_ripple_mvpp = $&ripple_mvpp"
echo "vout_frozen_ph2_v = $&vfz"
echo "chopped_minus_frozen_pct = $&d1"
.endc
.end
