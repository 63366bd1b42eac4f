* coupling_asymmetric.spice with the members of INA/INB and of DA/DB exchanged
.subckt ea VIN GND GATE
C1 inb ina 11.2f
C2 ina n1 7.3f
C3 inb GND 3f
C4 GND ina 2f
C5 db da 17e-15
C6 da db 0.0003p
C7 db GATE 5f
C8 da GATE 1f
C9 db VIN 1f
C10 VIN da 3.5f
C11 dc dd 1f
C12 spa spb 1f
C13 sna snb 1f
C14 VFB vrefr 1f
C15 dma dmb 1f
.ends ea
