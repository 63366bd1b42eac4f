* psrr: AC on VIN, 1 kHz, chopper held with CLK high and with CLK low, loads 0 and 10 mA.
* Prints the worst (least) rejection -20 log|vout/vin| over the four cases.
.param vin0={vdd} vin1={vdd} tv0=1 tv1=2 acvin=1 acinj=0
.param cklo=1 ckhi=1 tck=10n il0=0 il1=0 tl1=1 tl2=2 k=0 tps=1 tpe=2
.include $ROOT/cells/ldo.spice
.include $ROOT/benches/fixture.inc
.control
set num_threads=1
let worst = 1000
foreach ck 1 0
  foreach il 0 1e-2
    alterparam cklo = $ck
    alterparam ckhi = $ck
    alterparam il0 = $il
    alterparam il1 = $il
    reset
    op
    ac lin 1 1e3 1e3
    let ps = -db(v(vout) / v(vin))
    echo "case clk=$ck il=$il: psrr_1k=$&ps dB"
    if ps < worst
      let worst = ps
    end
    destroy all
  end
end
echo "psrr_db = $&worst"
.endc
.end
