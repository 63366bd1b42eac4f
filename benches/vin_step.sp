* vin_step: VOUT on fast VIN edges while regulating and on fast start ramps
* ------------------------------------------------------------------------------
* vin_step.sp VOUT on fast VIN edges and start ramps
* ------------------------------------------------------------------------------
*
* Edges: VIN 0 -> 1.5 V in 2 us, settle, 1.5 -> 3.6 V in 1 us at 12 us, 3.6 -> 1.5 V in 1 us at
* 20 us, with no load and into 120 ohm. Start ramps: VIN 0 -> vdd in 1, 3 and 10 us with the same
* loads. The load is a resistor in every case, so no current is drawn that the regulator cannot
* supply while VIN ramps. The clock is held low (chopper frozen in phase 2) unless ckrun = 1, which
* starts it at 10 us, before the edges.
.param ckrun=0 ramp=0 tramp=2u rl=1e12
* the corner's VIN under a name of its own: signoff looks for {vdd} written as such in a deck,
* and finds none inside the conditional below
.param vcorner={vdd}
.param vstart={ramp ? vcorner : 1.5} vhigh={ramp ? vcorner : 3.6}
.param tup={ramp ? 100u : 12u} tdown={ramp ? 200u : 20u} tbegin=0.1u
.include $ROOT/cells/ldo.spice

* ---------------------------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------------------------
VVIN vin_s 0 PWL(0 0 {tbegin} 0 {tbegin + tramp} {vstart} {tup} {vstart} {tup + 1u} {vhigh}
+ {tdown} {vhigh} {tdown + 1u} {vstart})
RVIN vin_s vin 0.2
VVREF vref_s 0 {vref}
RVREF vref_s vref 10

* The LV inputs swing 0 to vclk, but no higher than VOUT + 0.2 V while VOUT is low (as in
* benches/fixture.inc).
BHI hi 0 V = min({vclk}, v(vout) + 0.2)
* Held, the source starts after the run: a pulse source sets time-step breakpoints at its
* edges even when both its levels are 0
VCLKN clk_n 0 PULSE(0 {ckrun} {ckrun ? 10u : 1} 1n 1n {0.5/fclk - 1n} {1/fclk})
BCLK clk_s 0 V = v(clk_n) * v(hi)
RCLK clk_s clk 1k
RT4 0 t4 1k
RT3 0 t3 1k
RT2 0 t2 1k
RT1 0 t1 1k
RT0 0 t0 1k

xdut vin 0 vout vout vref clk t4 t3 t2 t1 t0 ldo
XCL vout 0 cap_cmim w=258.2e-6 l=258.2e-6 m=1
RL vout 0 {rl}

.control
set num_threads=1
save v(vout) @n.xdut.xgatectl.xmsink.nsg13_hv_nmos[ids] @n.xdut.xgatectl.xmclamp.nsg13_hv_pmos[ids]

* edges, no load
tran 1n 26u 0 5n
meas tran en_pre avg v(vout) from=11u to=12u
meas tran en_max max v(vout) from=0 to=26u
set en_max = $&en_max
meas tran en_min min v(vout) from=20u to=26u
set en_min = $&en_min
meas tran en_clamp max @n.xdut.xgatectl.xmclamp.nsg13_hv_pmos[ids] from=12u to=20u
meas tran en_sink max @n.xdut.xgatectl.xmsink.nsg13_hv_nmos[ids] from=20u to=26u
let en_clamp_ua = en_clamp * 1e6
let en_sink_ua = en_sink * 1e6
echo "edge_noload_pre_v = $&en_pre"
echo "edge_noload_max_v = $&en_max"
echo "edge_noload_min_v = $&en_min"
echo "edge_noload_clamp_peak_ua = $&en_clamp_ua"
echo "edge_noload_sink_peak_ua = $&en_sink_ua"

