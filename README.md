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
and signoff/ea.toml runs so. "CI" is the clean-clone `.ci/run` of commit d3d436f (2026-12-23
23:27 to 2026-12-24 00:21): signoff/ea.toml ended SIGNOFF PASS and signoff/ldo.toml SIGNOFF
OPEN, every built row met and only the rows of parts not built yet open (signoff/pending). The
commits after it add ruled banners (the netlists and the decoder's SPICE were compared and are
the same) and put signoff/ldo.toml's benches back in their earlier order.

| row | limit | tt | slow_cold | fast_hot | run |
|---|---|---|---|---|---|
| regulation_tt, regulation: VOUT averaged, chopper running, 1 mA, code 0 | 1.188-1.212 V | 1.2008 V | 1.2008 V | 1.2016 V | CI, extracted |
| output_error: after the 27 C trim, worst of 0 and 10 mA, VIN 1.6 / 3.6 V, -40 / 27 / 125 C | <= 1 % | 0.06-0.30 % | 0.06-0.21 % | 0.05-0.64 % | CI, extracted |
| output_error_mismatch: 5 samples at tt, -40 / 125 C, VIN 1.6 / 3.6 V | <= 1 % | 0.01-0.40 % | | | CI, extracted |
| untrimmed_error (stretch): code 0, the same points | <= 4 % | 0.06-0.30 % | 0.06-0.21 % | 0.05-0.65 % | CI, extracted |
| ea_offset: 5 samples (signoff/ea.toml) | +-2 mV | +0.13 to +0.42 mV | -0.13 to +0.46 mV | +0.77 to +1.07 mV | CI, extracted |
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
| model_psrr, logic_bench, logic_reset, flow_* | | not built | | | signoff/pending |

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
- `make record-d1`, `record-d2`, `record-d10`, `record-e7`, `record-stress`, `record-crossings`, `record-trim-vref`, `record-settle`: the records outside CI (doc/design_review.rst).
- `make plots`, `make record-model`, `make layout-plot`: the datasheet's curves (transistor level, model, layout), written to doc/ with the runs that made them.
- `make flow`: the decoder through the OpenROAD flow on its own. The flow's `make lvs` is left out: as installed it runs no LVS on this platform, and pointed at the platform's deck it fails.

## CI time (D9)

The clean-clone CI of d3d436f took 54 min on this machine (8 cores): the unit tests and the
builds under a minute, then the two sign-offs side by side, signoff/ldo.toml on all cores (47
min) and signoff/ea.toml on three (53 min). The table gives each bench's runs as they ran
there, eleven ngspice runs sharing eight cores while both sign-offs ran. A run's time is
taken from its folder (first file written to last); the sum is over its runs.

| configuration | bench | runs | sum of run times | longest run |
|---|---|---|---|---|
| ldo | trim (output_error 18, output_error_mismatch 20) | 38 | 201 min | 6.5 min |
| ldo | start | 3 | 43 min | 14.7 min |
| ldo | step | 3 | 33 min | 12.0 min |
| ldo | vin_step | 3 | 20 min | 6.9 min |
| ldo | reg | 3 | 15 min | 5.1 min |
| ldo | dropout | 1 | 13 min | 12.8 min |
| ldo | psrr | 6 | 11 min | 2.0 min |
| ldo | stab | 3 | 9 min | 3.0 min |
| ldo | iq | 1 | 5 min | 5.0 min |
| ldo | noise | 3 | 4 min | 1.6 min |
| ldo | codes | 1 | 3 min | 2.7 min |
| ea | offset (ea_offset, 3 corners x 5 samples) | 15 | 47 min | 3.7 min |
| ea | offset under the planted mirror fault | 15 | 74 min | 5.8 min |
| ea | DRC, LVS, extraction, the planted layout fault | | under 1 min | |

The planted mirror fault's 15 runs took 38 min from first to last, with at most two at a time,
and end the CI. The run of 59c32ca, with the same trim and the sign-offs one after the other,
took 61 min, and that of 2f290f3, before the trim transients were shortened, 68 min
(doc/design_notes.rst, CI time).
