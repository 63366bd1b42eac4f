v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
clkin.sch    chopping clock input buffer
----------------------------------------------------------------} -300 -720 0 0 0.3 0.3 {}
T {clkin: input buffer of the 20 MHz chopping clock (VOUT domain, sg13_lv only, <= 1.32 V)

CLK (0/vclk, 1 ns edges, ~1 kohm source) -> MP0/MN0 -> X -> MPA/MNA -> Y (= CLK, buffered).
Y -> MPB/MNB (inverter) -> CKB, and Y -> MPT/MNT (transmission gate, always on) -> CK.
The last stage of both outputs is driven from the same node Y and has about the same
resistance (TG 1.0/0.5 um against inverter 1.0/0.5 um) into the same load (in lvlshift one
input NMOS 2/0.6 um and one dummy 1.5/0.6 um): CK/CKB edge skew 47 ps at tt, 70 ps at
slow_cold (84 ps worst of 4 mismatch samples), limit 150 ps.
Minimum length everywhere (only VOUT <= 1.32 V across any device): small, 0.7-1.1 uA from VOUT
at 20 MHz with the lvlshift inputs as load (limit 5 uA). CLK static low while VOUT rises: X follows VOUT,
Y = 0, CKB = VOUT, CK = 0 from the point where an LV NMOS conducts (~0.4 V).
CW*: estimated wire loads (cap_cmim 1.2 x 1.2 um, 2.2 fF).} -300 -600 0 0 0.25 0.25 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VOUT}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=GND}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=CLK}
C {opin.sym} -300 -110 0 0 {name=p4 lab=CK}
C {opin.sym} -300 -80 0 0 {name=p5 lab=CKB}
T {input inverter: small, one gate on
the 1 kohm source; 0.6/0.3 um puts its
threshold near VOUT/2 for 1 ns edges} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VOUT}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=X}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VOUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=X}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=GND}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=GND}
T {buffer: drives Y, the common node
of both output stages (4 gates + TG)} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPA l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=VOUT}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=X}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=Y}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VOUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MNA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l13 lab=Y}
C {lab_pin.sym} 380 200 0 0 {name=l14 lab=X}
C {lab_pin.sym} 420 230 0 0 {name=l15 lab=GND}
C {lab_pin.sym} 420 200 0 0 {name=l16 lab=GND}
T {CKB output inverter: 1.0/0.5 um,
matched to the TG of CK} 860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPB l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=VOUT}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=Y}
C {lab_pin.sym} 820 30 0 0 {name=l19 lab=CKB}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=VOUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MNB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l21 lab=CKB}
C {lab_pin.sym} 780 200 0 0 {name=l22 lab=Y}
C {lab_pin.sym} 820 230 0 0 {name=l23 lab=GND}
C {lab_pin.sym} 820 200 0 0 {name=l24 lab=GND}
T {CK transmission gate, always on
(gates at GND and VOUT): the delay
of one inverter without inverting} 1260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPT l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 lab=Y}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=GND}
C {lab_pin.sym} 1220 30 0 0 {name=l27 lab=CK}
C {lab_pin.sym} 1220 0 0 0 {name=l28 lab=VOUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MNT l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l29 lab=Y}
C {lab_pin.sym} 1180 200 0 0 {name=l30 lab=VOUT}
C {lab_pin.sym} 1220 230 0 0 {name=l31 lab=CK}
C {lab_pin.sym} 1220 200 0 0 {name=l32 lab=GND}
T {estimated wire loads, 2.2 fF each} 0 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 500 0 0 {name=CWX model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l33 lab=X}
C {lab_pin.sym} 0 530 0 0 {name=l34 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 250 500 0 0 {name=CWY model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {lab_pin.sym} 250 470 0 0 {name=l35 lab=Y}
C {lab_pin.sym} 250 530 0 0 {name=l36 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 500 500 0 0 {name=CWCK model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {lab_pin.sym} 500 470 0 0 {name=l37 lab=CK}
C {lab_pin.sym} 500 530 0 0 {name=l38 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 750 500 0 0 {name=CWCKB model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {lab_pin.sym} 750 470 0 0 {name=l39 lab=CKB}
C {lab_pin.sym} 750 530 0 0 {name=l40 lab=GND}
