* noise: an estimate from .noise, 10 Hz to 100 kHz at VOUT, chopper held with CLK high and with
* CLK low, 1 mA. ngspice has no periodic noise analysis; the chopper moves the flicker of the
* chopped devices (input pair M1A/M1B, PMOS mirror M2A-M2D, chopped NMOS mirror M4A/M4B) to
* fclk, so their flicker coefficients are zeroed here and their white noise stays. Unchopped
* devices (cascodes, tail, bias, divider, pass) keep all their noise. The worse phase is printed.
.param vin0={vdd} vin1={vdd} tv0=1 tv1=2 acvin=1 acinj=0
.param cklo=1 ckhi=1 tck=10n il0=1m il1=1m tl1=1 tl2=2 k=0 tps=1 tpe=2
* The operating point at VIN with the clock held is the one that stab needs more Newton
* iterations (itl1) and finer gmin and source steps for at VIN 3.3 V; set as in stab
* (doc/design_notes.rst)
.option itl1=1000 gminsteps=100 srcsteps=100
.include $ROOT/cells/ldo.spice
.include $ROOT/benches/fixture.inc
.control
set num_threads=1
let worst = 0
foreach ck 1 0
  alterparam cklo = $ck
  alterparam ckhi = $ck
  reset
  foreach dev @n.xdut.xea.xm1a.nsg13_hv_nmos @n.xdut.xea.xm1b.nsg13_hv_nmos @n.xdut.xea.xm4a.nsg13_hv_nmos @n.xdut.xea.xm4b.nsg13_hv_nmos @n.xdut.xea.xm2a.nsg13_hv_pmos @n.xdut.xea.xm2b.nsg13_hv_pmos @n.xdut.xea.xm2c.nsg13_hv_pmos @n.xdut.xea.xm2d.nsg13_hv_pmos
    altermod $dev nfalw=0 nfblw=0 nfclw=0 nfaedgelw=0 nfbedgelw=0 nfcedgelw=0
  end
  op
  noise v(vout) VVIN dec 20 10 100e3
  * the current plot now holds the integrated noise; onoise_total is in V rms
  let vn = onoise_total * 1e6
  echo "case clk=$ck: vn=$&vn uVrms"
  if vn > worst
    let worst = vn
  end
end
echo "vn_uvrms = $&worst"
.endc
.end
