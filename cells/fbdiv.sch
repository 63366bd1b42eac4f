v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
fbdiv.sch    trimmable feedback divider, 32 taps
----------------------------------------------------------------} -560 -820 0 0 0.3 0.3 {}
T {fbdiv: the LDO's trimmable feedback divider, on VOUT (1.2 V). VSNS (Kelvin sense of VOUT) to GND through one string
of 461 identical rppd units; 32 taps T0..T31 reach VFB through LV PMOS switches selected by SEL_N0..SEL_N31
(active low, one-hot, from trimdec). With VFB regulated to VREF = 1.0 V, tap Tj (trim k = j - 16) has 400 - j
units below it, so VOUT(k) = VREF x 461 / (384 - k): unit counts are the nearest integers to
461 / (1.2 (1 + 0.0026 (k + 0.5))); worst tap error 0.087 % of VOUT (k = -1), each step exactly one unit
(0.250 % .. 0.271 %). N = 461 rather than 460: at 460 the steps are uneven and the worst error is 0.131 %.
TRIM4..TRIM0 only carry weak pull-downs here (the decoder reads them), so an undriven pin reads 0 (k = 0 once
all five float).} -560 -700 0 0 0.2 0.2 {}
C {iopin.sym} -600 -380 0 0 {name=p1 lab=VSNS}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=GND}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=VOUT}
C {opin.sym} -600 -320 0 0 {name=p4 lab=VFB}
C {ipin.sym} -600 -300 0 0 {name=p5 lab=TRIM4}
C {ipin.sym} -600 -280 0 0 {name=p6 lab=TRIM3}
C {ipin.sym} -600 -260 0 0 {name=p7 lab=TRIM2}
C {ipin.sym} -600 -240 0 0 {name=p8 lab=TRIM1}
C {ipin.sym} -600 -220 0 0 {name=p9 lab=TRIM0}
C {ipin.sym} -600 -200 0 0 {name=p10 lab=SEL_N31}
C {ipin.sym} -600 -180 0 0 {name=p11 lab=SEL_N30}
C {ipin.sym} -600 -160 0 0 {name=p12 lab=SEL_N29}
C {ipin.sym} -600 -140 0 0 {name=p13 lab=SEL_N28}
C {ipin.sym} -600 -120 0 0 {name=p14 lab=SEL_N27}
C {ipin.sym} -600 -100 0 0 {name=p15 lab=SEL_N26}
C {ipin.sym} -600 -80 0 0 {name=p16 lab=SEL_N25}
C {ipin.sym} -600 -60 0 0 {name=p17 lab=SEL_N24}
C {ipin.sym} -600 -40 0 0 {name=p18 lab=SEL_N23}
C {ipin.sym} -600 -20 0 0 {name=p19 lab=SEL_N22}
C {ipin.sym} -600 0 0 0 {name=p20 lab=SEL_N21}
C {ipin.sym} -600 20 0 0 {name=p21 lab=SEL_N20}
C {ipin.sym} -600 40 0 0 {name=p22 lab=SEL_N19}
C {ipin.sym} -600 60 0 0 {name=p23 lab=SEL_N18}
C {ipin.sym} -600 80 0 0 {name=p24 lab=SEL_N17}
C {ipin.sym} -600 100 0 0 {name=p25 lab=SEL_N16}
C {ipin.sym} -600 120 0 0 {name=p26 lab=SEL_N15}
C {ipin.sym} -600 140 0 0 {name=p27 lab=SEL_N14}
C {ipin.sym} -600 160 0 0 {name=p28 lab=SEL_N13}
C {ipin.sym} -600 180 0 0 {name=p29 lab=SEL_N12}
C {ipin.sym} -600 200 0 0 {name=p30 lab=SEL_N11}
C {ipin.sym} -600 220 0 0 {name=p31 lab=SEL_N10}
C {ipin.sym} -600 240 0 0 {name=p32 lab=SEL_N9}
C {ipin.sym} -600 260 0 0 {name=p33 lab=SEL_N8}
C {ipin.sym} -600 280 0 0 {name=p34 lab=SEL_N7}
C {ipin.sym} -600 300 0 0 {name=p35 lab=SEL_N6}
C {ipin.sym} -600 320 0 0 {name=p36 lab=SEL_N5}
C {ipin.sym} -600 340 0 0 {name=p37 lab=SEL_N4}
C {ipin.sym} -600 360 0 0 {name=p38 lab=SEL_N3}
C {ipin.sym} -600 380 0 0 {name=p39 lab=SEL_N2}
C {ipin.sym} -600 400 0 0 {name=p40 lab=SEL_N1}
C {ipin.sym} -600 420 0 0 {name=p41 lab=SEL_N0}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=RT[60:0] w=4u l=2u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 0 {name=l1 lab=VSNS,nt[59:0]}
C {lab_pin.sym} 0 -270 0 0 {name=l2 lab=nt[59:0],T0}
T {RT: 61 units, VSNS to T0 (the top tap, k = -16).
rppd w=4u l=2u = 0.5 sq: 130 ohm body + 2 x 17.5 ohm heads = 147 ohm.
461 units = 67.8 k: 17.7 uA at 1.2 V (tt), 16.3 uA (wcs), 19.4 uA (bcs).
Wide (4 um) units: heads and mismatch small, 1.5 % rsh sigma averages over 400 units.} 30 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RM[30:0] w=4u l=2u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l3 lab=T30,T29,T28,T27,T26,T25,T24,T23,T22,T21,T20,T19,T18,T17,T16,T15,T14,T13,T12,T11,T10,T9,T8,T7,T6,T5,T4,T3,T2,T1,T0}
C {lab_pin.sym} 0 30 0 0 {name=l4 lab=T31,T30,T29,T28,T27,T26,T25,T24,T23,T22,T21,T20,T19,T18,T17,T16,T15,T14,T13,T12,T11,T10,T9,T8,T7,T6,T5,T4,T3,T2,T1}
T {RM: 31 units, one between adjacent taps T0..T31: each trim step is exactly one unit.
The same geometry as RT and RB, so contact heads and temperature drift cancel in every ratio.} 30 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RB[368:0] w=4u l=2u model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l5 lab=T31,nb[367:0]}
C {lab_pin.sym} 0 330 0 0 {name=l6 lab=nb[367:0],GND}
T {RB: 369 units, T31 (the bottom tap, k = +15) to GND.} 30 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MS[31:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l7 lab=T31,T30,T29,T28,T27,T26,T25,T24,T23,T22,T21,T20,T19,T18,T17,T16,T15,T14,T13,T12,T11,T10,T9,T8,T7,T6,T5,T4,T3,T2,T1,T0}
C {lab_pin.sym} 480 0 0 0 {name=l8 lab=SEL_N31,SEL_N30,SEL_N29,SEL_N28,SEL_N27,SEL_N26,SEL_N25,SEL_N24,SEL_N23,SEL_N22,SEL_N21,SEL_N20,SEL_N19,SEL_N18,SEL_N17,SEL_N16,SEL_N15,SEL_N14,SEL_N13,SEL_N12,SEL_N11,SEL_N10,SEL_N9,SEL_N8,SEL_N7,SEL_N6,SEL_N5,SEL_N4,SEL_N3,SEL_N2,SEL_N1,SEL_N0}
C {lab_pin.sym} 520 30 0 0 {name=l9 lab=VFB}
C {lab_pin.sym} 520 0 0 0 {name=l10 lab=VOUT}
T {MS: tap switches, LV PMOS W=1u L=0.13u, n-well at VOUT. On: VSG ~1.0 V, Ron 2.6 k (2.1 k ff .. 2.9 k ss),
in series with the 9.4 k tap Thevenin: tau = 12 k x 0.3 pF = 4 ns, settled in << 1 us.
Off: gate at VOUT, VGS = +0.2 V. Off-switch and n-well junction leakage move VFB by <= 0.003 % (ff, 125 C).
VOUT - VFB <= 0.25 V: every LV terminal voltage stays <= 1.2 V.} 560 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -100 0 0 {name=MPDA[4:0] l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 0 {name=l11 lab=TRIM4,TRIM3,TRIM2,TRIM1,TRIM0}
C {lab_pin.sym} 880 -100 0 0 {name=l12 lab=VOUT}
C {lab_pin.sym} 920 -70 0 0 {name=l13 lab=PD4,PD3,PD2,PD1,PD0}
C {lab_pin.sym} 920 -100 0 0 {name=l14 lab=GND}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MPDB[4:0] l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l15 lab=PD4,PD3,PD2,PD1,PD0}
C {lab_pin.sym} 880 0 0 0 {name=l16 lab=VOUT}
C {lab_pin.sym} 920 30 0 0 {name=l17 lab=GND}
C {lab_pin.sym} 920 0 0 0 {name=l18 lab=GND}
T {MPDA/MPDB: weak pull-downs on TRIM4..TRIM0, two LV NMOS W=0.15u L=40u in series (gate at VOUT):
0.24..0.35 uA into a pin held at 1.2 V over the corners, so an undriven pin reads 0.} 960 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 200 0 0 {name=CWFB model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 700 170 0 0 {name=l19 lab=VFB}
C {lab_pin.sym} 700 230 0 0 {name=l20 lab=GND}
T {CWFB: wire load of VFB, ~10 fF (32 switch drains along the string and the route to the error amplifier).} 730 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 -300 0 0 {name=CWSNS model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} -200 -330 0 0 {name=l21 lab=VSNS}
C {lab_pin.sym} -200 -270 0 0 {name=l22 lab=GND}
T {CWSNS: wire load of the VSNS sense line, ~6 fF.} -170 -310 0 0 0.2 0.2 {}
