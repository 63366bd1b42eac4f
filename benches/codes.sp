* codes: VOUT of the whole regulator at all 32 trim codes, chopper held (CLK low), 1 mA.
* ------------------------------------------------------------------------------
* codes.sp    VOUT at all 32 trim codes
* ------------------------------------------------------------------------------
* Starts from VIN = 0 as benches/reg.sp does (VIN ramps to vdd in 2 us): with DC VIN the first
* operating point failed on the extracted ea (gmin and source stepping, then 'timestep too
* small', CI of 2f290f3). Code 0 holds for 10 us while the loop settles (frozen VOUT settles
* within 5 us of the ramp at tt, within 12 us at ss, -40 C, 1.6 V; doc/design_notes.rst).
* Then one transient walks the codes k = 0..15, -16..-1 (TRIM counts up in binary from 00000),
* 2 us a code; VOUT is averaged over the last 0.5 us of each slot. Settling was not checked slot
* by slot: at the wrap from k = +15 to -16 VOUT must fall 8 % with only the 1 mA load, the bleed
* and the divider to discharge it, so the k = -16 reading may sit slightly high.
* Against the tap formula VOUT(k) = 1.2 V (1 + 0.0026 (k + 0.5)) with one common scale, the one
* that centres the spread of VOUT(k)/formula(k), so that VREF and the amplifier's offset drop
* out: code_err_max_pct = (max - min) / (max + min) of that ratio. A reversed or shifted tap
* order, or a decoder that drives the wrong SEL_N, shows as an error of several steps.
* Time step capped at 5 ns, as in the trim bench: a 10 ns cap stopped in the VIN ramp there.
.param tw=10u
.include $ROOT/cells/ldo.spice
VVIN vin_s 0 PWL(0 0 0.1u 0 2.1u {vdd})
RVIN vin_s vin 0.2
VVREF vref_s 0 {vref}
RVREF vref_s vref 10
* LV inputs: high level min(vclk, VOUT + 0.2 V), as in benches/fixture.inc
BHI hi 0 V = min({vclk}, v(vout) + 0.2)
VCLK clk_s 0 0
RCLK clk_s clk 1k
* TRIM bit b toggles every 2^b slots of 2 us from tw (1 ns edges), through 1 kohm
VB0 b0 0 PULSE(0 1 {tw + 2u} 1n 1n {2u - 1n} 4u)
VB1 b1 0 PULSE(0 1 {tw + 4u} 1n 1n {4u - 1n} 8u)
VB2 b2 0 PULSE(0 1 {tw + 8u} 1n 1n {8u - 1n} 16u)
VB3 b3 0 PULSE(0 1 {tw + 16u} 1n 1n {16u - 1n} 32u)
VB4 b4 0 PULSE(0 1 {tw + 32u} 1n 1n {32u - 1n} 64u)
BT0 t0_s 0 V = v(hi) * v(b0)
BT1 t1_s 0 V = v(hi) * v(b1)
BT2 t2_s 0 V = v(hi) * v(b2)
BT3 t3_s 0 V = v(hi) * v(b3)
BT4 t4_s 0 V = v(hi) * v(b4)
RT0 t0_s t0 1k
RT1 t1_s t1 1k
RT2 t2_s t2 1k
RT3 t3_s t3 1k
RT4 t4_s t4 1k
xdut vin 0 vout vout vref clk t4 t3 t2 t1 t0 ldo
XCL vout 0 cap_cmim w=258.2e-6 l=258.2e-6 m=1
* No current while VIN ramps: 1 mA with an edge over 5.1-6.1 us, 3 us after the ramp (as
* benches/fixture.inc)
IL vout 0 PWL(0 0 5.1u 0 6.1u 1m)
.control
set num_threads=1
save v(vout)
* 74 us = tw + 32 slots of 2 us (the .control block does not read .param tw)
tran 10n 74u 0 5n
* slot j holds TRIM = j, i.e. k = j for j < 16 and k = j - 32 above
let vk = vector(32)
let j = 0
while j < 32
  let t1 = 10e-6 + 2e-6 * j + 1.5e-6
  let t2 = 10e-6 + 2e-6 * j + 2e-6
  meas tran vslot avg v(vout) from=$&t1 to=$&t2
  let slot = j + 16
  if j > 15
    let slot = j - 16
  end
  let vk[slot] = vslot
  let j = j + 1
end
* vk is now ordered by k = -16..15
let kv = vector(32) - 16
let ratio = vk / (1.2 * (1 + 0.0026 * (kv + 0.5)))
let rmax = vecmax(ratio)
let rmin = vecmin(ratio)
let steps = (vk[1,31] / vk[0,30] - 1) * 100
let emax = (rmax - rmin) / (rmax + rmin) * 100
let smin = vecmin(steps)
let smax = vecmax(steps)
let v_m16 = vk[0]
let v_0 = vk[16]
let v_p15 = vk[31]
echo "vout_code_m16_v = $&v_m16"
echo "vout_code_0_v = $&v_0"
echo "vout_code_p15_v = $&v_p15"
echo "code_err_max_pct = $&emax"
echo "code_step_min_pct = $&smin"
echo "code_step_max_pct = $&smax"
.endc
.end
