* capacitor C7 without a value
.subckt ea VIN GND P1B GATE
X1 ina P1B VFB GND sg13_hv_nmos w=1u l=0.6u
C1 ina inb 0.7f
C2 ina GND 20f
C3 inb GND 20f
C4 ina P1B 0.5f
C5 P1B inb 0.5f
C6 da db 1.5f
C7 da VIN
C8 db VIN 11f
C9 dc dd 1.2f
C10 dc VIN 10f
C11 dd VIN 10f
C12 spa spb 0.3f
C13 spa GATE 5.4f
C14 spb GATE 5.4f
C15 sna snb 0.1f
C16 sna GND 22f
C17 snb GND 22f
C18 VFB vrefr 0.25f
C19 VFB GND 30f
C20 vrefr GND 30f
C21 dma dmb 0.16f
C22 dma GND 6f
C23 dmb GND 6f
.ends ea
