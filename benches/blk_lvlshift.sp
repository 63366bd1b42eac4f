blk_lvlshift: chopper clock path (clkin + lvlshift), dead time, overlap, delay, supply currents, start-up
* ------------------------------------------------------------------------------
* blk_lvlshift.sp   clock path: early and delayed phases
* ------------------------------------------------------------------------------
* Figures (printed as 'name = value'):
*   dead_p_ns, dead_n_ns     least dead time of the early pair over 4 rising and 4 falling CLK
*                            edges: P1B/P2B at VIN/2 (PMOS view), P1N/P2N at VCL/2 (NMOS halves)
*   dead_db_ns, dead_d_ns    the same for the delayed pair: D1B/D2B and D1/D2 at VIN/2
*   dead_min_ns, dead_max_ns least and largest of all 32 dead times (light-load copy included)
*   overlap                  1 if a pair is ever both on (either copy, whole clocked run)
*   delay_ns                 least over the same edges of the turn-on of a delayed phase
*                            (DnB falling) after the early one (PnB falling)
*   ivin_ua, ivout_ua        mean VIN and VOUT current over 4 whole periods
*   phase2_*, vout_ramp_*, seq_*: start-up with CLK held low, as below
* A phase is on when its PMOS gate is below VIN/2 (PnB, DnB) or its NMOS gate is above VIN/2
* (Dn) or VCL/2 (PnN). A clocked edge that is not found sets the dead times to -1 and overlap to 1.

.csparam vdd={vdd}
.csparam vclk={vclk}
.csparam fclk={fclk}

* IEA1 as the amplifier makes it: the bias current into its diode M10
.subckt bias1 iea1
Iea 0 iea1 2.88u
XM10 iea1 iea1 0 0 sg13_hv_nmos w=16u l=2u ng=2 m=1
.ends

* one clock path loaded as in ea: two switch gates a phase at their operating points, plus wire
.subckt clkpath vin vout clksrc p1b p2b p1n p2n d1 d1b d2 d2b wl=1.6u
Rclk clksrc clk 1k
xb iea1 bias1
xck vout 0 clk iea1 ck ckb ckd ckdb clkin
xls vin vout 0 ck ckb ckd ckdb p1b p2b p1n p2n d1 d1b d2 d2b lvlshift
Vsig sig 0 1.0
Vcas cas 0 0.25
Ecpy cpy 0 vin 0 1
Vdrop cpy top 0.35
XS1 sig p1b sig sig sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XS2 sig p1b sig sig sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XS3 sig p2b sig sig sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XS4 sig p2b sig sig sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XN1 sig p1n sig 0 sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XN2 sig p1n sig 0 sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XN3 sig p2n sig 0 sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XN4 sig p2n sig 0 sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XSC1 top d1b top vin sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XSD1 top d1b top vin sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XSC2 top d2b top vin sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XSD2 top d2b top vin sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XSA1 cas d1 cas 0 sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XSB1 cas d1 cas 0 sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XSA2 cas d2 cas 0 sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XSB2 cas d2 cas 0 sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XW1 p1b 0 cap_cmim w={wl} l={wl} m=1
XW2 p2b 0 cap_cmim w={wl} l={wl} m=1
XW3 p1n 0 cap_cmim w={wl} l={wl} m=1
XW4 p2n 0 cap_cmim w={wl} l={wl} m=1
XW5 d1 0 cap_cmim w={wl} l={wl} m=1
XW6 d1b 0 cap_cmim w={wl} l={wl} m=1
XW7 d2 0 cap_cmim w={wl} l={wl} m=1
XW8 d2b 0 cap_cmim w={wl} l={wl} m=1
.ends

* 1: clocked, 7 periods (then CLK stays low), about 4 fF of wire on every phase
Vin1 vin1 0 {vdd}
Vout1 vout1 0 {vclk}
Vclk1 clk1 0 PULSE(0 {vclk} 5n 1n 1n {0.5/fclk-1n} {1/fclk} 7)
x1 vin1 vout1 clk1 p1b p2b p1n p2n d1 d1b d2 d2b clkpath

