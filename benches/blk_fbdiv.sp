blk_fbdiv: feedback divider fbdiv with the trim decoder trimdec, every trim code
* ------------------------------------------------------------------------------
* blk_fbdiv.spdivider and decoder over all 32 codes
* ------------------------------------------------------------------------------
* VSNS = VOUT from one 1.2 V source (VOUT is the regulated output, so this block sees 1.2 V at
* every corner, not {vdd}). The TRIM pins are driven through 1 kohm, from pulse sources that walk
* k = -16..+15 in one transient, 2 us a code (the sign bit inverted counts like a binary counter),
* and at 64 us wrap from k = +15 to k = -16: the full-range step, for the settling time.
* VFB is loaded with 0.3 pF (the error amplifier's input chopper and pair gate). At code 0 a 1 uA
* test current into VFB (32.5..33.5 us) gives VFB's source resistance. A second fbdiv + trimdec
* pair has its TRIM pins open: only the pull-downs hold them, and code 0 must be selected.
* Figures: the ratio VFB/VSNS of each code against 1/(1.2 (1 + 0.0026 (k + 0.5))), as the error of
* the implied VOUT = VREF VSNS/VFB.
.param vh = 1.2

Vout vout 0 1.2
Vsns vout vsns 0
Vref nref 0 {vref}
Xdec vout 0 t4 t3 t2 t1 t0 s31 s30 s29 s28 s27 s26 s25 s24 s23 s22 s21 s20 s19 s18 s17 s16 s15 s14 s13 s12 s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0 trimdec
Xdiv vsns 0 vout vfb t4 t3 t2 t1 t0 s31 s30 s29 s28 s27 s26 s25 s24 s23 s22 s21 s20 s19 s18 s17 s16 s15 s14 s13 s12 s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0 fbdiv
Cload vfb 0 0.3p
Itst 0 vfb pulse(0 1u 32.5u 1n 1n 1u 100u)

* index c = k + 16 = slot number; trim[3:0] = c[3:0], trim[4] = not c[4]
Vt0 d0 0 dc 0 pulse(0 {vh} 2u 1n 1n 1.999u 4u)
Vt1 d1 0 dc 0 pulse(0 {vh} 4u 1n 1n 3.999u 8u)
Vt2 d2 0 dc 0 pulse(0 {vh} 8u 1n 1n 7.999u 16u)
Vt3 d3 0 dc 0 pulse(0 {vh} 16u 1n 1n 15.999u 32u)
Vt4 d4 0 dc 0 pulse({vh} 0 32u 1n 1n 31.999u 64u)
Rt0 d0 t0 1k
Rt1 d1 t1 1k
Rt2 d2 t2 1k
Rt3 d3 t3 1k
Rt4 d4 t4 1k

* TRIM pins open
Vout2 vout2 0 1.2
Xdec2 vout2 0 o4 o3 o2 o1 o0 q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 trimdec
Xdiv2 vout2 0 vout2 vfb2 o4 o3 o2 o1 o0 q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 fbdiv
Cload2 vfb2 0 0.3p

.control
set num_threads=1
tran 10n 66u
* settling after the full-range step (k = +15 to -16) at 64 us, to 0.01 % of VFB, on the
* simulator's own time points
let vfin = v(vfb)[length(v(vfb)) - 1]
let out = (abs(v(vfb) - vfin) gt 1e-4 * vfin) * (time gt 64e-6)
let settle_ns = (vecmax(out * time) - 64e-6) * 1e9
echo "settle_ns = $&settle_ns"
* how many SEL_N lines are low (one-hot: exactly one)
let nlow = (v(s0) lt 0.6) + (v(s1) lt 0.6) + (v(s2) lt 0.6) + (v(s3) lt 0.6) + (v(s4) lt 0.6) + (v(s5) lt 0.6) + (v(s6) lt 0.6) + (v(s7) lt 0.6) + (v(s8) lt 0.6) + (v(s9) lt 0.6) + (v(s10) lt 0.6) + (v(s11) lt 0.6) + (v(s12) lt 0.6) + (v(s13) lt 0.6) + (v(s14) lt 0.6) + (v(s15) lt 0.6) + (v(s16) lt 0.6) + (v(s17) lt 0.6) + (v(s18) lt 0.6) + (v(s19) lt 0.6) + (v(s20) lt 0.6) + (v(s21) lt 0.6) + (v(s22) lt 0.6) + (v(s23) lt 0.6) + (v(s24) lt 0.6) + (v(s25) lt 0.6) + (v(s26) lt 0.6) + (v(s27) lt 0.6) + (v(s28) lt 0.6) + (v(s29) lt 0.6) + (v(s30) lt 0.6) + (v(s31) lt 0.6)
let nlow2 = (v(q0) lt 0.6) + (v(q1) lt 0.6) + (v(q2) lt 0.6) + (v(q3) lt 0.6) + (v(q4) lt 0.6) + (v(q5) lt 0.6) + (v(q6) lt 0.6) + (v(q7) lt 0.6) + (v(q8) lt 0.6) + (v(q9) lt 0.6) + (v(q10) lt 0.6) + (v(q11) lt 0.6) + (v(q12) lt 0.6) + (v(q13) lt 0.6) + (v(q14) lt 0.6) + (v(q15) lt 0.6) + (v(q16) lt 0.6) + (v(q17) lt 0.6) + (v(q18) lt 0.6) + (v(q19) lt 0.6) + (v(q20) lt 0.6) + (v(q21) lt 0.6) + (v(q22) lt 0.6) + (v(q23) lt 0.6) + (v(q24) lt 0.6) + (v(q25) lt 0.6) + (v(q26) lt 0.6) + (v(q27) lt 0.6) + (v(q28) lt 0.6) + (v(q29) lt 0.6) + (v(q30) lt 0.6) + (v(q31) lt 0.6)
* the rest on a 10 ns grid: sample i is at i x 10 ns
linearize v(vfb) v(vsns) v(nref) v(xdiv.t16) i(vsns) i(vout) i(vt0) v(vfb2) v(q16) nlow nlow2
let vr = v(nref)[0]
let emax = 0
let shmax = 0
let smin = 100
let smax = -100
let mono = 1
let lowmin = 99
let lowmax = -1
let vprev = 0
let c = 0
* code k = c - 16 is slot c (c x 2 us .. (c + 1) x 2 us), read 50 ns before its end
while c lt 32
  let k = c - 16
  let i = (c + 1) * 200 - 5
  let r = v(vfb)[i] / v(vsns)[i]
  let vi = vr / r
  let err = (1 / (1.2 * (1 + 0.0026 * (k + 0.5)))) / r - 1
  if abs(err) gt emax
    let emax = abs(err)
  end
  * against the unit count: tap c has 400 - c of the 461 units below it
  let sh = abs(r * 461 / (400 - c) - 1)
  if sh gt shmax
    let shmax = sh
  end
  if c gt 0
    let st = vi / vprev - 1
    if st lt smin
      let smin = st
    end
    if st gt smax
      let smax = st
    end
    if st le 0
      let mono = 0
    end
  end
  let nl = nlow[i]
  if nl lt lowmin
    let lowmin = nl
  end
  if nl gt lowmax
    let lowmax = nl
  end
  echo "code $&k: implied vout $&vi V, error $&err, SEL_N low: $&nl"
  let vprev = vi
  let c = c + 1
end

* code 0 (slot 16, 32..34 us): a 1 uA test current into VFB from 32.5 to 33.5 us
let rsrc = (v(vfb)[3345] - v(vfb)[3245]) / 1e-6
let rtap = (v(xdiv.t16)[3345] - v(xdiv.t16)[3245]) / 1e-6
let istring_ua = mean(i(vsns)[3360,3395]) * 1e6
let ivout_ua = -mean(i(vout)[3360,3395]) * 1e6
let vout_k0_v = vr * v(vsns)[3395] / v(vfb)[3395]
* pull-down current into a pin held at 1.2 V (slot 15: trim = 11111)
let ipd_ua = -mean(i(vt0)[3100,3190]) * 1e6
* the pair with open TRIM pins, at the end
let vi2 = vr * 1.2 / v(vfb2)[6590]
let open_code = floor((vi2 / 1.2 - 1) / 0.0026)
let open_onehot = (nlow2[6590] eq 1) * (v(q16)[6590] lt 0.6)

let tap_err_max_pct = emax * 100
let step_min_pct = smin * 100
let step_max_pct = smax * 100
let vfb_shift_max_pct = shmax * 100
let onehot = (lowmin eq 1) * (lowmax eq 1)
let rsrc_kohm = rsrc / 1e3
let rtap_kohm = rtap / 1e3
let ron_kohm = (rsrc - rtap) / 1e3
echo "tap_err_max_pct = $&tap_err_max_pct"
echo "step_min_pct = $&step_min_pct"
echo "step_max_pct = $&step_max_pct"
echo "monotonic = $&mono"
echo "onehot = $&onehot"
echo "vfb_shift_max_pct = $&vfb_shift_max_pct"
echo "istring_ua = $&istring_ua"
echo "ivout_ua = $&ivout_ua"
echo "rsrc_kohm = $&rsrc_kohm"
echo "rtap_kohm = $&rtap_kohm"
echo "ron_kohm = $&ron_kohm"
echo "vout_k0_v = $&vout_k0_v"
echo "ipd_ua = $&ipd_ua"
echo "open_code = $&open_code"
echo "open_onehot = $&open_onehot"
.endc
.end
