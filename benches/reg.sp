* reg: the whole regulator, code 0, 1 mA, chopper running; VOUT averaged over whole periods.
.param vin0={vdd} vin1={vdd} tv0=1 tv1=2 acvin=0 acinj=0
.param cklo=0 ckhi=1 il0=1m il1=1m tl1=1 tl2=2 k=0
.include $ROOT/cells/ldo.spice
.include $ROOT/benches/fixture.inc
.control
set num_threads=1
save v(vout)
* starts from the phase-2 (CLK low) operating point (the loop settles in < 2 us, D9);
* 4 us = 80 periods, averaged over the last 40
tran 0.2n 4u 0 1n
meas tran vout_v avg v(vout) from=2u to=4u
meas tran vout_pp pp v(vout) from=2u to=4u
let ripple_mvpp = vout_pp * 1000
echo "vout_v = $&vout_v"
echo "vout_ripple_mvpp = $&ripple_mvpp"
.endc
.end
