blk_lvlshift: chopper clock path (clkin + lvlshift), dead time, overlap, supply currents, start-up
* ------------------------------------------------------------------------------
* blk_lvlshift.spclock path: level shifters and non-overlap
* ------------------------------------------------------------------------------
* Figures (printed as 'name = value'):
*   dead_n_rise_ns  min over 4 CLK rising edges of t(P1 up through VIN/2) - t(P2 down through VIN/2)
*   dead_n_fall_ns  min over 4 CLK falling edges of t(P2 up) - t(P1 down)           (NMOS view)
*   dead_p_rise_ns  min over 4 CLK rising edges of t(P1B down) - t(P2B up)
*   dead_p_fall_ns  min over 4 CLK falling edges of t(P2B down) - t(P1B up)         (PMOS view)
*   dead_max_ns     the largest of the 16 dead times above (limit 3 ns)
*   overlap         1 if P1 and P2 are ever both above VIN/2, or P1B and P2B both below VIN/2
*   ivin_ua         mean VIN current over 4 whole periods after 2 periods of settling
*   ivout_ua        the same from VOUT (clkin and the lvlshift inputs)
*   ck_skew_ps      largest |t(CK) - t(CKB)| at VOUT/2 over the same 8 edges
*   dead_min_15ff_ns, overlap_15ff: the least of the 16 dead times, and the overlap flag, of a
*                   second clock path with 15 fF on each phase (the present ea cell's switch
*                   gates are ~10-14 fF), so that a lighter load cannot close the dead time
*   phase2_on_at_end, both_on_during_ramp, phase2_from_vin_v: VIN 0 -> vdd in 1 us, VOUT
*                   following it up to vclk, CLK held low through its 1 kohm. On at the end: P2
*                   and P1B within 10% of VIN, P1 and P2B within 10% of GND. both_on_during_ramp:
*                   P1 and P2 both above VIN/2, or P1B and P2B both below VIN/2, at any time with
*                   VIN >= 1.0 V. Below that no gate of the chopper can be told on or off: at
*                   VIN = 0 all four are at 0, hence "below VIN/2"; no switch conducts below
*                   the HV thresholds (0.45-0.77 V over the corners, constant-current threshold
*                   at 100 nA x W/L), and nothing else in the regulator is biased below ~1.2 V.
*                   phase2_from_vin_v: the VIN above which phase 2 is on and phase 1 off
*                   (P2 > VIN/2, P2B < VIN/2, P1 < VIN/2, P1B > VIN/2) for good.
*   vout_ramp_phase2_on_at_end, vout_ramp_both_on, vout_ramp_phase2_throughout: VIN up from
*                   the start, VOUT 0 -> vclk in 1 us, CLK low; "throughout" = 1 if phase 2 is on
*                   and phase 1 off (VIN/2 levels) at every time point.
*   seq_phase2_on_at_end, seq_both_on, seq_phase2_from_vin_v: VIN 0 -> vdd in 1 us with VOUT
*                   held at 0 (the regulator's own order: output off until the bias is up),
*                   then VOUT 0 -> vclk in 1 us; both_on counted with VIN >= 1.0 V as above.
* A clocked-part edge that is not found sets the dead times to -1 and overlap to 1; a
* failed phase2_from_vin_v reads 1000.

.csparam vdd={vdd}
.csparam vclk={vclk}
.csparam fclk={fclk}

* one clock path with its loads: the clock source's 1 kohm, 40 fF of switch gates on each phase
.subckt clkpath vin vout clksrc p1 p1b p2 p2b wl=5.13u
Rclk clksrc clk 1k
xck vout 0 clk ck ckb clkin
xls vin vout 0 ck ckb p1 p1b p2 p2b p1n p2n lvlshift
* wl = 5.13 um: 40 fF of cap_cmim (area and fringe) at typical; wl = 3.1 um: 15 fF
XCL1 p1 0 cap_cmim w={wl} l={wl} m=1
XCL2 p1b 0 cap_cmim w={wl} l={wl} m=1
XCL3 p2 0 cap_cmim w={wl} l={wl} m=1
XCL4 p2b 0 cap_cmim w={wl} l={wl} m=1
.ends

* 1: clocked, 7 periods (then CLK stays low)
Vin1 vin1 0 {vdd}
Vout1 vout1 0 {vclk}
Vclk1 clk1 0 PULSE(0 {vclk} 5n 1n 1n {0.5/fclk-1n} {1/fclk} 7)
x1 vin1 vout1 clk1 p1 p1b p2 p2b clkpath

* 5: the same with 15 fF on each phase, about the switch gates of the present ea cell
*    (4 x 2/0.5 um PMOS on PnB ~14 fF, 4 x 1/0.6 um NMOS on Pn ~10 fF, full-swing charge)
Vin5 vin5 0 {vdd}
Vout5 vout5 0 {vclk}
Vclk5 clk5 0 PULSE(0 {vclk} 5n 1n 1n {0.5/fclk-1n} {1/fclk} 7)
x5 vin5 vout5 clk5 q1 q1b q2 q2b clkpath wl=3.1u

* 2: VIN ramp, VOUT follows up to vclk, CLK low
Vin2 vin2 0 PWL(0 0 10n 0 1.01u {vdd})
Vout2 vout2 0 PWL(0 0 10n 0 {10n+1u*vclk/vdd} {vclk})
Vclk2 clk2 0 0
x2 vin2 vout2 clk2 s2p1 s2p1b s2p2 s2p2b clkpath

* 3: VIN up, VOUT ramp, CLK low
Vin3 vin3 0 {vdd}
Vout3 vout3 0 PWL(0 0 10n 0 1.01u {vclk})
Vclk3 clk3 0 0
x3 vin3 vout3 clk3 s3p1 s3p1b s3p2 s3p2b clkpath

* 4: VIN ramp with VOUT at 0, then VOUT ramp, CLK low
Vin4 vin4 0 PWL(0 0 10n 0 1.01u {vdd})
Vout4 vout4 0 PWL(0 0 1.01u 0 2.01u {vclk})
Vclk4 clk4 0 0
x4 vin4 vout4 clk4 s4p1 s4p1b s4p2 s4p2b clkpath

* Starting guesses for the operating point at t = 0, on the cells' pins only (CLK low: phase 2
* in copies 1, 3 and 5; copy 3 has VOUT at 0 and gets phase 2 from DEAD). Each of these states
* is the only DC solution for its inputs; the guesses spare ngspice its gmin and source
* stepping, which fail on this many PSP devices and fall back to a transient operating point.
.nodeset v(p1)=0 v(p1b)={vdd} v(p2)={vdd} v(p2b)=0 v(x1.ck)=0 v(x1.ckb)={vclk}
.nodeset v(q1)=0 v(q1b)={vdd} v(q2)={vdd} v(q2b)=0 v(x5.ck)=0 v(x5.ckb)={vclk}
.nodeset v(s3p1)=0 v(s3p1b)={vdd} v(s3p2)={vdd} v(s3p2b)=0

