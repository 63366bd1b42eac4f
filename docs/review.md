# Review table: the design-review findings D1..D10

Each finding of the plan's review, the test or run that answers it, and its result with the
run that made it. "signoff sim" runs are single benches at one corner on the schematics (the
date and time are the run's); "CI" is the clean-clone `.ci/run` of commit 8fde16b (2026-12-22 23:40), which did not
finish (the machine stopped). "Stand-in run" means the error amplifier, pass device and ccomp schematics with
behavioural stand-ins for the other blocks (see docs/design-notes.md), used before those blocks
existed; it is not a sign-off figure.

| finding | test or run | result |
|---|---|---|
| D1 demodulator charge pumping | `make record-d1` (bench `d1`, records/records.toml): VOUT with the chopper running against frozen in each phase, tt, VIN 1.6 and 3.6 V, limit 0.1 % | VIN 1.6 V: 1.2009 V running, 1.2006 V frozen, +0.025 % (met). VIN 3.6 V: 1.1983 V running, 1.2011 V frozen, -0.24 % (missed; 2026-12-22 23:05 run). Open: the difference grows with VIN, as charge moved at the switch edges would; listed in signoff/pending. `reg` with the chopper running, CI run of 8fde16b: 1.1984 V (tt), 1.2009 V (slow_cold), 1.1993 V (fast_hot). |
| D2 dead band of the switches at slow_cold | bench `ea` (records/records.toml): the whole regulator at VIN 1.44 V, chopper held in each phase, Ron x C of every switch that is on, limit 2 ns | Not run on the whole circuit: its operating point does not converge at slow_cold (docs/design-notes.md). Stand-in run at ss, -40 C, VIN 1.44 V: worst Ron x C 0.46 ns (input chopper), 0.13 ns (demodulator), 0.05 ns (NMOS chopper). |
| D3 PSRR set by the EA's output conductance | `psrr` (rows psrr), `trim` (output_error), `model` (model_psrr) | `psrr` at tt: 55.2 dB (1.8 V), 54.5 dB (3.6 V); at fast_hot: 50.0 dB (1.8 V), 54.0 dB (3.6 V) (2026-12-22 22:44 runs); slow_cold in the README table. The model (model_psrr) is not built yet: pending. |
| D4 compensation | `stab`: worst PM over 0-10 mA in both phases, UGF, gain margin, loop gain at fclk (limit -20 dB); `step` ripple | tt: PM 71.8 deg, least UGF 0.61 MHz, GM 26.8 dB, T(fclk) -21.1 dB worst; fast_hot: PM 69.9 deg, least UGF 0.71 MHz, GM 26.4 dB, T(fclk) -20.6 dB (CI run of a62c5b3); slow_cold: no operating point (signoff/pending). Ripple at 10 mA once settled: 1.24 mVpp (tt), 0.43 mVpp (slow_cold), 1.38 mVpp (fast_hot) (03:20-03:30 runs; the earlier 6.5 mVpp at tt was read 1-2 us after the load edge, before the loop had settled). |
| D5 input-chopper charge on unequal impedances | VREF's series rppd (W 0.5 / L 23 um, 11.9 k) against VFB's source resistance (12.0 k at tt, `blk_fbdiv`); the D1 record | Matched at tt; the D1 record above (the VIN-dependent part at 3.6 V is open). |
| D6 code 0 at a centre tap, defined open pins | `start` and `reg` at code 0; `blk_fbdiv` with the TRIM pins open; `codes` | `start`: 1.2010 V (tt), 1.2005 V (slow_cold), 1.2044 V (fast_hot); `reg` at code 0: 1.1984 / 1.2009 / 1.1993 V (CI run of 8fde16b); open TRIM pins select code 0 at all three corners (`blk_fbdiv`); `codes`: all 32 codes in order, worst 0.085 % from the tap formula, least step 0.242 % (tt, 23:19). |
| D7 fast VIN ramp, step out of dropout | `start` prints `vout_max_v` after a 1 us ramp; `step` prints `overshoot_mv`; against 1.65 V | `start`: vout_max_v 2.063 V at tt and 2.324 V at fast_hot (missed: above 1.65 V); slow_cold 1.2005 V. `step` at tt: overshoot 210 mV, VOUT at most 1.41 V (met). Open with doc/design_review.rst case 1. |
| D8 device ratings at 3.6 V | a stress record over all transient benches: max VGS, VDS per device | Not yet run. Rated lengths are used (PMOS L >= 0.5 um, NMOS L >= 0.6 um wherever VGS or VDS can exceed 1.65 V; the pass device L 0.5 um). |
| D9 CI time | seconds per simulated us; the README's CI time table | `reg` at tt, reltol 1e-4: 6 us in 415 s (about 70 s/us with four other runs on the machine); reltol 1e-3: 3 us in 127 s (42 s/us, four runs side by side). With the time step capped at 5 ns: `reg` to 32 us in 91 s against 223 s, VOUT moved by 4 uV; a chopped us about 30 s (2026-12-23 01:36-01:50 runs, docs/design-notes.md). The trim points of a corner share one calibration: six points in 8 min on six cores. The whole CI run is timed in the README. |
| D10 frozen .ac against the running chopper | a 50 mV VIN step with the chopper running, VOUT averaged over whole periods, against `psrr` | Not yet run. |