* 5: the same with almost no wire, so that a lighter load cannot close the dead time
Vin5 vin5 0 {vdd}
Vout5 vout5 0 {vclk}
Vclk5 clk5 0 PULSE(0 {vclk} 5n 1n 1n {0.5/fclk-1n} {1/fclk} 7)
x5 vin5 vout5 clk5 q1b q2b q1n q2n e1 e1b e2 e2b clkpath wl=0.5u

* 2: VIN ramp, VOUT follows up to vclk, CLK low
Vin2 vin2 0 PWL(0 0 10n 0 1.01u {vdd})
Vout2 vout2 0 PWL(0 0 10n 0 {10n+1u*vclk/vdd} {vclk})
Vclk2 clk2 0 0
x2 vin2 vout2 clk2 s2p1b s2p2b s2p1n s2p2n s2d1 s2d1b s2d2 s2d2b clkpath

* 3: VIN up, VOUT ramp, CLK low
Vin3 vin3 0 {vdd}
Vout3 vout3 0 PWL(0 0 10n 0 1.01u {vclk})
Vclk3 clk3 0 0
x3 vin3 vout3 clk3 s3p1b s3p2b s3p1n s3p2n s3d1 s3d1b s3d2 s3d2b clkpath

* 4: VIN ramp with VOUT at 0, then VOUT ramp, CLK low
Vin4 vin4 0 PWL(0 0 10n 0 1.01u {vdd})
Vout4 vout4 0 PWL(0 0 1.01u 0 2.01u {vclk})
Vclk4 clk4 0 0
x4 vin4 vout4 clk4 s4p1b s4p2b s4p1n s4p2n s4d1 s4d1b s4d2 s4d2b clkpath

* Starting guesses at t = 0 (CLK low: phase 2 in copies 1, 3 and 5; copy 3 gets it from DEAD)
.nodeset v(p1b)={vdd} v(p2b)=0 v(d1b)={vdd} v(d2b)=0 v(d1)=0 v(d2)={vdd} v(x1.ck)=0 v(x1.ckb)={vclk}
.nodeset v(q1b)={vdd} v(q2b)=0 v(e1b)={vdd} v(e2b)=0 v(e1)=0 v(e2)={vdd} v(x5.ck)=0 v(x5.ckb)={vclk}
.nodeset v(s3p1b)={vdd} v(s3p2b)=0 v(s3d1b)={vdd} v(s3d2b)=0 v(s3d1)=0 v(s3d2)={vdd}

.control
set num_threads=1
let T = 1/fclk
let vh = vdd/2

* ---- part 1: start-up, CLK held low ----
save v(vin2) v(s2p1b) v(s2p2b) v(s2d1) v(s2d1b) v(s2d2) v(s2d2b) v(vin3) v(s3p1b) v(s3p2b) v(s3d1) v(s3d1b) v(s3d2) v(s3d2b) v(vin4) v(s4p1b) v(s4p2b) v(s4d1) v(s4d1b) v(s4d2) v(s4d2b)
tran 1n 2.3u 0 5n
let vfloor = 1.0

* phase 2 on and phase 1 off: PMOS gates P2B, D2B low and P1B, D1B high; NMOS gate D2 high, D1 low
* copy 2: VIN ramp, VOUT following
let vin = v(vin2)
let ok = (v(s2p2b) lt vin/2) and (v(s2p1b) gt vin/2) and (v(s2d2b) lt vin/2) and (v(s2d1b) gt vin/2) and (v(s2d2) gt vin/2) and (v(s2d1) lt vin/2)
let both = ((v(s2p1b) lt vin/2) and (v(s2p2b) lt vin/2)) or ((v(s2d1b) lt vin/2) and (v(s2d2b) lt vin/2)) or ((v(s2d1) gt vin/2) and (v(s2d2) gt vin/2))
let both2 = vecmax(both and (vin ge vfloor))
let tlast = vecmax((1 - ok)*time)
let vdef2 = 1e3
meas tran vdef2 find v(vin2) at=$&tlast > /dev/null
let n = length(vin) - 1
let ph2 = (v(s2p1b)[n] gt 0.9*vdd) and (v(s2p2b)[n] lt 0.1*vdd) and (v(s2d1b)[n] gt 0.9*vdd) and (v(s2d2b)[n] lt 0.1*vdd) and (v(s2d2)[n] gt 0.9*vdd) and (v(s2d1)[n] lt 0.1*vdd)
echo "phase2_on_at_end = $&ph2"
echo "both_on_during_ramp = $&both2"
echo "phase2_from_vin_v = $&vdef2"