.control
set num_threads=1
let T = 1/fclk
let vh = vdd/2
let vh2 = vclk/2

* ---- part 1: clocked ----
save v(p1) v(p1b) v(p2) v(p2b) v(x1.ck) v(x1.ckb) i(vin1) i(vout1) v(q1) v(q1b) v(q2) v(q2b)
tran 10p 310n 0 10p

let dnr = 1e3
let dnf = 1e3
let dpr = 1e3
let dpf = 1e3
let dmax = 0
let skew = 0
let bad = 0
let k = 2
while k le 5
  let t0 = 5e-9 + k*T
  let t1 = t0 + T/2
  let t2 = t0 + T
* CLK rising edge k: phase 2 off, phase 1 on
  let ta = -1
  let tb = -1
  let tc = -1
  let td = -1
  let te = -1
  let tf = -1
  meas tran ta when v(p2)=vh fall=1 from=$&t0 to=$&t1 > /dev/null
  meas tran tb when v(p1)=vh rise=1 from=$&t0 to=$&t1 > /dev/null
  meas tran tc when v(p2b)=vh rise=1 from=$&t0 to=$&t1 > /dev/null
  meas tran td when v(p1b)=vh fall=1 from=$&t0 to=$&t1 > /dev/null
  meas tran te when v(x1.ck)=vh2 rise=1 from=$&t0 to=$&t1 > /dev/null
  meas tran tf when v(x1.ckb)=vh2 fall=1 from=$&t0 to=$&t1 > /dev/null
  if ta lt 0 or tb lt 0 or tc lt 0 or td lt 0 or te lt 0 or tf lt 0
    let bad = 1
  end
  let dn = (tb - ta)*1e9
  let dp = (td - tc)*1e9
  let sk = abs(tf - te)*1e12
  if dn lt dnr
    let dnr = dn
  end
  if dp lt dpr
    let dpr = dp
  end
  if dn gt dmax
    let dmax = dn
  end
  if dp gt dmax
    let dmax = dp
  end
  if sk gt skew
    let skew = sk
  end
