* stress test netlist: two levels, one HV pair and one LV device, a port on ground
.subckt leaf A B GND
XM1 A B GND GND sg13_hv_nmos w=1u l=0.5u
XR1 A B rppd w=0.5e-6 l=2e-6
.ends leaf
.subckt top VIN OUT GND
xl1 VIN OUT GND leaf
XM2 OUT VIN INNER GND sg13_hv_pmos w=1u l=0.5u
+ ng=1
XM3 INNER OUT GND GND sg13_lv_nmos w=1u l=0.13u
.ends top
xdut vin out 0 top
.control
xignored a b c d
.endc
