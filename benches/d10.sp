* d10: line step with the chopper running against the held-phase PSRR (record)
* ------------------------------------------------------------------------------------------------
* d10.sp: VIN step response, chopper running and held
* ------------------------------------------------------------------------------------------------
* Below the loop's UGF the line transfer is H(s) = a + s tau. For a VIN step dVIN, a is the
* settled shift of VOUT over dVIN, and tau the area of VOUT - VOUT0 - a (VIN - VIN0) over dVIN,
* whatever the edge. |H| at 1 kHz from them is set against psrr at the same corner and VIN.
* The same step with CLK held low (phase 2) checks the method against psrr's .ac of that phase.
.param vin0=0 vin1={vdd - 0.05} tv0=0.1u tv1=2.1u acvin=0 acinj=0
.param cklo=0 ckhi=1 tck=12u il0=0 il1=0 tl1=1 tl2=2 k=0 tps=1 tpe=2
.include $ROOT/cells/ldo.spice
.include $ROOT/benches/fixture.inc
.param tls=18u dls=0.05 tle=2u
.control
set num_threads=1
save v(vout) v(vin)

* chopper running from 12 us; VIN 50 mV up to vdd over 18-20 us (1 uA into Cc, so the
* amplifier stays linear); levels over 20 whole periods, areas over 140
tran 1n 25u 0 5n
meas tran vouta avg v(vout) from=16u to=17u
meas tran vout0 avg v(vout) from=17u to=18u
meas tran vin0 avg v(vin) from=17u to=18u
meas tran vout1a avg v(vout) from=23u to=24u
meas tran vout1 avg v(vout) from=24u to=25u
meas tran vin1 avg v(vin) from=24u to=25u
meas tran vpeak max v(vout) from=18u to=25u
meas tran intout integ v(vout) from=18u to=25u
meas tran intin integ v(vin) from=18u to=25u
let dvin = vin1 - vin0
let a = (vout1 - vout0) / dvin
let tau = (intout - vout0 * 7e-6 - a * (intin - vin0 * 7e-6)) / dvin
let psrr = -20 * log10(sqrt(a * a + (2 * pi * 1e3 * tau) ^ 2))
let dc_db = -20 * log10(abs(a))
let tau_ns = tau * 1e9
let dvin_mv = dvin * 1e3
let peak_mv = (vpeak - vout0) * 1e3
let drift0 = (vout0 - vouta) * 1e6
let drift1 = (vout1 - vout1a) * 1e6
echo "vin_step_mv = $&dvin_mv"
echo "vout_v = $&vout0"
echo "line_dc_db = $&dc_db"
echo "line_tau_ns = $&tau_ns"
echo "vout_peak_mv = $&peak_mv"
echo "drift_before_uv = $&drift0"
echo "drift_after_uv = $&drift1"
echo "psrr_step_1k_db = $&psrr"

* the same with CLK held low
alterparam ckhi = 0
reset
tran 1n 25u 0 5n
meas tran vouta avg v(vout) from=16u to=17u
meas tran vout0 avg v(vout) from=17u to=18u
meas tran vin0 avg v(vin) from=17u to=18u
meas tran vout1a avg v(vout) from=23u to=24u
meas tran vout1 avg v(vout) from=24u to=25u
meas tran vin1 avg v(vin) from=24u to=25u
meas tran vpeak max v(vout) from=18u to=25u
meas tran intout integ v(vout) from=18u to=25u
meas tran intin integ v(vin) from=18u to=25u
let dvin = vin1 - vin0
let a = (vout1 - vout0) / dvin
let tau = (intout - vout0 * 7e-6 - a * (intin - vin0 * 7e-6)) / dvin
let psrr = -20 * log10(sqrt(a * a + (2 * pi * 1e3 * tau) ^ 2))
let dc_db = -20 * log10(abs(a))
let tau_ns = tau * 1e9
let dvin_mv = dvin * 1e3
let peak_mv = (vpeak - vout0) * 1e3
let drift0 = (vout0 - vouta) * 1e6
let drift1 = (vout1 - vout1a) * 1e6
echo "vin_step_mv_held = $&dvin_mv"
echo "vout_v_held = $&vout0"
echo "line_dc_db_held = $&dc_db"
echo "line_tau_ns_held = $&tau_ns"
echo "vout_peak_mv_held = $&peak_mv"
echo "drift_before_uv_held = $&drift0"
echo "drift_after_uv_held = $&drift1"
echo "psrr_step_1k_db_held = $&psrr"
.endc
.end
