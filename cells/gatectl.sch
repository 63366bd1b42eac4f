v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
gatectl.sch    GATE sink and clamp
----------------------------------------------------------------} -200 -1120 0 0 0.3 0.3 {}
T {gatectl: fast GATE sink and GATE clamp of ldo, on VIN (HV devices).
Both act only outside regulation. A divider of 26 rppd units on VOUT gives TS = 23/26 VOUT and TC = 18/26 VOUT.
Each side compares its tap with VREF in an NMOS pair and sets the pair current on the active side
against half the tail from PB. Only the excess reaches the output mirrors, so the outputs carry
leakage only in regulation and rise in proportion to the error beyond the threshold.
 Sink: VOUT below 26/23 VREF (1.130 V). MSINK pulls GATE down (192 x excess, ~550 uA full at tt).
 Clamp: VOUT above 26/18 VREF (1.444 V). MCLAMP pulls GATE up (192 x excess, ~550 uA full at tt).
Whatever moves GATE also moves VOUT through Cc while the pass device is off, so each side has a
second output on VOUT: MBOOST supplies VOUT with the sink, MSHUNT draws from it with the clamp.
Without them the clamp lifted VOUT to 1.72 V on a no-load VIN edge, and the sink pulled it to 0.94 V.
The sink is armed only once VOUT has reached 1.130 V with BOK high (latch ARM), so that it
never fights the soft start. BOK low resets the latch.
Rated lengths: every device whose VGS or VDS can exceed 1.65 V has PMOS L >= 0.5u, NMOS L >= 0.6u.} -200 -1000 0 0 0.3 0.3 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VIN}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=GND}
C {iopin.sym} -300 -320 0 0 {name=p3 lab=VOUT}
C {ipin.sym} -300 -280 0 0 {name=p4 lab=VREF}
C {ipin.sym} -300 -240 0 0 {name=p5 lab=IEA1}
C {ipin.sym} -300 -200 0 0 {name=p6 lab=BOK}
C {iopin.sym} -300 -160 0 0 {name=p7 lab=GATE}
T {divider on VOUT} 0 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 20 -400 0 0 {name=R1 w=0.5u l=55u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=VOUT}
C {lab_pin.sym} 20 -370 0 0 {name=l2 lab=NR1}
T {26 units of 0.5u/55u (~730k tt): 1.6 uA from VOUT} 70 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 -100 0 0 {name=R2 w=0.5u l=55u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -130 0 0 {name=l3 lab=NR1}
C {lab_pin.sym} 20 -70 0 0 {name=l4 lab=NR2}
C {sg13g2_pr/rppd.sym} 20 200 0 0 {name=R3 w=0.5u l=55u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=NR2}
C {lab_pin.sym} 20 230 0 0 {name=l6 lab=TS}
T {TS = 23/26 VOUT} 70 155 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 720 -400 0 0 {name=R4 w=0.5u l=55u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -430 0 0 {name=l7 lab=TS}
C {lab_pin.sym} 720 -370 0 0 {name=l8 lab=NR4}
C {sg13g2_pr/rppd.sym} 720 -100 0 0 {name=R5 w=0.5u l=55u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 -130 0 0 {name=l9 lab=NR4}
C {lab_pin.sym} 720 -70 0 0 {name=l10 lab=NR5}
C {sg13g2_pr/rppd.sym} 720 200 0 0 {name=R6 w=0.5u l=55u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 720 170 0 0 {name=l11 lab=NR5}
C {lab_pin.sym} 720 230 0 0 {name=l12 lab=NR6}
C {sg13g2_pr/rppd.sym} 1420 -400 0 0 {name=R7 w=0.5u l=55u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 -430 0 0 {name=l13 lab=NR6}
C {lab_pin.sym} 1420 -370 0 0 {name=l14 lab=NR7}
C {sg13g2_pr/rppd.sym} 1420 -100 0 0 {name=R8 w=0.5u l=55u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 -130 0 0 {name=l15 lab=NR7}
C {lab_pin.sym} 1420 -70 0 0 {name=l16 lab=TC}
T {TC = 18/26 VOUT} 1470 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1420 200 0 0 {name=R9 w=0.5u l=55u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 170 0 0 {name=l17 lab=TC}
C {lab_pin.sym} 1420 230 0 0 {name=l18 lab=NR9}
C {sg13g2_pr/rppd.sym} 2120 -400 0 0 {name=R10 w=0.5u l=55u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 -430 0 0 {name=l19 lab=NR9}
C {lab_pin.sym} 2120 -370 0 0 {name=l20 lab=NR10}
C {sg13g2_pr/rppd.sym} 2120 -100 0 0 {name=R11 w=0.5u l=55u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 -130 0 0 {name=l21 lab=NR10}
C {lab_pin.sym} 2120 -70 0 0 {name=l22 lab=NR11}
C {sg13g2_pr/rppd.sym} 2120 200 0 0 {name=R12 w=0.5u l=55u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2120 170 0 0 {name=l23 lab=NR11}
C {lab_pin.sym} 2120 230 0 0 {name=l24 lab=NR12}
C {sg13g2_pr/rppd.sym} 2820 -400 0 0 {name=R13 w=0.5u l=55u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2820 -430 0 0 {name=l25 lab=NR12}
C {lab_pin.sym} 2820 -370 0 0 {name=l26 lab=NR13}
C {sg13g2_pr/rppd.sym} 2820 -100 0 0 {name=R14 w=0.5u l=55u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2820 -130 0 0 {name=l27 lab=NR13}
C {lab_pin.sym} 2820 -70 0 0 {name=l28 lab=NR14}
C {sg13g2_pr/rppd.sym} 2820 200 0 0 {name=R15 w=0.5u l=55u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2820 170 0 0 {name=l29 lab=NR14}
C {lab_pin.sym} 2820 230 0 0 {name=l30 lab=NR15}
C {sg13g2_pr/rppd.sym} 3520 -400 0 0 {name=R16 w=0.5u l=55u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3520 -430 0 0 {name=l31 lab=NR15}
C {lab_pin.sym} 3520 -370 0 0 {name=l32 lab=NR16}
C {sg13g2_pr/rppd.sym} 3520 -100 0 0 {name=R17 w=0.5u l=55u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3520 -130 0 0 {name=l33 lab=NR16}
C {lab_pin.sym} 3520 -70 0 0 {name=l34 lab=NR17}
C {sg13g2_pr/rppd.sym} 3520 200 0 0 {name=R18 w=0.5u l=55u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3520 170 0 0 {name=l35 lab=NR17}
C {lab_pin.sym} 3520 230 0 0 {name=l36 lab=NR18}
C {sg13g2_pr/rppd.sym} 4220 -400 0 0 {name=R19 w=0.5u l=55u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4220 -430 0 0 {name=l37 lab=NR18}
C {lab_pin.sym} 4220 -370 0 0 {name=l38 lab=NR19}
C {sg13g2_pr/rppd.sym} 4220 -100 0 0 {name=R20 w=0.5u l=55u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4220 -130 0 0 {name=l39 lab=NR19}
C {lab_pin.sym} 4220 -70 0 0 {name=l40 lab=NR20}
C {sg13g2_pr/rppd.sym} 4220 200 0 0 {name=R21 w=0.5u l=55u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4220 170 0 0 {name=l41 lab=NR20}
C {lab_pin.sym} 4220 230 0 0 {name=l42 lab=NR21}
C {sg13g2_pr/rppd.sym} 4920 -400 0 0 {name=R22 w=0.5u l=55u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4920 -430 0 0 {name=l43 lab=NR21}
C {lab_pin.sym} 4920 -370 0 0 {name=l44 lab=NR22}
C {sg13g2_pr/rppd.sym} 4920 -100 0 0 {name=R23 w=0.5u l=55u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4920 -130 0 0 {name=l45 lab=NR22}
C {lab_pin.sym} 4920 -70 0 0 {name=l46 lab=NR23}
C {sg13g2_pr/rppd.sym} 4920 200 0 0 {name=R24 w=0.5u l=55u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4920 170 0 0 {name=l47 lab=NR23}
C {lab_pin.sym} 4920 230 0 0 {name=l48 lab=NR24}
C {sg13g2_pr/rppd.sym} 5620 -400 0 0 {name=R25 w=0.5u l=55u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5620 -430 0 0 {name=l49 lab=NR24}
C {lab_pin.sym} 5620 -370 0 0 {name=l50 lab=NR25}
C {sg13g2_pr/rppd.sym} 5620 -100 0 0 {name=R26 w=0.5u l=55u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5620 -130 0 0 {name=l51 lab=NR25}
C {lab_pin.sym} 5620 -70 0 0 {name=l52 lab=GND}
T {half-tail reference} 6300 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6300 -400 0 0 {name=MNB l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6320 -430 0 0 {name=l53 lab=PB}
C {lab_pin.sym} 6280 -400 0 1 {name=l54 lab=IEA1}
C {lab_pin.sym} 6320 -370 0 0 {name=l55 lab=GND}
C {lab_pin.sym} 6320 -400 0 0 {name=l56 lab=GND}
T {one IEA1 unit, 1.44 uA at tt} 6370 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6300 -100 0 0 {name=MPB l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6320 -130 0 0 {name=l57 lab=VIN}
C {lab_pin.sym} 6280 -100 0 1 {name=l58 lab=PB}
C {lab_pin.sym} 6320 -70 0 0 {name=l59 lab=PB}
C {lab_pin.sym} 6320 -100 0 0 {name=l60 lab=VIN}
T {PB: PMOS diode for the half-tail sources} 6370 -145 0 0 0.2 0.2 {}
T {sink detector} 7000 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7000 -400 0 0 {name=M1 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 -430 0 0 {name=l61 lab=FA}
C {lab_pin.sym} 6980 -400 0 1 {name=l62 lab=VREF}
C {lab_pin.sym} 7020 -370 0 0 {name=l63 lab=TLS}
C {lab_pin.sym} 7020 -400 0 0 {name=l64 lab=GND}
T {pair, weak inversion; VREF side carries the error} 7070 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7000 -100 0 0 {name=M2 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 -130 0 0 {name=l65 lab=FB}
C {lab_pin.sym} 6980 -100 0 1 {name=l66 lab=TS}
C {lab_pin.sym} 7020 -70 0 0 {name=l67 lab=TLS}
C {lab_pin.sym} 7020 -100 0 0 {name=l68 lab=GND}
T {TS side: 3/4 of the tail in regulation} 7070 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7000 200 0 0 {name=MT1 l=2u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7020 170 0 0 {name=l69 lab=TLS}
C {lab_pin.sym} 6980 200 0 1 {name=l70 lab=IEA1}
C {lab_pin.sym} 7020 230 0 0 {name=l71 lab=GND}
C {lab_pin.sym} 7020 200 0 0 {name=l72 lab=GND}
T {tail: 4 IEA1 units, 5.8 uA at tt} 7070 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7700 -400 0 0 {name=MPHS l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7720 -430 0 0 {name=l73 lab=VIN}
C {lab_pin.sym} 7680 -400 0 1 {name=l74 lab=PB}
C {lab_pin.sym} 7720 -370 0 0 {name=l75 lab=FA}
C {lab_pin.sym} 7720 -400 0 0 {name=l76 lab=VIN}
T {half tail into FA: MPA conducts only above it} 7770 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7700 -100 0 0 {name=MPA l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7720 -130 0 0 {name=l77 lab=VIN}
C {lab_pin.sym} 7680 -100 0 1 {name=l78 lab=FA}
C {lab_pin.sym} 7720 -70 0 0 {name=l79 lab=FA}
C {lab_pin.sym} 7720 -100 0 0 {name=l80 lab=VIN}
T {excess diode; FA sits at VIN in regulation} 7770 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7700 200 0 0 {name=MOFF l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7720 170 0 0 {name=l81 lab=VIN}
C {lab_pin.sym} 7680 200 0 1 {name=l82 lab=ARM}
C {lab_pin.sym} 7720 230 0 0 {name=l83 lab=FA}
C {lab_pin.sym} 7720 200 0 0 {name=l84 lab=VIN}
T {holds FA at VIN until the latch is set} 7770 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 8400 -400 0 0 {name=MPAC l=0.5u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 8420 -430 0 0 {name=l85 lab=VIN}
C {lab_pin.sym} 8380 -400 0 1 {name=l86 lab=FA}
C {lab_pin.sym} 8420 -370 0 0 {name=l87 lab=D}
C {lab_pin.sym} 8420 -400 0 0 {name=l88 lab=VIN}
T {x8 copy of the excess into D} 8470 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 8400 -100 0 0 {name=MD l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8420 -130 0 0 {name=l89 lab=D}
C {lab_pin.sym} 8380 -100 0 1 {name=l90 lab=D}
C {lab_pin.sym} 8420 -70 0 0 {name=l91 lab=GND}
C {lab_pin.sym} 8420 -100 0 0 {name=l92 lab=GND}
T {D diode, one 2u finger} 8470 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 8400 200 0 0 {name=MSINK l=0.6u w=48u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8420 170 0 0 {name=l93 lab=GATE}
C {lab_pin.sym} 8380 200 0 1 {name=l94 lab=D}
C {lab_pin.sym} 8420 230 0 0 {name=l95 lab=GND}
C {lab_pin.sym} 8420 200 0 0 {name=l96 lab=GND}
T {x24 of MD: sink = 192 x excess} 8470 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 9100 -400 0 0 {name=MNBD l=0.6u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 9120 -430 0 0 {name=l97 lab=PBST}
C {lab_pin.sym} 9080 -400 0 1 {name=l98 lab=D}
C {lab_pin.sym} 9120 -370 0 0 {name=l99 lab=GND}
C {lab_pin.sym} 9120 -400 0 0 {name=l100 lab=GND}
T {x2 copy for the VOUT boost} 9170 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 9100 -100 0 0 {name=MPBD l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 9120 -130 0 0 {name=l101 lab=VIN}
C {lab_pin.sym} 9080 -100 0 1 {name=l102 lab=PBST}
C {lab_pin.sym} 9120 -70 0 0 {name=l103 lab=PBST}
C {lab_pin.sym} 9120 -100 0 0 {name=l104 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 9100 200 0 0 {name=MBOOST l=0.5u w=40u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 9120 170 0 0 {name=l105 lab=VIN}
C {lab_pin.sym} 9080 200 0 1 {name=l106 lab=PBST}
C {lab_pin.sym} 9120 230 0 0 {name=l107 lab=VOUT}
C {lab_pin.sym} 9120 200 0 0 {name=l108 lab=VIN}
T {x20: 320 x excess into VOUT, what the sink pulls through Cc} 9170 155 0 0 0.2 0.2 {}
T {arming latch} 10500 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 10500 -400 0 0 {name=MPK l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 10520 -430 0 0 {name=l109 lab=VIN}
C {lab_pin.sym} 10480 -400 0 1 {name=l110 lab=FB}
C {lab_pin.sym} 10520 -370 0 0 {name=l111 lab=FB}
C {lab_pin.sym} 10520 -400 0 0 {name=l112 lab=VIN}
T {TS-side current} 10570 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 10500 -100 0 0 {name=MPKC l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 10520 -130 0 0 {name=l113 lab=VIN}
C {lab_pin.sym} 10480 -100 0 1 {name=l114 lab=FB}
C {lab_pin.sym} 10520 -70 0 0 {name=l115 lab=K}
C {lab_pin.sym} 10520 -100 0 0 {name=l116 lab=VIN}
T {quarter copy against MNK: K high above 1.130 V} 10570 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 10500 200 0 0 {name=MNK l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 10520 170 0 0 {name=l117 lab=K}
C {lab_pin.sym} 10480 200 0 1 {name=l118 lab=IEA1}
C {lab_pin.sym} 10520 230 0 0 {name=l119 lab=GND}
C {lab_pin.sym} 10520 200 0 0 {name=l120 lab=GND}
T {half unit: an eighth of the tail} 10570 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 11200 -400 0 0 {name=MS1 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 11220 -430 0 0 {name=l121 lab=ARMB}
C {lab_pin.sym} 11180 -400 0 1 {name=l122 lab=K}
C {lab_pin.sym} 11220 -370 0 0 {name=l123 lab=NS}
C {lab_pin.sym} 11220 -400 0 0 {name=l124 lab=GND}
T {set: K and BOK both high} 11270 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 11200 -100 0 0 {name=MS2 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 11220 -130 0 0 {name=l125 lab=NS}
C {lab_pin.sym} 11180 -100 0 1 {name=l126 lab=BOK}
C {lab_pin.sym} 11220 -70 0 0 {name=l127 lab=GND}
C {lab_pin.sym} 11220 -100 0 0 {name=l128 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 11200 200 0 0 {name=MR l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 11220 170 0 0 {name=l129 lab=VIN}
C {lab_pin.sym} 11180 200 0 1 {name=l130 lab=BOK}
C {lab_pin.sym} 11220 230 0 0 {name=l131 lab=ARMB}
C {lab_pin.sym} 11220 200 0 0 {name=l132 lab=VIN}
T {reset while BOK is low; overrides the set} 11270 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 11900 -400 0 0 {name=MPIA l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 11920 -430 0 0 {name=l133 lab=VIN}
C {lab_pin.sym} 11880 -400 0 1 {name=l134 lab=ARMB}
C {lab_pin.sym} 11920 -370 0 0 {name=l135 lab=ARM}
C {lab_pin.sym} 11920 -400 0 0 {name=l136 lab=VIN}
T {ARM inverter} 11970 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 11900 -100 0 0 {name=MNIA l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 11920 -130 0 0 {name=l137 lab=ARM}
C {lab_pin.sym} 11880 -100 0 1 {name=l138 lab=ARMB}
C {lab_pin.sym} 11920 -70 0 0 {name=l139 lab=GND}
C {lab_pin.sym} 11920 -100 0 0 {name=l140 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 11900 200 0 0 {name=MPIB l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 11920 170 0 0 {name=l141 lab=VIN}
C {lab_pin.sym} 11880 200 0 1 {name=l142 lab=ARM}
C {lab_pin.sym} 11920 230 0 0 {name=l143 lab=ARMB}
C {lab_pin.sym} 11920 200 0 0 {name=l144 lab=VIN}
T {feedback inverter, long so that set and reset win} 11970 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 12600 -400 0 0 {name=MNIB l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 12620 -430 0 0 {name=l145 lab=ARMB}
C {lab_pin.sym} 12580 -400 0 1 {name=l146 lab=ARM}
C {lab_pin.sym} 12620 -370 0 0 {name=l147 lab=GND}
C {lab_pin.sym} 12620 -400 0 0 {name=l148 lab=GND}
T {clamp detector} 13300 -520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 13300 -400 0 0 {name=M3 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 13320 -430 0 0 {name=l149 lab=VIN}
C {lab_pin.sym} 13280 -400 0 1 {name=l150 lab=VREF}
C {lab_pin.sym} 13320 -370 0 0 {name=l151 lab=TLC}
C {lab_pin.sym} 13320 -400 0 0 {name=l152 lab=GND}
T {pair: TC side carries the excess} 13370 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 13300 -100 0 0 {name=M4 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 13320 -130 0 0 {name=l153 lab=E}
C {lab_pin.sym} 13280 -100 0 1 {name=l154 lab=TC}
C {lab_pin.sym} 13320 -70 0 0 {name=l155 lab=TLC}
C {lab_pin.sym} 13320 -100 0 0 {name=l156 lab=GND}
T {TC = 0.8 V in regulation, off} 13370 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 13300 200 0 0 {name=MT2 l=2u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 13320 170 0 0 {name=l157 lab=TLC}
C {lab_pin.sym} 13280 200 0 1 {name=l158 lab=IEA1}
C {lab_pin.sym} 13320 230 0 0 {name=l159 lab=GND}
C {lab_pin.sym} 13320 200 0 0 {name=l160 lab=GND}
T {tail: 4 IEA1 units, 5.8 uA at tt} 13370 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 14000 -400 0 0 {name=MPH l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 14020 -430 0 0 {name=l161 lab=VIN}
C {lab_pin.sym} 13980 -400 0 1 {name=l162 lab=PB}
C {lab_pin.sym} 14020 -370 0 0 {name=l163 lab=E}
C {lab_pin.sym} 14020 -400 0 0 {name=l164 lab=VIN}
T {half tail into E: MDE conducts only above it} 14070 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 14000 -100 0 0 {name=MDE l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 14020 -130 0 0 {name=l165 lab=VIN}
C {lab_pin.sym} 13980 -100 0 1 {name=l166 lab=E}
C {lab_pin.sym} 14020 -70 0 0 {name=l167 lab=E}
C {lab_pin.sym} 14020 -100 0 0 {name=l168 lab=VIN}
T {excess diode; E sits at VIN in regulation} 14070 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 14000 200 0 0 {name=MPE l=0.5u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 14020 170 0 0 {name=l169 lab=VIN}
C {lab_pin.sym} 13980 200 0 1 {name=l170 lab=E}
C {lab_pin.sym} 14020 230 0 0 {name=l171 lab=N2}
C {lab_pin.sym} 14020 200 0 0 {name=l172 lab=VIN}
T {x4 copy} 14070 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 14700 -400 0 0 {name=MN2 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 14720 -430 0 0 {name=l173 lab=N2}
C {lab_pin.sym} 14680 -400 0 1 {name=l174 lab=N2}
C {lab_pin.sym} 14720 -370 0 0 {name=l175 lab=GND}
C {lab_pin.sym} 14720 -400 0 0 {name=l176 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 14700 -100 0 0 {name=MN3 l=0.6u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 14720 -130 0 0 {name=l177 lab=P4}
C {lab_pin.sym} 14680 -100 0 1 {name=l178 lab=N2}
C {lab_pin.sym} 14720 -70 0 0 {name=l179 lab=GND}
C {lab_pin.sym} 14720 -100 0 0 {name=l180 lab=GND}
T {x4 copy} 14770 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 14700 200 0 0 {name=MP4 l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 14720 170 0 0 {name=l181 lab=VIN}
C {lab_pin.sym} 14680 200 0 1 {name=l182 lab=P4}
C {lab_pin.sym} 14720 230 0 0 {name=l183 lab=P4}
C {lab_pin.sym} 14720 200 0 0 {name=l184 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 15400 -400 0 0 {name=MCLAMP l=0.5u w=36u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 15420 -430 0 0 {name=l185 lab=VIN}
C {lab_pin.sym} 15380 -400 0 1 {name=l186 lab=P4}
C {lab_pin.sym} 15420 -370 0 0 {name=l187 lab=GATE}
C {lab_pin.sym} 15420 -400 0 0 {name=l188 lab=VIN}
T {x12 of MP4: clamp = 192 x excess} 15470 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 15400 -100 0 0 {name=MSHUNT l=0.6u w=60u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 15420 -130 0 0 {name=l189 lab=VOUT}
C {lab_pin.sym} 15380 -100 0 1 {name=l190 lab=N2}
C {lab_pin.sym} 15420 -70 0 0 {name=l191 lab=GND}
C {lab_pin.sym} 15420 -100 0 0 {name=l192 lab=GND}
T {x30 of MN2: 120 x excess out of VOUT, against the clamp through Cc} 15470 -145 0 0 0.2 0.2 {}
T {leakage bleeds} 16100 -520 0 0 0.4 0.4 {}
T {At 125 C the off mirrors pass their leakage on, multiplied: sink 0.31 uA and clamp 0.16 uA
on GATE at fast_hot. Each bleed takes ~45 nA (tt) off a mirror input, far below the excess
at which the mirror acts (tail 5.8 uA), so the outputs stay off in regulation.} 16100 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 16100 -400 0 0 {name=MBLD l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 16120 -430 0 0 {name=l193 lab=D}
C {lab_pin.sym} 16080 -400 0 1 {name=l194 lab=IEA1}
C {lab_pin.sym} 16120 -370 0 0 {name=l195 lab=GND}
C {lab_pin.sym} 16120 -400 0 0 {name=l196 lab=GND}
T {D bleed, 1/32 of MNB} 16170 -445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 16100 -100 0 0 {name=MBLN2 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 16120 -130 0 0 {name=l197 lab=N2}
C {lab_pin.sym} 16080 -100 0 1 {name=l198 lab=IEA1}
C {lab_pin.sym} 16120 -70 0 0 {name=l199 lab=GND}
C {lab_pin.sym} 16120 -100 0 0 {name=l200 lab=GND}
T {N2 bleed} 16170 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 16100 200 0 0 {name=MBLP4 l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 16120 170 0 0 {name=l201 lab=VIN}
C {lab_pin.sym} 16080 200 0 1 {name=l202 lab=PB}
C {lab_pin.sym} 16120 230 0 0 {name=l203 lab=P4}
C {lab_pin.sym} 16120 200 0 0 {name=l204 lab=VIN}
T {P4 bleed, 1/32 of MPB} 16170 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 16100 500 0 0 {name=MBLPB l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 16120 470 0 0 {name=l205 lab=VIN}
C {lab_pin.sym} 16080 500 0 1 {name=l206 lab=PB}
C {lab_pin.sym} 16120 530 0 0 {name=l207 lab=PBST}
C {lab_pin.sym} 16120 500 0 0 {name=l208 lab=VIN}
T {PBST bleed} 16170 455 0 0 0.2 0.2 {}
