.. ---------------------------------------------------------------------------------------------
.. design_review.rst    review findings, their fixes and tests
.. ---------------------------------------------------------------------------------------------

Design review
=============

The plan was reviewed before the first circuit (findings D1 to D10), after it (E1 to E7) and
once more after its second revision (E8 to E12), and a second review of the plan added two cases.
The review after the specification was built ran the circuit with its chopper going (F1 to F14;
F12 stands beside F2). F3, F7, F8, F10, F11 and F14 are planned and not yet built.
Each finding was answered by a change to the plan and by the test or run named below. No limit
was eased.

1. Findings and their tests
---------------------------

The table gives for each finding the case that fails, its severity, the fix (or the reason for
none), the test or run that covers it, and its result with the run that made it. "CI" is the
clean-clone run named in the README; a single bench at one corner is named by its bench, corner
and time of day (2026-12-23, UTC). Each result says whether ``ea`` was simulated as drawn in
``ea.sch`` (schematic ea) or as extracted from its layout (extracted ea); the other blocks are
schematics throughout. Runs on commits 636a14a to c307092 predate the shorter M8 and the
leakage bleeds in gatectl (commit 4fee7ac, doc/design_notes.rst); the CI run named in the
README repeats every row after them.

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 22 18 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - D1
     - tt, VIN 3.3 V, 1 mA: the demodulator moved the mirror drains' charge between GATE and N1 at each edge, +2.4 % at VOUT
     - high
     - low-voltage cascodes on both output mirrors; choppers at the cascode sources
     - ``make record-d1``: VOUT chopper running minus frozen, VIN 1.6 and 3.6 V, every corner, limit 0.1 %
     - met at every corner: tt +0.025 / -0.040 %, slow_cold +0.054 / -0.077 %, fast_hot +0.030 / +0.060 % (VIN 1.6 / 3.6 V; ``make record-d1`` on 636a14a, 11:54-12:10, schematic ea; 2.2)
   * - D2
     - ss, -40 C, VIN 1.5 V: transmission-gate dead band at N1, GATE and the inputs opened the loop
     - high
     - single-type switches at the cascode sources; input chopper PMOS with its wells on the signal side, NMOS halves kept for VFB below 0.7 V (doc/design_notes.rst)
     - ``make record-d2`` (``held.py ea``): Ron x C of every switch that is on, from a settled held phase, VIN 1.44 V, limit 2 ns; ``regulation`` at slow_cold
     - met: largest Ron x C 0.42 ns at slow_cold, 0.48 ns at tt (``make record-d2`` on c307092, 13:06-13:17, extracted ea; 2.5); ``regulation`` at slow_cold 1.2007 V (``reg``, 12:41-12:44, extracted ea)
   * - D3
     - PSRR, line and load error set by the EA's output conductance, 35-44 dB uncascoded
     - high
     - cascoded output mirrors (D1); the model takes g to GND and to VIN from block runs
     - ``psrr``, ``output_error``; ``model_psrr``
     - ``psrr`` met at every corner: worst 50.12 dB (fast_hot, 1.8 V; 13:08-13:09, extracted ea), 50.90 dB in the CIs of 2f290f3 and d3d436f; ``output_error`` met, worst 0.64 % (fast_hot, 125 C, 1.6 V; CI of d3d436f, extracted ea); ``model_psrr`` met, the model within 0.07 dB of the transistors at 1 kHz and 0.13 dB at 10 Hz at every corner, 1.8 and 3.6 V; GATE's conductance to ground at 10 mA 45-82 nS from the block fit (``model_g_gnd``), above the 20-50 nS estimated here at 3.6 V (CI of 3d025f8, model and extracted ea)
   * - D4
     - weak-inversion pair with Cc 10-20 pF: PM 20-45 deg, loop gain near 0 dB up to fclk
     - high
     - Cc 40 pF, Rz nulling the RHP zero only, bleed from the same bias, UGF 0.3-0.6 MHz
     - ``stab`` (worst PM over 0-10 mA, both phases, loop gain at fclk); ``ripple``
     - PM 70.2 deg (tt), 74.0 deg (slow_cold), 68.4 deg (fast_hot), worst over 0-10 mA and both phases (``stab``, 13:00-13:11, extracted ea); ripple 0.40 / 0.96 / 0.75 mVpp (``step``, 11:53-12:32)
   * - D5
     - VIN 3.3 V: the input chopper's charge on VFB's 33 kohm against VREF's few ohms, 0.8 % at VOUT
     - medium
     - PMOS input switches of minimum size; a series rppd in VREF's path equal to VFB's tap resistance
     - the D1 record; ``offset`` with VFB from the divider itself (E10)
     - VREF's series rppd against VFB's tap resistance; the D1 record met; ``offset`` met (E10)
   * - D6
     - TRIM = 0 at an end tap: start at 1.152 or 1.248 V; no centre tap; undriven pins
     - high
     - two's-complement code, 00000 = nominal, taps at 1.2 V x (1 + 0.0026 (k + 0.5)); weak pull-downs on TRIM
     - ``startup`` and ``regulation`` at code 0; ``codes`` over all 32 codes; ``blk_fbdiv`` with open pins
     - ``startup`` 1.2010 / 1.2005 / 1.2055 V (tt / slow_cold / fast_hot, ``start``, 12:44-13:34, extracted ea); open TRIM pins select code 0 at every crossing (``blk_fbdiv``, 2.1)
   * - D7
     - a 1-5 us VIN ramp before the bias is up: VOUT ~2.6 V, over the LV rating of 1.65 V
     - high
     - BOK from bias holds GATE at VIN until the bias is up (soft start); GATE clamp in gatectl (E3)
     - ``start`` prints ``vout_max_v`` after a 1 us ramp; ``vin_step`` rows (1, 3, 10 us ramps)
     - ``start`` after the 1 us ramp: VOUT at most 1.5552 V (tt), 1.2005 V (slow_cold), 1.5238 V (fast_hot), under 1.65 V (12:44-13:34, extracted ea); ``vin_step`` under E3
   * - D8
     - VIN 3.6 V: HV VGS rated 3.3 V; pass L 0.45 um below its rated length
     - medium
     - rated lengths wherever VGS or VDS can exceed 1.65 V (pass L 0.5 um); the datasheet states the 9 % over 3.3 V
     - ``make record-stress``: largest abs(VGS), abs(VDS) per device over the transient benches, each corner
     - open: lvlshift's switching devices reach 3.93 V against the HV 3.6 V at fast_hot; fbdiv's TRIM pull-downs read 3.48-4.04 V from a floating node; every run completes (the record's commands on 76bc9dc, 2026-12-25 06:12-06:35, extracted ea; 2.3; signoff/pending)
   * - D9
     - ~550 PSP devices chopped at 20 MHz: 240-440 CPU-min of trim runs
     - medium
     - short chopped transients from a frozen start, time step capped at 5 ns, reltol 1e-3, no caching
     - CI's time (README)
     - see E6 (CI of d3d436f: 54 min)
   * - D10
     - with the chopper running, switched paths add ~1.9 uS at GATE and a line path: PSRR ~34 dB while .ac prints 44-48 dB
     - medium
     - D1 and D5 remove the paths; the .ac row stands as specified
     - ``make record-d10``: a VIN step with the chopper running, VOUT averaged over whole periods, against ``psrr`` (within 3 dB)
     - missed: the chopped line rejection at 1 kHz is 4.7-7.8 dB below the held step and the .ac, down to 44.37 dB at fast_hot, 1.8 V (``make record-d10`` on c307092, 12:34-13:44, extracted ea; 2.6; signoff/pending)
   * - E1
     - tt, 1 mA: chopped minus frozen +0.025 % at 1.6 V, -0.24 % at 3.6 V
     - high
     - the input chopper's NMOS halves driven from a clamped rail (VCL, about 1.7 V) by P1N/P2N from lvlshift
     - ``ea_offset`` of the drawn block at every corner with 5 samples; the D1 record at every corner
     - ``ea_offset`` met: tt +0.13 to +0.42 mV, slow_cold -0.13 to +0.46 mV, fast_hot +0.77 to +1.07 mV, 5 samples each (CI of d3d436f, extracted; 2.8); the D1 record met at every corner (D1)
   * - E2
     - ss, -40 C, VIN 1.5 V, 0.1 to 10 mA in 1 us: undershoot 224.9 mV
     - high
     - fast GATE sink in gatectl below 1.130 V, in proportion to the error, armed only after start-up
     - ``undershoot`` at every corner; ``iq``
     - met: undershoot 121.9 / 119.8 / 124.1 mV (tt / slow_cold / fast_hot), ``iq`` 138.9 uA (tt), in the CI of d3d436f (extracted ea)
   * - E3
     - 1 us start ramp: VOUT 2.064 V (tt), 2.324 V (fast_hot); 1.8 to 3.6 V in 1 us while regulating: 2.363 V
     - high
     - GATE clamp in gatectl above about 1.45 V, in proportion to the excess, with a VOUT shunt
     - the project's rows ``vin_step_max`` and ``vin_step_min`` at every corner; the D8 record
     - met: ``vin_step_max`` 1.580 / 1.589 / 1.554 V and ``vin_step_min`` 1.045 / 1.022 / 1.063 V (tt / slow_cold / fast_hot, CI of d3d436f, extracted ea); a clock-running run at tt on 636a14a agreed with the held one within 15 mV (12:41-13:11)
   * - E4
     - slow_cold: the held-phase operating points of ``stab``, ``psrr`` (3.6 V) and ``noise`` failed; each run waited 5 minutes
     - high
     - each held phase starts from a settled transient (wrnodev read back as .nodeset), two ngspice runs in one command bench
     - ``phase_margin``, ``psrr``, ``noise`` at slow_cold; the D2 record
     - met: every figure printed at slow_cold: PM 74.8 deg, PSRR 53.65 / 54.04 dB (1.8 / 3.6 V), noise 27.5 uVrms (estimate) (CI of d3d436f, extracted ea)
   * - E5
     - trim runs shared one calibration file between commands
     - medium
     - each trim command runs its own calibration
     - ``benches/trim_bench.py`` and its unit tests; CI's time table
     - each trim command calibrates itself (benches/trim_bench.py, tests/test_trim_bench.py); the 38 trim commands ran and met in the CI of d3d436f (output_error worst 0.64 %, output_error_mismatch worst 0.40 %)
   * - E6
     - 52 min of CI before extraction, the analog configuration and the faults
     - medium
     - code 0 and the trimmed code in one point run; no bench waiting on a failing operating point; faults on short benches; shorter frozen starts where the settle record (2.9) shows them settled; trim readings of 5 periods in clock bursts, on KLU; the two sign-offs side by side; trapezoidal integration and KLU on the chopped transients where they read the same; the trim point in two bursts when the trimmed code is 0
     - the README's CI time table, at most 60 min
     - met: the clean-clone CIs of 76bc9dc and 1e006e5 took 50 and 42 min (README, CI time); d3d436f had taken 54 min, then the running chopper's delay stages and rows brought 4b10990 to 82 min; 2f290f3 had taken 68 min and 59c32ca 61 min. The shorter trim readings moved mismatch samples by up to 0.7 mV (0.06 %) (doc/design_notes.rst)
   * - E7
     - how long the running chopper takes to recover from a load step was never measured
     - medium
     - a record of the load step with the clock running throughout, at each corner
     - ``make record-e7``: settling time to 1 mV
     - settling to 1 mV after 0.1 to 10 mA: 2.75 / 4.55 / 2.20 us, after the release 3.65 / 5.90 / 2.65 us (tt / slow_cold / fast_hot); settled levels within 0.05 % of ``step``'s paused-clock levels, so ``step`` keeps its pause (``make record-e7`` on cfdf0f4, 12:17-13:56, extracted ea; 2.7)
   * - E8
     - a clamp at 1.32 V would fire on the ordinary load release (1.41 V) and pull VOUT down
     - high
     - clamp acts above the highest ordinary peak and below 1.65 V, in proportion to the excess
     - ``step`` prints VOUT's least value after the release and the clamp's peak current; ``reg``, ``iq``, ``psrr`` print the clamp and sink currents
     - met: the release peak with the clamp: clamp peak 0.01 uA (tt), 27 uA (slow_cold), 0.44 uA (fast_hot) (``step``, 11:53-12:32); clamp and sink in regulation at most 0.34 uA (``psrr`` fast_hot on c307092, before the leakage bleeds) and 2.4 nA in ``blk_gatectl`` at fast_hot after them (12:58)
   * - E9
     - tt, 10 mA, VIN 3.6 to 1.5 V in 1 us: VOUT fell to -0.53 V
     - high
     - the GATE sink of E2 with a VOUT boost, acting below about 94 % of VOUT
     - ``vin_step_min`` (VOUT >= 1.0 V) at every corner
     - met: ``vin_step_min`` 1.045 / 1.022 / 1.063 V (tt / slow_cold / fast_hot, CI of d3d436f, extracted ea)
   * - E10
     - VFB tied to VOUT while VREF keeps 11.9 kohm: up to 3 mV of differential offset
     - high
     - ``offset`` takes VFB from the divider itself at code 0, the LV domain on the 1.2 V VOUT, offset = <V(VFB)> - <V(VREF)>
     - ``offset`` at every corner, 5 samples
     - met: see E1
   * - E11
     - once ``ea`` is extracted, ``noise`` named schematic instances that no longer exist
     - high
     - chopped devices selected in the simulated netlist by their nets, with a unit test that fails on an empty group
     - ``noise`` on the extracted ``ea``; tests/test_spice_run.py
     - met: ``noise`` on the extracted ea finds 8 pair fingers, 10 PMOS mirror and 4 NMOS mirror devices; 31.9 / 27.4 / 41.4 uVrms (13:00-13:06); tests/test_spice_run.py fails on an empty group
   * - E12
     - at 1 kHz the model's agreement cannot see g_gnd; a lost cascode may escape
     - medium
     - the model bench also compares at 10 Hz; circuit fault 2 (the output NMOS cascodes' gates on VIN) is aimed at GATE's conductance to ground from the model's block fit, since the 10 Hz PSRR stayed above 50 dB under it (doc/design_notes.rst)
     - ``model`` and ``model_fit`` at every corner, 1.8 and 3.6 V; fault 2 on ``model_g_gnd``
     - met: ``model_psrr_10hz_error`` at most 0.13 dB, ``model_psrr_10hz`` at least 52.36 dB (fast_hot, 1.8 V); fault 2 caught, GATE's conductance 0.24-0.41 uS against the row's 120 nS (CI of 3d025f8)
   * - Case 1
     - a fast VIN rise while regulating overdrives VOUT (72 uA needed into GATE against 24 uA of slew)
     - high
     - the GATE clamp of E3
     - ``vin_step`` rows at every corner
     - met: see E3 and E9
   * - Case 2
     - a decoder and divider numbered in opposite directions pass ``regulation`` and trim the wrong way
     - high
     - the rule SEL_N[k+16] selects the tap of trim k, stated in the decoder and the divider; rows ``trim_codes`` and ``trim_steps_min``; the trim with VREF 3 % high and low
     - ``codes`` at tt; ``make record-trim-vref``
     - ``codes`` at tt: met in the clean-clone CI of d3d436f, 0.084 % worst and 0.243 % least step (extracted ea; it now starts from VIN = 0, since its first operating point with VIN up had failed in the CI of 2f290f3); the trim with VREF 0.97 / 1.03 V at tt, 27 C: 0.19-0.22 % after the trim (``make record-trim-vref`` on 9610db8, 12:57-13:21; 2.4); with five mismatch samples each, 0.011-0.246 % (``make record-trim-vref-mismatch`` on 042711c, 2026-12-24 05:46-06:06, extracted ea; 2.4)
   * - Trim code
     - VOUT0 1.156 V: trim.py prints +15, the nearest tap +14
     - low
     - datasheet 6 and trim.py name the straight line
     - trim.py against the taps' formula, computed
     - 5 of 25 readings 1.152-1.248 V take the neighbour, about one step off
   * - F1
     - tt, VIN 3.6 V, extracted ea with its neighbours, GATE held, VFB stepped: chopped Gm 0.56 of held; the chopped line step 44.4 dB at fast_hot, 1.8 V
     - high
     - the demodulator and the NMOS mirror's switches on delayed phases (clkin's starved delay from IEA1, a second shifter in lvlshift); the input chopper on the early phases
     - ``psrr_chopped`` (the project's row, >= 45 dB, every corner, 1.8 and 3.6 V, with tau chopped / held); ``model_fit`` prints the Gm ratio at every corner
     - ``psrr_chopped`` met at every corner and VIN in the clean-clone CI of 76bc9dc: 45.92 dB least, at fast_hot, 1.8 V (51.07 / 50.56 dB at tt, 50.22 / 49.74 dB at slow_cold, 49.04 dB at fast_hot, 3.6 V), 3.6-5.2 dB under the same step held; Gm ratio 0.561-0.797 (``model_fit`` in the same CI, least at fast_hot, 1.8 V); the 4 fF on clkin's series nodes that ended the simulator's stops shortened the delay by charge sharing (1.70 / 3.65 / 0.30 ns at tt / slow_cold / fast_hot, against 4.30 / 6.00 / 1.88 ns before), and larger stage capacitors that restore it brought the stops back; the target of 0.85 is not met and stays in signoff/pending with its attempts (doc/design_notes.rst)
   * - F2, F12
     - tt, VIN 3.6 V, clocked: the feedback inverters' overshoot put 3.705 V across MN2B
     - high
     - dummies on the delayed shifter, smaller P1/P2 drivers, edge capacitance on X1/X2, E1D/E2D, P1B/P2B, the A/B dummies 2 um; drivers on rails referred to their switches not built
     - ``lvlshift_vgs``, ``lvlshift_vgd``, ``lvlshift_vds`` (largest of lvlshift's HV devices on its block bench, VIN 3.6 V, every corner, 3.65 V); ``lvlshift_dead_min``, ``lvlshift_dead_max``, ``lvlshift_overlap``
     - not met: 3.702 / 3.706 / 3.698 V at tt / slow_cold / fast_hot (``lvlshift_stress`` in the clean-clone CI of 76bc9dc); 3.655 V was reached only with a dead time over 3 ns at VIN 1.5 V (doc/design_notes.rst), so the three rows stay in signoff/pending; dead time 0.63-2.76 ns, no overlap, at every corner (``blk_lvlshift``, same CI)
   * - F4
     - ``reg``, ``d1`` and the trim calibration drew 1 mA from t = 0; VOUT -0.70 V during the ramp and the run stopped
     - medium
     - the fixture's load held at 0 until 3 us after the ramp, then a 1 us edge; ``codes``, ``offset`` and ``plot_codes`` alike; stress.py refuses every reading of a run that stopped
     - every deck and record; tests/test_stress.py
     - met in the decks; the remaining stop on the schematic ea taken apart (N1 without wiring capacitance at the bias start, doc/design_notes.rst) and not mended, so ``ramp_abort_schematic_ea`` stays open; the stress record ran at every corner on 76bc9dc with no run stopped, and devices still exceed their ratings (2.3, ``d8_over_rating``)
   * - F5
     - the model took Gm from the held .ac, so ``model_psrr`` compared held with held
     - medium
     - the model's Gm from the chopped block transient over whole periods; g_gnd and g_vin from the held .ac; the logic bench's parameters from the same run's block fit
     - ``model``, ``model_fit`` at every corner; tests/test_model_bench.py, tests/test_logic_sim.py
     - the running loop's PSRR lies 2.0-5.4 dB under the held .ac (``model`` in the clean-clone CI of 76bc9dc); ``model_psrr`` and ``model_psrr_10hz_error`` are missed at tt, 1.8 V and at fast_hot, ``model_psrr_10hz`` at fast_hot, 1.8 V (47.12 dB), where the Gm ratio is lowest, and stay in signoff/pending; the cascode fault caught, 243.5-414.0 nS against 120 nS at every corner and VIN (same CI)
   * - F6
     - the PMOS diodes one unit each in different rows; spines sorted by name (DA-DB 17.3 fF, INA-INB 11.2 fF, INB-N1 7.3 fF, GATE-VFB 7.3 fF)
     - medium
     - diodes and copies of one 2 um unit in a two-row common centroid; spines in an explicit order with GND shields round every pair member
     - ``make record-coupling`` (layout/coupling.py, tests/test_coupling.py); DRC, LVS, ``ea_offset``
     - coupling between pair members 0.11-1.70 fF, one-sided couplings 0, clock nets within 0.09 fF of both members (doc/ea_layout.rst); DRC and LVS clean; ``ea_offset`` met in the clean-clone CI of 76bc9dc: tt -0.09 to +0.24 mV, slow_cold -0.59 to +0.02 mV, fast_hot +0.51 to +0.82 mV; with the demodulator's first delay (CS1/CS2 1.6 um) fast_hot had missed, 2 of 5 samples at 2.1-2.34 mV; the planted mirror fault is no longer caught (-1.73 to +1.58 mV, same CI; signoff/pending)
   * - F3
     - tt, VIN 3.6 V, 1 mA, VOUT shorted through 1 ohm: 497 mA, GATE at 0 V; on release VOUT 3.59 V
     - high
     - a sense PMOS in the pass array and a limit in gatectl, 20-45 mA into a short (planned)
     - ``short`` (planned)
     - not built, not yet run
   * - F7
     - the decks' measurement lines have no known-answer tests; the datasheet's blanket condition range; the plot test skips without matplotlib
     - medium
     - short tests on small circuits with known answers (planned)
     - tests/ (planned)
     - not yet run; tests/test_line_step.py and tests/test_model_bench.py check the line step and the chopped Gm on known signals; tests/test_plots.py still skips without matplotlib
   * - F8
     - ``step``, 10 to 0.1 mA release: 253-278 mV over 1.2 V
     - medium
     - the GATE clamp's onset lowered (planned)
     - a row on ``overshoot_mv`` (planned)
     - not built; the release reads 226.3 / 263.8 / 241.8 mV at tt / slow_cold / fast_hot (``step`` in the clean-clone CI of 76bc9dc, printed, not yet a row)
   * - F9
     - CI took 57-68 min against the 30 aimed at
     - medium
     - no time-step breakpoints from a held clock; step caps of the block benches only where the edges need them; fewer chopped microseconds where a record shows them settled (not yet)
     - the README's CI time table
     - the clean-clone CIs of 76bc9dc and 1e006e5 took 50 and 42 min with the same figures (2975 and 2545 s; 82 min for 4b10990, 90 min for 4583e4d): trapezoidal integration and KLU on the chopped transients where they read the same, the trim point in two bursts when the trimmed code is 0 (doc/design_notes.rst); within 60 min, not yet within the 45 min aimed at next or the specification's 30, so ``d9_ci_time`` stays in signoff/pending
   * - F10
     - tt, VIN 3.6 V, 1 ohm short: the armed GATE sink and the boost overpower a small limit
     - high
     - the limit resets the arming latch (planned)
     - ``short`` (planned)
     - not built, not yet run
   * - F11
     - slow_cold, VIN 1.5 V, VOUT 20-45 mV: a held sense drain cannot follow VOUT
     - high
     - sense drain on VOUT, current read on the source side (planned)
     - sense ratio record (planned)
     - not built, not yet run
   * - F13
     - tt, 3.3 V, no load: 138.9 uA leaves 11.1 uA for the delay and the current limit
     - high
     - the delay in the 1.2 V domain, starved from IEA1; F1 and F3 together within 9 uA of 138.9 uA
     - ``iq``
     - ``iq`` 146.6 uA with the delay (clean-clone CI of 76bc9dc): 7.7 uA of the 9 uA taken, 1.3 uA left for F3's limit against its 2 uA idle budget; the limit is not built
   * - F14
     - IEA spans 2.0:1 over corners, so a threshold copied from it cannot hold 20-45 mA
     - high
     - threshold from VREF over an rppd (planned)
     - ``short`` at every corner (planned)
     - not built, not yet run

2. Records outside CI
---------------------

Records are runs too long for CI, made by a make target and kept here with the run that made
them, failures too.

The records of 2.1 to 2.4 simulate the schematic netlists (the error amplifier as drawn in
``ea.sch``, not extracted); those of 2.5 to 2.8 simulate the extracted amplifier, as
records/records.toml now does for every record. Each ran with one ngspice run at a time. Each run is
named by its make target or command, its corner, its ``--at`` values, the commit and the time
(UTC, 2026-12-23).

2.1 Crossings
~~~~~~~~~~~~~

Each block bench was run once at the four crossings of the corners' ranges. They are corners of
records/records.toml, listed in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - VIN
     - Temperature
     - rppd, MIM
     - Clock high
   * - slow_cold_3v6
     - ss
     - 3.6 V
     - -40 C
     - wcs
     - 1.08 V
   * - fast_hot_1v5
     - ff
     - 1.5 V
     - 125 C
     - bcs
     - 1.32 V
   * - slow_cold_rc_bcs
     - ss
     - 1.5 V
     - -40 C
     - bcs
     - 1.08 V
   * - fast_hot_rc_wcs
     - ff
     - 3.6 V
     - 125 C
     - wcs
     - 1.32 V

``make record-crossings`` at 9610db8 (circuits as in 636a14a) ran ``blk_bias``,
``blk_lvlshift`` and ``blk_gatectl`` at all four corners (11:56-12:03), and ``blk_fbdiv`` ran
one corner a run at the passive crossings (13:38-13:42). Every block kept
working. The main figures are given in the next table against what each block must do.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow_cold_3v6
     - fast_hot_1v5
     - slow_cold_rc_bcs
     - fast_hot_rc_wcs
     - Needed
   * - bias: IEA1 = IEA2 (uA)
     - 2.13
     - 4.09
     - 2.72
     - 3.24
     - within the 2.08-4.17 uA of slow_cold and fast_hot
   * - bias: bleed at VOUT 1.2 V (uA)
     - 29.7
     - 56.7
     - 37.7
     - 45.1
     - 28.9-57.9 uA
   * - bias: BOK high, glitch (100 us / 1 us ramp)
     - yes, 0 / 0
     - yes, 0 / 0
     - yes, 0 / 0
     - yes, 0 / 0
     - BOK at VIN, no glitch
   * - bias: VIN at BOK, 100 us ramp (V)
     - 1.01
     - 0.60
     - 0.91
     - 0.70
     - below 1.5 V
   * - lvlshift: dead time, least / largest (ns)
     - 0.76 / 0.77
     - 2.45 / 2.49
     - 2.42 / 2.49
     - 0.87 / 0.89
     - 0.5-3 ns
   * - lvlshift: least dead time with 15 fF (ns)
     - 0.59
     - 1.94
     - 1.94
     - 0.68
     - at least 0.5 ns
   * - lvlshift: overlap, both on in the ramps
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - lvlshift: VIN current at 20 MHz (uA)
     - 40.2
     - 11.4
     - 10.4
     - 36.5
     - (printed)
   * - gatectl: sink unarmed / idle (uA)
     - 0.00001 / 0.00001
     - 0.12 / 0.19
     - 0.00001 / 0.00001
     - 0.12 / 0.25
     - at most 1 uA
   * - gatectl: clamp, boost idle (uA)
     - 0.002, 0.00001
     - 0.08, 0.40
     - 0.00001, 0.00001
     - 0.15, 0.61
     - at most 1 uA
   * - gatectl: sink on (1 uA) at VOUT (V)
     - 1.108
     - 1.146
     - 1.127
     - 1.137
     - about 95 % of VOUT
   * - gatectl: sink at 1.10 / 1.05 V (uA)
     - 67 / 269
     - 128 / 303
     - 97 / 249
     - 86 / 295
     - about 90 uA, in proportion
   * - gatectl: clamp on (1 uA) at VOUT (V)
     - 1.482
     - 1.437
     - 1.464
     - 1.438
     - above the 1.41 V release peak, below 1.65 V
   * - gatectl: clamp at 1.55 / 1.60 V (uA)
     - 114 / 252
     - 151 / 267
     - 109 / 206
     - 134 / 275
     - about 100 uA

The VIN current of the level shifter at slow_cold_3v6 (40.2 uA) is the largest of any corner
(29.1 uA at tt). It is the switching charge of 4 x 40 fF at 3.6 V and 20 MHz and has no row of
its own. Its share of the quiescent current is judged by ``iq`` at tt.

``blk_fbdiv`` cannot run on several corners of different VIN in one signoff run, because it
never uses ``{vdd}`` (the divider and decoder sit on VOUT), so the target runs one corner a
run. At slow_cold_rc_bcs / fast_hot_rc_wcs it gave a worst tap error of 0.086 / 0.088 %, steps
of 0.251-0.271 %, one-hot selection, code 0 with open TRIM pins, settling in 50 / 55 ns and a
VFB source resistance of 11.5 / 12.5 kohm. At the VIN crossings (14:01-14:04 runs), where VIN does not
reach this block, slow_cold_3v6 / fast_hot_1v5 gave 0.086 / 0.088 %, the same steps, one-hot
selection and code 0 with open pins.

2.2 D1: chopped against frozen
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make record-d1`` at 636a14a (11:54-12:10) ran ``d1`` at each corner with VIN 1.6 and 3.6 V:
VOUT averaged over 40 whole periods with the chopper running, minus VOUT frozen in phase 2
just before the clock starts, at code 0 and 1 mA. The record is held to 0.1 %, and every case
meets it, as the following table shows.

.. list-table::
   :header-rows: 1

   * - Corner
     - VIN 1.6 V
     - VIN 3.6 V
   * - tt
     - +0.025 %
     - -0.040 %
   * - slow_cold
     - +0.054 %
     - -0.077 %
   * - fast_hot
     - +0.030 %
     - +0.060 %

The chopped VOUT was 1.2008 / 1.2006 V at tt, 1.2011 / 1.2000 V at slow_cold and
1.2024 / 1.2036 V at fast_hot (VIN 1.6 / 3.6 V), with 0.23-0.44 mVpp of ripple. The spread
between the VIN ends is 0.030-0.131 %, against 0.27 % at tt before the E1 fix.

2.3 D8: device stress
~~~~~~~~~~~~~~~~~~~~~

``make record-stress`` runs ``reg``, ``step``, ``start`` and ``vin_step`` with every node saved
and reads the largest abs(VGS), abs(VGD) and abs(VDS) of each MOS device. A run that stopped gives no
reading, and the record then prints none. The following table gives the three corners of the
record run side by side on 76bc9dc (``signoff sim records/records.toml stress --corner C``, the
commands of ``make record-stress``, 2026-12-25 06:12-06:35), extracted ea, each corner at its
own VIN.

.. list-table::
   :header-rows: 1

   * - Run
     - HV largest (V)
     - HV devices over 3.6 V
     - LV largest (V)
     - LV devices over 1.65 V
   * - slow_cold, 1.5 V
     - 3.618 (VDS xgatectl.xmpac, vin_step)
     - 13
     - 3.477 (VDS xfb.xmpdb[2], vin_step)
     - 10
   * - tt, 3.3 V
     - 3.615 (VDS xgatectl.xmpac, vin_step)
     - 17
     - 4.042 (VDS xfb.xmpdb[0], vin_step)
     - 10
   * - fast_hot, 3.6 V
     - 3.926 (VGD xlvl.xmng1, step)
     - 66
     - 3.889 (VDS xfb.xmpdb[2], vin_step)
     - 10

Every run completed; at tt ``step`` runs through since clkin's S3 has its 10 fF (it stopped at
33.38 us in the record on fec17e3 of 2026-12-24, which read 3.991 V at fast_hot). At fast_hot
the level shifter's switching devices reach 3.93 V (9 % over 3.6 V) on the clock edges of
``step``; its own rows on the block bench (``lvlshift_vgs``, ``lvlshift_vgd``,
``lvlshift_vds``) read 3.70-3.71 V and stay in signoff/pending. The other HV devices over
3.6 V are within 18 mV of it (``gatectl``, ``bias`` and ``lvlshift`` devices that see the whole
rail while VIN steps to 3.6 V in ``vin_step``). The LV devices over 1.65 V are the ten TRIM
pull-downs of ``fbdiv`` (xmpda, xmpdb), whose middle node floats in the start ramps of
``vin_step`` (design notes); they read up to 4.04 V at tt. D8 stays open in signoff/pending.

2.4 Review case 2: trim with VREF 3 % off
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make record-trim-vref`` at 9610db8 (12:57-13:21) ran the trim command at tt, 27 C, with the
calibration at VIN 3.3 V and the point readings at the row's VIN ends, 0 and 10 mA. The one-point
trim brings every case within the 1 % row, as the following table shows.

.. list-table::
   :header-rows: 1

   * - VREF
     - VIN
     - Calibration VOUT
     - Code
     - Untrimmed error
     - Trimmed error
   * - 0.97 V
     - 1.6 V
     - 1.16457 V
     - +12
     - 2.938 %
     - 0.220 %
   * - 1.03 V
     - 1.6 V
     - 1.23669 V
     - -11
     - 3.075 %
     - 0.194 %
   * - 0.97 V
     - 3.6 V
     - 1.16457 V
     - +12
     - 2.963 %
     - 0.189 %
   * - 1.03 V
     - 3.6 V
     - 1.23669 V
     - -11
     - 3.063 %
     - 0.198 %

The target goes on to the row's mismatch samples (five a case, twenty commands of about six
minutes each). They were stopped at 13:32: sample 2 at VREF 0.97 V and VIN 1.6 V gave code +12
and 0.214 % (untrimmed 2.951 %), and sample 1 failed its calibration at 1.034 us in the VIN
ramp (time step too small, as in the design notes). The other samples were not run then.

``make record-trim-vref-mismatch`` at 042711c (2026-12-24 05:46-06:06, extracted ea) ran the four
cases again with five fixed-seed mismatch samples each, all 24 commands to their end. Every
sample trims to code +11 or +12 at VREF 0.97 V and -12 or -11 at 1.03 V, and the trimmed error
stays within 0.011-0.246 % of 1.2 V (untrimmed 2.87-3.13 %); the four cases without mismatch
gave 0.193-0.245 %.

.. list-table::
   :header-rows: 1

   * - VREF
     - VIN
     - Codes (5 samples)
     - Untrimmed error
     - Trimmed error
   * - 0.97 V
     - 1.6 V
     - +11, +12
     - 2.873-3.057 %
     - 0.011-0.233 %
   * - 1.03 V
     - 1.6 V
     - -12, -11
     - 2.985-3.128 %
     - 0.017-0.205 %
   * - 0.97 V
     - 3.6 V
     - +11, +12
     - 2.898-2.996 %
     - 0.036-0.246 %
   * - 1.03 V
     - 3.6 V
     - -12, -11
     - 3.059-3.120 %
     - 0.035-0.225 %

2.5 D2: switch time constants at VIN 1.44 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make record-d2`` (``held.py ea``) settles the whole regulator at VIN 1.44 V and 1 mA, holds
each phase, and prints Ron x C for every node that a switch swaps, the switches and loads found
by their nets in the extracted netlist. The limit is 2 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - tau_max_ns
     - Run (c307092)
   * - slow_cold
     - 0.4235
     - 13:16-13:17
   * - tt
     - 0.481
     - 13:06-13:07

2.6 D10: line step with the chopper running
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make record-d10`` steps VIN by 50 mV to its corner value over 2 us at no load, with the
chopper running and then with CLK held low, and turns the settled VOUT shift and the area
under its deviation into a line transfer at 1 kHz. The held step agrees with ``psrr``'s .ac
within 0-1.7 dB, and a 100 ns edge gave the same result, so the chopped figure is taken as
the running amplifier's. The record misses its 3 dB test at every point, and at fast_hot,
1.8 V the running loop gives less than the 45 dB of the ``psrr`` row. The cause is not found
(doc/design_notes.rst); the finding stays open in signoff/pending.

.. list-table::
   :header-rows: 1

   * - Corner, VIN
     - Chopped / held (dB)
     - ``psrr`` .ac (dB)
     - Run (c307092)
   * - tt, 3.6 V
     - 48.45 / 53.19
     - 54.85
     - ends 12:45
   * - slow_cold, 3.6 V
     - 47.82 / 53.03
     - 54.23
     - ends 12:58
   * - fast_hot, 3.6 V
     - 47.78 / 52.99
     - 53.06
     - ends 13:17
   * - tt, 1.8 V
     - 49.85 / 55.77
     - 55.76
     - ends 13:26
   * - slow_cold, 1.8 V
     - 46.32 / 54.12
     - 54.13
     - ends 13:36
   * - fast_hot, 1.8 V
     - 44.37 / 49.89
     - 50.12
     - ends 13:44

2.7 E7: load step with the clock running
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make record-e7`` runs the 0.1 to 10 mA step and its release with the clock running from
0.1 us, never held, and reads settling on VOUT averaged over each 50 ns period. The settled
10 mA levels are within 0.05 % of ``step``'s levels with the clock paused, so ``step`` keeps
its pause.

.. list-table::
   :header-rows: 1

   * - Corner
     - Undershoot (mV)
     - Overshoot (mV)
     - Settling to 1 mV, step / release (us)
     - Settled at 10 mA (V)
     - Run
   * - tt
     - 121.1
     - 250.3
     - 2.75 / 3.65
     - 1.2005
     - 12:17-12:41
   * - slow_cold
     - 117.6
     - 275.6
     - 4.55 / 5.90
     - 1.2006
     - 13:11-13:28
   * - fast_hot
     - 122.6
     - 249.7
     - 2.20 / 2.65
     - 1.2024
     - 13:34-13:56

2.8 E1 and E10: offset of the drawn amplifier
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``offset`` (signoff/ea.toml) is the row ``ea_offset`` itself, run here as single benches on
commit 4fee7ac with 5 mismatch samples. It met at every corner once M8 was shortened and
gatectl got its leakage bleeds; before them fast_hot gave +3.13 to +4.65 mV (12:10 run,
doc/design_notes.rst). ``signoff run signoff/ea.toml`` on the same tree (13:20-13:43) ended
SIGNOFF PASS, both planted faults caught.

.. list-table::
   :header-rows: 1

   * - Corner
     - VIN
     - offset_mv, 5 samples
     - Run
   * - tt
     - 3.3 V
     - +0.13 to +0.42
     - 13:10-13:15
   * - slow_cold
     - 1.5 V
     - -0.14 to +0.46
     - 13:06-13:09
   * - fast_hot
     - 3.6 V
     - +0.77 to +1.07
     - 13:00-13:06

2.9 D9: settling margins of the trim bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make record-settle`` (benches/settle.sp) shows how soon the trim bench may read VOUT: the
frozen start from the VIN ramp (CLK low), and a chopped reading of 5 periods from 0.75 us
after the clock starts against the average over 1.0-1.5 us. Run on the working tree of 391ebdd
with benches/settle.sp added and fixture.inc not yet given its clock bursts (2026-12-23
21:30-21:36, extracted ea); values in mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - frozen, no load, at 5 / 10 / 15 us
     - frozen, 1 mA, at 5 / 10 / 12 us
     - chopped reading minus the longer window, 0 / 10 mA
   * - tt, 3.3 V
     - -0.001 / 0 / 0
     - +0.010 / 0 / 0
     - -0.059 / +0.019
   * - slow_cold, 1.6 V
     - -0.002 / 0 / 0
     - -707.9 / -0.029 / 0
     - -0.140 / +0.005
   * - fast_hot, 3.6 V
     - 0 / 0 / 0
     - +0.002 / 0 / 0
     - -0.128 / +0.010

At slow_cold with 1 mA VOUT is still rising at 5 us; the trim bench's calibration (1 mA) runs
at 27 C and 3.3 V and its clock starts at 15 us. The record covers nominal devices only: in
mismatch samples the shorter readings moved by up to 0.7 mV (doc/design_notes.rst, CI time).
