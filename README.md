# ldo: capless 1.2 V, 10 mA chopper-stabilised LDO (IHP SG13G2)

A hard macro for an always-on domain: a 1.2 V, 10 mA low-dropout regulator with no external
capacitor (100 pF on chip), from a 1.5-3.6 V input over -40..125 C, with a 5-bit production
trim taken once at 27 C. Its error amplifier is a fully chopped, cascoded symmetric OTA (copy
factor B = 4) whose output current integrates on the Miller capacitance at the pass gate: a
chopped Gm-C stage, so the offsets and flicker noise of the input pair and both mirrors
alternate in sign at 20 MHz and average out, and a trim taken at 27 C holds across temperature.

Every block is transistors (xschem schematics). The error amplifier `ea`, with its chopper
switches, VREF resistor and soft start, is drawn by a Magic Tcl script and every whole-circuit
row simulates it as extracted (wiring capacitance); the other blocks are simulated as
schematics. A GATE sink and clamp (`gatectl`) hold VOUT within 1.0-1.65 V on 1 us VIN edges and
load steps.

## Block diagram

```
 VIN ──┬───────────────┬──────────────────────────────┬──────────────────────┐
    [bias] ─IEA1,IEA2,BOK─> [ea: chopped cascoded OTA, B = 4] ─ GATE ─ [pass: PMOS 2.5 mm] ─┬─ VOUT
    beta multiplier           VREF ─ rppd ─> input chopper ─> pair   │                     │
    + start-up, BOK           VFB ────────>                          ├─[ccomp: Rz + 40 pF]─┤
    + bleed sink (VOUT)       demodulator at the mirror copies       │                     │
                              chopped NMOS mirror                    │                     │
                                    ^ P1 P1B P2 P2B P1N P2N       [gatectl: GATE sink and clamp] ─┤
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
| cells/*.sch | leaf cells (xschem): bias, ea, ccomp, pass, gatectl, lvlshift, clkin, fbdiv |
| cells/ldo.spice | the top level (hand-written SPICE) |
| rtl/trim_decoder.sv, synth/ | the trim decoder, synthesised by Yosys to sg13g2 cells (`make logic`) |
| logic/ | the decoder's self-checking bench around the loop model and its Icarus reset test (bench `logic`) |
| flow/ | the decoder through the kit's stock OpenROAD flow, timed at the slow and fast Liberty (bench `flow`, `make flow`) |
| model/ | the real-number SystemVerilog model of the averaged loop and its PSRR testbench (benches `model`, `model_fit`) |
| trim/trim.py | the one-point production trim: VOUT at code 0 in, code out |
| layout/ea.tcl, layout/*.py | the drawn ea (Magic Tcl), the EXTBlock step and the layout plot (`make layout`, `make layout-plot`) |
| benches/ | plain ngspice decks, and the command benches (trim, held-phase stab, psrr, noise, stress) |
| signoff/ldo.toml | the whole regulator's sign-off; signoff/ldo.limits.toml is the locked copy |
| signoff/ea.toml | the drawn ea's sign-off (DRC, LVS, extraction, ea_offset, two planted faults); signoff/ea.limits.toml is the locked copy |
| records/records.toml | benches run outside CI (`make record-*`), results in doc/design_review.rst |
| tests/ | unit tests of the project's own measurements; tests/faults/ the planted faults |
| signoff/pending | every row and part not met or not built yet, with its reason |
| doc/ | the datasheet (doc/datasheet.rst), design notes (failures, cause, fix), the review table, block notes, the plots and their generators |

## Results

Figures are from ngspice. "Extracted" marks runs in which `ea` is simulated as extracted from its
layout (wiring capacitance) and the other blocks as schematics; every row of signoff/ldo.toml
and signoff/ea.toml runs so; "model" marks figures of the real-number loop model with
parameters from block simulations at the same corner. "CI" is the clean-clone `.ci/run` of
commit 3d025f8 (2026-12-24 04:48 to 05:46): signoff/ea.toml and signoff/ldo.toml both ended
SIGNOFF PASS, every row met and all four planted faults caught. The commits after it change
documents and the datasheet table's generator, the records' make targets, signoff/pending (a
review finding closed by a record) and one comment in signoff/ldo.toml; CI was not run again. The datasheet,
doc/datasheet.rst, gives every row with its least, typical and greatest value.

| row | limit | tt | slow_cold | fast_hot | run |
|---|---|---|---|---|---|
| regulation_tt, regulation: VOUT averaged, chopper running, 1 mA, code 0 | 1.188-1.212 V | 1.2008 V | 1.2008 V | 1.2016 V | CI, extracted |
| output_error: after the 27 C trim, worst of 0 and 10 mA, VIN 1.6 / 3.6 V, -40 / 27 / 125 C | <= 1 % | 0.06-0.30 % | 0.06-0.21 % | 0.05-0.64 % | CI, extracted |
| output_error_mismatch: 5 samples at tt, -40 / 125 C, VIN 1.6 / 3.6 V | <= 1 % | 0.01-0.40 % | | | CI, extracted |
| untrimmed_error (stretch): code 0, the same points | <= 4 % | 0.06-0.30 % | 0.06-0.21 % | 0.05-0.65 % | CI, extracted |
| ea_offset: 5 samples (signoff/ea.toml) | +-2 mV | +0.13 to +0.40 mV | -0.09 to +0.52 mV | +0.77 to +1.07 mV | CI, extracted |
| dropout at 10 mA | <= 250 mV | | 118.8 mV | | CI, extracted |
| phase_margin, worst 0-10 mA, both phases | >= 45 deg | 70.6 deg | 74.8 deg | 69.0 deg | CI, extracted |
| psrr at 1 kHz, VIN 1.8 / 3.6 V | >= 45 dB | 55.16 / 54.71 dB | 53.65 / 54.04 dB | 50.90 / 53.97 dB | CI, extracted |
| undershoot, 0.1 to 10 mA, 1 us edges | <= 200 mV | 121.9 mV | 119.8 mV | 124.1 mV | CI, extracted |
| noise, 10 Hz-100 kHz, estimate from .noise | <= 80 uVrms | 31.9 uVrms | 27.5 uVrms | 42.0 uVrms | CI, extracted |
| iq at no load | <= 150 uA | 138.9 uA | | | CI, extracted |
| ripple at 10 mA (stretch) | <= 5 mVpp | 0.34 mVpp | 0.85 mVpp | 0.50 mVpp | CI, extracted |
| startup: VOUT after the 100 us ramp | 1.188-1.212 V | 1.2011 V | 1.2005 V | 1.2036 V | CI, extracted |
| bias_startup | >= 0.25 uA | 0.950 uA | 0.693 uA | 1.371 uA | CI, extracted |
| vin_step_max (own row) | <= 1.65 V | 1.5798 V | 1.5890 V | 1.5544 V | CI, extracted |
| vin_step_min (own row) | >= 1.0 V | 1.0446 V | 1.0225 V | 1.0633 V | CI, extracted |
| trim_codes (own row): spread of VOUT(k) / formula(k), 32 codes | <= 0.15 % | 0.084 % | | | CI, extracted |
| trim_steps_min (own row): least step between adjacent codes | >= 0.2 % | 0.243 % | | | CI, extracted |
| model_psrr: the model's PSRR at 1 kHz against the transistors', VIN 1.8 / 3.6 V | <= 3 dB | 0.022 / 0.013 dB | 0.020 / 0.014 dB | 0.042 / 0.067 dB | CI, model and extracted |
| model_psrr_10hz_error (own row): the same at 10 Hz | <= 3 dB | 0.032 / 0.039 dB | 0.026 / 0.034 dB | 0.047 / 0.130 dB | CI, model and extracted |
| model_psrr_10hz (own row): the model's PSRR at 10 Hz, VIN 1.8 / 3.6 V | >= 50 dB | 69.30 / 59.89 dB | 69.66 / 62.65 dB | 52.36 / 56.33 dB | CI, model |
| model_g_gnd (own row): GATE's conductance to ground at 10 mA, VIN 1.8 / 3.6 V | <= 120 nS | 51.0 / 65.6 nS | 44.9 / 50.7 nS | 52.0 / 82.0 nS | CI, block fit |
| logic_bench: failures of the decoder's bench around the model, 32 codes, RTL and gates | 0 | 0 | | | CI |
| logic_reset: unknown outputs in the Icarus reset test, TRIM driven and undriven | 0 | 0 | | | CI |
| flow_slack_slow, flow_slack_fast: worst slack, 5 % derate (hold binds) | >= 0 ns | 0.4313 / 0.1768 ns | | | CI, routed |
| flow_route: violations after detailed routing | 0 | 0 | | | CI, routed |

The records outside CI (crossings, D1, D2, D8, D10, E7, the trim with VREF off, the trim bench's settling) and their runs
are in doc/design_review.rst. D10 (the line step with the chopper running) and D8 (device
stress) are open there and in signoff/pending.

## Use

`signoff` is a tool the project needs (installed on the machine, with ngspice 45, xschem,
Yosys, Magic, Netgen, KLayout, Icarus Verilog, OpenROAD with its flow scripts at $FLOW_HOME and
the ihp-sg13g2 kit under $PDK_ROOT). Only its last line SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on the pending list.

- `make sim`: builds the netlists and the decoder and runs the whole regulator at tt, printing
  VOUT.
- `make check`: the unit tests, then `signoff run` on each configuration in signoff/. This is
  what CI (`.ci/run`) runs.
- `make record-d1`, `record-d2`, `record-d10`, `record-e7`, `record-stress`, `record-crossings`, `record-trim-vref`, `record-trim-vref-mismatch`, `record-settle`: the records outside CI (doc/design_review.rst).
- `make plots`, `make record-model`, `make layout-plot`: the datasheet's curves (transistor level, model, layout), written to doc/ with the runs that made them.
- `make flow`: the decoder through the OpenROAD flow on its own. The flow's `make lvs` is left out: as installed it runs no LVS on this platform, and pointed at the platform's deck it fails.

## CI time (D9)

The clean-clone CI of 3d025f8 took 57 min on this machine (8 cores): the unit tests and the
builds under a minute, then the two sign-offs side by side, signoff/ldo.toml on all cores (57
min) and signoff/ea.toml on three (43 min). The table gives each bench's runs as they ran
there, up to eleven ngspice runs sharing eight cores. A run's time is taken from its folder
(first file written to last); the sum is over its runs.

| configuration | bench | runs | sum of run times | longest run |
|---|---|---|---|---|
| ldo | trim (output_error 18, output_error_mismatch 20) | 38 | 238 min | 8.2 min |
| ldo | start | 3 | 42 min | 14.3 min |
| ldo | step | 3 | 30 min | 10.6 min |
| ldo | model | 6 | 21 min | 4.0 min |
| ldo | reg | 3 | 21 min | 7.2 min |
| ldo | vin_step | 3 | 21 min | 7.1 min |
| ldo | dropout | 1 | 13 min | 13.4 min |
| ldo | psrr | 6 | 12 min | 2.1 min |
| ldo | stab | 3 | 11 min | 3.8 min |
| ldo | iq | 1 | 5 min | 5.1 min |
| ldo | model_fit | 6 | 5 min | 1.0 min |
| ldo | noise | 3 | 5 min | 1.5 min |
| ldo | codes | 1 | 3 min | 2.8 min |
| ldo | flow | 1 | 1 min | 0.9 min |
| ldo | logic | 1 | under 1 min | |
| ldo | model_fit under the planted cascode fault, logic under the planted sign-bit fault | 7 | 5 min | 1.0 min |
| ea | offset (ea_offset, 3 corners x 5 samples) | 15 | 40 min | 3.5 min |
| ea | offset under the planted mirror fault | 15 | 57 min | 4.5 min |
| ea | DRC, LVS, extraction, the planted layout fault | | under 1 min | |

The CI of 2c69510, with the offset bench still averaging 40 periods from 23 us, took 61 min,
ended by signoff/ea.toml's planted mirror fault (doc/design_notes.rst, CI time). The 30 minutes
aimed at are not reached: the trim rows' 38 chopped transients are most of the time.
