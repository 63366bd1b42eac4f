* iq: quiescent current, no load, chopper running: mean VIN current over whole chopping periods
* (from a transient, so the level shifters' dynamic current is in it).
.param vin0={vdd} vin1={vdd} tv0=1 tv1=2 acvin=0 acinj=0
.param cklo=0 ckhi={vclk} il0=0 il1=0 tl1=1 tl2=2 k=0
.include $ROOT/cells/ldo.spice
.include $ROOT/benches/fixture.inc
.control
set num_threads=1
save v(vout) i(VVIN)
tran 0.2n 5u 0 1n
* 40 whole periods after 3 us of settling from the phase-2 operating point
meas tran ivin avg i(VVIN) from=3u to=5u
meas tran vout_iq avg v(vout) from=3u to=5u
let iq = -ivin * 1e6
echo "iq_ua = $&iq"
echo "vout_noload_v = $&vout_iq"
.endc
.end
