* ea (D2): the error amplifier's chopper switches at VIN 1.44 V (below the 1.5 V minimum),
* in the whole regulator at 1 mA with the chopper held in each phase (CLK high, then low).
* For every switch that is on, its on-resistance 1/gds at its operating point, and Ron x C with
* C the capacitance it must swap: the input switches charge the pair's gate (cgg of M1A/M1B
* plus 5 fF of wire); the demodulator swaps the copy drain (cdd of M2C/M2D) and the NMOS chopper
* the mirror drain (cdd of M4A/M4B), each plus 5 fF. Printed in ns; the worst is tau_max_ns.
.param vin0=1.44 vin1=1.44 tv0=1 tv1=2 acvin=0 acinj=0
.param cklo=1 ckhi=1 tck=10n il0=1m il1=1m tl1=1 tl2=2 k=0 tps=1 tpe=2
.include $ROOT/cells/ldo.spice
.include $ROOT/benches/fixture.inc
.control
set num_threads=1
* tau_max lives in the constants plot, so it outlives each operating point's plot
let tau_max = 0
* phase 1 (CLK held high): S1/N1 -> INA, S2/N2 -> INB, SC1 SD1 (demodulator), SA1 SB1 (NMOS chopper)
op
let cin_a = @n.xdut.xea.xm1a.nsg13_hv_nmos[cgg] + 5e-15
let cin_b = @n.xdut.xea.xm1b.nsg13_hv_nmos[cgg] + 5e-15
let c_dc = @n.xdut.xea.xm2c.nsg13_hv_pmos[cdd] + 5e-15
let c_dd = @n.xdut.xea.xm2d.nsg13_hv_pmos[cdd] + 5e-15
let c_ma = @n.xdut.xea.xm4a.nsg13_hv_nmos[cdd] + 5e-15
let c_mb = @n.xdut.xea.xm4b.nsg13_hv_nmos[cdd] + 5e-15
echo "phase1_vout_v = $&v(vout)"
let t = abs(cin_a / (@n.xdut.xea.xs1.nsg13_hv_pmos[gds] + @n.xdut.xea.xn1.nsg13_hv_nmos[gds])) * 1e9
echo "tau_s1n1_ns = $&t"
if t > tau_max
  let tau_max = t
end
let t = abs(cin_b / (@n.xdut.xea.xs2.nsg13_hv_pmos[gds] + @n.xdut.xea.xn2.nsg13_hv_nmos[gds])) * 1e9
echo "tau_s2n2_ns = $&t"
if t > tau_max
  let tau_max = t
end
let t = abs(c_dc / (@n.xdut.xea.xsc1.nsg13_hv_pmos[gds])) * 1e9
echo "tau_sc1_ns = $&t"
if t > tau_max
  let tau_max = t
end
let t = abs(c_dd / (@n.xdut.xea.xsd1.nsg13_hv_pmos[gds])) * 1e9
echo "tau_sd1_ns = $&t"
if t > tau_max
  let tau_max = t
end
let t = abs(c_ma / (@n.xdut.xea.xsa1.nsg13_hv_nmos[gds])) * 1e9
echo "tau_sa1_ns = $&t"
if t > tau_max
  let tau_max = t
end
let t = abs(c_mb / (@n.xdut.xea.xsb1.nsg13_hv_nmos[gds])) * 1e9
echo "tau_sb1_ns = $&t"
if t > tau_max
  let tau_max = t
end
* phase 2 (CLK held low): S3/N3 -> INA, S4/N4 -> INB, SC2 SD2, SA2 SB2
alterparam cklo = 0
alterparam ckhi = 0
reset
op
let cin_a = @n.xdut.xea.xm1a.nsg13_hv_nmos[cgg] + 5e-15
let cin_b = @n.xdut.xea.xm1b.nsg13_hv_nmos[cgg] + 5e-15
let c_dc = @n.xdut.xea.xm2c.nsg13_hv_pmos[cdd] + 5e-15
let c_dd = @n.xdut.xea.xm2d.nsg13_hv_pmos[cdd] + 5e-15
let c_ma = @n.xdut.xea.xm4a.nsg13_hv_nmos[cdd] + 5e-15
let c_mb = @n.xdut.xea.xm4b.nsg13_hv_nmos[cdd] + 5e-15
echo "phase2_vout_v = $&v(vout)"
let t = abs(cin_a / (@n.xdut.xea.xs3.nsg13_hv_pmos[gds] + @n.xdut.xea.xn3.nsg13_hv_nmos[gds])) * 1e9
echo "tau_s3n3_ns = $&t"
if t > tau_max
  let tau_max = t
end
let t = abs(cin_b / (@n.xdut.xea.xs4.nsg13_hv_pmos[gds] + @n.xdut.xea.xn4.nsg13_hv_nmos[gds])) * 1e9
echo "tau_s4n4_ns = $&t"
if t > tau_max
  let tau_max = t
end
let t = abs(c_dc / (@n.xdut.xea.xsc2.nsg13_hv_pmos[gds])) * 1e9
echo "tau_sc2_ns = $&t"
if t > tau_max
  let tau_max = t
end
let t = abs(c_dd / (@n.xdut.xea.xsd2.nsg13_hv_pmos[gds])) * 1e9
echo "tau_sd2_ns = $&t"
if t > tau_max
  let tau_max = t
end
let t = abs(c_ma / (@n.xdut.xea.xsa2.nsg13_hv_nmos[gds])) * 1e9
echo "tau_sa2_ns = $&t"
if t > tau_max
  let tau_max = t
end
let t = abs(c_mb / (@n.xdut.xea.xsb2.nsg13_hv_nmos[gds])) * 1e9
echo "tau_sb2_ns = $&t"
if t > tau_max
  let tau_max = t
end
echo "tau_max_ns = $&tau_max"
.endc
.end
