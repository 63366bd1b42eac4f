* plot_vin_step: VOUT on 1.5 -> 3.6 -> 1.5 V VIN edges of 1 us, no load and 10 mA, for the plot
* ------------------------------------------------------------------------------
* plot_vin_step.sp   VIN edges while regulating, waveforms for doc/
* ------------------------------------------------------------------------------
* Timing as benches/vin_step.sp: VIN 0 -> 1.5 V in 2 us, up to 3.6 V at 12 us and back at 20 us,
* both edges 1 us, clock held low (chopper frozen in phase 2). The 10 mA case takes its load as
* a current with a 1 us edge at 7 us, once VOUT is up, where vin_step has 120 ohm from the start.
* The edges are at 1.5 and 3.6 V at every corner; vdd (the corner's VIN) is not used.
.param vin0=0 vin1=1.5 tv0=0.1u tv1=2.1u acvin=0 acinj=0
.param cklo=0 ckhi=0 tck=10n il0=0 il1=0 tl1=7u tl2=1 k=0 tps=1 tpe=2
.include $ROOT/cells/ldo.spice
.include $ROOT/benches/fixture.inc
.param tls=12u dls=2.1 tle=1u tv2=20u tv3=21u vin2=-0.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------------------------------------
* No load
* ---------------------------------------------------------------------------------------------
save v(vout) v(vin)
tran 1n 26u 0 5n
meas tran nl_pre avg v(vout) from=11u to=12u
meas tran nl_max max v(vout) from=12u to=20u
meas tran nl_up_min min v(vout) from=12u to=20u
meas tran nl_down_min min v(vout) from=20u to=26u
echo "noload_pre_v = $&nl_pre"
echo "noload_up_max_v = $&nl_max"
echo "noload_up_min_v = $&nl_up_min"
echo "noload_down_min_v = $&nl_down_min"
wrdata plot_vin_step_noload.txt v(vout) v(vin)

* ---------------------------------------------------------------------------------------------
* 10 mA
* ---------------------------------------------------------------------------------------------
alterparam il1 = 10m
reset
save v(vout) v(vin)
tran 1n 26u 0 5n
meas tran ld_pre avg v(vout) from=11u to=12u
meas tran ld_max max v(vout) from=12u to=20u
meas tran ld_up_min min v(vout) from=12u to=20u
meas tran ld_down_min min v(vout) from=20u to=26u
echo "load_pre_v = $&ld_pre"
echo "load_up_max_v = $&ld_max"
echo "load_up_min_v = $&ld_up_min"
echo "load_down_min_v = $&ld_down_min"
wrdata plot_vin_step_10ma.txt v(vout) v(vin)
.endc
.end