* CLK falling edge k: phase 1 off, phase 2 on
  let ta = -1
  let tb = -1
  let tc = -1
  let td = -1
  let te = -1
  let tf = -1
  meas tran ta when v(p1)=vh fall=1 from=$&t1 to=$&t2 > /dev/null
  meas tran tb when v(p2)=vh rise=1 from=$&t1 to=$&t2 > /dev/null
  meas tran tc when v(p1b)=vh rise=1 from=$&t1 to=$&t2 > /dev/null
  meas tran td when v(p2b)=vh fall=1 from=$&t1 to=$&t2 > /dev/null
  meas tran te when v(x1.ck)=vh2 fall=1 from=$&t1 to=$&t2 > /dev/null
  meas tran tf when v(x1.ckb)=vh2 rise=1 from=$&t1 to=$&t2 > /dev/null
  if ta lt 0 or tb lt 0 or tc lt 0 or td lt 0 or te lt 0 or tf lt 0
    let bad = 1
  end
  let dn = (tb - ta)*1e9
  let dp = (td - tc)*1e9
  let sk = abs(tf - te)*1e12
  if dn lt dnf
    let dnf = dn
  end
  if dp lt dpf
    let dpf = dp
  end
  if dn gt dmax
    let dmax = dn
  end
  if dp gt dmax
    let dmax = dp
  end
  if sk gt skew
    let skew = sk
  end
  let k = k + 1
end

* overlap over the whole clocked run, start included
let ovn = (v(p1) gt vh) and (v(p2) gt vh)
let ovp = (v(p1b) lt vh) and (v(p2b) lt vh)
let overlap = vecmax(ovn or ovp)

* copy 5 (15 fF loads): least dead time over the same edges, both views; overlap
let dl = 1e3
let badl = 0
let k = 2
while k le 5
  let t0 = 5e-9 + k*T
  let t1 = t0 + T/2
  let t2 = t0 + T
  let ta = -1
  let tb = -1
  let tc = -1
  let td = -1
  meas tran ta when v(q2)=vh fall=1 from=$&t0 to=$&t1 > /dev/null
  meas tran tb when v(q1)=vh rise=1 from=$&t0 to=$&t1 > /dev/null
  meas tran tc when v(q2b)=vh rise=1 from=$&t0 to=$&t1 > /dev/null
  meas tran td when v(q1b)=vh fall=1 from=$&t0 to=$&t1 > /dev/null
  if ta lt 0 or tb lt 0 or tc lt 0 or td lt 0
    let badl = 1
  end
  let dn = (tb - ta)*1e9
  let dp = (td - tc)*1e9
  if dn lt dl
    let dl = dn
  end
  if dp lt dl
    let dl = dp
  end
  let ta = -1
  let tb = -1
  let tc = -1
  let td = -1
  meas tran ta when v(q1)=vh fall=1 from=$&t1 to=$&t2 > /dev/null
  meas tran tb when v(q2)=vh rise=1 from=$&t1 to=$&t2 > /dev/null
  meas tran tc when v(q1b)=vh rise=1 from=$&t1 to=$&t2 > /dev/null
  meas tran td when v(q2b)=vh fall=1 from=$&t1 to=$&t2 > /dev/null
  if ta lt 0 or tb lt 0 or tc lt 0 or td lt 0
    let badl = 1
  end
  let dn = (tb - ta)*1e9
  let dp = (td - tc)*1e9
  if dn lt dl
    let dl = dn
  end
  if dp lt dl
    let dl = dp
  end
  let k = k + 1
end
let ovn = (v(q1) gt vh) and (v(q2) gt vh)
let ovp = (v(q1b) lt vh) and (v(q2b) lt vh)
let overlapl = vecmax(ovn or ovp)
if badl gt 0
  let dl = -1
  let overlapl = 1
end

let tsa = 5e-9 + 2*T
let tsb = 5e-9 + 6*T
let iin = 1
let iout = 1
meas tran iin avg i(vin1) from=$&tsa to=$&tsb > /dev/null
meas tran iout avg i(vout1) from=$&tsa to=$&tsb > /dev/null
let ivin = -iin*1e6
let ivout = -iout*1e6

