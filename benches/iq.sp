* iq: quiescent current, no load, chopper running: mean VIN current over whole chopping periods
* ------------------------------------------------------------------------------
* iq.sp       quiescent current at no load
* ------------------------------------------------------------------------------
* (from a transient, so the level shifters' dynamic current is in it).
.param vin0=0 vin1={vdd} tv0=0.1u tv1=2.1u acvin=0 acinj=0
.param cklo=0 ckhi=1 tck=30u il0=0 il1=0 tl1=1 tl2=2 k=0 tps=1 tpe=2
.include $ROOT/cells/ldo.spice
.include $ROOT/benches/fixture.inc
* KLU (transient only; integration stays gear): iq 146.6 uA at tt, as with the default solver in
* the CI of 4b10990 (signoff sim iq --corner tt, 2026-12-25, 271 CPU-s)
.option klu
.control
set num_threads=1
save v(vout) @n.xdut.xgatectl.xmclamp.nsg13_hv_pmos[ids] @n.xdut.xgatectl.xmsink.nsg13_hv_nmos[ids] i(VVIN)
* VIN from 0 (ramp 0.1-2.1 us), CLK held low until 30 us (as reg); 40 whole periods from 32 us
tran 1n 34u 0 5n
meas tran ivin avg i(VVIN) from=32u to=34u
meas tran vout_iq avg v(vout) from=32u to=34u
meas tran iclamp avg @n.xdut.xgatectl.xmclamp.nsg13_hv_pmos[ids] from=32u to=34u
meas tran isink avg @n.xdut.xgatectl.xmsink.nsg13_hv_nmos[ids] from=32u to=34u
let iq = -ivin * 1e6
let clamp_ua = iclamp * 1e6
let sink_ua = isink * 1e6
echo "iq_ua = $&iq"
echo "vout_noload_v = $&vout_iq"
echo "clamp_ua = $&clamp_ua"
echo "sink_ua = $&sink_ua"
.endc
.end
