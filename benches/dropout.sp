* dropout: VIN swept down at 10 mA, chopper held (CLK low): VOUT(VIN 1.8 V) is the regulated
* value; dropout_mv = VIN - VOUT where VOUT has fallen to 0.99 of it.
.param vin0=1.8 vin1=1.8 tv0=1 tv1=2 acvin=0 acinj=0
.param cklo=0 ckhi=0 tck=10n il0=10m il1=10m tl1=1 tl2=2 k=0 tps=1 tpe=2
.include $ROOT/cells/ldo.spice
.include $ROOT/benches/fixture.inc
.control
set num_threads=1
dc VVIN 1.8 1.0 -0.002
let vreg = v(vout)[0]
let vlim = 0.99 * vreg
meas dc vin_d find v(vin) when v(vout) = $&vlim fall = 1
meas dc vout_d find v(vout) when v(vout) = $&vlim fall = 1
let dmv = (vin_d - vout_d) * 1000
echo "vout_at_1v8 = $&vreg"
echo "dropout_mv = $&dmv"
.endc
.end