* copy 3: VIN up, VOUT ramp: phase 2 throughout
let vin = v(vin3)
let ok = (v(s3p2b) lt vin/2) and (v(s3p1b) gt vin/2) and (v(s3d2b) lt vin/2) and (v(s3d1b) gt vin/2) and (v(s3d2) gt vin/2) and (v(s3d1) lt vin/2)
let both = ((v(s3p1b) lt vin/2) and (v(s3p2b) lt vin/2)) or ((v(s3d1b) lt vin/2) and (v(s3d2b) lt vin/2)) or ((v(s3d1) gt vin/2) and (v(s3d2) gt vin/2))
let both3 = vecmax(both)
let thr3 = vecmin(ok)
let n = length(vin) - 1
let ph3 = (v(s3p1b)[n] gt 0.9*vdd) and (v(s3p2b)[n] lt 0.1*vdd) and (v(s3d1b)[n] gt 0.9*vdd) and (v(s3d2b)[n] lt 0.1*vdd) and (v(s3d2)[n] gt 0.9*vdd) and (v(s3d1)[n] lt 0.1*vdd)
echo "vout_ramp_phase2_on_at_end = $&ph3"
echo "vout_ramp_both_on = $&both3"
echo "vout_ramp_phase2_throughout = $&thr3"

* copy 4: VIN ramp with VOUT at 0, then VOUT ramp
let vin = v(vin4)
let ok = (v(s4p2b) lt vin/2) and (v(s4p1b) gt vin/2) and (v(s4d2b) lt vin/2) and (v(s4d1b) gt vin/2) and (v(s4d2) gt vin/2) and (v(s4d1) lt vin/2)
let both = ((v(s4p1b) lt vin/2) and (v(s4p2b) lt vin/2)) or ((v(s4d1b) lt vin/2) and (v(s4d2b) lt vin/2)) or ((v(s4d1) gt vin/2) and (v(s4d2) gt vin/2))
let both4 = vecmax(both and (vin ge vfloor))
let tlast = vecmax((1 - ok)*time)
let vdef4 = 1e3
meas tran vdef4 find v(vin4) at=$&tlast > /dev/null
let n = length(vin) - 1
let ph4 = (v(s4p1b)[n] gt 0.9*vdd) and (v(s4p2b)[n] lt 0.1*vdd) and (v(s4d1b)[n] gt 0.9*vdd) and (v(s4d2b)[n] lt 0.1*vdd) and (v(s4d2)[n] gt 0.9*vdd) and (v(s4d1)[n] lt 0.1*vdd)
echo "seq_phase2_on_at_end = $&ph4"
echo "seq_both_on = $&both4"
echo "seq_phase2_from_vin_v = $&vdef4"

* ---- part 2: clocked ----
save v(p1b) v(p2b) v(p1n) v(p2n) v(d1) v(d1b) v(d2) v(d2b) v(x1.xls.vcl) i(vin1) i(vout1)
save v(q1b) v(q2b) v(q1n) v(q2n) v(e1) v(e1b) v(e2) v(e2b) v(x5.xls.vcl)
* reltol 1e-4 lets the truncation error shorten the step on the clock edges, and the flat
* half periods take the 50 ps cap. It stays set to the end of the run, so this part runs last.
option reltol=1e-4
tran 10p 310n 0 50p

let tsa = 5e-9 + 2*T
let tsb = 5e-9 + 6*T
let vcl1 = 0
let vcl5 = 0
meas tran vcl1 avg v(x1.xls.vcl) from=$&tsa to=$&tsb > /dev/null
meas tran vcl5 avg v(x5.xls.vcl) from=$&tsa to=$&tsb > /dev/null
let vn1 = vcl1/2
let vn5 = vcl5/2

