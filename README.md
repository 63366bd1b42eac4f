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

Figures are from ngspice on the schematic netlists (xschem leaf cells, estimated wire loads),
except those marked "extracted ea", which simulate the error amplifier as extracted from its
layout (wiring capacitance) and the other blocks as schematics. "CI" is the clean-clone
`.ci/run` of commit a62c5b3 (2026-12-23 04:40-05:33, 52 min), whose `signoff run` ended SIGNOFF
OPEN: `regulation_tt` passed, and everything that failed is on signoff/pending. "CI 848be00" is
the run before it (03:32-04:38), which ended SIGNOFF FAIL because `codes`, `dropout` and `psrr`
(tt, 3.6 V) failed their operating points under a simulator setting since taken out of those
benches (doc/design_notes.rst); its figures equal the later run's where both have one. Other
figures are single benches at one corner (`signoff sim signoff/ldo.toml BENCH --corner C`) at
the time given; they are not sign-off figures.

| row | limit | tt | slow_cold | fast_hot | run |
|---|---|---|---|---|---|
| regulation_tt, regulation: VOUT averaged, chopper running, 1 mA, code 0 | 1.188-1.212 V | 1.1984 V | 1.2010 V | 1.1993 V | CI |
| output_error: after the 27 C trim, worst of 0 and 10 mA, VIN 1.6 / 3.6 V, -40 / 27 / 125 C | <= 1 % | 0.14-0.61 % | 0.13-0.45 % | 0.14-0.93 % | CI |
| output_error_mismatch: 5 samples at tt, -40 / 125 C, VIN 1.6 / 3.6 V | <= 1 % | 0.06-0.64 % | | | CI |
| untrimmed_error (stretch): the same at code 0 | <= 4 % | | | worst 0.66 % | CI |
| dropout at 10 mA | <= 250 mV | | 112.9 mV | | CI |
| phase_margin, worst 0-10 mA, both phases | >= 45 deg | 70.23 deg | 73.98 deg | 68.39 deg | single benches, extracted ea, 13:00-13:11 |
| psrr at 1 kHz, VIN 1.8 / 3.6 V | >= 45 dB | 55.53 / 54.85 dB | 53.97 / 54.23 dB | 50.12 / 53.06 dB | single benches, extracted ea, 12:53-13:15 |
| undershoot, 0.1 to 10 mA, 1 us edges | <= 200 mV | 150.6 mV | 224.9 mV (missed) | 153.0 mV | CI |
| noise, 10 Hz-100 kHz, estimate from .noise | <= 80 uVrms | 31.87 uVrms | 27.41 uVrms | 41.42 uVrms | single benches, extracted ea, 13:00-13:06 |
| iq at no load | <= 150 uA | 120.1 uA | | | CI |
| ripple at 10 mA (stretch), after the loop has settled | <= 5 mVpp | 1.24 mVpp | 0.43 mVpp | 1.38 mVpp | CI |
| startup: VOUT after the 100 us ramp | 1.188-1.212 V | 1.2010 V | 1.2005 V | 1.2044 V | CI |
| bias_startup | >= 0.25 uA | 0.950 uA | 0.693 uA | 1.371 uA | CI |
| trim_codes (own row): code map against the tap formula | <= 0.15 % | 0.085 % | | | CI |
| trim_steps_min (own row) | >= 0.2 % | 0.242 % | | | CI |
| model_psrr, logic_bench, logic_reset, flow_* | | not built | | | |

Also printed (no row): start's highest VOUT after a 1 us VIN ramp (D7, limit 1.65 V for the
LV devices): 2.064 V at tt, 2.324 V at fast_hot (CI); stab's loop gain at fclk
-21.1 dB (tt), -20.6 dB (fast_hot), gain margin 26.8 / 26.4 dB (CI); D1 record
(chopper running minus frozen): +0.025 % at VIN 1.6 V, -0.24 % at 3.6 V (tt, 2026-12-22 23:05).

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
- `make record-d2`: the D2 record (Ron x C of the chopper switches at VIN 1.44 V), slow_cold and tt.
- `make record-d10`: the D10 record (a 50 mV VIN step with the chopper running and held), every
  corner at VIN 3.6 and 1.8 V.

## CI time (D9)

Measured on this machine (8 cores). Every transient bench starts from VIN = 0 and settles for
30 us with the clock held, then runs chopped. With the time step capped at 5 ns (the
simulator's default cap was the 1 ns print step) the frozen settling costs about 30 s and a
chopped microsecond about 30 s; `reg` takes about 2.5 min a corner. A trim command is a
calibration (shared by the points of one corner and mismatch sample) and two point runs of
3.5 us chopped each. The CI run of a62c5b3 took 52 min in all: about 40 min for `reg` and the 38 trim commands
(output_error 18, output_error_mismatch 20) side by side, then the other benches, among them
`stab`, `psrr` (3.6 V) and `noise` at slow_cold, whose operating points fail, each running to
its 5-minute limit. (The run of 848be00 took 66 min, 30 of them `stab` at slow_cold reaching
the default 30-minute limit.) The run is longer than the 30 minutes the specification aims
at; the trim commands are most of it.
