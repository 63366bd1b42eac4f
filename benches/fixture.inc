* ----------------------------------------------------------------------------------------------
* fixture.inc: sources, load and pin drive of the regulator
* ----------------------------------------------------------------------------------------------
* Bench fixture shared by the whole-circuit decks: the ldo from cells/ldo.spice, its pins fed
* through source impedances with real edges, a 100 pF cap_cmim load and a load current.
* The deck sets these .params before including this file:
*   vin0, vin1, tv0, tv1   VIN: vin0 until tv0, ramps to vin1 at tv1 (DC and .op see vin0)
*   acvin, acinj           AC on VIN (psrr) / Middlebrook injection between VOUT and VSNS (stab)
*   cklo, ckhi, tck        CLK levels in units of vclk: 0/1 runs the chopper from tck on (CLK low
*                          before); 1/1 or 0/0 holds it, with tck after the run's end: the
*                          pulse source sets a time-step breakpoint at every edge, levels
*                          equal or not, and a held run then stepped at about 2 ns
*   tps, tpe               the clock paused (CLK low, chopper frozen in phase 2) from tps to tpe;
*                          each inside a low half-period, so that no period is cut (1, 2: none)
*   il0, il1, tl1, tl2     load: il0, 1 us edge to il1 at tl1, back to il0 at tl2 (tl1 at
*                          least 1 us after the load has come on, below)
*   k                      trim code -16..15 (two's complement on TRIM4..TRIM0)
* Left at the defaults below unless a deck sets them after including this file (the last
* .param of a name wins):
*   k2, tk1, tk2           code k2 from tk1 to tk2 (1 ns edges), k before and after
*   ncl                    the clock started at tck runs ncl periods, then CLK stays low (0: runs
*                          to the end)
*   tb1, nb1 .. tb3, nb3   three more bursts of the clock (cklo = 0 only): nbN periods from tbN,
*                          each tbN a whole number of periods after tck, so that the chopper's
*                          phase sequence goes on as if it had paused. Unlike a pause (tps/tpe),
*                          a burst's source sets no time-step breakpoints outside the burst: the
*                          trim point ran 12 % faster with bursts than with pauses
*                          (doc/design_notes.rst)
*   tls, dls, tle          VIN steps by dls at tls with an edge of tle (after tv1)
*   tv2, tv3, vin2         then VIN from vin1 + dls at tv2 to vin2 + dls at tv3 (after tls)
.param k2={k} tk1=1 tk2=2 ncl=0 tb1=1 nb1=1 tb2=1 nb2=1 tb3=1 nb3=1 tls=3 dls=0 tle=100n tv2=10 tv3=11 vin2={vin1}
* bit n of code c in 5-bit two's complement; a function, so that a k2 set later is seen
.func tbit(c, n) {floor((c + 32 * (c < 0)) / pow(2, n)) - 2 * floor((c + 32 * (c < 0)) / pow(2, n + 1))}
VVIN vin_s 0 PWL(0 {vin0} {tv0} {vin0} {tv1} {vin1} {tls} {vin1} {tls + tle} {vin1 + dls}
+ {tv2} {vin1 + dls} {tv3} {vin2 + dls}) AC {acvin}
RVIN vin_s vin 0.2
VVREF vref_s 0 {vref}
RVREF vref_s vref 10
* The LV inputs (CLK, TRIM) swing 0 to vclk, but a driver on the bench's 1.2 V logic rail
* cannot lift them far above the chip's LV domain (VOUT) while VOUT is low: their high level is
* min(vclk, VOUT + 0.2 V). Once VOUT regulates this is vclk at every corner. (An input held
* at vclk above a dead VOUT also kept the operating point from converging.)
BHI hi 0 V = min({vclk}, v(vout) + 0.2)
* CLK: 1 ns edges, the first at tck; before it CLK is at cklo (phase 2 when low)
VCLKN clk_n clk_b1 PULSE({cklo} {ckhi} {tck} 1n 1n {0.5/fclk - 1n} {1/fclk} {ncl})
VCLKB1 clk_b1 clk_b2 PULSE(0 {ckhi} {tb1} 1n 1n {0.5/fclk - 1n} {1/fclk} {nb1})
VCLKB2 clk_b2 clk_b3 PULSE(0 {ckhi} {tb2} 1n 1n {0.5/fclk - 1n} {1/fclk} {nb2})
VCLKB3 clk_b3 0 PULSE(0 {ckhi} {tb3} 1n 1n {0.5/fclk - 1n} {1/fclk} {nb3})
VCKEN cken 0 PWL(0 1 {tps} 1 {tps + 1n} 0 {tpe} 0 {tpe + 1n} 1)
BCLK clk_s 0 V = v(clk_n) * v(hi) * v(cken)
RCLK clk_s clk 1k
VKSEL ksel 0 PWL(0 0 {tk1} 0 {tk1 + 1n} 1 {tk2} 1 {tk2 + 1n} 0)
BT4 t4_s 0 V = v(hi) * ({tbit(k, 4)} * (1 - v(ksel)) + {tbit(k2, 4)} * v(ksel))
BT3 t3_s 0 V = v(hi) * ({tbit(k, 3)} * (1 - v(ksel)) + {tbit(k2, 3)} * v(ksel))
BT2 t2_s 0 V = v(hi) * ({tbit(k, 2)} * (1 - v(ksel)) + {tbit(k2, 2)} * v(ksel))
BT1 t1_s 0 V = v(hi) * ({tbit(k, 1)} * (1 - v(ksel)) + {tbit(k2, 1)} * v(ksel))
BT0 t0_s 0 V = v(hi) * ({tbit(k, 0)} * (1 - v(ksel)) + {tbit(k2, 0)} * v(ksel))
RT4 t4_s t4 1k
RT3 t3_s t3 1k
RT2 t2_s t2 1k
RT1 t1_s t1 1k
RT0 t0_s t0 1k
xdut vin 0 vout vsns vref clk t4 t3 t2 t1 t0 ldo
* VSNS is tied to VOUT at the load; stab injects here
VINJ vsns vout DC 0 AC {acinj}
XCL vout 0 cap_cmim w=258.2e-6 l=258.2e-6 m=1
* No load current flows while VIN ramps: an ideal sink pulled VOUT to -0.70 V at VIN = 0 and
* stopped the run in the ramp. The load stays at 0 until 3 us after the ramp (VOUT came within
* 1 % of its level 1.9 us after it at ss, -40 C, 1.5 V), then takes il0 with a 1 us edge. A deck
* whose VIN does not ramp (vin0 = vin1, a settled start) has il0 from t = 0.
.param vramp={abs(vin1 - vin0) > 1n ? 1 : 0}
.param tlo={vramp ? tv1 + 3u : 0.5u}
IL vout 0 PWL(0 {(1 - vramp) * il0} {tlo} {(1 - vramp) * il0} {tlo + 1u} {il0} {tl1} {il0}
+ {tl1 + 1u} {il1} {tl2} {il1} {tl2 + 1u} {il0})
* Starting guesses for the operating point (.nodeset; the solution is not forced). With CLK held
* high the whole loop's operating point did not converge from gmin or source stepping (the bias
* can fall into its zero-current state while the clock stage on VOUT is unpowered); these guesses,
* taken from a converged tt solution and written relative to VIN, let Newton start near it.
.param ph1 = {cklo > 0.5 ? 1 : 0}
.nodeset v(vout)=1.2 v(vsns)=1.2 v(xdut.vfb)=1.0 v(xdut.gate)={vin0 - 0.7} v(xdut.bok)={vin0}
.nodeset v(xdut.xlvl.p1)={ph1 * vin0} v(xdut.p1b)={(1 - ph1) * vin0}
.nodeset v(xdut.xlvl.p2)={(1 - ph1) * vin0} v(xdut.p2b)={ph1 * vin0}
.nodeset v(xdut.d1)={ph1 * vin0} v(xdut.d1b)={(1 - ph1) * vin0}
.nodeset v(xdut.d2)={(1 - ph1) * vin0} v(xdut.d2b)={ph1 * vin0}
.nodeset v(xdut.iea1)=0.64 v(xdut.iea2)=1.02
.nodeset v(xdut.xbias.ng)=0.62 v(xdut.xbias.pg)={vin0 - 0.67} v(xdut.xbias.vb)=1.02
.nodeset v(xdut.xbias.nd2)=0.39 v(xdut.xbias.nrs)=0.077 v(xdut.xbias.nbd)=0.71
.nodeset v(xdut.xbias.pd)={vin0 - 0.68} v(xdut.xbias.y)={vin0 - 0.03} v(xdut.xbias.yb)=0
.nodeset v(xdut.xea.vrefr)=1.0 v(xdut.xea.ina)=1.0 v(xdut.xea.inb)=1.0 v(xdut.xea.tail)=0.28
.nodeset v(xdut.xea.da)={vin0 - 0.74} v(xdut.xea.db)={vin0 - 0.74} v(xdut.xea.vcp)={vin0 - 1.23}
.nodeset v(xdut.xea.dc)={vin0 - 0.35} v(xdut.xea.dd)={vin0 - 0.35}
.nodeset v(xdut.xea.spa)={vin0 - 0.39} v(xdut.xea.spb)={vin0 - 0.39} v(xdut.xea.n1)=0.75
.nodeset v(xdut.xea.sna)=0.27 v(xdut.xea.snb)=0.27 v(xdut.xea.dma)=0.25 v(xdut.xea.dmb)=0.25
