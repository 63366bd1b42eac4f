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
C {iopin.sym} -300 -110 0 0 {name=p6 lab=IEA1}
C {opin.sym} -300 -80 0 0 {name=p4 lab=CK}
C {opin.sym} -300 -50 0 0 {name=p5 lab=CKB}
C {opin.sym} -300 -20 0 0 {name=p7 lab=CKD}
C {opin.sym} -300 10 0 0 {name=p8 lab=CKDB}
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
T {delay for the demodulator's phases: two inverters whose pull-downs are starved by
copies of the amplifier's bias (MIS1/MIS2 on IEA1), so that the delay follows the
signal's delay through the pair and the PMOS diodes over process and temperature.
MIS1 delays the rising edge of CLK, MIS2 the falling edge. No static current: the
starving devices only conduct while their stage pulls down.} 0 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l41 lab=VOUT}
C {lab_pin.sym} -20 800 0 0 {name=l42 lab=Y}
C {lab_pin.sym} 20 830 0 0 {name=l43 lab=S1}
C {lab_pin.sym} 20 800 0 0 {name=l44 lab=VOUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MNS1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l45 lab=S1}
C {lab_pin.sym} -20 1000 0 0 {name=l46 lab=Y}
C {lab_pin.sym} 20 1030 0 0 {name=l47 lab=T1}
C {lab_pin.sym} 20 1000 0 0 {name=l48 lab=GND}
T {starving device: W/L 2 against the
amplifier's M10 (W/L 8), about IEA / 4;
with CS1 (2 x 2 um) 5 ns at tt} 60 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MIS1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l49 lab=T1}
C {lab_pin.sym} -20 1200 0 0 {name=l50 lab=IEA1}
C {lab_pin.sym} 20 1230 0 0 {name=l51 lab=GND}
C {lab_pin.sym} 20 1200 0 0 {name=l52 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 150 1200 0 0 {name=CS1 model=cap_cmim w=2.0u l=2.0u m=1 spiceprefix=X}
C {lab_pin.sym} 150 1170 0 0 {name=l53 lab=S1}
C {lab_pin.sym} 150 1230 0 0 {name=l54 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=MPS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l55 lab=VOUT}
C {lab_pin.sym} 380 800 0 0 {name=l56 lab=S1}
C {lab_pin.sym} 420 830 0 0 {name=l57 lab=S2}
C {lab_pin.sym} 420 800 0 0 {name=l58 lab=VOUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MNS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l59 lab=S2}
C {lab_pin.sym} 380 1000 0 0 {name=l60 lab=S1}
C {lab_pin.sym} 420 1030 0 0 {name=l61 lab=T2}
C {lab_pin.sym} 420 1000 0 0 {name=l62 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1200 0 0 {name=MIS2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l63 lab=T2}
C {lab_pin.sym} 380 1200 0 0 {name=l64 lab=IEA1}
C {lab_pin.sym} 420 1230 0 0 {name=l65 lab=GND}
C {lab_pin.sym} 420 1200 0 0 {name=l66 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 550 1200 0 0 {name=CS2 model=cap_cmim w=2.0u l=2.0u m=1 spiceprefix=X}
C {lab_pin.sym} 550 1170 0 0 {name=l67 lab=S2}
C {lab_pin.sym} 550 1230 0 0 {name=l68 lab=GND}
T {minimum size: S2 falls slowly; with L 0.5 um
here the whole regulator's transients stopped
(time step too small) just after the clock started} 860 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l69 lab=VOUT}
C {lab_pin.sym} 780 800 0 0 {name=l70 lab=S2}
C {lab_pin.sym} 820 830 0 0 {name=l71 lab=S3}
C {lab_pin.sym} 820 800 0 0 {name=l72 lab=VOUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l73 lab=S3}
C {lab_pin.sym} 780 1000 0 0 {name=l74 lab=S2}
C {lab_pin.sym} 820 1030 0 0 {name=l75 lab=GND}
C {lab_pin.sym} 820 1000 0 0 {name=l76 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MP4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l77 lab=VOUT}
C {lab_pin.sym} 1180 800 0 0 {name=l78 lab=S3}
C {lab_pin.sym} 1220 830 0 0 {name=l79 lab=S4}
C {lab_pin.sym} 1220 800 0 0 {name=l80 lab=VOUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l81 lab=S4}
C {lab_pin.sym} 1180 1000 0 0 {name=l82 lab=S3}
C {lab_pin.sym} 1220 1030 0 0 {name=l83 lab=GND}
C {lab_pin.sym} 1220 1000 0 0 {name=l84 lab=GND}
T {CKD/CKDB as CK/CKB: an inverter
and a transmission gate from S4} 1660 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=MPBD l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l85 lab=VOUT}
C {lab_pin.sym} 1580 800 0 0 {name=l86 lab=S4}
C {lab_pin.sym} 1620 830 0 0 {name=l87 lab=CKDB}
C {lab_pin.sym} 1620 800 0 0 {name=l88 lab=VOUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=MNBD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 0 {name=l89 lab=CKDB}
C {lab_pin.sym} 1580 1000 0 0 {name=l90 lab=S4}
C {lab_pin.sym} 1620 1030 0 0 {name=l91 lab=GND}
C {lab_pin.sym} 1620 1000 0 0 {name=l92 lab=GND}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 800 0 0 {name=MPTD l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l93 lab=S4}
C {lab_pin.sym} 1980 800 0 0 {name=l94 lab=GND}
C {lab_pin.sym} 2020 830 0 0 {name=l95 lab=CKD}
C {lab_pin.sym} 2020 800 0 0 {name=l96 lab=VOUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1000 0 0 {name=MNTD l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 970 0 0 {name=l97 lab=S4}
C {lab_pin.sym} 1980 1000 0 0 {name=l98 lab=VOUT}
C {lab_pin.sym} 2020 1030 0 0 {name=l99 lab=CKD}
C {lab_pin.sym} 2020 1000 0 0 {name=l100 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1000 500 0 0 {name=CWCKD model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 470 0 0 {name=l101 lab=CKD}
C {lab_pin.sym} 1000 530 0 0 {name=l102 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1250 500 0 0 {name=CWCKDB model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1250 470 0 0 {name=l103 lab=CKDB}
C {lab_pin.sym} 1250 530 0 0 {name=l104 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 800 1500 0 0 {name=CS3 model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1470 0 0 {name=l105 lab=S3}
C {lab_pin.sym} 800 1530 0 0 {name=l106 lab=GND}
T {CS3, 10 fF on S3: without it the whole regulator's transients stopped
(time step too small) a few ns after a clock edge, with S3 the fastest node} 800 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 150 1600 0 0 {name=CT1 model=cap_cmim w=1.6u l=1.6u m=1 spiceprefix=X}
C {lab_pin.sym} 150 1570 0 0 {name=l107 lab=T1}
C {lab_pin.sym} 150 1630 0 0 {name=l108 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 550 1600 0 0 {name=CT2 model=cap_cmim w=1.6u l=1.6u m=1 spiceprefix=X}
C {lab_pin.sym} 550 1570 0 0 {name=l109 lab=T2}
C {lab_pin.sym} 550 1630 0 0 {name=l110 lab=GND}
T {CT1/CT2, about 4 fF on the series nodes T1/T2: without them S and T fell together
within 10 mV and the whole regulator's transients stopped (time step too small),
mostly at -40 C} 150 1480 0 0 0.2 0.2 {}
