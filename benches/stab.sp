* stab: loop gain by Middlebrook voltage injection between VOUT and VSNS (.ac), chopper held
* with CLK high and with CLK low, loads 0, 0.1, 1, 10 mA. T = -v(vout)/v(vsns).
* Prints the worst phase margin, and the least UGF, least gain margin, largest gain at fclk.
.param vin0={vdd} vin1={vdd} tv0=1 tv1=2 acvin=0 acinj=1
.param cklo=1 ckhi=1 tck=10n il0=0 il1=0 tl1=1 tl2=2 k=0 tps=1 tpe=2
* This bench starts from the operating point at VIN, which did not converge at VIN 3.3 V
* without more Newton iterations (itl1) and finer gmin and source steps than the defaults
* (doc/design_notes.rst)
.option itl1=1000 gminsteps=100 srcsteps=100
.include $ROOT/cells/ldo.spice
.include $ROOT/benches/fixture.inc
.control
set num_threads=1
let pm_w = 1000
let ugf_w = 1e12
let gm_w = 1000
let tf_w = -1000
let lo_w = 1000
foreach ck 1 0
  foreach il 0 1e-4 1e-3 1e-2
    alterparam cklo = $ck
    alterparam ckhi = $ck
    alterparam il0 = $il
    alterparam il1 = $il
    reset
    op
    ac dec 40 10 1e9
    let t = -v(vout) / v(vsns)
    let tdb = db(t)
    let tph = 180 + 180 * cph(t) / pi
    meas ac ugf when tdb = 0
    meas ac pm find tph at = ugf
    meas ac tfclk find tdb at = 20e6
    meas ac tlow find tdb at = 10
    * gain margin: the largest loop gain where the phase margin has gone to 0 or below,
    * at or above the UGF (none up to 1 GHz prints 1000 dB)
    let past = (frequency ge ugf) * (tph le 0)
    let gmv = -(tdb * past - 1000 * (1 - past))
    let gmx = vecmin(gmv)
    echo "case clk=$ck il=$il: ugf=$&ugf pm=$&pm gm=$&gmx t_fclk=$&tfclk t_10hz=$&tlow"
    if pm < pm_w
      let pm_w = pm
    end
    if ugf < ugf_w
      let ugf_w = ugf
    end
    if gmx < gm_w
      let gm_w = gmx
    end
    if tfclk > tf_w
      let tf_w = tfclk
    end
    if tlow < lo_w
      let lo_w = tlow
    end
    destroy all
  end
end
echo "pm_deg = $&pm_w"
echo "ugf_hz = $&ugf_w"
echo "gm_db = $&gm_w"
echo "t_fclk_db = $&tf_w"
echo "t_10hz_db = $&lo_w"
.endc
.end
