* stress test cells: one leaf with an HV device and a resistor, no top instance
.subckt leaf A B GND
XM1 A B GND GND sg13_hv_nmos w=1u l=0.5u ng=1 m=1
XR1 A B rppd w=0.5e-6 l=2e-6
.ends leaf
