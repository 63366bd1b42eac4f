* start: VIN 0 -> vdd in 100 us with CLK held low and TRIM 0: VOUT averaged at the end and the
* ------------------------------------------------------------------------------
* start.sp    start-up from a 100 us and a 1 us VIN ramp
* ------------------------------------------------------------------------------
* beta-multiplier current (V(NRS)/R, R taken from a replica rppd of the same geometry in this
* bench, so it follows the corner). Then VIN 0 -> vdd in 1 us: the highest VOUT (D7).
.param vin0=0 vin1={vdd} tv0=1u tv1=101u acvin=0 acinj=0
.param cklo=0 ckhi=0 tck=1 il0=0 il1=0 tl1=1 tl2=2 k=0 tps=1 tpe=2
.include $ROOT/cells/ldo.spice
.include $ROOT/benches/fixture.inc
* Without the held clock's breakpoints the ramp stopped (time step too small at vin) where the
* bias starts, near VIN 0.6-0.9 V: at reltol 1e-3 with a 20, 50 or 200 ns step cap, and at
* 1e-4 with 200 ns, each at one corner or more. 1e-4 with 50 ns ran through at all three.
.option reltol=1e-4
* replica of the bias resistor, 1 V across it
VRR rr 0 1.0
XRR rr 0 0 rppd w=0.5e-6 l=160e-6 m=1 b=0
.control
set num_threads=1
save v(vout) v(xdut.xbias.nrs) i(VRR)
tran 10n 130u 0 50n
meas tran vout_v avg v(vout) from=125u to=130u
meas tran vrs avg v(xdut.xbias.nrs) from=125u to=130u
meas tran irr avg i(VRR) from=125u to=130u
let ibias = vrs * (-irr) * 1e6
echo "vout_v = $&vout_v"
echo "ibias_ua = $&ibias"
alterparam tv1 = 2u
reset
save v(vout)
tran 1n 40u 0 20n
meas tran vmax max v(vout) from=0 to=40u
meas tran vend avg v(vout) from=35u to=40u
echo "vout_max_v = $&vmax"
echo "vout_fast_end_v = $&vend"
.endc
.end
