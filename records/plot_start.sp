* plot_start: VOUT and VIN on VIN ramps from 0 of 100 us and 1 us, clock held low, for the plot
* ------------------------------------------------------------------------------
* plot_start.sp   start-up waveforms for doc/
* ------------------------------------------------------------------------------
* The two ramps of benches/start.sp: VIN 0 -> vdd from 1 to 101 us, then from 1 to 2 us, CLK
* held low and TRIM 0, no load. Start-up time is taken from the start of the ramp to the first
* time VOUT reaches 1.188 V (1 % low).
.param vin0=0 vin1={vdd} tv0=1u tv1=101u acvin=0 acinj=0
.param cklo=0 ckhi=0 tck=10n il0=0 il1=0 tl1=1 tl2=2 k=0 tps=1 tpe=2
.include $ROOT/cells/ldo.spice
.include $ROOT/benches/fixture.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ---------------------------------------------------------------------------------------------
* 100 us ramp
* ---------------------------------------------------------------------------------------------
save v(vout) v(vin)
tran 10n 130u 0 200n
meas tran vend avg v(vout) from=125u to=130u
meas tran tup when v(vout)=1.188 rise=1
let tup_us = (tup - 1e-6) * 1e6
echo "ramp100_vout_end_v = $&vend"
echo "ramp100_startup_us = $&tup_us"
wrdata plot_start_100us.txt v(vout) v(vin)

* ---------------------------------------------------------------------------------------------
* 1 us ramp
* ---------------------------------------------------------------------------------------------
alterparam tv1 = 2u
reset
save v(vout) v(vin)
tran 1n 40u 0 20n
meas tran vmax max v(vout) from=0 to=40u
meas tran vend avg v(vout) from=35u to=40u
meas tran tup when v(vout)=1.188 rise=1
let tup_us = (tup - 1e-6) * 1e6
echo "ramp1_vout_max_v = $&vmax"
echo "ramp1_vout_end_v = $&vend"
echo "ramp1_startup_us = $&tup_us"
wrdata plot_start_1us.txt v(vout) v(vin)
.endc
.end
