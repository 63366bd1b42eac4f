* reg: the whole regulator, code 0, 1 mA, chopper running; VOUT averaged over whole periods
.param vin0={vdd} vin1={vdd} tv0=1 tv1=2 acvin=0 acinj=0
.param cklo=0 ckhi={vclk} il0=1m il1=1m tl1=1 tl2=2 k=0
.include $ROOT/cells/ldo.spice
.include $ROOT/benches/fixture.inc
.control
set num_threads=1
save v(vout) v(clk)
* starts from the phase-2 (CLK low) operating point; 6 us = 120 periods, averaged over the last 60
tran 0.2n 6u 0 1n
meas tran vout_v avg v(vout) from=3u to=6u
meas tran vout_pp pp v(vout) from=3u to=6u
let ripple_mvpp = vout_pp * 1000
echo "vout_v = $&vout_v"
echo "vout_ripple_mvpp = $&ripple_mvpp"
.endc
.end
