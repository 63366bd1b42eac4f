* INA/INB: N1 on INB only (7.3 fF), GND 1 fF apart; DA/DB: GATE 4 fF apart on DA, VIN
* 2.5 fF apart on DB, DA-DB in two parts and in mixed units
.subckt ea VIN GND GATE
C1 ina inb 11.2f
C2 inb n1 7.3f
C3 ina GND 3f
C4 GND inb 2f
C5 da db 17e-15
C6 db da 0.0003p
C7 da GATE 5f
C8 db GATE 1f
C9 da VIN 1f
C10 VIN db 3.5f
C11 dc dd 1f
C12 spa spb 1f
C13 sna snb 1f
C14 VFB vrefr 1f
C15 dma dmb 1f
.ends ea
