v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
ea.sch    chopped cascoded symmetric OTA
----------------------------------------------------------------} -1100 -1220 0 0 0.3 0.3 {}
T {ea: chopped, cascoded symmetric OTA (copy factor B = 4), a Gm-C stage whose output current
integrates on Cc (ccomp) at GATE. It = 6 uA tail, 3 uA per input branch, 12 uA per output branch
(slew B It / Cc = 24 uA / 40 pF = 0.6 V/us for the 0.1-10 mA step).
Three choppers: the input chopper on the early phases (P1B/P2B, P1N/P2N), the demodulator and the
NMOS mirror on the delayed phases (D1B/D2B, D1/D2), which change a few ns later, when the signal has
crossed the pair and the PMOS diodes (clkin's delay, F1):
 (a) input chopper S1..S4 (PMOS, n-well at the signal side, D2, D5) with NMOS halves N1..N4 for VFB
     below the PMOS threshold (start-up, deep undershoot): phase 1 INA=VFB, INB=VREFR;
 (b) demodulator SC1/SD1/SC2/SD2, PMOS at the copy drains near VIN: phase 1 M2C (branch A) -> M6A -> GATE;
 (c) chopped NMOS mirror SA1/SB1/SA2/SB2 near GND: phase 1 M4A is the diode (via M7B to N1), M4B the output.
Sign: in each phase the copy of the branch whose gate sees VFB goes to GATE, so a rising VFB raises GATE
(phase 1: VFB on INA -> more current in M1A -> M2C -> M6A sources into GATE). Both destinations of every
swapped node sit at one potential (cascode sources), so no charge is pumped between GATE and N1 (D1).} -1100 -1100 0 0 0.25 0.25 {}
C {iopin.sym} -1100 -700 0 0 {name=p1 lab=VIN}
C {iopin.sym} -1100 -670 0 0 {name=p2 lab=GND}
C {ipin.sym} -1100 -640 0 0 {name=p3 lab=VREF}
C {ipin.sym} -1100 -610 0 0 {name=p4 lab=VFB}
C {opin.sym} -1100 -580 0 0 {name=p5 lab=GATE}
C {iopin.sym} -1100 -550 0 0 {name=p6 lab=IEA1}
C {iopin.sym} -1100 -520 0 0 {name=p7 lab=IEA2}
C {ipin.sym} -1100 -490 0 0 {name=p8 lab=BOK}
C {ipin.sym} -1100 -460 0 0 {name=p9 lab=P1B}
C {ipin.sym} -1100 -430 0 0 {name=p10 lab=P2B}
C {ipin.sym} -1100 -400 0 0 {name=p11 lab=P1N}
C {ipin.sym} -1100 -370 0 0 {name=p12 lab=P2N}
C {ipin.sym} -1100 -340 0 0 {name=p13 lab=D1}
C {ipin.sym} -1100 -310 0 0 {name=p14 lab=D1B}
C {ipin.sym} -1100 -280 0 0 {name=p15 lab=D2}
C {ipin.sym} -1100 -250 0 0 {name=p16 lab=D2B}

T {D5: series rppd on VREF equal to VFB's source resistance
(tap Thevenin of fbdiv + switch Ron, 12.0 k at tt by blk_fbdiv):
W 0.5 / L 23 um = 11.9 k, so the input chopper's charge
lands on equal impedances} -800 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -800 -100 0 0 {name=RV w=0.5e-6 l=23e-6 model=rppd body=GND spiceprefix=X b=0 m=1}
C {lab_pin.sym} -800 -130 0 0 {name=l1 lab=VREF}
C {lab_pin.sym} -800 -70 0 0 {name=l2 lab=VREFR}

T {Input chopper: PMOS W 2 / L 0.5 (rated L: gate at VIN, source at 1.0 V).
Vsg = 1.0 V when on; n-well tied to the source (signal) side, so no body effect
and no well charge swapped. W 2 settles the pair gate (~45 fF) well within a half period;
W 1 left a VIN-dependent offset (doc/design_notes.rst).} -600 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 -100 0 0 {name=S1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -130 0 0 {name=l3 lab=VFB}
C {lab_pin.sym} -620 -100 0 0 {name=l4 lab=P1B}
C {lab_pin.sym} -580 -70 0 0 {name=l5 lab=INA}
C {lab_pin.sym} -580 -100 0 0 {name=l6 lab=VFB}
C {sg13g2_pr/sg13_hv_pmos.sym} -450 -100 0 0 {name=S2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -430 -130 0 0 {name=l7 lab=VREFR}
C {lab_pin.sym} -470 -100 0 0 {name=l8 lab=P1B}
C {lab_pin.sym} -430 -70 0 0 {name=l9 lab=INB}
C {lab_pin.sym} -430 -100 0 0 {name=l10 lab=VREFR}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -100 0 0 {name=S3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -130 0 0 {name=l11 lab=VREFR}
C {lab_pin.sym} -320 -100 0 0 {name=l12 lab=P2B}
C {lab_pin.sym} -280 -70 0 0 {name=l13 lab=INA}
C {lab_pin.sym} -280 -100 0 0 {name=l14 lab=VREFR}
C {sg13g2_pr/sg13_hv_pmos.sym} -150 -100 0 0 {name=S4 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -130 -130 0 0 {name=l15 lab=VFB}
C {lab_pin.sym} -170 -100 0 0 {name=l16 lab=P2B}
C {lab_pin.sym} -130 -70 0 0 {name=l17 lab=INB}
C {lab_pin.sym} -130 -100 0 0 {name=l18 lab=VFB}

T {Input pair: W 10 / L 1, 3 uA each: moderate inversion, gm/Id ~ 18 /V at tt,
so Gm = B gm ~ 200 uS sets UGF ~ 0.6 MHz with Cc 40 pF while It = 6 uA gives the slew;
Vgs ~ 0.65 V tt, ~ 0.8 V ss -40 C, leaving >= 0.2 V for the tail at VIN 1.5 V.} -600 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 200 0 0 {name=M1A l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -580 170 0 0 {name=l19 lab=DA}
C {lab_pin.sym} -620 200 0 0 {name=l20 lab=INA}
C {lab_pin.sym} -580 230 0 0 {name=l21 lab=TAIL}
C {lab_pin.sym} -580 200 0 0 {name=l22 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} -450 200 0 0 {name=M1B l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -430 170 0 0 {name=l23 lab=DB}
C {lab_pin.sym} -470 200 0 0 {name=l24 lab=INB}
C {lab_pin.sym} -430 230 0 0 {name=l25 lab=TAIL}
C {lab_pin.sym} -430 200 0 0 {name=l26 lab=GND}

T {Tail W 32 / L 2 (4 fingers): 2:1 copy of the diode M10 (W 16 / L 2) fed by IEA1 (3 uA from bias): 6 uA;
moderate inversion, Vdsat ~ 0.1 V, so it holds at VIN 1.5 V ss -40 C.
M11 (same size) sinks 3 uA from M8 to make the PMOS cascode bias VCP.} -300 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 200 0 0 {name=M5 l=2u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 170 0 0 {name=l27 lab=TAIL}
C {lab_pin.sym} -320 200 0 0 {name=l28 lab=IEA1}
C {lab_pin.sym} -280 230 0 0 {name=l29 lab=GND}
C {lab_pin.sym} -280 200 0 0 {name=l30 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} -150 200 0 0 {name=M10 l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -130 170 0 0 {name=l31 lab=IEA1}
C {lab_pin.sym} -170 200 0 0 {name=l32 lab=IEA1}
C {lab_pin.sym} -130 230 0 0 {name=l33 lab=GND}
C {lab_pin.sym} -130 200 0 0 {name=l34 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M11 l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l35 lab=VCP}
C {lab_pin.sym} -20 200 0 0 {name=l36 lab=IEA1}
C {lab_pin.sym} 20 230 0 0 {name=l37 lab=GND}
C {lab_pin.sym} 20 200 0 0 {name=l38 lab=GND}

T {PMOS mirror: diodes M2A/M2B W 4 / L 0.5 (3 uA), copies M2C/M2D W 16 / L 0.5, all of one 2 um unit
(2 and 8 fingers): copy factor B = 4 (12 uA). Two diode fingers let each diode sit in both rows of
the layout's common centroid (F6). The diode nodes DA/DB carry the chopped
signal, so their pole gm/C (~45 uS / ~40 fF) must sit far above fclk: short L, small gates.
Mismatch is chopped; output resistance comes from the cascodes M6.} -600 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -600 -400 0 0 {name=M2A l=0.5u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -430 0 0 {name=l39 lab=VIN}
C {lab_pin.sym} -620 -400 0 0 {name=l40 lab=DA}
C {lab_pin.sym} -580 -370 0 0 {name=l41 lab=DA}
C {lab_pin.sym} -580 -400 0 0 {name=l42 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} -450 -400 0 0 {name=M2B l=0.5u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -430 -430 0 0 {name=l43 lab=VIN}
C {lab_pin.sym} -470 -400 0 0 {name=l44 lab=DB}
C {lab_pin.sym} -430 -370 0 0 {name=l45 lab=DB}
C {lab_pin.sym} -430 -400 0 0 {name=l46 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -400 0 0 {name=M2C l=0.5u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -430 0 0 {name=l47 lab=VIN}
C {lab_pin.sym} -320 -400 0 0 {name=l48 lab=DA}
C {lab_pin.sym} -280 -370 0 0 {name=l49 lab=DC}
C {lab_pin.sym} -280 -400 0 0 {name=l50 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} -150 -400 0 0 {name=M2D l=0.5u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -130 -430 0 0 {name=l51 lab=VIN}
C {lab_pin.sym} -170 -400 0 0 {name=l52 lab=DB}
C {lab_pin.sym} -130 -370 0 0 {name=l53 lab=DD}
C {lab_pin.sym} -130 -400 0 0 {name=l54 lab=VIN}

T {Demodulator: PMOS W 2 / L 0.5 at the copy drains, which the cascodes hold near
VIN - 0.35 V, so Vsg >= 1.1 V at VIN 1.44 V; both destinations (SPA, SPB) sit at
one potential. Phase 1: DC->SPA, DD->SPB; phase 2: DC->SPB, DD->SPA.} 0 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=SC1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l55 lab=DC}
C {lab_pin.sym} -20 -400 0 0 {name=l56 lab=D1B}
C {lab_pin.sym} 20 -370 0 0 {name=l57 lab=SPA}
C {lab_pin.sym} 20 -400 0 0 {name=l58 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 -400 0 0 {name=SD1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -430 0 0 {name=l59 lab=DD}
C {lab_pin.sym} 130 -400 0 0 {name=l60 lab=D1B}
C {lab_pin.sym} 170 -370 0 0 {name=l61 lab=SPB}
C {lab_pin.sym} 170 -400 0 0 {name=l62 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -400 0 0 {name=SC2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=l63 lab=DC}
C {lab_pin.sym} 280 -400 0 0 {name=l64 lab=D2B}
C {lab_pin.sym} 320 -370 0 0 {name=l65 lab=SPB}
C {lab_pin.sym} 320 -400 0 0 {name=l66 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 -400 0 0 {name=SD2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 470 -430 0 0 {name=l67 lab=DD}
C {lab_pin.sym} 430 -400 0 0 {name=l68 lab=D2B}
C {lab_pin.sym} 470 -370 0 0 {name=l69 lab=SPA}
C {lab_pin.sym} 470 -400 0 0 {name=l70 lab=VIN}

T {PMOS cascodes W 32 / L 0.5 (rated L: GATE swings to 0.35 V), 12 uA.
M8 (W 2 / L 2) at 3 uA sets VCP: copies Vsd 0.14 V at slow_cold, 0.36 V at fast_hot. With L 3 the
copies took 0.44 V at fast_hot, and at 1 mA (VIN - GATE 0.52 V) the GATE-side cascode fell into triode.} 0 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=M6A l=0.5u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l71 lab=SPA}
C {lab_pin.sym} -20 -100 0 0 {name=l72 lab=VCP}
C {lab_pin.sym} 20 -70 0 0 {name=l73 lab=GATE}
C {lab_pin.sym} 20 -100 0 0 {name=l74 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 -100 0 0 {name=M6B l=0.5u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -130 0 0 {name=l75 lab=SPB}
C {lab_pin.sym} 130 -100 0 0 {name=l76 lab=VCP}
C {lab_pin.sym} 170 -70 0 0 {name=l77 lab=N1}
C {lab_pin.sym} 170 -100 0 0 {name=l78 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -100 0 0 {name=M8 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l79 lab=VIN}
C {lab_pin.sym} 280 -100 0 0 {name=l80 lab=VCP}
C {lab_pin.sym} 320 -70 0 0 {name=l81 lab=VCP}
C {lab_pin.sym} 320 -100 0 0 {name=l82 lab=VIN}

T {NMOS cascodes W 16 / L 0.6 (rated L), 12 uA; gate VCN from the diode M9 (W 1 / L 3)
fed by IEA2 (3 uA), which keeps the M4 drains near 0.25-0.3 V (low-voltage cascode).
N1 (M7B drain) ties the M4 gates: the diode of the chopped mirror is closed through M7B.} 0 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 200 0 0 {name=M7A l=0.6u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 170 170 0 0 {name=l83 lab=GATE}
C {lab_pin.sym} 130 200 0 0 {name=l84 lab=IEA2}
C {lab_pin.sym} 170 230 0 0 {name=l85 lab=SNA}
C {lab_pin.sym} 170 200 0 0 {name=l86 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=M7B l=0.6u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l87 lab=N1}
C {lab_pin.sym} 280 200 0 0 {name=l88 lab=IEA2}
C {lab_pin.sym} 320 230 0 0 {name=l89 lab=SNB}
C {lab_pin.sym} 320 200 0 0 {name=l90 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 200 0 0 {name=M9 l=3u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 470 170 0 0 {name=l91 lab=IEA2}
C {lab_pin.sym} 430 200 0 0 {name=l92 lab=IEA2}
C {lab_pin.sym} 470 230 0 0 {name=l93 lab=GND}
C {lab_pin.sym} 470 200 0 0 {name=l94 lab=GND}

T {Chopped NMOS mirror: switches NMOS W 1 / L 0.6 near GND (gate at VIN: Vgs >= 1.1 V
at VIN 1.44 V); W 4 injected enough channel charge per edge to move VOUT by +0.4 % at 3.3 V. Phase 1: DMA->SNB (M4A the diode), DMB->SNA; phase 2 the other way.
M4A/M4B W 16 / L 2, 12 uA; N1 is a slow (unchopped) node, so L 2 um costs no bandwidth.} 0 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=SA1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l95 lab=SNB}
C {lab_pin.sym} -20 500 0 0 {name=l96 lab=D1}
C {lab_pin.sym} 20 530 0 0 {name=l97 lab=DMA}
C {lab_pin.sym} 20 500 0 0 {name=l98 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 500 0 0 {name=SB1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 170 470 0 0 {name=l99 lab=SNA}
C {lab_pin.sym} 130 500 0 0 {name=l100 lab=D1}
C {lab_pin.sym} 170 530 0 0 {name=l101 lab=DMB}
C {lab_pin.sym} 170 500 0 0 {name=l102 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 500 0 0 {name=SA2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l103 lab=SNA}
C {lab_pin.sym} 280 500 0 0 {name=l104 lab=D2}
C {lab_pin.sym} 320 530 0 0 {name=l105 lab=DMA}
C {lab_pin.sym} 320 500 0 0 {name=l106 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 500 0 0 {name=SB2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 470 470 0 0 {name=l107 lab=SNB}
C {lab_pin.sym} 430 500 0 0 {name=l108 lab=D2}
C {lab_pin.sym} 470 530 0 0 {name=l109 lab=DMB}
C {lab_pin.sym} 470 500 0 0 {name=l110 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 700 0 0 {name=M4A l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 170 670 0 0 {name=l111 lab=DMA}
C {lab_pin.sym} 130 700 0 0 {name=l112 lab=N1}
C {lab_pin.sym} 170 730 0 0 {name=l113 lab=GND}
C {lab_pin.sym} 170 700 0 0 {name=l114 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 700 0 0 {name=M4B l=2u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 670 0 0 {name=l115 lab=DMB}
C {lab_pin.sym} 280 700 0 0 {name=l116 lab=N1}
C {lab_pin.sym} 320 730 0 0 {name=l117 lab=GND}
C {lab_pin.sym} 320 700 0 0 {name=l118 lab=GND}

T {Soft start (D7): W 2 / L 0.5 holds GATE at VIN (pass off) while BOK is low,
i.e. until bias reports its current; released when BOK rises to VIN.} 600 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -100 0 0 {name=MSS l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l119 lab=VIN}
C {lab_pin.sym} 580 -100 0 0 {name=l120 lab=BOK}
C {lab_pin.sym} 620 -70 0 0 {name=l121 lab=GATE}
C {lab_pin.sym} 620 -100 0 0 {name=l122 lab=VIN}

T {NMOS halves of the input chopper: W 1 / L 0.6 (rated L), gates P1N/P2N, which swing only to a
clamped rail (about 1.7 V) so that their channel charge does not follow VIN. They conduct where
the PMOS cannot (VFB below ~0.7 V while VOUT rises or in a deep undershoot) so the loop never opens.} -600 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 -650 0 0 {name=N1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -680 0 0 {name=l139 lab=INA}
C {lab_pin.sym} -620 -650 0 0 {name=l140 lab=P1N}
C {lab_pin.sym} -580 -620 0 0 {name=l141 lab=VFB}
C {lab_pin.sym} -580 -650 0 0 {name=l142 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} -450 -650 0 0 {name=N2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -430 -680 0 0 {name=l143 lab=INB}
C {lab_pin.sym} -470 -650 0 0 {name=l144 lab=P1N}
C {lab_pin.sym} -430 -620 0 0 {name=l145 lab=VREFR}
C {lab_pin.sym} -430 -650 0 0 {name=l146 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -650 0 0 {name=N3 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -680 0 0 {name=l147 lab=INA}
C {lab_pin.sym} -320 -650 0 0 {name=l148 lab=P2N}
C {lab_pin.sym} -280 -620 0 0 {name=l149 lab=VREFR}
C {lab_pin.sym} -280 -650 0 0 {name=l150 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} -150 -650 0 0 {name=N4 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -130 -680 0 0 {name=l151 lab=INB}
C {lab_pin.sym} -170 -650 0 0 {name=l152 lab=P2N}
C {lab_pin.sym} -130 -620 0 0 {name=l153 lab=VFB}
C {lab_pin.sym} -130 -650 0 0 {name=l154 lab=GND}
