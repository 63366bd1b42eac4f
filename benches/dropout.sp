* dropout: VIN ramped slowly down at 10 mA, chopper held (CLK low)
* ---------------------------------------------------------------------------------------------
* dropout.sp    dropout voltage at 10 mA from a slow VIN ramp
* ---------------------------------------------------------------------------------------------
* A transient from VIN = 0 replaces the DC sweep, whose operating point at VIN 1.8 V and 10 mA
* failed at slow_cold on the extracted ea. VIN falls 5 mV/us, so that Cc needs only 0.2 uA from
* the amplifier and VOUT tracks its DC value.
.param vin0=0 vin1=1.8 tv0=0.1u tv1=2.1u acvin=0 acinj=0
.param cklo=0 ckhi=0 tck=1 il0=0.1m il1=10m tl1=8u tl2=1 k=0 tps=1 tpe=2
.include $ROOT/cells/ldo.spice
.include $ROOT/benches/fixture.inc
* the fixture's VIN step (unused here, dls = 0) comes before its ramp, so tls goes below tv2
.param tls=5u tv2=20u tv3=160u vin2=1.1

.control
set num_threads=1
save v(vout) v(vin)
tran 2n 160u 0 20n

* regulated level at VIN 1.8 V, then the point 1 % below it
meas tran vreg avg v(vout) from=16u to=20u
let vlim = 0.99 * vreg
meas tran vin_d find v(vin) when v(vout) = $&vlim fall = 1 td=20u
meas tran vout_d find v(vout) when v(vout) = $&vlim fall = 1 td=20u
let dmv = (vin_d - vout_d) * 1000
echo "vout_at_1v8 = $&vreg"
echo "dropout_mv = $&dmv"
.endc
.end
