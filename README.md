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

RESULTS_TABLE

## Use

`signoff` is a tool the project needs (installed on the machine, with ngspice 45, xschem,
Yosys and the ihp-sg13g2 kit under $PDK_ROOT). Only its last line SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on the pending list.

- `make sim`: builds the netlists and the decoder and runs the whole regulator at tt, printing
  VOUT.
- `make check`: the unit tests, then `signoff run` on each configuration in signoff/. This is
  what CI (`.ci/run`) runs.
- `make record-d1`: the D1/D5 record (chopper running against frozen), outside CI.

CI_TIME_TABLE
