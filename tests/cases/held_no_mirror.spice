* held_no_mirror.spice: the same without the NMOS mirror
.subckt ea VIN GND VREF VFB GATE IEA1 IEA2 BOK P1 P1B P2 P2B
X0 xea_TAIL xea_INA xea_DA GND sg13_hv_nmos w=5u l=1u ng=1
X1 xea_DA xea_INA xea_TAIL GND sg13_hv_nmos w=5u l=1u ng=1
X2 xea_DB xea_INB xea_TAIL GND sg13_hv_nmos w=10u l=1u ng=1
X3 xea_DA xea_DA VIN VIN sg13_hv_pmos w=4u l=0.5u ng=1
X4 VIN xea_DB xea_DB VIN sg13_hv_pmos w=4u l=0.5u ng=1
X5 xea_DC xea_DA VIN VIN sg13_hv_pmos w=16u l=0.5u ng=4
X6 xea_DD xea_DB VIN VIN sg13_hv_pmos
+ w=16u l=0.5u ng=4
X7 GATE xea_VCP xea_SPA VIN sg13_hv_pmos w=32u l=0.5u ng=4
X8 xea_N1 xea_VCP xea_SPB VIN sg13_hv_pmos w=32u l=0.5u ng=4
X9 GATE IEA2 xea_SNA GND sg13_hv_nmos w=16u l=0.6u ng=2
X10 xea_N1 IEA2 xea_SNB GND sg13_hv_nmos w=16u l=0.6u ng=2
X13 xea_INA P1 VFB GND sg13_hv_nmos w=1u l=0.6u ng=1
X14 xea_TAIL IEA1 GND GND sg13_hv_nmos w=32u l=2u ng=4
.ends
* a block with its own net N1 (gates on N1), which must not count
.subckt lvlshift VIN VOUT GND CK CKB P1 P1B P2 P2B
XMN1A N1 NB GND GND sg13_hv_nmos w=0.3u l=0.6u ng=1
XMPD1B P1B N1 VIN VIN sg13_hv_pmos w=4.5u l=0.5u ng=1
XMND1B DMA N1 GND GND sg13_hv_nmos w=1.8u l=0.6u ng=1
.ends
.subckt ldo VIN GND VOUT VSNS VREF CLK
xea VIN GND VREF VFB GATE IEA1 IEA2 BOK P1 P1B P2 P2B ea
xlvl VIN VOUT GND CK CKB P1 P1B P2 P2B lvlshift
.ends
