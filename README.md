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
                              chopped NMOS mirror                    ├─[gatectl sink/clamp]┤
                              ^ P1B P2B P1N P2N: input chopper                             │
                              ^ D1 D1B D2 D2B: demodulator, mirror (delayed)               │
   [lvlshift: NOR non-overlap + delayed shifter, VIN] <─ CK CKB CKD CKDB ─ [clkin, on VOUT; CKD starved from IEA1] <─ CLK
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
| layout/ea.tcl, layout/*.py | the drawn ea (Magic Tcl), the EXTBlock step, the layout plot and the pair coupling record (`make layout`, `make layout-plot`, `make record-coupling`) |
| benches/ | plain ngspice decks, and the command benches (trim, held-phase stab, psrr, noise, the chopped line step, the model's block fit, stress) |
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
commit 76bc9dc (2026-12-25 05:22 to 06:12, exit 0). signoff/ldo.toml ended SIGNOFF OPEN: every row
has a value at every corner, the rows model_psrr, model_psrr_10hz_error, model_psrr_10hz and
lvlshift_vgs, lvlshift_vgd, lvlshift_vds are missed and listed in signoff/pending, and both of
its planted faults are caught. signoff/ea.toml ended SIGNOFF OPEN: DRC, LVS and ea_offset are
met and the planted layout fault is caught, but the planted mirror fault stays inside
ea_offset and is listed in signoff/pending as a miss. The commits after it change documents,
and the trim bench's Python without changing the text of its decks (compared with the CI's). The datasheet, doc/datasheet.rst, gives every row with its least, typical and greatest
value.

| row | limit | tt | slow_cold | fast_hot | run |
|---|---|---|---|---|---|
| regulation_tt, regulation: VOUT averaged, chopper running, 1 mA, code 0 | 1.188-1.212 V | 1.2006 V | 1.2005 V | 1.2011 V | CI, extracted |
| output_error: after the 27 C trim, worst of 0 and 10 mA, VIN 1.6 / 3.6 V, -40 / 27 / 125 C | <= 1 % | 0.02-0.29 % | 0.01-0.16 % | 0.02-0.62 % | CI, extracted |
| output_error_mismatch: 5 samples at tt, -40 / 125 C, VIN 1.6 / 3.6 V | <= 1 % | 0.01-0.31 % | | | CI, extracted |
| untrimmed_error (stretch): code 0, the same points | <= 4 % | 0.02-0.29 % | 0.01-0.16 % | 0.02-0.62 % | CI, extracted |
| ea_offset: 5 samples (signoff/ea.toml) | +-2 mV | -0.09 to +0.24 mV | -0.59 to +0.02 mV | +0.51 to +0.82 mV | CI, extracted |
| dropout at 10 mA | <= 250 mV | | 118.6 mV | | CI, extracted |
| phase_margin, worst 0-10 mA, both phases | >= 45 deg | 70.5 deg | 74.7 deg | 68.9 deg | CI, extracted |
| psrr at 1 kHz, held phases (.ac), VIN 1.8 / 3.6 V | >= 45 dB | 55.16 / 54.71 dB | 53.65 / 54.03 dB | 51.08 / 53.96 dB | CI, extracted |
| psrr_chopped (own row): at 1 kHz from a 50 mV line step, chopper running, VIN 1.8 / 3.6 V | >= 45 dB | 51.07 / 50.56 dB | 50.22 / 49.74 dB | 45.92 / 49.04 dB | CI, extracted |
| the same line step with the chopper held (printed) | | 55.40 / 54.83 dB | 53.80 / 54.10 dB | 50.52 / 54.26 dB | CI, extracted |
| undershoot, 0.1 to 10 mA, 1 us edges | <= 200 mV | 118.8 mV | 115.5 mV | 123.4 mV | CI, extracted |
| noise, 10 Hz-100 kHz, estimate from .noise | <= 80 uVrms | 31.9 uVrms | 27.5 uVrms | 42.0 uVrms | CI, extracted |
| iq at no load | <= 150 uA | 146.6 uA | | | CI, extracted |
| ripple at 10 mA (stretch) | <= 5 mVpp | 0.78 mVpp | 1.08 mVpp | 1.07 mVpp | CI, extracted |
| startup: VOUT after the 100 us ramp | 1.188-1.212 V | 1.2011 V | 1.2005 V | 1.2036 V | CI, extracted |
| bias_startup | >= 0.25 uA | 0.950 uA | 0.693 uA | 1.371 uA | CI, extracted |
| vin_step_max (own row) | <= 1.65 V | 1.5796 V | 1.5894 V | 1.5551 V | CI, extracted |
| vin_step_min (own row) | >= 1.0 V | 1.0456 V | 1.0225 V | 1.0635 V | CI, extracted |
| trim_codes (own row): spread of VOUT(k) / formula(k), 32 codes | <= 0.15 % | 0.084 % | | | CI, extracted |
| trim_steps_min (own row): least step between adjacent codes | >= 0.2 % | 0.243 % | | | CI, extracted |
| gm_ratio (printed, no row): chopped / held Gm of the amplifier block at 10 mA, VIN 1.8 / 3.6 V | target >= 0.85 | 0.628 / 0.725 | 0.743 / 0.797 | 0.561 / 0.657 | CI, block fit |
| model_psrr: the model's PSRR at 1 kHz (running) against the transistors' (held), VIN 1.8 / 3.6 V | <= 3 dB | 4.03 / 2.79 dB | 2.56 / 1.95 dB | 5.43 / 3.66 dB | CI, model and extracted |
| model_psrr_10hz_error (own row): the same at 10 Hz | <= 3 dB | 4.06 / 2.84 dB | 2.58 / 2.00 dB | 5.44 / 3.72 dB | CI, model and extracted |
| model_psrr_10hz (own row): the model's PSRR at 10 Hz, VIN 1.8 / 3.6 V | >= 50 dB | 65.30 / 57.09 dB | 67.16 / 60.70 dB | 47.12 / 52.72 dB | CI, model |
| model_g_gnd (own row): GATE's conductance to ground at 10 mA, VIN 1.8 / 3.6 V | <= 120 nS | 50.8 / 65.6 nS | 44.4 / 50.6 nS | 52.0 / 82.1 nS | CI, block fit |
| lvlshift_dead_min, lvlshift_dead_max (own rows): dead time of both phase pairs, block bench | 0.3-3 ns | 0.63-0.88 ns | 2.14-2.76 ns | 0.70-0.97 ns | CI, schematic |
| lvlshift_overlap (own row) | 0 | 0 | 0 | 0 | CI, schematic |
| lvlshift_vgs, lvlshift_vgd, lvlshift_vds (own rows): largest of lvlshift's HV devices, VIN 3.6 V | <= 3.65 V | 3.702 V | 3.706 V | 3.698 V | CI, schematic |
| logic_bench: failures of the decoder's bench around the model, 32 codes, RTL and gates | 0 | 0 | | | CI |
| logic_reset: unknown outputs in the Icarus reset test, TRIM driven and undriven | 0 | 0 | | | CI |
| flow_slack_slow, flow_slack_fast: worst slack, 5 % derate (hold binds) | >= 0 ns | 0.4313 / 0.1768 ns | | | CI, routed |
| flow_route: violations after detailed routing | 0 | 0 | | | CI, routed |

The chopper runs in the rows above except where a row says "held". The line step with the
chopper running (psrr_chopped) reads 3.6-5.2 dB below the same step held, and its area term tau
is 1.30-1.90 times the held one: the running amplifier delivers 0.56-0.80 of its held-phase Gm
(gm_ratio), against the 0.85 aimed at. The demodulator and the NMOS mirror's switches change
phase a delay after the input chopper (clkin's starved stages, lvlshift's delayed shifter);
the 4 fF that ended the simulator's stops on the starved stages' series nodes share charge
with them and cut that delay to 1.7 / 3.7 / 0.3 ns at tt / slow_cold / fast_hot, and larger
stage capacitors that restore it brought the stops back (doc/design_notes.rst). The model takes
the chopped Gm, so its PSRR is that of the running loop and lies 2.0-5.4 dB under the held
.ac that model_psrr compares it with; the three model rows are missed where the ratio is
lowest. The row `model_g_gnd` was added to catch the second planted circuit fault
(tests/faults/ea_cascode_lost.patch, the output NMOS cascodes' gates strapped to VIN), which it
does (243.5-414.0 nS against 120 nS at every corner and VIN in the CI). It guards GATE's conductance to ground, which sets the
PSRR at low frequency and the line error. The level shifter's devices see 3.70-3.71 V on clock
edges against 3.65 V (F2); its dead time and the absence of overlap are met.

The records outside CI (crossings, D1, D2, D8, D10, E7, the trim with VREF off, the trim bench's
settling) and their runs are in doc/design_review.rst. D8 (device stress) is open there and in
signoff/pending; D10 (the line step with the chopper running) is now the row psrr_chopped.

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

The clean-clone CI of 76bc9dc took 50 min on this machine (8 cores, 2975 s), within the 60 min
asked and above the 45 min aimed at next and the specification's 30; the finding stays open in
signoff/pending (d9_ci_time). A second clean-clone CI, of 1e006e5 (these documents and the
stress record since, and the trim bench's templates with the same deck text), printed the same
figures for every row in 2545 s (42 min, 2026-12-25 06:36-07:18; 404 run-minutes): the same
runs take up to a fifth longer or shorter from one CI to the next on this machine, so the
table below is one sample. The unit tests and the builds took under a minute, then the two
sign-offs ran side by side: signoff/ldo.toml on all cores (49 min: 2697 s of rows and 269 s of
faults) and signoff/ea.toml on three (48 min: 969 s of rows, 1908 s of faults). The table
gives each bench's runs as they ran there, up to eleven ngspice runs sharing eight cores
(model_fit runs two of its own). A run's time is taken from its folder (first file written to
last); the sum is over its runs, 476 min in all.

| configuration | bench | runs | sum of run times | longest run |
|---|---|---|---|---|
| ldo | trim (output_error 18, output_error_mismatch 20) | 38 | 156 min | 5.7 min |
| ea | offset under the planted mirror fault | 15 | 62 min | 5.4 min |
| ldo | psrr_chopped | 6 | 52 min | 10.9 min |
| ea | offset (ea_offset, 3 corners x 5 samples) | 15 | 45 min | 3.8 min |
| ldo | model | 6 | 32 min | 6.3 min |
| ldo | step | 3 | 26 min | 9.6 min |
| ldo | reg | 3 | 16 min | 5.8 min |
| ldo | model_fit | 6 | 16 min | 3.0 min |
| ldo | model_fit under the planted cascode fault | 6 | 14 min | 2.6 min |
| ldo | vin_step | 3 | 13 min | 4.7 min |
| ldo | iq | 1 | 6 min | 6.0 min |
| ldo | psrr | 6 | 6 min | 1.0 min |
| ldo | lvlshift_stress | 3 | 6 min | 2.0 min |
| ldo | stab | 3 | 5 min | 1.7 min |
| ldo | blk_lvlshift | 3 | 5 min | 1.9 min |
| ldo | start | 3 | 4 min | 1.4 min |
| ldo | logic | 1 | 3 min | 3.0 min |
| ldo | codes | 1 | 2 min | 2.5 min |
| ldo | logic under the planted sign-bit fault | 1 | 2 min | 2.3 min |
| ldo | noise | 3 | 2 min | 0.8 min |
| ldo | dropout | 1 | 1 min | 1.4 min |
| ldo | flow | 1 | 1 min | 1.1 min |
| ea | DRC, LVS, extraction, the planted layout fault | | under 1 min | |

The CI of 4b10990 took 82 min (733 run-minutes). Since then the chopped transients of
`trim`, `reg`, `step` and the model's block fit integrate with the trapezoidal rule and
solve with KLU, `offset` and `iq` with KLU alone, and when the calibration gives code 0 (all
38 trim commands in this CI) the trim's point run reads each load once in two clock bursts
instead of reading code 0 twice in four; each change was run against the old bench first, and
its readings and CPU time are in doc/design_notes.rst (CI time: trapezoidal integration, KLU
and a two-burst trim point). `psrr_chopped` keeps gear and the default solver: with KLU its
chopped run at slow_cold, 3.6 V stopped in the CI of 12e7b68 (51 min, SIGNOFF FAIL on that run
alone), and the trapezoidal rule moved its figure by 0.4 dB. A chopped microsecond of the
whole regulator (tt, 3.3 V, 1 mA) costs 48 s of CPU with gear and about 35 s with the
trapezoidal rule; about a quarter of it goes to clkin's delay stages, and a diagnosis run with
the decoder's outputs held by sources in place of its 238 transistors, which sit still in the
runs, took 30 % less (doc/design_notes.rst); what is left of
the time is chopped transients, with the planted mirror fault's 15 offset runs, which the
fault does not move out of ea_offset, now second only to the trim.

