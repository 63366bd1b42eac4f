* ------------------------------------------------------------------------------
* ldo.spice   top level of the ldo macro
* ------------------------------------------------------------------------------
* ldo: capless 1.2 V, 10 mA chopper-stabilised LDO, IHP SG13G2 (hard macro top level).
* Hand-written SPICE: it only instantiates the leaf cells (xschem, cells/*.sch) and the trim
* decoder (rtl/trim_decoder.sv synthesised to sg13g2 standard cells, build/logic/trimdec.spice).
* Pins as in the architecture: TRIM[4:0] are TRIM4..TRIM0 (two's complement k, 00000 = nominal).
*
*  VIN  GND  VOUT  VSNS (divider top, Kelvin sense)  VREF (1.0 V)  CLK (20 MHz, 0/1.2 V)  TRIM4..TRIM0
.subckt ldo VIN GND VOUT VSNS VREF CLK TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
* reference current, cascode/tail currents IEA1/IEA2 into ea, bleed sink on VOUT, BOK for soft start
xbias VIN GND VOUT IEA1 IEA2 BOK bias
* chopped Gm-C error amplifier: drives GATE; VFB from the divider, VREF through its series rppd
xea VIN GND VREF VFB GATE IEA1 IEA2 BOK P1B P2B P1N P2N D1 D1B D2 D2B ea
* Miller capacitance (the integrating capacitance) with its RHP-zero resistor
xcc GATE VOUT GND ccomp
* PMOS pass device
xpass VIN GATE VOUT pass
* fast GATE sink below 1.125 V (armed once VOUT has reached it) and GATE clamp above 1.5 V
xgatectl VIN GND VOUT VREF IEA1 BOK GATE gatectl
* clock input stage on VOUT (LV) with the delayed clock for the demodulator, then level shifters
* and non-overlap on VIN (HV): early phases P* for the input chopper, delayed phases D* after it
xclk VOUT GND CLK IEA1 CK CKB CKD CKDB clkin
xlvl VIN VOUT GND CK CKB CKD CKDB P1B P2B P1N P2N D1 D1B D2 D2B lvlshift
* feedback divider with 32 taps; SEL_N[k+16] low selects the tap of trim k
xfb VSNS GND VOUT VFB TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SEL_N31 SEL_N30 SEL_N29 SEL_N28 SEL_N27 SEL_N26 SEL_N25 SEL_N24 SEL_N23 SEL_N22 SEL_N21 SEL_N20 SEL_N19 SEL_N18 SEL_N17 SEL_N16 SEL_N15 SEL_N14 SEL_N13 SEL_N12 SEL_N11 SEL_N10 SEL_N9 SEL_N8 SEL_N7 SEL_N6 SEL_N5 SEL_N4 SEL_N3 SEL_N2 SEL_N1 SEL_N0  fbdiv
* trim decoder, sg13g2 standard cells supplied from VOUT
xdec VOUT GND TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SEL_N31 SEL_N30 SEL_N29 SEL_N28 SEL_N27 SEL_N26 SEL_N25 SEL_N24 SEL_N23 SEL_N22 SEL_N21 SEL_N20 SEL_N19 SEL_N18 SEL_N17 SEL_N16 SEL_N15 SEL_N14 SEL_N13 SEL_N12 SEL_N11 SEL_N10 SEL_N9 SEL_N8 SEL_N7 SEL_N6 SEL_N5 SEL_N4 SEL_N3 SEL_N2 SEL_N1 SEL_N0  trimdec
.ends ldo
