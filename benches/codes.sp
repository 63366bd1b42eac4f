* codes: VOUT of the whole regulator at all 32 trim codes, chopper held (CLK low), 1 mA.
* Against the tap formula VOUT(k) = 1.2 V (1 + 0.0026 (k + 0.5)), taken relative to code 0 so
* that VREF and the amplifier's offset drop out: a reversed or shifted tap order, or a decoder
* that drives the wrong SEL_N, shows as a large error.
.param vin0={vdd} vin1={vdd} tv0=1 tv1=2 acvin=0 acinj=0
.param cklo=0 ckhi=0 il0=1m il1=1m tl1=1 tl2=2 k=0
.include $ROOT/cells/ldo.spice
.include $ROOT/benches/fixture.inc
.control
set num_threads=1
let vk = vector(32)
let i = 0
foreach code -16 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam k = $code
  reset
  op
  let vk[i] = v(vout)
  let i = i + 1
  destroy all
end
let kv = vector(32) - 16
let rel = vk / vk[16]
let form = (1 + 0.0026 * (kv + 0.5)) / (1 + 0.0026 * 0.5)
let err = abs(rel / form - 1) * 100
let steps = (vk[1,31] / vk[0,30] - 1) * 100
echo "vout_code_m16_v = $&vk[0]"
echo "vout_code_0_v = $&vk[16]"
echo "vout_code_p15_v = $&vk[31]"
let emax = vecmax(err)
let smin = vecmin(steps)
let smax = vecmax(steps)
echo "code_err_max_pct = $&emax"
echo "code_step_min_pct = $&smin"
echo "code_step_max_pct = $&smax"
.endc
.end
