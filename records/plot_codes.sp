* plot_codes: VOUT of the whole regulator walked through the 32 trim codes, for the plot
* ------------------------------------------------------------------------------
* plot_codes.sp   trim code map waveform for doc/
* ------------------------------------------------------------------------------
* Sources and timing as benches/codes.sp: VIN 0 -> vdd in 2 us, CLK held low, 1 mA, code 0 for
* 10 us, then TRIM counts up from 00000 in slots of 2 us (k = 0..15, -16..-1). The plot takes
* VOUT and VREF averaged over the last 0.5 us of each slot.
.include $ROOT/cells/ldo.spice
VVIN vin_s 0 PWL(0 0 0.1u 0 2.1u {vdd})
RVIN vin_s vin 0.2
VVREF vref_s 0 {vref}
RVREF vref_s vref 10
BHI hi 0 V = min({vclk}, v(vout) + 0.2)
VCLK clk_s 0 0
RCLK clk_s clk 1k

* TRIM bit b toggles every 2^b slots of 2 us from 10 us
VB0 b0 0 PULSE(0 1 12u 1n 1n {2u - 1n} 4u)
VB1 b1 0 PULSE(0 1 14u 1n 1n {4u - 1n} 8u)
VB2 b2 0 PULSE(0 1 18u 1n 1n {8u - 1n} 16u)
VB3 b3 0 PULSE(0 1 26u 1n 1n {16u - 1n} 32u)
VB4 b4 0 PULSE(0 1 42u 1n 1n {32u - 1n} 64u)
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
set wr_singlescale
set wr_vecnames
save v(vout) v(vref)
tran 10n 74u 0 5n

* slots of k = 0, 15 and -16
meas tran v0 avg v(vout) from=11.5u to=12u
meas tran vp15 avg v(vout) from=41.5u to=42u
meas tran vm16 avg v(vout) from=43.5u to=44u
echo "vout_code_0_v = $&v0"
echo "vout_code_p15_v = $&vp15"
echo "vout_code_m16_v = $&vm16"
wrdata plot_codes.txt v(vout) v(vref)
.endc
.end
