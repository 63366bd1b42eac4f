* plot_step: 0.1 -> 10 -> 0.1 mA load step with 1 us edges, chopper running, for the plot
* ------------------------------------------------------------------------------
* plot_step.sp   load step waveforms for doc/
* ------------------------------------------------------------------------------
* Fixture and edges as benches/step.sp, with shorter chopped spans. VIN ramps from 0 in 2 us with
* CLK held low, the clock starts at 30.5 us, the load steps up at 32-33 us and down at 41-42 us.
* The clock pauses from 35.03 to 39.99 us while the loop settles at 10 mA and runs again from
* 40 us, so each edge has 1.5 us of chopped run before it and 3 us after it. The waveforms
* are plotted only in these two windows.
.param vin0=0 vin1={vdd} tv0=0.1u tv1=2.1u acvin=0 acinj=0
.param cklo=0 ckhi=1 tck=30.5u il0=0.1m il1=10m tl1=32u tl2=41u k=0 tps=35.03u tpe=39.99u
.include $ROOT/cells/ldo.spice
.include $ROOT/benches/fixture.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vout) @il[current]
tran 1n 44u 0 5n

* levels over whole periods from 31 us, peaks after each edge
meas tran v0 avg v(vout) from=31u to=32u
meas tran vmin min v(vout) from=32u to=35u
meas tran v10 avg v(vout) from=40.5u to=41u
meas tran vmax max v(vout) from=41u to=44u
let undershoot = (v0 - vmin) * 1000
let overshoot = (vmax - v0) * 1000
echo "vout_pre_v = $&v0"
echo "undershoot_mv = $&undershoot"
echo "overshoot_mv = $&overshoot"
echo "vout_10ma_v = $&v10"
wrdata plot_step.txt v(vout) @il[current]
.endc
.end
