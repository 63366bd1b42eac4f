v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
bias.sch    beta-multiplier bias with start-up
----------------------------------------------------------------} -200 -1120 0 0 0.3 0.3 {}
T {bias: beta-multiplier current reference of ldo, on VIN (HV devices).
Core: MP1/MP2 1:1 PMOS mirror, M1 (K=1) and M2 (K=8) NMOS, R at the M2 source.
 I0 = VR/R, VR = 3.0 Ut at every corner (moderate inversion; Ut ln 8 = 2.1 Ut in weak): PTAT over rppd.
 MC2 cascode (gate VB) fixes VDS(M2): I0 moves 1% over VIN 1.5-3.6 V.
Outputs: IEA1/IEA2 = 3 PMOS units each (~2.9 uA tt), VOUT bleed = 41 x MBD (~40 uA tt).
 IEA at tt set 4% below 3 uA so that fast_hot stays inside +40%:
 the reference is PTAT/R, fast_hot/tt = 1.44, slow_cold/tt = 0.72.
BOK: MU senses the M1 current (I0/2 when running) through MPD/MPC into Y; MNR
 (half an M2) with RX = 4R sinks more than that below I0/2 and less above,
 in weak inversion independent of T and process. Y -> inverter -> YB -> inverter -> BOK.
Start-up: MS pulls PG while YB is high (Y low); it turns off when I > I0/2,
 so no standing current. Both sides of the comparator follow NG, so
 a fast VIN ramp cannot raise Y before M1 carries current.
Rated lengths: every device whose VGS or VDS can exceed 1.65 V has PMOS L >= 0.5u, NMOS L >= 0.6u.} -200 -1000 0 0 0.3 0.3 {}
T {core: beta multiplier} -40 -520 0 0 0.4 0.4 {}
T {cascode bias, bleed} 1220 -520 0 0 0.4 0.4 {}
T {BOK comparator} 2480 -520 0 0 0.4 0.4 {}
T {start-up, BOK logic} 4100 -520 0 0 0.4 0.4 {}
T {outputs to the EA} 6440 -520 0 0 0.4 0.4 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VIN}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=GND}
C {iopin.sym} -300 -320 0 0 {name=p3 lab=VOUT}
C {opin.sym} -300 -280 0 0 {name=p4 lab=IEA1}
C {opin.sym} -300 -240 0 0 {name=p5 lab=IEA2}
C {opin.sym} -300 -200 0 0 {name=p6 lab=BOK}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MP1 l=2u w=25u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 0 {name=l1 lab=NG}
C {lab_pin.sym} -20 -400 0 1 {name=l2 lab=PG}
C {lab_pin.sym} 20 -430 0 0 {name=l3 lab=VIN}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=VIN}
T {1:1 mirror of MP2; L=2u: I changes <1% over VDS 0.2-3.1 V} 70 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -400 0 0 {name=MP2 l=2u w=25u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 560 -370 0 0 {name=l5 lab=PG}
C {lab_pin.sym} 520 -400 0 1 {name=l6 lab=PG}
C {lab_pin.sym} 560 -430 0 0 {name=l7 lab=VIN}
C {lab_pin.sym} 560 -400 0 0 {name=l8 lab=VIN}
T {PMOS unit: 2 fingers 12.5u/2u carry I0; weak inversion, VSD(sat) ~0.1 V} 610 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=M1 l=4u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l9 lab=NG}
C {lab_pin.sym} -20 -100 0 1 {name=l10 lab=NG}
C {lab_pin.sym} 20 -70 0 0 {name=l11 lab=GND}
C {lab_pin.sym} 20 -100 0 0 {name=l12 lab=GND}
T {K=1 side: 2 fingers 6u/4u; L=4u keeps VR/Ut flat over corners} 70 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 -200 0 0 {name=MC2 l=1u w=48u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -230 0 0 {name=l13 lab=PG}
C {lab_pin.sym} 520 -200 0 1 {name=l14 lab=VB}
C {lab_pin.sym} 560 -170 0 0 {name=l15 lab=ND2}
C {lab_pin.sym} 560 -200 0 0 {name=l16 lab=GND}
T {cascode: holds VDS(M2) at ~0.2-0.4 V, removes DIBL line error} 610 -245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 -50 0 0 {name=M2 l=4u w=96u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 560 -80 0 0 {name=l17 lab=ND2}
C {lab_pin.sym} 520 -50 0 1 {name=l18 lab=NG}
C {lab_pin.sym} 560 -20 0 0 {name=l19 lab=NRS}
C {lab_pin.sym} 560 -50 0 0 {name=l20 lab=GND}
T {K=8 side: 16 fingers 6u/4u at 1/8 the density of M1; VR = VGS(M1) - VGS(M2)} 610 -95 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 580 120 0 0 {name=RS w=0.5u l=160u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 580 90 0 0 {name=l21 lab=NRS}
C {lab_pin.sym} 580 150 0 0 {name=l22 lab=GND}
T {R: one unit 0.5u/160u, ~81k at tt; I0 = VR/R ~0.95 uA at tt} 650 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1260 -400 0 0 {name=MPB l=2u w=25u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -370 0 0 {name=l23 lab=VB}
C {lab_pin.sym} 1240 -400 0 1 {name=l24 lab=PG}
C {lab_pin.sym} 1280 -430 0 0 {name=l25 lab=VIN}
C {lab_pin.sym} 1280 -400 0 0 {name=l26 lab=VIN}
T {copy of I0 for the cascode bias and the bleed reference} 1330 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 -250 0 0 {name=RB1 w=0.5u l=160u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -280 0 0 {name=l27 lab=VB}
C {lab_pin.sym} 1300 -220 0 0 {name=l28 lab=NB1}
T {RB1-4: 4 units in series, 4*I0*R = 4 Ut ln8 ~0.3 V: VB = VGS(MBD)+0.3 V} 1370 -295 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 -170 0 0 {name=RB2 w=0.5u l=160u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -200 0 0 {name=l29 lab=NB1}
C {lab_pin.sym} 1300 -140 0 0 {name=l30 lab=NB2}
C {sg13g2_pr/rppd.sym} 1300 -90 0 0 {name=RB3 w=0.5u l=160u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -120 0 0 {name=l31 lab=NB2}
C {lab_pin.sym} 1300 -60 0 0 {name=l32 lab=NB3}
C {sg13g2_pr/rppd.sym} 1300 -10 0 0 {name=RB4 w=0.5u l=160u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -40 0 0 {name=l33 lab=NB3}
C {lab_pin.sym} 1300 20 0 0 {name=l34 lab=NBD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 120 0 0 {name=MBD l=3u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 90 0 0 {name=l35 lab=NBD}
C {lab_pin.sym} 1240 120 0 1 {name=l36 lab=NBD}
C {lab_pin.sym} 1280 150 0 0 {name=l37 lab=GND}
C {lab_pin.sym} 1280 120 0 0 {name=l38 lab=GND}
T {bleed reference diode: 1 square at I0, L=3u for output resistance} 1330 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 120 0 0 {name=MBL l=3u w=123u ng=41 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 90 0 0 {name=l39 lab=VOUT}
C {lab_pin.sym} 1780 120 0 1 {name=l40 lab=NBD}
C {lab_pin.sym} 1820 150 0 0 {name=l41 lab=GND}
C {lab_pin.sym} 1820 120 0 0 {name=l42 lab=GND}
T {bleed: 41 x MBD = ~40 uA at tt; VDS 0.3-1.65 V, stays saturated} 1870 75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 -100 0 0 {name=MU l=4u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 -130 0 0 {name=l43 lab=PD}
C {lab_pin.sym} 2500 -100 0 1 {name=l44 lab=NG}
C {lab_pin.sym} 2540 -70 0 0 {name=l45 lab=GND}
C {lab_pin.sym} 2540 -100 0 0 {name=l46 lab=GND}
T {one finger of M1: senses the M1 current, I0/2} 2590 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 -400 0 0 {name=MPD l=2u w=12.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 -370 0 0 {name=l47 lab=PD}
C {lab_pin.sym} 2500 -400 0 1 {name=l48 lab=PD}
C {lab_pin.sym} 2540 -430 0 0 {name=l49 lab=VIN}
C {lab_pin.sym} 2540 -400 0 0 {name=l50 lab=VIN}
T {diode: turns the MU current into a source} 2590 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3060 -400 0 0 {name=MPC l=2u w=12.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3080 -370 0 0 {name=l51 lab=Y}
C {lab_pin.sym} 3040 -400 0 1 {name=l52 lab=PD}
C {lab_pin.sym} 3080 -430 0 0 {name=l53 lab=VIN}
C {lab_pin.sym} 3080 -400 0 0 {name=l54 lab=VIN}
T {pull-up of Y: I0/2, follows NG (no race with the NG charge)} 3130 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3060 -100 0 0 {name=MNR l=4u w=48u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3080 -130 0 0 {name=l55 lab=Y}
C {lab_pin.sym} 3040 -100 0 1 {name=l56 lab=NG}
C {lab_pin.sym} 3080 -70 0 0 {name=l57 lab=NRX}
C {lab_pin.sym} 3080 -100 0 0 {name=l58 lab=GND}
T {replica of M2 at half size; with RX = 4R it sinks more than MPC while I < I0/2} 3130 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3100 50 0 0 {name=RX1 w=0.5u l=160u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3100 20 0 0 {name=l59 lab=NRX}
C {lab_pin.sym} 3100 80 0 0 {name=l60 lab=NX1}
T {RX1-4: 4 units, threshold I = I0 * R/(RX/2) = I0/2} 3170 5 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3100 130 0 0 {name=RX2 w=0.5u l=160u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3100 100 0 0 {name=l61 lab=NX1}
C {lab_pin.sym} 3100 160 0 0 {name=l62 lab=NX2}
C {sg13g2_pr/rppd.sym} 3100 210 0 0 {name=RX3 w=0.5u l=160u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3100 180 0 0 {name=l63 lab=NX2}
C {lab_pin.sym} 3100 240 0 0 {name=l64 lab=NX3}
C {sg13g2_pr/rppd.sym} 3100 290 0 0 {name=RX4 w=0.5u l=160u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3100 260 0 0 {name=l65 lab=NX3}
C {lab_pin.sym} 3100 320 0 0 {name=l66 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 3510 -100 0 0 {name=CY model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 3510 -130 0 0 {name=l67 lab=Y}
C {lab_pin.sym} 3510 -70 0 0 {name=l68 lab=GND}
T {holds Y low while VIN ramps, 54 fF} 3580 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4140 -100 0 0 {name=MS l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4160 -130 0 0 {name=l69 lab=PG}
C {lab_pin.sym} 4120 -100 0 1 {name=l70 lab=YB}
C {lab_pin.sym} 4160 -70 0 0 {name=l71 lab=GND}
C {lab_pin.sym} 4160 -100 0 0 {name=l72 lab=GND}
T {start-up: pulls PG down while YB is high; 1u/10u limits the kick; off once running} 4210 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4680 -400 0 0 {name=MPI1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4700 -370 0 0 {name=l73 lab=YB}
C {lab_pin.sym} 4660 -400 0 1 {name=l74 lab=Y}
C {lab_pin.sym} 4700 -430 0 0 {name=l75 lab=VIN}
C {lab_pin.sym} 4700 -400 0 0 {name=l76 lab=VIN}
T {inverter 1: Y to YB, narrow and long, small crowbar current} 4750 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4680 -100 0 0 {name=MNI1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4700 -130 0 0 {name=l77 lab=YB}
C {lab_pin.sym} 4660 -100 0 1 {name=l78 lab=Y}
C {lab_pin.sym} 4700 -70 0 0 {name=l79 lab=GND}
C {lab_pin.sym} 4700 -100 0 0 {name=l80 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 5130 -400 0 0 {name=CYB model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 5130 -430 0 0 {name=l81 lab=VIN}
C {lab_pin.sym} 5130 -370 0 0 {name=l82 lab=YB}
T {ties YB to VIN during the ramp: start-up on, BOK low} 5200 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5580 -400 0 0 {name=MPI2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5600 -370 0 0 {name=l83 lab=BOK}
C {lab_pin.sym} 5560 -400 0 1 {name=l84 lab=YB}
C {lab_pin.sym} 5600 -430 0 0 {name=l85 lab=VIN}
C {lab_pin.sym} 5600 -400 0 0 {name=l86 lab=VIN}
T {inverter 2: drives BOK, a 1-2u PMOS gate in the EA} 5650 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5580 -100 0 0 {name=MNI2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5600 -130 0 0 {name=l87 lab=BOK}
C {lab_pin.sym} 5560 -100 0 1 {name=l88 lab=YB}
C {lab_pin.sym} 5600 -70 0 0 {name=l89 lab=GND}
C {lab_pin.sym} 5600 -100 0 0 {name=l90 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 6030 -100 0 0 {name=CBOK model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 6030 -130 0 0 {name=l91 lab=BOK}
C {lab_pin.sym} 6030 -70 0 0 {name=l92 lab=GND}
T {holds BOK low during the ramp, 37 fF} 6100 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6480 -400 0 0 {name=MPE1 l=2u w=75u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6500 -370 0 0 {name=l93 lab=IEA1}
C {lab_pin.sym} 6460 -400 0 1 {name=l94 lab=PG}
C {lab_pin.sym} 6500 -430 0 0 {name=l95 lab=VIN}
C {lab_pin.sym} 6500 -400 0 0 {name=l96 lab=VIN}
T {IEA1: 6 units = 3 I0 ~2.9 uA at tt; L=2u: <4% over node 0.5-1.3 V, VIN 1.5-3.6 V} 6550 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7200 -400 0 0 {name=MPE2 l=2u w=75u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7220 -370 0 0 {name=l97 lab=IEA2}
C {lab_pin.sym} 7180 -400 0 1 {name=l98 lab=PG}
C {lab_pin.sym} 7220 -430 0 0 {name=l99 lab=VIN}
C {lab_pin.sym} 7220 -400 0 0 {name=l100 lab=VIN}
T {IEA2: as IEA1} 7270 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 500 0 0 {name=CW1 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l101 lab=PG}
C {lab_pin.sym} 0 530 0 0 {name=l102 lab=GND}
T {wire load ~6 fF} 70 455 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 270 500 0 0 {name=CW2 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 270 470 0 0 {name=l103 lab=NG}
C {lab_pin.sym} 270 530 0 0 {name=l104 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 540 500 0 0 {name=CW3 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 540 470 0 0 {name=l105 lab=VB}
C {lab_pin.sym} 540 530 0 0 {name=l106 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 810 500 0 0 {name=CW4 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 810 470 0 0 {name=l107 lab=NBD}
C {lab_pin.sym} 810 530 0 0 {name=l108 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1080 500 0 0 {name=CW5 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 1080 470 0 0 {name=l109 lab=PD}
C {lab_pin.sym} 1080 530 0 0 {name=l110 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1350 500 0 0 {name=CW6 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 1350 470 0 0 {name=l111 lab=Y}
C {lab_pin.sym} 1350 530 0 0 {name=l112 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1620 500 0 0 {name=CW7 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 1620 470 0 0 {name=l113 lab=YB}
C {lab_pin.sym} 1620 530 0 0 {name=l114 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1890 500 0 0 {name=CW8 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 1890 470 0 0 {name=l115 lab=BOK}
C {lab_pin.sym} 1890 530 0 0 {name=l116 lab=GND}
