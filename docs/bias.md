# bias: block notes

Cell `bias` (cells/bias.sch, HV devices on VIN), bench `blk_bias` (benches/blk_bias.sp).

## Pins

| Pin | Dir | Meaning |
|---|---|---|
| VIN | supply | input rail, 1.5-3.6 V |
| GND | supply | ground, substrate |
| VOUT | in/out | regulator output; the bleed sinks ~40 uA (tt) from it to GND |
| IEA1 | out | PMOS mirror output from VIN, 2.9 uA at tt, into the EA's NMOS diode (0.5-1.3 V) |
| IEA2 | out | same as IEA1 |
| BOK | out | VIN-level logic: 0 while the reference is off or starting, VIN once it runs |

Inner net `NRS`: top of the beta multiplier's resistor (one rppd unit 0.5u/160u, other end at GND).
The reference current is V(xdut.NRS)/R, with R taken from a replica unit driven with 1 V.

## Circuit

- Core: 1:1 PMOS mirror MP1/MP2 (2 fingers 12.5u/2u each), NMOS pair M1 (2 x 6u/4u) and
  M2 (16 x 6u/4u, K = 8), R = one rppd unit at the M2 source. I0 = VR/R, VR = VGS(M1) -
  VGS(M2) = 2.99-3.06 Ut over the corners (moderate inversion; Ut ln 8 = 2.08 Ut in weak
  inversion), so I0 is PTAT over rppd: ~0.95 uA at tt.
- MC2 cascodes M2; its gate VB = VGS(MBD) + 4 I0 R (MPB copy of I0 through four resistor units
  into the diode MBD). That branch is also the bleed reference: MBL = 41 x MBD (L = 3u).
- Outputs: MPE1/MPE2, 6 PMOS fingers each (3 I0), L = 2u.
- BOK comparator: MU (one finger of M1, gate NG) carries I_M1/2 into the PMOS diode MPD; MPC
  sources that into node Y. MNR (8 fingers of M2, gate NG) with RX = 4 units pulls Y down.
  In weak inversion MNR sinks more than MPC below I = I0/2 and less above it, so Y rises when
  the M1 current passes half its final value, independent of temperature and process.
  Y -> inverter (0.5u/1u) -> YB -> inverter -> BOK. CY (Y to GND), CYB (YB to VIN) and CBOK
  (BOK to GND) set the nodes while VIN is below the threshold voltages.
- Start-up: MS (1u/10u) pulls PG down while YB is high. When the comparator trips, YB falls to
  0 and MS turns off: no standing current (MS carries 2.5 fA at tt, 4 pA at fast_hot, from a
  device probe in an operating point; the bench prints its gate voltage, `startup_gate_v`).
- Wire loads: CW1-CW8, 6 fF cap_cmim on PG, NG, VB, NBD, PD, Y, YB, BOK.
- Rated lengths: every PMOS has L >= 0.5u, every NMOS whose VGS or VDS can exceed 1.65 V
  has L >= 0.6u (the shortest are MNI2 0.6u, MC2 1u).

## Figures (blk_bias, schematic netlist)

100 us ramp, read at 120 us. The 1 us ramp gives the same settled values (read at 21 us).

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| ibias_ua (V(NRS)/R) | 0.950 | 0.693 | 1.371 |
| iea1_ua = iea2_ua | 2.878 | 2.079 | 4.167 |
| IEA vs 3 uA | -4.1 % | -30.7 % | +38.9 % |
| ibleed_ua (VOUT 1.2 V) | 40.1 | 28.9 | 57.9 |
| ivin_own_ua | 3.67 | 2.63 | 5.31 |
| bok_v | 3.3 | 1.5 | 3.6 |
| t_bok_us (100 us ramp) | 26.5 | 60.9 | 19.5 |
| vin_at_bok_v (100 us ramp) | 0.87 | 0.91 | 0.70 |
| t_bok_fast_us (1 us ramp) | 0.67 | 1.35 | 0.62 |
| bok_glitch (1 us) / bok_glitch_slow | 0 / 0 | 0 / 0 | 0 / 0 |
| bok_before_30pct_fast_v | 0.041 | 0.043 | 0.034 |
| ibias_peak_fast_ua | 2.99 | 1.68 | 3.41 |
| ivin_own_peak_fast_ua (1 us ramp) | 90 | 33 | 79 |
| iea_span_pct (node 0.5-1.3 V x VIN 1.5-3.6 V) | 3.1 | 3.4 | 3.0 |
| ibleed_span_pct (drain 0.3-1.65 V) | 6.2 | 7.6 | 5.0 |
| r_kohm (replica unit) | 81.4 | 88.7 | 74.8 |