* dead time = t(phase turns on) - t(other phase turned off), each pair, each edge
let dp = 1e3
let dn = 1e3
let ddb = 1e3
let dd = 1e3
let dmax = 0
let dl = 1e3
let dly = 1e3
let bad = 0
let k = 2
while k le 5
  let t0 = 5e-9 + k*T
  let t1 = t0 + T/2
  let t2 = t0 + T
  let e = 0
  while e lt 2
    if e eq 0
      let ta = t0
      let tb = t1
    else
      let ta = t1
      let tb = t2
    end
    let m1 = -1
    let m2 = -1
    let m3 = -1
    let m4 = -1
    let m5 = -1
    let m6 = -1
    let m7 = -1
    let m8 = -1
    let n1 = -1
    let n2 = -1
    let n3 = -1
    let n4 = -1
    let n5 = -1
    let n6 = -1
    let n7 = -1
    let n8 = -1
    if e eq 0
* CLK rising: phase 2 off, phase 1 on
      meas tran m1 when v(p2b)=vh rise=1 from=$&ta to=$&tb > /dev/null
      meas tran m2 when v(p1b)=vh fall=1 from=$&ta to=$&tb > /dev/null
      meas tran m3 when v(p2n)=vn1 fall=1 from=$&ta to=$&tb > /dev/null
      meas tran m4 when v(p1n)=vn1 rise=1 from=$&ta to=$&tb > /dev/null
      meas tran m5 when v(d2b)=vh rise=1 from=$&ta to=$&tb > /dev/null
      meas tran m6 when v(d1b)=vh fall=1 from=$&ta to=$&tb > /dev/null
      meas tran m7 when v(d2)=vh fall=1 from=$&ta to=$&tb > /dev/null
      meas tran m8 when v(d1)=vh rise=1 from=$&ta to=$&tb > /dev/null
      meas tran n1 when v(q2b)=vh rise=1 from=$&ta to=$&tb > /dev/null
      meas tran n2 when v(q1b)=vh fall=1 from=$&ta to=$&tb > /dev/null
      meas tran n3 when v(q2n)=vn5 fall=1 from=$&ta to=$&tb > /dev/null
      meas tran n4 when v(q1n)=vn5 rise=1 from=$&ta to=$&tb > /dev/null
      meas tran n5 when v(e2b)=vh rise=1 from=$&ta to=$&tb > /dev/null
      meas tran n6 when v(e1b)=vh fall=1 from=$&ta to=$&tb > /dev/null
      meas tran n7 when v(e2)=vh fall=1 from=$&ta to=$&tb > /dev/null
      meas tran n8 when v(e1)=vh rise=1 from=$&ta to=$&tb > /dev/null
    else
