v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
ccomp.sch    Miller compensation capacitor, GATE to VOUT
----------------------------------------------------------------} -300 -420 0 0 0.3 0.3 {}
T {ccomp: Miller capacitance Cc from GATE to VOUT, the integrating capacitance of the
chopped Gm-C error amplifier, with Rz in series only to null the right-half-plane zero (D4).
Cc = 4 x cap_cmim 81.6 x 81.6 um = 40 pF (1.5 fF/um2): UGF = beta Gm / (2 pi Cc) ~ 0.6 MHz with
beta Gm ~ 160 uS, and p2 at I_min >= 2.5 UGF; slew B It / Cc = 0.6 V/us. Four equal units so that the layout can split them.
Rz = rppd W 2 / L 4.5 um, ~620 ohm ~ 1 / gm_pass at I_min (~60 uA, gm ~1.6 mS).} -300 -300 0 0 0.25 0.25 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=GATE}
C {iopin.sym} -300 -70 0 0 {name=p2 lab=VOUT}
C {iopin.sym} -300 -40 0 0 {name=p3 lab=GND}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RZ w=2e-6 l=4.5e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=GATE}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=NZ}
C {sg13g2_pr/cap_cmim.sym} 150 0 0 0 {name=C1 model=cap_cmim w=81.6e-6 l=81.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 150 -30 0 0 {name=l3 lab=NZ}
C {lab_pin.sym} 150 30 0 0 {name=l4 lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 250 0 0 0 {name=C2 model=cap_cmim w=81.6e-6 l=81.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 250 -30 0 0 {name=l5 lab=NZ}
C {lab_pin.sym} 250 30 0 0 {name=l6 lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 350 0 0 0 {name=C3 model=cap_cmim w=81.6e-6 l=81.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 350 -30 0 0 {name=l7 lab=NZ}
C {lab_pin.sym} 350 30 0 0 {name=l8 lab=VOUT}
C {sg13g2_pr/cap_cmim.sym} 450 0 0 0 {name=C4 model=cap_cmim w=81.6e-6 l=81.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 450 -30 0 0 {name=l9 lab=NZ}
C {lab_pin.sym} 450 30 0 0 {name=l10 lab=VOUT}
