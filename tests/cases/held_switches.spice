* ----------------------------------------------------------------------------------------------
* held_switches.spice: extracted-style ea with every chopper switch
* ----------------------------------------------------------------------------------------------
.subckt ea VIN GND VREF VFB GATE IEA1 IEA2 BOK P1B P2B P1N P2N D1 D1B D2 D2B
X0 VREF vrefr GND rppd l=23u w=0.5u
X1 tail ina da GND sg13_hv_nmos w=2.5u l=1u
X2 da ina tail GND sg13_hv_nmos w=2.5u l=1u
X3 tail inb db GND sg13_hv_nmos w=2.5u l=1u
X4 VIN da da VIN sg13_hv_pmos w=4u l=0.5u
X5 VIN db db VIN sg13_hv_pmos w=4u l=0.5u
X6 VIN da dc VIN sg13_hv_pmos w=4u l=0.5u
X7 dd db VIN VIN sg13_hv_pmos w=4u l=0.5u
X8 VFB P1B ina VFB sg13_hv_pmos w=2u l=0.5u
X9 VFB P1N ina GND sg13_hv_nmos w=1u l=0.6u
X10 vrefr P2B ina vrefr sg13_hv_pmos w=2u l=0.5u
X11 vrefr P2N ina GND sg13_hv_nmos w=1u l=0.6u
X12 vrefr P1B inb vrefr sg13_hv_pmos w=2u l=0.5u
X13 inb P1N vrefr GND sg13_hv_nmos w=1u l=0.6u
X14 VFB P2B inb VFB sg13_hv_pmos w=2u l=0.5u
X15 VFB P2N inb GND sg13_hv_nmos w=1u l=0.6u
X16 dc D1B spa VIN sg13_hv_pmos w=2u l=0.5u
X17 dd D1B spb VIN sg13_hv_pmos w=2u l=0.5u
X18 dc D2B spb VIN sg13_hv_pmos w=2u l=0.5u
X19 dd D2B spa VIN sg13_hv_pmos w=2u l=0.5u
X20 spa vcp GATE VIN sg13_hv_pmos w=8u l=0.5u
X21 spb vcp n1 VIN sg13_hv_pmos w=8u l=0.5u
X22 sna IEA2 GATE GND sg13_hv_nmos w=8u l=0.6u
X23 snb IEA2 n1 GND sg13_hv_nmos w=8u l=0.6u
X24 GND n1 dma GND sg13_hv_nmos w=8u l=2u
X25 dmb n1 GND GND sg13_hv_nmos w=8u l=2u
X26 dma D1 snb GND sg13_hv_nmos w=1u l=0.6u
X27 dmb D1 sna GND sg13_hv_nmos w=1u l=0.6u
X28 dma D2 sna GND sg13_hv_nmos w=1u l=0.6u
X29 dmb D2 snb GND sg13_hv_nmos w=1u l=0.6u
X30 GND IEA1 tail GND sg13_hv_nmos w=8u l=2u
.ends ea
.subckt ldo VIN GND VOUT VSNS VREF CLK
xea VIN GND VREF VFB GATE IEA1 IEA2 BOK P1B P2B P1N P2N D1 D1B D2 D2B ea
.ends