* edges, 120 ohm
alterparam rl = 120
reset
save v(vout) @n.xdut.xgatectl.xmsink.nsg13_hv_nmos[ids] @n.xdut.xgatectl.xmclamp.nsg13_hv_pmos[ids]
tran 1n 26u 0 5n
meas tran el_pre avg v(vout) from=11u to=12u
meas tran el_max max v(vout) from=0 to=26u
set el_max = $&el_max
meas tran el_min min v(vout) from=20u to=26u
set el_min = $&el_min
meas tran el_clamp max @n.xdut.xgatectl.xmclamp.nsg13_hv_pmos[ids] from=12u to=20u
meas tran el_sink max @n.xdut.xgatectl.xmsink.nsg13_hv_nmos[ids] from=20u to=26u
let el_clamp_ua = el_clamp * 1e6
let el_sink_ua = el_sink * 1e6
echo "edge_120r_pre_v = $&el_pre"
echo "edge_120r_max_v = $&el_max"
echo "edge_120r_min_v = $&el_min"
echo "edge_120r_clamp_peak_ua = $&el_clamp_ua"
echo "edge_120r_sink_peak_ua = $&el_sink_ua"

* start ramps to vdd, each followed by 6 us
alterparam ramp = 1
alterparam rl = 1e12
alterparam tramp = 1u
reset
save v(vout) @n.xdut.xgatectl.xmsink.nsg13_hv_nmos[ids] @n.xdut.xgatectl.xmclamp.nsg13_hv_pmos[ids]
tran 1n 7.1u 0 5n
meas tran r1n_max max v(vout) from=0 to=7.1u
set r1n_max = $&r1n_max
echo "ramp_1us_noload_max_v = $&r1n_max"
alterparam rl = 120
reset
save v(vout) @n.xdut.xgatectl.xmsink.nsg13_hv_nmos[ids] @n.xdut.xgatectl.xmclamp.nsg13_hv_pmos[ids]
tran 1n 7.1u 0 5n
meas tran r1l_max max v(vout) from=0 to=7.1u
set r1l_max = $&r1l_max
echo "ramp_1us_120r_max_v = $&r1l_max"
alterparam tramp = 3u
alterparam rl = 1e12
reset
save v(vout) @n.xdut.xgatectl.xmsink.nsg13_hv_nmos[ids] @n.xdut.xgatectl.xmclamp.nsg13_hv_pmos[ids]
tran 1n 9.1u 0 5n
meas tran r3n_max max v(vout) from=0 to=9.1u
set r3n_max = $&r3n_max
echo "ramp_3us_noload_max_v = $&r3n_max"
alterparam rl = 120
reset
save v(vout) @n.xdut.xgatectl.xmsink.nsg13_hv_nmos[ids] @n.xdut.xgatectl.xmclamp.nsg13_hv_pmos[ids]
tran 1n 9.1u 0 5n
meas tran r3l_max max v(vout) from=0 to=9.1u
set r3l_max = $&r3l_max
echo "ramp_3us_120r_max_v = $&r3l_max"
alterparam tramp = 10u
alterparam rl = 1e12
reset
save v(vout) @n.xdut.xgatectl.xmsink.nsg13_hv_nmos[ids] @n.xdut.xgatectl.xmclamp.nsg13_hv_pmos[ids]
tran 1n 16.1u 0 5n
meas tran r10n_max max v(vout) from=0 to=16.1u
set r10n_max = $&r10n_max
echo "ramp_10us_noload_max_v = $&r10n_max"
alterparam rl = 120
reset
save v(vout) @n.xdut.xgatectl.xmsink.nsg13_hv_nmos[ids] @n.xdut.xgatectl.xmclamp.nsg13_hv_pmos[ids]
tran 1n 16.1u 0 5n
meas tran r10l_max max v(vout) from=0 to=16.1u
set r10l_max = $&r10l_max
echo "ramp_10us_120r_max_v = $&r10l_max"

* worst cases
let vmax = $en_max
let vmin = $en_min
foreach peak $el_max $r1n_max $r1l_max $r3n_max $r3l_max $r10n_max $r10l_max
  if $peak > vmax
    let vmax = $peak
  end
end
if $el_min < vmin
  let vmin = $el_min
end
echo "vout_max_v = $&vmax"
echo "vout_min_v = $&vmin"
.endc
.end
