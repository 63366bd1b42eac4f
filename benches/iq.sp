* iq: quiescent current, no load, chopper running: mean VIN current over whole chopping periods
* (from a transient, so the level shifters' dynamic current is in it).
.param vin0={vdd} vin1={vdd} tv0=1 tv1=2 acvin=0 acinj=0
.param cklo=0 ckhi=1 il0=0 il1=0 tl1=1 tl2=2 k=0
.include $ROOT/cells/ldo.spice
.include $ROOT/benches/fixture.inc
.control
set num_threads=1
save v(vout) i(VVIN)
tran 0.2n 4u 0 1n
* 40 whole periods after 2 us of settling from the phase-2 operating point
meas tran ivin avg i(VVIN) from=2u to=4u
meas tran vout_iq avg v(vout) from=2u to=4u
let iq = -ivin * 1e6
echo "iq_ua = $&iq"
echo "vout_noload_v = $&vout_iq"
.endc
.end
