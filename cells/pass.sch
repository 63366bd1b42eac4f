v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
pass.sch    PMOS pass device
----------------------------------------------------------------} -300 -420 0 0 0.3 0.3 {}
T {pass: PMOS pass device. W 2500 / L 0.5 um as 250 fingers of 10 um.
L 0.5 um is the rated length (D8): VSG reaches VIN - 0.35 V = 3.25 V at 3.6 V.
Ron <= 15 ohm at ss, -40 C, VIN 1.45 V with GATE at its floor (~0.35 V), so
10 mA drops <= 0.15 V (dropout 250 mV). Gate capacitance ~5-7 pF (Cg in the loop budget).
At I_min ~60 uA it runs in weak inversion, gm ~1.6 mS, which sets Rz in ccomp.} -300 -300 0 0 0.25 0.25 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=VIN}
C {ipin.sym} -300 -70 0 0 {name=p2 lab=GATE}
C {iopin.sym} -300 -40 0 0 {name=p3 lab=VOUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP l=0.5u w=2500u ng=250 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VIN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=GATE}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VOUT}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VIN}
