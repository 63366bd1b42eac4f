* e7: load step 0.1 -> 10 -> 0.1 mA with the chopper running from the start
* ---------------------------------------------------------------------------------------------
* e7.sp    chopped load-step recovery and settling to 1 mV
* ---------------------------------------------------------------------------------------------
* CLK runs from 0.1 us, with the VIN ramp, and is never held. Its high level follows VOUT + 0.2 V
* while VOUT is low (fixture), so the chopper starts as the clock stage gets its supply.
.param vin0=0 vin1={vdd} tv0=0.1u tv1=2.1u acvin=0 acinj=0
.param cklo=0 ckhi=1 tck=0.1u il0=0.1m il1=10m tl1=14u tl2=26u k=0 tps=1 tpe=2
.include $ROOT/cells/ldo.spice
.include $ROOT/benches/fixture.inc

.control
set num_threads=1
save v(vout)
tran 1n 38u 0 5n

* ---------------------------------------------------------------------------------------------
* Levels and peaks
* ---------------------------------------------------------------------------------------------
* Every window is a whole number of 50 ns periods after the first clock edge at 0.1 us.
meas tran v0a avg v(vout) from=12u to=13u
meas tran v0b avg v(vout) from=13u to=14u
meas tran vmin min v(vout) from=14u to=26u
meas tran v10 avg v(vout) from=24u to=26u
meas tran vmax max v(vout) from=26u to=38u
meas tran vrel avg v(vout) from=36u to=38u
let v0 = (v0a + v0b) / 2
let drift_pre = (v0b - v0a) * 1000
let undershoot = (v0 - vmin) * 1000
let overshoot = (vmax - v0) * 1000
let load_dc = (v0 - v10) * 1000
echo "vout_pre_v = $&v0"
echo "pre_drift_mv = $&drift_pre"
echo "vout_10ma_v = $&v10"
echo "vout_release_v = $&vrel"
echo "undershoot_mv = $&undershoot"
echo "overshoot_mv = $&overshoot"
echo "load_step_dc_mv = $&load_dc"
set final_up = $&v10
set final_down = $&vrel

* ---------------------------------------------------------------------------------------------
* Settling of the period means
* ---------------------------------------------------------------------------------------------
* VOUT is resampled on a 1 ns grid in a new plot, so that sample n is t = n ns and a period is
* 50 samples. Vectors of the tran plot are not seen there, so the final levels go in variables.
* Each edge settles when the last period whose mean is more than 1 mV from that segment's
* final level has ended; the time is taken from the start of the edge.
linearize v(vout)
let x = v(vout)

let final = $final_up
let first = 14000
let last = 26000 - 50
let settle = 0
let n = first
while n <= last
  let error = abs(mean(x[n,n+49]) - final)
  if error > 1e-3
    let settle = (n + 50 - first) * 1e-3
  end
  let n = n + 50
end
let settle_up = settle

let final = $final_down
let first = 26000
let last = 38000 - 50
let settle = 0
let n = first
while n <= last
  let error = abs(mean(x[n,n+49]) - final)
  if error > 1e-3
    let settle = (n + 50 - first) * 1e-3
  end
  let n = n + 50
end
let settle_down = settle

echo "settle_up_us = $&settle_up"
echo "settle_down_us = $&settle_down"
.endc
.end
