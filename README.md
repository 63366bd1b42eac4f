# ldo: capless 1.2 V, 10 mA chopper-stabilised LDO (IHP SG13G2)

A hard macro for an always-on domain: a 1.2 V, 10 mA low-dropout regulator with no external
capacitor (100 pF on chip), from a 1.5-3.6 V input over -40..125 C, with a 5-bit production
trim taken once at 27 C. Its error amplifier is a fully chopped, cascoded symmetric OTA (copy
factor B = 4) whose output current integrates on the Miller capacitance at the pass gate: a
chopped Gm-C stage, so the offsets and flicker noise of the input pair and both mirrors
alternate in sign at 20 MHz and average out, and a trim taken at 27 C holds across temperature.

This is the first circuit: every block is first-cut transistors (xschem schematics with
estimated wire loads); nothing is drawn or extracted yet.

## Block diagram

```
 VIN ──┬───────────────┬──────────────────────────────┬──────────────────────┐
    [bias] ─IEA1,IEA2,BOK─> [ea: chopped cascoded OTA, B = 4] ─ GATE ─ [pass: PMOS 2.5 mm] ─┬─ VOUT
    beta multiplier           VREF ─ rppd ─> input chopper ─> pair   │                     │
    + start-up, BOK           VFB ────────>                          ├─[ccomp: Rz + 40 pF]─┤
    + bleed sink (VOUT)       demodulator at the mirror copies       │                     │
                              chopped NMOS mirror                    │                     │
                                    ^ P1 P1B P2 P2B                                        │
                   [lvlshift: 2 level shifters + NOR non-overlap, VIN] <─ CK, CKB ─ [clkin, LV, on VOUT] <─ CLK
 VSNS ─[fbdiv: 461 rppd units, 32 taps, LV PMOS switches]─ VFB ─> ea
                         ^ SEL_N[31:0]
 TRIM[4:0] ─> [trimdec: rtl/trim_decoder.sv, sg13g2 standard cells on VOUT]
```

Pins: VIN, GND, VOUT, VSNS (divider top, Kelvin sense), VREF (1.0 V), CLK (20 MHz, 0/1.2 V),
TRIM4..TRIM0 (two's complement k = -16..+15, 00000 = nominal; weak pull-downs, so an open pin
reads 0). SEL_N[k+16] low selects the tap of trim k: VOUT = VREF x 461 / (384 - k).

