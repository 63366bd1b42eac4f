v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
lvlshift.sch    chopper clock level shifters and non-overlap
----------------------------------------------------------------} -600 -1020 0 0 0.3 0.3 {}
T {lvlshift: chopper clock level shifter and non-overlap generator (VIN domain, sg13_hv only)

CK/CKB (0/VOUT, from clkin) -> cross-coupled shifter MNA/MNB/MPA/MPB: node A = CKB and node B = CK,
both at 0/VIN. One pair shifts both phases: its input NMOS take CK (A side) and CKB (B side), A falls
fast when CLK rises, B falls fast when CLK falls. NA = not A, NB = not B reset the NOR latch.
MDA/MDB: charge-injection dummies (gate on the opposite clock) keep A and B above -0.1 V.
NOR latch: N1 = NOR(NB, E2D) -> P1B -> P1 ; N2 = NOR(NA, E1D) -> P2B -> P2, where E1D/E2D are
P1/P2 through two inverters (E1, E1D; E2, E2D). Each NOR thus waits for the other phase's last
output: a phase turns on only after the other one's NMOS gate (Pn) has fallen through about
VIN/2 and its PMOS gate (PnB) has risen. Dead time = 5 gate delays (3 of them load-free) in the
NMOS view (Pn) and the PMOS view (PnB), on both clock edges, never negative.
CLK high = phase 1 (P1 = VIN, P1B = 0, P2 = 0, P2B = VIN); CLK low = phase 2.
Default: with VOUT dead (below an NMOS threshold) MPDT (and CDU on a fast VIN ramp) pulls DEAD
to VIN; MNR then holds B low (shifter in its CLK-low state) and MNF holds N1 low (phase 1 off),
so phase 2 comes on as soon as VIN passes the HV thresholds. When VOUT follows VIN up, CKB = VOUT
does the same through MNB. DEAD costs ~0.5 uA from VIN while VOUT is up (MPDT 0.3/20 um).
Every device sees up to VIN = 3.6 V: rated lengths, PMOS L >= 0.5 um, NMOS L >= 0.6 um.
Sized for dead time 0.5-3 ns at tt (3.3 V), slow_cold (ss, 1.5 V, -40 C) and fast_hot
(ff, 3.6 V, 125 C) with 40 fF on each output and also with 15 fF (the ea cell's switch gates
are 10-14 fF). VIN current <= 30 uA at tt, 3.3 V, 20 MHz with 4 x 40 fF. Figures: blk_lvlshift.
CW*: estimated wire loads (cap_cmim 1.2 x 1.2 um, 2.2 fF) on the main nets.} -600 -900 0 0 0.25 0.25 {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=VIN}
C {iopin.sym} -600 -270 0 0 {name=p2 lab=VOUT}
C {iopin.sym} -600 -240 0 0 {name=p3 lab=GND}
C {ipin.sym} -600 -210 0 0 {name=p4 lab=CK}
C {ipin.sym} -600 -180 0 0 {name=p5 lab=CKB}
C {ipin.sym} -600 -150 0 0 {name=p6 lab=CKD}
C {ipin.sym} -600 -120 0 0 {name=p8 lab=CKDB}
C {opin.sym} -600 -90 0 0 {name=p7 lab=P1B}
C {opin.sym} -600 -60 0 0 {name=p9 lab=P2B}
C {opin.sym} -600 -30 0 0 {name=p10 lab=P1N}
C {opin.sym} -600 0 0 0 {name=p11 lab=P2N}
C {opin.sym} -600 30 0 0 {name=p12 lab=D1}
C {opin.sym} -600 60 0 0 {name=p13 lab=D1B}
C {opin.sym} -600 90 0 0 {name=p14 lab=D2}
C {opin.sym} -600 120 0 0 {name=p15 lab=D2B}
T {shifter pull-up, weak: 0.5/1 um so that
MNA at VGS = VOUT wins at VIN 3.6 V} 100 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPA l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VIN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=B}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=A}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VIN}
T {shifter input, 2/0.6 um: pulls A down
against MPA with only VOUT on its gate} 100 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MNA l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l5 lab=A}
C {lab_pin.sym} -20 300 0 0 {name=l6 lab=CK}
C {lab_pin.sym} 20 330 0 0 {name=l7 lab=GND}
C {lab_pin.sym} 20 300 0 0 {name=l8 lab=GND}
T {charge-injection dummy on A: gate CKB,
drain and source on A, 2/0.6 um. MNA
dumps part of its channel charge and its
overlap kick into A when CK falls; CKB
rising takes the same charge back. Keeps
A above -0.1 V (-0.4 V without), so MPB
sees VGS <= VIN} 100 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MDA l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l139 lab=A}
C {lab_pin.sym} -20 600 0 0 {name=l140 lab=CKB}
C {lab_pin.sym} 20 630 0 0 {name=l141 lab=A}
C {lab_pin.sym} 20 600 0 0 {name=l142 lab=GND}
T {dummy on B, gate CK: as MDA} 600 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 600 0 0 {name=MDB l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l143 lab=B}
C {lab_pin.sym} 480 600 0 0 {name=l144 lab=CK}
C {lab_pin.sym} 520 630 0 0 {name=l145 lab=B}
C {lab_pin.sym} 520 600 0 0 {name=l146 lab=GND}
T {mirror of MPA} 600 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 0 0 0 {name=MPB l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l9 lab=VIN}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=A}
C {lab_pin.sym} 520 30 0 0 {name=l11 lab=B}
C {lab_pin.sym} 520 0 0 0 {name=l12 lab=VIN}
T {mirror of MNA, gate CKB} 600 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 300 0 0 {name=MNB l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=l13 lab=B}
C {lab_pin.sym} 480 300 0 0 {name=l14 lab=CKB}
C {lab_pin.sym} 520 330 0 0 {name=l15 lab=GND}
C {lab_pin.sym} 520 300 0 0 {name=l16 lab=GND}
T {VOUT-dead detector load: 0.3/20 um,
< 0.5 uA at VIN - VOUT = 2.4 V} 1100 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MPDT l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l17 lab=VIN}
C {lab_pin.sym} 980 0 0 0 {name=l18 lab=VOUT}
C {lab_pin.sym} 1020 30 0 0 {name=l19 lab=DEAD}
C {lab_pin.sym} 1020 0 0 0 {name=l20 lab=VIN}
T {DEAD low once VOUT passes
an NMOS threshold} 1100 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 300 0 0 {name=MNDT l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l21 lab=DEAD}
C {lab_pin.sym} 980 300 0 0 {name=l22 lab=VOUT}
C {lab_pin.sym} 1020 330 0 0 {name=l23 lab=GND}
C {lab_pin.sym} 1020 300 0 0 {name=l24 lab=GND}
T {default: holds B low (shifter in its
CLK-low state) while VOUT is dead} 1100 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 600 0 0 {name=MNR l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l25 lab=B}
C {lab_pin.sym} 980 600 0 0 {name=l26 lab=DEAD}
C {lab_pin.sym} 1020 630 0 0 {name=l27 lab=GND}
C {lab_pin.sym} 1020 600 0 0 {name=l28 lab=GND}
T {default: holds N1 low (phase 1 off)
while VOUT is dead, so that P1B rises
with VIN before the shifter has settled} 1100 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 900 0 0 {name=MNF l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 0 {name=l129 lab=N1}
C {lab_pin.sym} 980 900 0 0 {name=l130 lab=DEAD}
C {lab_pin.sym} 1020 930 0 0 {name=l131 lab=GND}
C {lab_pin.sym} 1020 900 0 0 {name=l132 lab=GND}
T {dummy of MNF on N2, always off:
equal load on N1 and N2} 1100 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1200 0 0 {name=MNFD l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 0 {name=l133 lab=N2}
C {lab_pin.sym} 980 1200 0 0 {name=l134 lab=GND}
C {lab_pin.sym} 1020 1230 0 0 {name=l135 lab=GND}
C {lab_pin.sym} 1020 1200 0 0 {name=l136 lab=GND}
T {VIN ramps faster than MPDT can follow
(its 6 um2 channel pulls DEAD down):
20 fF from VIN lifts DEAD with VIN} 1600 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 600 0 0 {name=CDU model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 570 0 0 {name=l137 lab=VIN}
C {lab_pin.sym} 1500 630 0 0 {name=l138 lab=DEAD}
T {NA = not A: resets phase 2
when CLK rises; small} 1600 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MPNA l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l29 lab=VIN}
C {lab_pin.sym} 1480 0 0 0 {name=l30 lab=A}
C {lab_pin.sym} 1520 30 0 0 {name=l31 lab=NA}
C {lab_pin.sym} 1520 0 0 0 {name=l32 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 300 0 0 {name=MNNA l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l33 lab=NA}
C {lab_pin.sym} 1480 300 0 0 {name=l34 lab=A}
C {lab_pin.sym} 1520 330 0 0 {name=l35 lab=GND}
C {lab_pin.sym} 1520 300 0 0 {name=l36 lab=GND}
T {NB = not B: resets phase 1
when CLK falls; small} 2100 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MPNB l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l37 lab=VIN}
C {lab_pin.sym} 1980 0 0 0 {name=l38 lab=B}
C {lab_pin.sym} 2020 30 0 0 {name=l39 lab=NB}
C {lab_pin.sym} 2020 0 0 0 {name=l40 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 300 0 0 {name=MNNB l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l41 lab=NB}
C {lab_pin.sym} 1980 300 0 0 {name=l42 lab=B}
C {lab_pin.sym} 2020 330 0 0 {name=l43 lab=GND}
C {lab_pin.sym} 2020 300 0 0 {name=l44 lab=GND}
T {NOR1 pull-up: 3/0.5 um each, its rise
is one of the dead-time stages;
NB (early) at VIN, E2D (late) at N1} 2600 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 0 0 0 {name=MP1A l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 0 {name=l45 lab=VIN}
C {lab_pin.sym} 2480 0 0 0 {name=l46 lab=NB}
C {lab_pin.sym} 2520 30 0 0 {name=l47 lab=X1}
C {lab_pin.sym} 2520 0 0 0 {name=l48 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 300 0 0 {name=MP1B l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 270 0 0 {name=l49 lab=X1}
C {lab_pin.sym} 2480 300 0 0 {name=l50 lab=E2D}
C {lab_pin.sym} 2520 330 0 0 {name=l51 lab=N1}
C {lab_pin.sym} 2520 300 0 0 {name=l52 lab=VIN}
T {NOR1 pull-downs: small,
turn-off path only} 2600 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 600 0 0 {name=MN1A l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 570 0 0 {name=l53 lab=N1}
C {lab_pin.sym} 2480 600 0 0 {name=l54 lab=NB}
C {lab_pin.sym} 2520 630 0 0 {name=l55 lab=GND}
C {lab_pin.sym} 2520 600 0 0 {name=l56 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 900 0 0 {name=MN1B l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 870 0 0 {name=l57 lab=N1}
C {lab_pin.sym} 2480 900 0 0 {name=l58 lab=E2D}
C {lab_pin.sym} 2520 930 0 0 {name=l59 lab=GND}
C {lab_pin.sym} 2520 900 0 0 {name=l60 lab=GND}
T {NOR2 pull-up, as NOR1:
NA at VIN, E1D at N2} 3100 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 0 0 0 {name=MP2A l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l61 lab=VIN}
C {lab_pin.sym} 2980 0 0 0 {name=l62 lab=NA}
C {lab_pin.sym} 3020 30 0 0 {name=l63 lab=X2}
C {lab_pin.sym} 3020 0 0 0 {name=l64 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 300 0 0 {name=MP2B l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 270 0 0 {name=l65 lab=X2}
C {lab_pin.sym} 2980 300 0 0 {name=l66 lab=E1D}
C {lab_pin.sym} 3020 330 0 0 {name=l67 lab=N2}
C {lab_pin.sym} 3020 300 0 0 {name=l68 lab=VIN}
T {NOR2 pull-downs} 3100 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 600 0 0 {name=MN2A l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 570 0 0 {name=l69 lab=N2}
C {lab_pin.sym} 2980 600 0 0 {name=l70 lab=NA}
C {lab_pin.sym} 3020 630 0 0 {name=l71 lab=GND}
C {lab_pin.sym} 3020 600 0 0 {name=l72 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 900 0 0 {name=MN2B l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 870 0 0 {name=l73 lab=N2}
C {lab_pin.sym} 2980 900 0 0 {name=l74 lab=E1D}
C {lab_pin.sym} 3020 930 0 0 {name=l75 lab=GND}
C {lab_pin.sym} 3020 900 0 0 {name=l76 lab=GND}
T {P1B driver: the switch gates (10-45 fF) plus
MPD1/MND1; 4.5/1.8 um keeps dead time <= 3 ns
at slow_cold with 40 fF} 3600 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 0 0 0 {name=MPD1B l=0.5u w=4.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 0 {name=l77 lab=VIN}
C {lab_pin.sym} 3480 0 0 0 {name=l78 lab=N1}
C {lab_pin.sym} 3520 30 0 0 {name=l79 lab=P1B}
C {lab_pin.sym} 3520 0 0 0 {name=l80 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 300 0 0 {name=MND1B l=0.6u w=1.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 270 0 0 {name=l81 lab=P1B}
C {lab_pin.sym} 3480 300 0 0 {name=l82 lab=N1}
C {lab_pin.sym} 3520 330 0 0 {name=l83 lab=GND}
C {lab_pin.sym} 3520 300 0 0 {name=l84 lab=GND}
T {P1 driver: only MPE1/MNE1 and the
wire since the NMOS switches moved to the
delayed phases, 0.6/0.3 um; CWP1
(1.6 x 1.6 um) slows its edges into E1} 4100 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 0 0 0 {name=MPD1 l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 0 {name=l85 lab=VIN}
C {lab_pin.sym} 3980 0 0 0 {name=l86 lab=P1B}
C {lab_pin.sym} 4020 30 0 0 {name=l87 lab=P1}
C {lab_pin.sym} 4020 0 0 0 {name=l88 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 300 0 0 {name=MND1 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 270 0 0 {name=l89 lab=P1}
C {lab_pin.sym} 3980 300 0 0 {name=l90 lab=P1B}
C {lab_pin.sym} 4020 330 0 0 {name=l91 lab=GND}
C {lab_pin.sym} 4020 300 0 0 {name=l92 lab=GND}
T {P2B driver, as MPD1B/MND1B} 4600 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4500 0 0 0 {name=MPD2B l=0.5u w=4.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4520 -30 0 0 {name=l93 lab=VIN}
C {lab_pin.sym} 4480 0 0 0 {name=l94 lab=N2}
C {lab_pin.sym} 4520 30 0 0 {name=l95 lab=P2B}
C {lab_pin.sym} 4520 0 0 0 {name=l96 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 300 0 0 {name=MND2B l=0.6u w=1.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4520 270 0 0 {name=l97 lab=P2B}
C {lab_pin.sym} 4480 300 0 0 {name=l98 lab=N2}
C {lab_pin.sym} 4520 330 0 0 {name=l99 lab=GND}
C {lab_pin.sym} 4520 300 0 0 {name=l100 lab=GND}
T {P2 driver, as MPD1/MND1} 5100 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 0 0 0 {name=MPD2 l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 -30 0 0 {name=l101 lab=VIN}
C {lab_pin.sym} 4980 0 0 0 {name=l102 lab=P2B}
C {lab_pin.sym} 5020 30 0 0 {name=l103 lab=P2}
C {lab_pin.sym} 5020 0 0 0 {name=l104 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 300 0 0 {name=MND2 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 270 0 0 {name=l105 lab=P2}
C {lab_pin.sym} 4980 300 0 0 {name=l106 lab=P2B}
C {lab_pin.sym} 5020 330 0 0 {name=l107 lab=GND}
C {lab_pin.sym} 5020 300 0 0 {name=l108 lab=GND}
T {estimated wire loads, 2.2 fF each (cap_cmim 1.2 x 1.2 um)} 0 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=CWA model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l109 lab=A}
C {lab_pin.sym} 0 1630 0 0 {name=l110 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 250 1600 0 0 {name=CWB model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {lab_pin.sym} 250 1570 0 0 {name=l111 lab=B}
C {lab_pin.sym} 250 1630 0 0 {name=l112 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 500 1600 0 0 {name=CWNA model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {lab_pin.sym} 500 1570 0 0 {name=l113 lab=NA}
C {lab_pin.sym} 500 1630 0 0 {name=l114 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 750 1600 0 0 {name=CWNB model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {lab_pin.sym} 750 1570 0 0 {name=l115 lab=NB}
C {lab_pin.sym} 750 1630 0 0 {name=l116 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1000 1600 0 0 {name=CWN1 model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 1570 0 0 {name=l117 lab=N1}
C {lab_pin.sym} 1000 1630 0 0 {name=l118 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1250 1600 0 0 {name=CWN2 model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1250 1570 0 0 {name=l119 lab=N2}
C {lab_pin.sym} 1250 1630 0 0 {name=l120 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1500 1600 0 0 {name=CWP1 model=cap_cmim w=1.6u l=1.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1570 0 0 {name=l121 lab=P1}
C {lab_pin.sym} 1500 1630 0 0 {name=l122 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1750 1600 0 0 {name=CWP1B model=cap_cmim w=1.6u l=1.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1750 1570 0 0 {name=l123 lab=P1B}
C {lab_pin.sym} 1750 1630 0 0 {name=l124 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 2000 1600 0 0 {name=CWP2 model=cap_cmim w=1.6u l=1.6u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1570 0 0 {name=l125 lab=P2}
C {lab_pin.sym} 2000 1630 0 0 {name=l126 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 2250 1600 0 0 {name=CWP2B model=cap_cmim w=1.6u l=1.6u m=1 spiceprefix=X}
C {lab_pin.sym} 2250 1570 0 0 {name=l127 lab=P2B}
C {lab_pin.sym} 2250 1630 0 0 {name=l128 lab=GND}
T {feedback delay of phase 1 into NOR2: E1 = not P1 (1.5/0.6 um, threshold near VIN/2),
E1D = not E1 (3/1.2 um, drives the NOR2 inputs). NOR2 can release N2 only after P1 has
crossed about VIN/2 and two more gate delays, whatever the load on P1: dead time
>= 0.5 ns at tt and fast_hot with switch loads from ~15 fF (the ea cell) to 40 fF.} 2500 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 1300 0 0 {name=MPE1 l=0.5u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1270 0 0 {name=l147 lab=VIN}
C {lab_pin.sym} 2480 1300 0 0 {name=l148 lab=P1}
C {lab_pin.sym} 2520 1330 0 0 {name=l149 lab=E1}
C {lab_pin.sym} 2520 1300 0 0 {name=l150 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 1500 0 0 {name=MNE1 l=0.6u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1470 0 0 {name=l151 lab=E1}
C {lab_pin.sym} 2480 1500 0 0 {name=l152 lab=P1}
C {lab_pin.sym} 2520 1530 0 0 {name=l153 lab=GND}
C {lab_pin.sym} 2520 1500 0 0 {name=l154 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 1300 0 0 {name=MPE1D l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1270 0 0 {name=l155 lab=VIN}
C {lab_pin.sym} 2980 1300 0 0 {name=l156 lab=E1}
C {lab_pin.sym} 3020 1330 0 0 {name=l157 lab=E1D}
C {lab_pin.sym} 3020 1300 0 0 {name=l158 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 1500 0 0 {name=MNE1D l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 1470 0 0 {name=l159 lab=E1D}
C {lab_pin.sym} 2980 1500 0 0 {name=l160 lab=E1}
C {lab_pin.sym} 3020 1530 0 0 {name=l161 lab=GND}
C {lab_pin.sym} 3020 1500 0 0 {name=l162 lab=GND}
T {feedback delay of phase 2 into NOR1, as E1/E1D} 3500 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 1300 0 0 {name=MPE2 l=0.5u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3520 1270 0 0 {name=l163 lab=VIN}
C {lab_pin.sym} 3480 1300 0 0 {name=l164 lab=P2}
C {lab_pin.sym} 3520 1330 0 0 {name=l165 lab=E2}
C {lab_pin.sym} 3520 1300 0 0 {name=l166 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 1500 0 0 {name=MNE2 l=0.6u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 1470 0 0 {name=l167 lab=E2}
C {lab_pin.sym} 3480 1500 0 0 {name=l168 lab=P2}
C {lab_pin.sym} 3520 1530 0 0 {name=l169 lab=GND}
C {lab_pin.sym} 3520 1500 0 0 {name=l170 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 1300 0 0 {name=MPE2D l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 1270 0 0 {name=l171 lab=VIN}
C {lab_pin.sym} 3980 1300 0 0 {name=l172 lab=E2}
C {lab_pin.sym} 4020 1330 0 0 {name=l173 lab=E2D}
C {lab_pin.sym} 4020 1300 0 0 {name=l174 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 1500 0 0 {name=MNE2D l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 1470 0 0 {name=l175 lab=E2D}
C {lab_pin.sym} 3980 1500 0 0 {name=l176 lab=E2}
C {lab_pin.sym} 4020 1530 0 0 {name=l177 lab=GND}
C {lab_pin.sym} 4020 1500 0 0 {name=l178 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 2500 1600 0 0 {name=CWE1D model=cap_cmim w=1.6u l=1.6u m=1 spiceprefix=X}
C {lab_pin.sym} 2500 1570 0 0 {name=l179 lab=E1D}
C {lab_pin.sym} 2500 1630 0 0 {name=l180 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 2750 1600 0 0 {name=CWE2D model=cap_cmim w=1.6u l=1.6u m=1 spiceprefix=X}
C {lab_pin.sym} 2750 1570 0 0 {name=l181 lab=E2D}
C {lab_pin.sym} 2750 1630 0 0 {name=l182 lab=GND}
T {Clamped rail VCL for the input chopper's NMOS halves: about 1.7 V once VIN exceeds it,
VIN below. A P1/P2 swing of VIN gave the halves a channel charge that grew with VIN and moved
the chopped offset by -0.24 % of VOUT at 3.6 V (D1 record); 0..VCL keeps it flat.} 3300 -120 0 0 0.2 0.2 {}
T {VCL source: long PMOS, gate at GND,
0.7-3.5 uA over VIN 1.9-3.6 V} 3400 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 0 0 0 {name=MPCL l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -30 0 0 {name=l300 lab=VIN}
C {lab_pin.sym} 3280 0 0 0 {name=l301 lab=GND}
C {lab_pin.sym} 3320 30 0 0 {name=l302 lab=VCL}
C {lab_pin.sym} 3320 0 0 0 {name=l303 lab=VIN}
T {clamp: two NMOS diodes in series,
0.5/2 um, ~0.85 V each at 1-3 uA} 3400 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 200 0 0 {name=MCL1 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 170 0 0 {name=l304 lab=VCL}
C {lab_pin.sym} 3280 200 0 0 {name=l305 lab=VCL}
C {lab_pin.sym} 3320 230 0 0 {name=l306 lab=CL1}
C {lab_pin.sym} 3320 200 0 0 {name=l307 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 400 0 0 {name=MCL2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 370 0 0 {name=l308 lab=CL1}
C {lab_pin.sym} 3280 400 0 0 {name=l309 lab=CL1}
C {lab_pin.sym} 3320 430 0 0 {name=l310 lab=GND}
C {lab_pin.sym} 3320 400 0 0 {name=l311 lab=GND}
T {reservoir: supplies the drivers' edges
(about 30 fC a period), 0.3 pF} 3400 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3300 600 0 0 {name=CCL model=cap_cmim w=14.2u l=14.2u m=1 spiceprefix=X}
C {lab_pin.sym} 3300 570 0 0 {name=l312 lab=VCL}
C {lab_pin.sym} 3300 630 0 0 {name=l313 lab=GND}
T {P1N = not P1B on VCL, 0.8/0.5 and 0.3/0.6 um (dead time <= 3 ns at VIN 1.5 V): the PMOS is off
while P1B sits at VIN above VCL} 3700 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 0 0 0 {name=MPQ1 l=0.5u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 0 {name=l314 lab=VCL}
C {lab_pin.sym} 3580 0 0 0 {name=l315 lab=P1B}
C {lab_pin.sym} 3620 30 0 0 {name=l316 lab=P1N}
C {lab_pin.sym} 3620 0 0 0 {name=l317 lab=VCL}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 200 0 0 {name=MNQ1 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 170 0 0 {name=l318 lab=P1N}
C {lab_pin.sym} 3580 200 0 0 {name=l319 lab=P1B}
C {lab_pin.sym} 3620 230 0 0 {name=l320 lab=GND}
C {lab_pin.sym} 3620 200 0 0 {name=l321 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 3900 0 0 0 {name=MPQ2 l=0.5u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3920 -30 0 0 {name=l322 lab=VCL}
C {lab_pin.sym} 3880 0 0 0 {name=l323 lab=P2B}
C {lab_pin.sym} 3920 30 0 0 {name=l324 lab=P2N}
C {lab_pin.sym} 3920 0 0 0 {name=l325 lab=VCL}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 200 0 0 {name=MNQ2 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3920 170 0 0 {name=l326 lab=P2N}
C {lab_pin.sym} 3880 200 0 0 {name=l327 lab=P2B}
C {lab_pin.sym} 3920 230 0 0 {name=l328 lab=GND}
C {lab_pin.sym} 3920 200 0 0 {name=l329 lab=GND}
T {Delayed phases for the demodulator (D1B/D2B) and the NMOS mirror (D1/D2), from CKD/CKDB
(clkin's delayed clock): a second cross-coupled shifter AD/BD with DEAD on BD like the first one,
then two inverters a phase. A node pulled down by its input NMOS turns its phase off through
fast edges; the other node rises through the weak PMOS and turns its phase on later, so each
pair breaks before it makes without a latch.} 0 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2400 0 0 {name=MPAD l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l330 lab=VIN}
C {lab_pin.sym} -20 2400 0 0 {name=l331 lab=BD}
C {lab_pin.sym} 20 2430 0 0 {name=l332 lab=AD}
C {lab_pin.sym} 20 2400 0 0 {name=l333 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2700 0 0 {name=MNAD l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 0 {name=l334 lab=AD}
C {lab_pin.sym} -20 2700 0 0 {name=l335 lab=CKD}
C {lab_pin.sym} 20 2730 0 0 {name=l336 lab=GND}
C {lab_pin.sym} 20 2700 0 0 {name=l337 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2400 0 0 {name=MPBD l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2370 0 0 {name=l338 lab=VIN}
C {lab_pin.sym} 380 2400 0 0 {name=l339 lab=AD}
C {lab_pin.sym} 420 2430 0 0 {name=l340 lab=BD}
C {lab_pin.sym} 420 2400 0 0 {name=l341 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2700 0 0 {name=MNBD l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2670 0 0 {name=l342 lab=BD}
C {lab_pin.sym} 380 2700 0 0 {name=l343 lab=CKDB}
C {lab_pin.sym} 420 2730 0 0 {name=l344 lab=GND}
C {lab_pin.sym} 420 2700 0 0 {name=l345 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2700 0 0 {name=MNRD l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2670 0 0 {name=l346 lab=BD}
C {lab_pin.sym} 780 2700 0 0 {name=l347 lab=DEAD}
C {lab_pin.sym} 820 2730 0 0 {name=l348 lab=GND}
C {lab_pin.sym} 820 2700 0 0 {name=l349 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2400 0 0 {name=MPG1B l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 0 {name=l350 lab=VIN}
C {lab_pin.sym} 1180 2400 0 0 {name=l351 lab=BD}
C {lab_pin.sym} 1220 2430 0 0 {name=l352 lab=D1B}
C {lab_pin.sym} 1220 2400 0 0 {name=l353 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2700 0 0 {name=MNG1B l=0.6u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2670 0 0 {name=l354 lab=D1B}
C {lab_pin.sym} 1180 2700 0 0 {name=l355 lab=BD}
C {lab_pin.sym} 1220 2730 0 0 {name=l356 lab=GND}
C {lab_pin.sym} 1220 2700 0 0 {name=l357 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2400 0 0 {name=MPG1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 0 {name=l358 lab=VIN}
C {lab_pin.sym} 1580 2400 0 0 {name=l359 lab=D1B}
C {lab_pin.sym} 1620 2430 0 0 {name=l360 lab=D1}
C {lab_pin.sym} 1620 2400 0 0 {name=l361 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2700 0 0 {name=MNG1 l=0.6u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2670 0 0 {name=l362 lab=D1}
C {lab_pin.sym} 1580 2700 0 0 {name=l363 lab=D1B}
C {lab_pin.sym} 1620 2730 0 0 {name=l364 lab=GND}
C {lab_pin.sym} 1620 2700 0 0 {name=l365 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 2400 0 0 {name=MPG2B l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 0 {name=l366 lab=VIN}
C {lab_pin.sym} 1980 2400 0 0 {name=l367 lab=AD}
C {lab_pin.sym} 2020 2430 0 0 {name=l368 lab=D2B}
C {lab_pin.sym} 2020 2400 0 0 {name=l369 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 2700 0 0 {name=MNG2B l=0.6u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2670 0 0 {name=l370 lab=D2B}
C {lab_pin.sym} 1980 2700 0 0 {name=l371 lab=AD}
C {lab_pin.sym} 2020 2730 0 0 {name=l372 lab=GND}
C {lab_pin.sym} 2020 2700 0 0 {name=l373 lab=GND}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 2400 0 0 {name=MPG2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 2370 0 0 {name=l374 lab=VIN}
C {lab_pin.sym} 2380 2400 0 0 {name=l375 lab=D2B}
C {lab_pin.sym} 2420 2430 0 0 {name=l376 lab=D2}
C {lab_pin.sym} 2420 2400 0 0 {name=l377 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 2700 0 0 {name=MNG2 l=0.6u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2670 0 0 {name=l378 lab=D2}
C {lab_pin.sym} 2380 2700 0 0 {name=l379 lab=D2B}
C {lab_pin.sym} 2420 2730 0 0 {name=l380 lab=GND}
C {lab_pin.sym} 2420 2700 0 0 {name=l381 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 0 3000 0 0 {name=CWAD model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2970 0 0 {name=l382 lab=AD}
C {lab_pin.sym} 0 3030 0 0 {name=l383 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 250 3000 0 0 {name=CWBD model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {lab_pin.sym} 250 2970 0 0 {name=l384 lab=BD}
C {lab_pin.sym} 250 3030 0 0 {name=l385 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 500 3000 0 0 {name=CWD1 model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {lab_pin.sym} 500 2970 0 0 {name=l386 lab=D1}
C {lab_pin.sym} 500 3030 0 0 {name=l387 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 750 3000 0 0 {name=CWD1B model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {lab_pin.sym} 750 2970 0 0 {name=l388 lab=D1B}
C {lab_pin.sym} 750 3030 0 0 {name=l389 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1000 3000 0 0 {name=CWD2 model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1000 2970 0 0 {name=l390 lab=D2}
C {lab_pin.sym} 1000 3030 0 0 {name=l391 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 1250 3000 0 0 {name=CWD2B model=cap_cmim w=1.2u l=1.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1250 2970 0 0 {name=l392 lab=D2B}
C {lab_pin.sym} 1250 3030 0 0 {name=l393 lab=GND}
T {Against Miller kicks on clock edges at VIN 3.6 V: CX1/CX2 hold the NOR's series node (it fell
to -0.3 V at slow_cold without them), CWE1D/CWE2D (1.6 x 1.6 um) slow the feedback
inverters' edges, MDAD/MDBD do for the delayed shifter what MDA/MDB do for A and B. More
capacitance here lowers the overshoot further but lengthens the dead time at VIN 1.5 V past 3 ns.} 0 3300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3500 0 0 {name=CX1 model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {lab_pin.sym} 0 3470 0 0 {name=l394 lab=X1}
C {lab_pin.sym} 0 3530 0 0 {name=l395 lab=GND}
C {sg13g2_pr/cap_cmim.sym} 250 3500 0 0 {name=CX2 model=cap_cmim w=2.5u l=2.5u m=1 spiceprefix=X}
C {lab_pin.sym} 250 3470 0 0 {name=l396 lab=X2}
C {lab_pin.sym} 250 3530 0 0 {name=l397 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 3500 0 0 {name=MDAD l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3470 0 0 {name=l406 lab=AD}
C {lab_pin.sym} 1580 3500 0 0 {name=l407 lab=CKDB}
C {lab_pin.sym} 1620 3530 0 0 {name=l408 lab=AD}
C {lab_pin.sym} 1620 3500 0 0 {name=l409 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 3500 0 0 {name=MDBD l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3470 0 0 {name=l410 lab=BD}
C {lab_pin.sym} 1980 3500 0 0 {name=l411 lab=CKD}
C {lab_pin.sym} 2020 3530 0 0 {name=l412 lab=BD}
C {lab_pin.sym} 2020 3500 0 0 {name=l413 lab=GND}