if bad gt 0
  echo "blk_lvlshift: an edge was not found, dead times set to -1"
  let dnr = -1
  let dnf = -1
  let dpr = -1
  let dpf = -1
  let dmax = 1e3
  let overlap = 1
end
echo "dead_n_rise_ns = $&dnr"
echo "dead_n_fall_ns = $&dnf"
echo "dead_p_rise_ns = $&dpr"
echo "dead_p_fall_ns = $&dpf"
echo "dead_max_ns = $&dmax"
echo "overlap = $&overlap"
echo "ivin_ua = $&ivin"
echo "ivout_ua = $&ivout"
echo "dead_min_15ff_ns = $&dl"
echo "overlap_15ff = $&overlapl"
echo "ck_skew_ps = $&skew"

* ---- part 2: start-up, CLK held low ----
save v(vin2) v(s2p1) v(s2p1b) v(s2p2) v(s2p2b) v(vin3) v(s3p1) v(s3p1b) v(s3p2) v(s3p2b) v(vin4) v(s4p1) v(s4p1b) v(s4p2) v(s4p2b)
tran 1n 2.3u 0 1n
let vfloor = 1.0

* copy 2: VIN ramp, VOUT following
let vin = v(vin2)
let ok = (v(s2p2) gt vin/2) and (v(s2p2b) lt vin/2) and (v(s2p1) lt vin/2) and (v(s2p1b) gt vin/2)
let both = ((v(s2p1) gt vin/2) and (v(s2p2) gt vin/2)) or ((v(s2p1b) lt vin/2) and (v(s2p2b) lt vin/2))
let both2 = vecmax(both and (vin ge vfloor))
let tlast = vecmax((1 - ok)*time)
let vdef2 = 1e3
meas tran vdef2 find v(vin2) at=$&tlast > /dev/null
let n = length(vin) - 1
let ph2 = (v(s2p2)[n] gt 0.9*vdd) and (v(s2p1b)[n] gt 0.9*vdd) and (v(s2p1)[n] lt 0.1*vdd) and (v(s2p2b)[n] lt 0.1*vdd)
echo "phase2_on_at_end = $&ph2"
echo "both_on_during_ramp = $&both2"
echo "phase2_from_vin_v = $&vdef2"

* copy 3: VIN up, VOUT ramp: phase 2 throughout
let vin = v(vin3)
let ok = (v(s3p2) gt vin/2) and (v(s3p2b) lt vin/2) and (v(s3p1) lt vin/2) and (v(s3p1b) gt vin/2)
let both = ((v(s3p1) gt vin/2) and (v(s3p2) gt vin/2)) or ((v(s3p1b) lt vin/2) and (v(s3p2b) lt vin/2))
let both3 = vecmax(both)
let thr3 = vecmin(ok)
let n = length(vin) - 1
let ph3 = (v(s3p2)[n] gt 0.9*vdd) and (v(s3p1b)[n] gt 0.9*vdd) and (v(s3p1)[n] lt 0.1*vdd) and (v(s3p2b)[n] lt 0.1*vdd)
echo "vout_ramp_phase2_on_at_end = $&ph3"
echo "vout_ramp_both_on = $&both3"
echo "vout_ramp_phase2_throughout = $&thr3"

* copy 4: VIN ramp with VOUT at 0, then VOUT ramp
let vin = v(vin4)
let ok = (v(s4p2) gt vin/2) and (v(s4p2b) lt vin/2) and (v(s4p1) lt vin/2) and (v(s4p1b) gt vin/2)
let both = ((v(s4p1) gt vin/2) and (v(s4p2) gt vin/2)) or ((v(s4p1b) lt vin/2) and (v(s4p2b) lt vin/2))
let both4 = vecmax(both and (vin ge vfloor))
let tlast = vecmax((1 - ok)*time)
let vdef4 = 1e3
meas tran vdef4 find v(vin4) at=$&tlast > /dev/null
let n = length(vin) - 1
let ph4 = (v(s4p2)[n] gt 0.9*vdd) and (v(s4p1b)[n] gt 0.9*vdd) and (v(s4p1)[n] lt 0.1*vdd) and (v(s4p2b)[n] lt 0.1*vdd)
echo "seq_phase2_on_at_end = $&ph4"
echo "seq_both_on = $&both4"
echo "seq_phase2_from_vin_v = $&vdef4"
.endc
.end