| file | what |
|---|---|
| cells/*.sch | leaf cells (xschem): bias, ea, ccomp, pass, lvlshift, clkin, fbdiv |
| cells/ldo.spice | the top level (hand-written SPICE) |
| rtl/trim_decoder.sv, synth/ | the trim decoder, synthesised by Yosys to sg13g2 cells (`make logic`) |
| trim/trim.py | the one-point production trim: VOUT at code 0 in, code out |
| benches/ | plain ngspice decks (and the trim bench command) |
| signoff/ldo.toml | the sign-off configuration; signoff/ldo.limits.toml is the locked copy |
| signoff/pending | every row and part not met or not built yet, with its reason |
| docs/ | design notes (failures, cause, fix), the review table, block notes |

## Results

All figures are from ngspice on the schematic netlists (xschem leaf cells, estimated wire
loads; nothing is extracted yet). "CI" is the clean-clone run of `.ci/run` on commit 8fde16b
started 2026-12-22 23:40, still running at 00:45 (its `signoff run` had finished `reg`, the 18 output_error trim commands and 8 of the 20 mismatch samples
when this table was written; that run still held the VREF row, since moved to a record; "aborted": the point run stopped at the load step, a transient
time-step failure); the other figures are single benches at one corner
(`signoff sim signoff/ldo.toml BENCH --corner C`) on the same cells, at the time given, and
are not sign-off figures. signoff/pending lists every row that is not met or not seen met.

| row | limit | tt | slow_cold | fast_hot | run |
|---|---|---|---|---|---|
| regulation_tt, regulation: VOUT averaged, chopper running, 1 mA, code 0 | 1.188-1.212 V | 1.1984 V | 1.2009 V | 1.1993 V | CI |
| output_error: after the 27 C trim, worst of 0 and 10 mA (VIN 1.6 / 3.6 V at -40, 27, 125 C) | <= 1 % | 0.32 / 0.15 %, 0.32 % / aborted, 0.60 / 0.39 % | 1.54 / 0.21 %, 1.59 % / aborted, 2.43 / 0.26 % | 0.04 / 0.15 %, 0.05 / 0.15 %, 0.65 / 0.31 % | CI |
| dropout at 10 mA | <= 250 mV | | 112.9 mV | | 00:08 |
| phase_margin, worst 0-10 mA, both phases | >= 45 deg | 71.1 deg | no value (operating point) | 69.9 deg | 22:10, 22:44 |
| psrr at 1 kHz, VIN 1.8 / 3.6 V | >= 45 dB | 55.2 / 54.5 dB | no value (operating point) | 50.0 / 54.0 dB | 22:44 |
| undershoot, 0.1 to 10 mA, 1 us edges | <= 200 mV | 150.2 mV | | | 21:33 |
| noise, 10 Hz-100 kHz, estimate from .noise | <= 80 uVrms | 32.6 uVrms | no value (operating point) | | 22:12 |
| iq at no load | <= 150 uA | 120.0 uA | | | 00:15 |
| ripple at 10 mA (stretch) | <= 5 mVpp | 6.5 mVpp | | | 21:33 |
| startup: VOUT after the 100 us ramp | 1.188-1.212 V | 1.2010 V | 1.2005 V | 1.2044 V | 21:33, 22:44, 23:08 |
| bias_startup | >= 0.25 uA | 0.950 uA | 0.693 uA | 1.371 uA | same runs |
| output_error_mismatch: 5 samples at tt, -40 / 125 C, VIN 1.6 / 3.6 V | <= 1 % | 0.27-0.39 % (-40 C, 1.6 V), one sample failed to simulate and 0.19-0.21 % (-40 C, 3.6 V), 125 C not yet | | | CI (partial) |
| trim_codes (own row): code map against the tap formula | <= 0.15 % | 0.085 % | | | 23:19 |
| trim_steps_min (own row) | >= 0.2 % | 0.242 % | | | 23:19 |
| model_psrr, logic_bench, logic_reset, flow_* | | not built | | | |

Also printed (no row): start's highest VOUT after a 1 us VIN ramp (D7, limit 1.65 V for the LV
devices): 2.063 V at tt, 1.2005 V at slow_cold, 2.324 V at fast_hot; stab's loop gain at fclk
-21.1 dB (tt), -20.6 dB (fast_hot); D1 record (chopper running minus frozen): +0.025 % at
VIN 1.6 V, -0.24 % at 3.6 V (tt). Single runs before 23:00 predate the last change of VREF's series resistor
(D5), and those before 22:20 also the last level-shifter netlist; all times are 2026-12-22/23.

## Use

`signoff` is a tool the project needs (installed on the machine, with ngspice 45, xschem,
Yosys and the ihp-sg13g2 kit under $PDK_ROOT). Only its last line SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on the pending list.

- `make sim`: builds the netlists and the decoder and runs the whole regulator at tt, printing
  VOUT.
- `make check`: the unit tests, then `signoff run` on each configuration in signoff/. This is
  what CI (`.ci/run`) runs.
- `make record-d1`: the D1/D5 record (chopper running against frozen), outside CI.
- `make record-trim-vref`: the one-point trim with VREF 3 % high and low, outside CI.

## CI time (D9)

Measured on this machine (8 cores): a chopped transient of the whole circuit costs about
40 s per simulated us at reltol 1e-3 with several runs side by side (70 s at 1e-4). Each
transient bench starts from VIN = 0 and settles for 30 us with the clock held, then runs
1-7.5 us chopped. In the CI run above: `reg` took about 4 min per corner (the three side by
side); the trim commands (calibration plus two point runs, then with 2 + 4 + 4 us chopped)
finished at about 0.45 a minute with eight side by side. Since then the trim with VREF 3 % off
(review case 2) has left CI for a record (`make record-trim-vref`), leaving 38 trim commands
(output_error 18, output_error_mismatch 20): about 85 min for them and the remaining benches
by that rate, within CI's 120 minutes but far over the 30 minutes aimed at; not yet measured. The whole run is longer than the 30 minutes the
specification aims at; the total had not been measured when this was written.
