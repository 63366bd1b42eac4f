* reg: the whole regulator, code 0, 1 mA, chopper running; VOUT averaged over whole periods.
* ------------------------------------------------------------------------------
* reg.sp      VOUT averaged with the chopper running
* ------------------------------------------------------------------------------
* Starts from VIN = 0 (an operating point that always converges), VIN ramps to vdd in 2 us with
* CLK held low (frozen in phase 2), the loop settles, and the clock starts at 30 us.
.param vin0=0 vin1={vdd} tv0=0.1u tv1=2.1u acvin=0 acinj=0
.param cklo=0 ckhi=1 tck=30u il0=1m il1=1m tl1=1 tl2=2 k=0 tps=1 tpe=2
.include $ROOT/cells/ldo.spice
.include $ROOT/benches/fixture.inc
* KLU and trapezoidal integration (transient only; the header sets gear): at tt this run took
* 198 CPU-s against 332 with gear and the default solver, VOUT the same to 0.01 mV, ripple
* 0.655 against 0.648 mVpp (signoff sim reg --corner tt, 2026-12-25 03:55-04:02)
.option klu method=trap
.control
set num_threads=1
save v(vout) @n.xdut.xgatectl.xmclamp.nsg13_hv_pmos[ids] @n.xdut.xgatectl.xmsink.nsg13_hv_nmos[ids]
tran 1n 34u 0 5n
* frozen VOUT just before the clock starts, then 40 whole periods from 32 us
meas tran vout_frozen_v avg v(vout) from=28u to=30u
meas tran vout_v avg v(vout) from=32u to=34u
meas tran vout_pp pp v(vout) from=32u to=34u
meas tran iclamp avg @n.xdut.xgatectl.xmclamp.nsg13_hv_pmos[ids] from=32u to=34u
meas tran isink avg @n.xdut.xgatectl.xmsink.nsg13_hv_nmos[ids] from=32u to=34u
let ripple_mvpp = vout_pp * 1000
let clamp_ua = iclamp * 1e6
let sink_ua = isink * 1e6
echo "vout_v = $&vout_v"
echo "vout_ripple_mvpp = $&ripple_mvpp"
echo "clamp_ua = $&clamp_ua"
echo "sink_ua = $&sink_ua"
.endc
.end
