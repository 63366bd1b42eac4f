blk_bias: bias cell, start-up on a 100 us and a 1 us VIN ramp, outputs, BOK
* ------------------------------------------------------------------------------
* blk_bias.sp bias block bench: start-up, currents, BOK
* ------------------------------------------------------------------------------
* Three instances of the cell:
*   xdut   VIN ramps 0 -> vdd in 100 us; figures at 120 us (ramp + 20 us)
*   xdut2  VIN ramps 0 -> vdd in 1 us;   figures at 21 us   (names *_fast_*)
*   xdut3  VIN held (dc); IEA1 forced 0.5..1.3 V and VIN swept 1.5..3.6 V; VOUT swept 0.3..1.65 V
* Loads: IEA1/IEA2 each into an HV NMOS diode 4u/2u (source at GND) through a 0 V ammeter;
* VOUT held at 1.2 V by a source through 10 ohm; BOK drives the gate of a 2u/0.5u HV PMOS
* (the EA's soft-start switch), whose source sits on its own copy of the ramp so that its
* current stays out of the cell's VIN current.
* The reference current is V(xdut.NRS)/R, R from a replica rppd unit (0.5u/160u) driven with 1 V.

* --- DUT 1: 100 us ramp
vin1  vin1  0 pwl(0 0 100u {vdd})
vsw1  vsw1  0 pwl(0 0 100u {vdd})
vo1   vo1s  0 1.2
ro1   vo1s  vo1 10
xdut  vin1 0 vo1 a1 a2 bok1 bias
va11  a1 a1l 0
va12  a2 a2l 0
xla11 a1l a1l 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
xla12 a2l a2l 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
xsw1  psw1 bok1 vsw1 vsw1 sg13_hv_pmos w=2u l=0.5u ng=1 m=1
csw1  psw1 0 1p

* --- DUT 2: 1 us ramp
vin2  vin2  0 pwl(0 0 1u {vdd})
vsw2  vsw2  0 pwl(0 0 1u {vdd})
vo2   vo2s  0 1.2
ro2   vo2s  vo2 10
xdut2 vin2 0 vo2 b1 b2 bok2 bias
va21  b1 b1l 0
va22  b2 b2l 0
xla21 b1l b1l 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
xla22 b2l b2l 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
xsw2  psw2 bok2 vsw2 vsw2 sg13_hv_pmos w=2u l=0.5u ng=1 m=1
csw2  psw2 0 1p

* --- DUT 3: dc sweeps of the output stages
vin3  vin3  0 {vdd}
vo3   vo3   0 1.2
vea3  c1    0 0.9
xdut3 vin3 0 vo3 c1 c2 bok3 bias
xla32 c2 c2 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1

* --- the corner's VIN, for the control section
.csparam vin_corner = {vdd}

* --- replica of the cell's resistor unit
vrr   rr 0 1
xrr   rr 0 0 rppd w=0.5u l=160u m=1 b=0

.control
set num_threads=1

* IEA1 over its node range 0.5-1.3 V and VIN 1.5-3.6 V (xdut3)
dc vea3 0.5 1.3 0.1 vin3 1.5 3.6 0.1
let ie = i(vea3)
let iea_span_pct = (vecmax(ie) - vecmin(ie)) / mean(ie) * 100
echo "iea_span_pct = $&iea_span_pct"
* bleed over its drain range 0.3-1.65 V at the corner's VIN
dc vo3 0.3 1.65 0.05
let ibl = -i(vo3)
let ibleed_span_pct = (vecmax(ibl) - vecmin(ibl)) / mean(ibl) * 100
echo "ibleed_span_pct = $&ibleed_span_pct"

tran 10n 120u
let r = 1 / (-i(vrr))
let ib1 = v(xdut.nrs) / r
let ib2 = v(xdut2.nrs) / r
let own1 = -i(vin1) - i(va11) - i(va12)
let own2 = -i(vin2) - i(va21) - i(va22)
let iout1 = -i(vo1)
let iout2 = -i(vo2)
let d1 = v(bok1) - v(vin1) / 2
let d2 = v(bok2) - v(vin2) / 2
* BOK is looked for once VIN is above 0.3 V (below that no device conducts)
let td1 = 100e-6 * 0.3 / vin_corner
let td2 = 1e-6 * 0.3 / vin_corner

* 100 us ramp, at 120 us
meas tran m_ibias1  find ib1      at=120u
meas tran m_iea11   find i(va11)  at=120u
meas tran m_iea12   find i(va12)  at=120u
meas tran m_ibl1    find iout1    at=120u
meas tran m_bok1v   find v(bok1)  at=120u
meas tran m_own1v   find own1     at=120u
meas tran m_yb1     find v(xdut.yb) at=120u
meas tran m_tbok1   when d1=0 rise=1 td=$&td1
let i30a = ib1 - 0.3 * m_ibias1
meas tran m_t30a    when i30a=0 rise=1
meas tran m_tb05a   when v(bok1)=0.5 rise=1

* 1 us ramp, at 21 us
meas tran m_ibias2  find ib2      at=21u
meas tran m_iea21   find i(va21)  at=21u
meas tran m_iea22   find i(va22)  at=21u
meas tran m_ibl2    find iout2    at=21u
meas tran m_bok2v   find v(bok2)  at=21u
meas tran m_own2v   find own2     at=21u
meas tran m_tbok2   when d2=0 rise=1 td=$&td2
let i30b = ib2 - 0.3 * m_ibias2
meas tran m_t30b    when i30b=0 rise=1
meas tran m_tb05b   when v(bok2)=0.5 rise=1
meas tran m_bokpre2 max v(bok2) from=0 to=$&m_t30b
meas tran m_ibpk2   max ib2 from=0 to=21u
meas tran m_ownpk1  max own1 from=0 to=120u
meas tran m_ownpk2  max own2 from=0 to=21u

* bok_glitch: 1 if BOK passed 0.5 V before the reference reached 30 % of its settled value
let glitch1 = 0
if m_tb05a < m_t30a
  let glitch1 = 1
end
let glitch2 = 0
if m_tb05b < m_t30b
  let glitch2 = 1
end

let ibias_ua = m_ibias1 * 1e6
let iea1_ua = m_iea11 * 1e6
let iea2_ua = m_iea12 * 1e6
let ibleed_ua = m_ibl1 * 1e6
let t_bok_us = m_tbok1 * 1e6
let vin_at_bok_v = vin_corner * m_tbok1 / 100e-6
let ivin_own_ua = m_own1v * 1e6
let ibias_fast_ua = m_ibias2 * 1e6
let iea1_fast_ua = m_iea21 * 1e6
let iea2_fast_ua = m_iea22 * 1e6
let ibleed_fast_ua = m_ibl2 * 1e6
let t_bok_fast_us = m_tbok2 * 1e6
let ivin_own_fast_ua = m_own2v * 1e6
let ibias_peak_fast_ua = m_ibpk2 * 1e6
let ivin_own_peak_ua = m_ownpk1 * 1e6
let ivin_own_peak_fast_ua = m_ownpk2 * 1e6
let r_kohm = r[0] / 1e3

echo "r_kohm = $&r_kohm"
echo "ibias_ua = $&ibias_ua"
echo "iea1_ua = $&iea1_ua"
echo "iea2_ua = $&iea2_ua"
echo "ibleed_ua = $&ibleed_ua"
echo "bok_v = $&m_bok1v"
echo "t_bok_us = $&t_bok_us"
echo "vin_at_bok_v = $&vin_at_bok_v"
echo "ivin_own_ua = $&ivin_own_ua"
echo "bok_glitch_slow = $&glitch1"
echo "startup_gate_v = $&m_yb1"
echo "ivin_own_peak_ua = $&ivin_own_peak_ua"
echo "ibias_fast_ua = $&ibias_fast_ua"
echo "iea1_fast_ua = $&iea1_fast_ua"
echo "iea2_fast_ua = $&iea2_fast_ua"
echo "ibleed_fast_ua = $&ibleed_fast_ua"
echo "bok_fast_v = $&m_bok2v"
echo "t_bok_fast_us = $&t_bok_fast_us"
echo "ivin_own_fast_ua = $&ivin_own_fast_ua"
echo "ibias_peak_fast_ua = $&ibias_peak_fast_ua"
echo "ivin_own_peak_fast_ua = $&ivin_own_peak_fast_ua"
echo "bok_before_30pct_fast_v = $&m_bokpre2"
echo "bok_glitch = $&glitch2"
.endc
.end