Spread of the reference current: -27 % (slow_cold) to +44 % (fast_hot) about tt.
On the 100 us ramp, BOK rises when the reference is already at 96-114 % of its final value.
On the 1 us ramp the start-up kick overshoots (up to 3x I0) and BOK rises during that
overshoot. In both cases it rises near VIN = 0.7-0.9 V (slow ramp), well before VIN reaches
the regulator's own headroom.

Other runs, not part of the corner set: VIN 1.5, 2.4 and 3.6 V at each corner, and -40 C and
125 C at each corner's process (ss/125 C, ff/-40 C): start-up and BOK clean (no glitch) in
every run. Eight mismatch samples at tt: IEA sigma 2.5 %, ibias sigma 1.3 %, bleed sigma 2.9 %,
start-up and BOK clean in every sample. With the start-up transistor disabled the core stays
at pA at tt on both ramps; at fast_hot it starts from leakage on the 100 us ramp but stays at
34 nA on the 1 us ramp: the degenerate state exists and MS is needed.

## Design failures met (cause, fix)

1. IEA could not sit at 3.0 uA at tt and inside +-40 % at all three corners. Cause: the
   beta multiplier gives Ut ln K / R, PTAT over rppd: fast_hot/tt = 1.44, slow_cold/tt = 0.72,
   so 3.0 uA at tt means +44 % at fast_hot; no part of a ratio of like devices and rppd can
   cancel it. Fix: R set so that IEA is 2.88 uA at tt (-4 %), which keeps fast_hot at +39 % and
   slow_cold at -31 %.
2. With the NMOS pair at L = 1u, VR/Ut was 2.10 at slow_cold and 2.23 at fast_hot (6 % apart),
   which widened the spread of I0 beyond the PTAT/R minimum. Cause: short-channel effects
   change VR/Ut with temperature and corner. Fix: L = 4u for M1/M2; VR/Ut is now 2.99-3.06
   (2 % apart).
3. I0 rose 20 % over VIN 1.5-3.6 V with L = 1u and 3.4 % with L = 4u. Cause: DIBL of M2, whose
   drain follows VIN. Fix: cascode MC2; I0 now moves 1 % over the VIN range.
4. The cascode bias first came from four resistor units in series with M1 (drain of MP1 at
   VGS + 0.3 V). During a slow ramp MP1 lost its headroom first, NG stayed low, and BOK rose at
   VIN = 0.83 V with the reference at 1 %. Fix: the resistor string moved to its own branch
   (MPB -> RB -> MBD), which also serves as the bleed reference.
5. A PMOS cascode (gate at GND) on the comparator's pull-up, tried against failure 4, starved
   the comparator at slow_cold: Y never rose, the start-up stayed on and IEA read 13.6 uA.
   Fix: dropped.
6. With Y's pull-up mirrored from PG, the start-up kick raised Y before NG (about 600 um2 of
   gate on M1, M2 and the replica) was charged: BOK rose with the reference at 1 % (slow ramp)
   and 16 % (slow_cold, 1 us ramp), and the start-up let go too early. Cause: the pull-up
   followed the fast node, the pull-down the slow one. Fix: the pull-up now comes from MU, a
   copy of M1 at NG, through MPD/MPC, so both sides follow NG; BOK now rises only after the
   reference is up.
7. Bleed with L = 1u changed +-10 % over its drain range 0.3-1.65 V. Cause: output
   conductance at the low end. Fix: L = 3u for MBD/MBL (span 5-8 %).
8. Bench: figures from the dc sweeps vanished after the transient. Cause: ngspice vectors live
   in the plot that made them. Fix: the dc figures are printed right after their sweep.

## Open or unverified

- fast_hot IEA is +38.9 % nominal; with mismatch (sigma 2.5 %) a part can exceed +40 %.
- IEA at tt is 2.88 uA, not 3.0 uA (failure 1).
- BOK rises at VIN ~0.7-0.9 V on a slow ramp (the reference is up by then). It does not
  wait for VIN to reach the regulator's headroom; if the EA needs that, a VIN-level condition
  belongs in the EA or a later stage.
- Schematic only: no layout, no extraction; wire loads are the CW estimates.
- Not simulated: brown-out and re-ramp, VIN ramps slower than 100 us (the dc sweep of VIN
  starts cleanly), and the start-up kick into the real EA (peak own VIN current 90 uA at tt on
  the 1 us ramp, mostly gate charge).
