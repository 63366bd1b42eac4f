* blk_gatectl: GATE sink and clamp currents against VOUT, with the real bias cell
* ------------------------------------------------------------------------------
* blk_gatectl.spGATE sink and clamp currents against VOUT
* ------------------------------------------------------------------------------
*
* VIN ramps to vdd in 1 us and the bias raises BOK. VOUT is forced: 0 V until 10 us (sink not
* armed), 1.2 V from 12 us (armed), then slowly down to 0.9 V and up to 1.7 V, so that the
* currents follow VOUT quasi-statically (about 10 mV/us against node time constants below
* 100 ns). GATE is held at vdd - 1 V. IEA1 and IEA2 are loaded by replicas of the error
* amplifier's diodes (M10, M9).

* ---------------------------------------------------------------------------------------------
* Sources and cells
* ---------------------------------------------------------------------------------------------
VVIN vin 0 PWL(0 0 1u {vdd})
VVREF vref 0 {vref}
VBLEED vbleed 0 1.2
VVOUT vout 0 PWL(0 0 10u 0 12u 1.2 20u 1.2 50u 0.9 52u 1.2 60u 1.3 100u 1.7)
VGATE gate 0 {vdd - 1}
xbias vin 0 vbleed iea1 iea2 bok bias
XM10 iea1 iea1 0 0 sg13_hv_nmos w=16u l=2u ng=2 m=1
XM9 iea2 iea2 0 0 sg13_hv_nmos w=1u l=3u ng=1 m=1
xdut vin 0 vout vref iea1 bok gate gatectl

.control
set num_threads=1
save v(vout) v(xdut.arm)
+ @n.xdut.xmsink.nsg13_hv_nmos[ids] @n.xdut.xmclamp.nsg13_hv_pmos[ids]
+ @n.xdut.xmboost.nsg13_hv_pmos[ids] @n.xdut.xmshunt.nsg13_hv_nmos[ids]
tran 10n 100u 0 50n
let sink = @n.xdut.xmsink.nsg13_hv_nmos[ids] * 1e6
let clamp = @n.xdut.xmclamp.nsg13_hv_pmos[ids] * 1e6
let boost = @n.xdut.xmboost.nsg13_hv_pmos[ids] * 1e6
let shunt = @n.xdut.xmshunt.nsg13_hv_nmos[ids] * 1e6

* held off before VOUT has reached regulation, idle at 1.2 V
meas tran sink_unarmed_ua max sink from=5u to=9u
meas tran arm_before_v avg v(xdut.arm) from=5u to=9u
meas tran arm_after_v avg v(xdut.arm) from=18u to=20u
meas tran sink_idle_ua avg sink from=18u to=20u
meas tran clamp_idle_ua avg clamp from=18u to=20u
meas tran boost_idle_ua avg boost from=18u to=20u
meas tran shunt_idle_ua avg shunt from=18u to=20u

* sink against VOUT falling 10 mV/us from 1.2 V at 20 us
meas tran sink_1v10_ua find sink at=30u
meas tran sink_1v05_ua find sink at=35u
meas tran sink_1v00_ua find sink at=40u
meas tran boost_1v05_ua find boost at=35u
meas tran sink_on_v find v(vout) when sink=1 rise=1 from=20u to=50u

* clamp against VOUT rising 12.5 mV/us from 1.3 V at 60 us
meas tran clamp_1v45_ua find clamp at=72u
meas tran clamp_1v50_ua find clamp at=76u
meas tran clamp_1v55_ua find clamp at=80u
meas tran clamp_1v60_ua find clamp at=84u
meas tran shunt_1v50_ua find shunt at=76u
meas tran clamp_on_v find v(vout) when clamp=1 rise=1 from=60u to=100u
.endc
.end