* CLK falling: phase 1 off, phase 2 on
      meas tran m1 when v(p1b)=vh rise=1 from=$&ta to=$&tb > /dev/null
      meas tran m2 when v(p2b)=vh fall=1 from=$&ta to=$&tb > /dev/null
      meas tran m3 when v(p1n)=vn1 fall=1 from=$&ta to=$&tb > /dev/null
      meas tran m4 when v(p2n)=vn1 rise=1 from=$&ta to=$&tb > /dev/null
      meas tran m5 when v(d1b)=vh rise=1 from=$&ta to=$&tb > /dev/null
      meas tran m6 when v(d2b)=vh fall=1 from=$&ta to=$&tb > /dev/null
      meas tran m7 when v(d1)=vh fall=1 from=$&ta to=$&tb > /dev/null
      meas tran m8 when v(d2)=vh rise=1 from=$&ta to=$&tb > /dev/null
      meas tran n1 when v(q1b)=vh rise=1 from=$&ta to=$&tb > /dev/null
      meas tran n2 when v(q2b)=vh fall=1 from=$&ta to=$&tb > /dev/null
      meas tran n3 when v(q1n)=vn5 fall=1 from=$&ta to=$&tb > /dev/null
      meas tran n4 when v(q2n)=vn5 rise=1 from=$&ta to=$&tb > /dev/null
      meas tran n5 when v(e1b)=vh rise=1 from=$&ta to=$&tb > /dev/null
      meas tran n6 when v(e2b)=vh fall=1 from=$&ta to=$&tb > /dev/null
      meas tran n7 when v(e1)=vh fall=1 from=$&ta to=$&tb > /dev/null
      meas tran n8 when v(e2)=vh rise=1 from=$&ta to=$&tb > /dev/null
    end
    if m1 lt 0 or m2 lt 0 or m3 lt 0 or m4 lt 0 or m5 lt 0 or m6 lt 0 or m7 lt 0 or m8 lt 0
      let bad = 1
    end
    if n1 lt 0 or n2 lt 0 or n3 lt 0 or n4 lt 0 or n5 lt 0 or n6 lt 0 or n7 lt 0 or n8 lt 0
      let bad = 1
    end
    let a1 = (m2 - m1)*1e9
    let a2 = (m4 - m3)*1e9
    let a3 = (m6 - m5)*1e9
    let a4 = (m8 - m7)*1e9
    let b1 = (n2 - n1)*1e9
    let b2 = (n4 - n3)*1e9
    let b3 = (n6 - n5)*1e9
    let b4 = (n8 - n7)*1e9
    if a1 lt dp
      let dp = a1
    end
    if a2 lt dn
      let dn = a2
    end
    if a3 lt ddb
      let ddb = a3
    end
    if a4 lt dd
      let dd = a4
    end
    let c = 1
    while c le 8
      if c eq 1
        let x = a1
      end
      if c eq 2
        let x = a2
      end
      if c eq 3
        let x = a3
      end
      if c eq 4
        let x = a4
      end
      if c eq 5
        let x = b1
      end
      if c eq 6
        let x = b2
      end
      if c eq 7
        let x = b3
      end
      if c eq 8
        let x = b4
      end
      if c gt 4 and x lt dl
        let dl = x
      end
      if x gt dmax
        let dmax = x
      end
      let c = c + 1
    end
    if (m6 - m2)*1e9 lt dly
      let dly = (m6 - m2)*1e9
    end
    let e = e + 1
  end
  let k = k + 1
end
let dmin = dl
if dp lt dmin
  let dmin = dp
end
if dn lt dmin
  let dmin = dn
end
if ddb lt dmin
  let dmin = ddb
end
if dd lt dmin
  let dmin = dd
end

* overlap over the whole clocked run, start included
let o1 = (v(p1b) lt vh) and (v(p2b) lt vh)
let o2 = (v(p1n) gt vn1) and (v(p2n) gt vn1)
let o3 = (v(d1b) lt vh) and (v(d2b) lt vh)
let o4 = (v(d1) gt vh) and (v(d2) gt vh)
let o5 = (v(q1b) lt vh) and (v(q2b) lt vh)
let o6 = (v(q1n) gt vn5) and (v(q2n) gt vn5)
let o7 = (v(e1b) lt vh) and (v(e2b) lt vh)
let o8 = (v(e1) gt vh) and (v(e2) gt vh)
let overlap = vecmax(o1 or o2 or o3 or o4 or o5 or o6 or o7 or o8)

let iin = 1
let iout = 1
meas tran iin avg i(vin1) from=$&tsa to=$&tsb > /dev/null
meas tran iout avg i(vout1) from=$&tsa to=$&tsb > /dev/null
let ivin = -iin*1e6
let ivout = -iout*1e6

if bad gt 0
  echo "blk_lvlshift: an edge was not found, dead times set to -1"
  let dp = -1
  let dn = -1
  let ddb = -1
  let dd = -1
  let dmin = -1
  let dmax = 1e3
  let dly = -1
  let overlap = 1
end
echo "dead_p_ns = $&dp"
echo "dead_n_ns = $&dn"
echo "dead_db_ns = $&ddb"
echo "dead_d_ns = $&dd"
echo "dead_min_ns = $&dmin"
echo "dead_max_ns = $&dmax"
echo "overlap = $&overlap"
echo "delay_ns = $&dly"
echo "ivin_ua = $&ivin"
echo "ivout_ua = $&ivout"
.endc
.end
