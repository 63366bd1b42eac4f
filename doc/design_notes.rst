Design notes: failures met, with cause and fix
==============================================

Each entry names the run that showed it. "Stand-in run" means a plain ngspice run of the error
amplifier, pass device and ccomp schematics with behavioural stand-ins for bias, clock path and
divider (ideal 3 uA sources, tanh-edged phases, an ideal 11.6k/58.4k divider); such runs are
not part of the sign-off and were used only to size the error amplifier before the other
blocks existed.

Commit 4b10990, named in several entries, belongs to a history that was not kept; its circuit,
benches and configuration were committed again unchanged as 4311684-d5ae572 (with the
documents in 43e6d2f). The CI of 76bc9dc read the same figures as the CI of 4b10990 on every
bench that has not changed since (psrr_chopped, psrr, stab, noise, dropout, start, vin_step,
codes and the level shifter's rows).

ea: a chopped offset that grew with VIN
---------------------------------------

- Seen: stand-in ``reg`` runs at tt: VOUT averaged with the chopper running was 7 mV (0.6 %) above
  the frozen-phase value at VIN 3.3 V and 11 mV at 3.6 V; INA-INB settled to the same 6.6 mV in
  both phases, so the offset did not alternate.
- Cause: the PMOS diodes M2A/M2B (W 8 / L 2 um) and their 1:4 copies put ~400 fF on the diode
  nodes DA/DB; with 1.5 uA a branch the mirror pole (gm/C) sat near 16 MHz, below the 20 MHz
  chopping frequency. The diode nodes carry the chopped signal, so the copies delivered a
  filtered, partly averaged current, and the charge the switches moved at each edge did not
  cancel.
- Fix: diodes W 4 / L 0.5 um and copies 4 x W 4 / L 0.5 um (pole above 100 MHz; their mismatch
  is chopped and their output resistance comes from the cascodes), and smaller chopper switches
  (NMOS W 4 -> 1 um, PMOS demodulator W 4 -> 2 um). The same stand-in run then gave 1.1983 V at
  VIN 1.6 V and 1.1991 V at 3.6 V against 1.1986 V ideal.

ea: the loop stuck after the 10 mA load step
--------------------------------------------

- Seen: stand-in ``step`` run at tt: VOUT fell to 0.79 V and stayed there while the load was
  10 mA; GATE stopped moving although the input pair was fully steered.
- Cause: with the pair steered, each input branch is starved in alternate half periods; the slow
  diode node of the starved branch (above) could not follow at 20 MHz, so both copies carried
  about the same current and the OTA's net output averaged to nearly zero: the chopped mirror
  lost its large-signal drive. The slew B It / Cc = 12 uA / 35 pF was also short of the GATE
  swing (0.4 V) needed within the 1 us edge.
- Fix: the fast mirror above, and It 3 -> 6 uA with Cc 35 -> 40 pF (slew 0.6 V/us; the pair
  moved to W 10 / L 1 um so that Gm, and with it the UGF, stayed near 0.6 MHz). Stand-in ``step``:
  undershoot 143 mV, load regulation 1.5 mV, ripple 4.3 mVpp at 10 mA.

ea: the PMOS-only input chopper opens the loop below VFB ~0.7 V
---------------------------------------------------------------

- Seen: in the stuck step run above, VFB fell to 0.69 V, where a PMOS switch with its gate at
  0 V has no overdrive (Vsg = VFB); the same holds while VOUT rises at start-up.
- Cause: a PMOS-only switch passes only signals above its threshold.
- Fix: NMOS halves (W 1 / L 0.6 um, gates P1/P2) beside the PMOS input switches, so the input
  chopper conducts from 0 V up. This departs from the plan's PMOS-only input chopper (D2/D5);
  in the stand-in ``reg`` runs they moved VOUT by at most 0.5 mV (1.1983 / 1.1991 V with them,
  1.1982 / 1.1986 V without, at VIN 1.6 / 3.6 V).

Whole circuit: the operating point did not converge
---------------------------------------------------

- Seen: ``signoff sim ... stab --corner tt`` with CLK held high, ``psrr`` at VIN 3.6 V, ``dropout`` and
  ``ea`` at slow_cold: dynamic and true gmin stepping and source stepping failed, the transient
  operating point then ran for minutes or failed with NaN node voltages (22:00-22:40 runs).
- Cause: the 461 r3_cmc units of the divider. The same deck converged in 10 s with the 373
  lower units replaced by ideal resistors (a diagnosis run only), and the held-high clock adds a
  latch flip on the homotopy path (the level shifter defaults to phase 2 while VOUT is low).
- Fix: the simulator option rshunt = 1e12 (1 Tohm from every node to ground, a few pA a node),
  and .nodeset starting guesses for the loop's main nodes in benches/fixture.inc (written
  relative to VIN; guesses only, not forced). The held-high tt case then converged in 1.3 s.
- Seen again (2026-12-23 01:56): ``stab`` at tt (VIN 3.3 V, CLK held high) failed its operating
  point after the later level-shifter and VREF-resistor changes, while ``psrr`` at VIN 1.8 and
  3.6 V converged. Tried: itl1 = 1000, gminsteps = 100 and srcsteps = 100 in the decks that
  start from the operating point at VIN; with them the direct Newton solve of ``stab`` converged
  in 2 s (71.8 deg at tt, 69.9 deg at fast_hot, 02:56-03:00 runs), but in the CI run of
  848be00 ``codes`` (tt), ``dropout`` (slow_cold) and ``psrr`` (tt, 3.6 V), which had converged
  without them, then failed their operating points. At slow_cold ``stab`` failed either way
  (29 min, then the CI run's 30-minute limit).
- Fix: the setting stays in ``stab`` and ``noise`` only (both ran at tt and fast_hot in that CI
  run); ``codes``, ``dropout`` and ``psrr`` are back to the global options, under which they ran
  again (``codes`` tt, ``dropout`` slow_cold, ``psrr`` tt and fast_hot, 04:39 runs). ``stab``, ``psrr``
  and ``noise`` have a 5-minute run limit (their runs at tt and fast_hot took under 30 s), so
  that a failing operating point at slow_cold no longer holds a core for 30 minutes.

Whole circuit: simulation time (D9)
-----------------------------------

- Seen: ``reg`` at tt took 6 min 55 s for 6 us of chopped transient (about 70 s per simulated us
  with four other runs on the machine); the divider's r3_cmc units were 40 % of it (a run with
  ideal divider resistors took 44 s per us against 75 s).
- Fix: reltol 1e-3 instead of 1e-4 (42 s per us; averaged VOUT moved by 0.26 mV, 0.02 %), and
  chopped transients cut to 4 us (reg, iq), 7.5 us (step), 2.5 + 5 + 5 us (trim): the loop settles
  from the frozen operating point in under 2 us (VOUT averaged over 2-3 us equalled the 3-6 us
  average to 10 uV).

Whole circuit: no operating point at slow_cold, and at -40 C
------------------------------------------------------------

- Seen: at slow_cold (ss, -40 C, VIN 1.5 V) every bench that starts from an operating point
  failed: gmin and source stepping fail and the transient operating point stops with a time
  step too small (``reg``, ``step``, ``noise``, ``stab``, ``psrr``, ``ea`` runs, 22:40-23:05); the trim
  bench's point runs at tt, -40 C failed the same way (23:19). ``dropout`` (VIN 1.8 V, 10 mA) and
  ``start`` (from VIN = 0) did run there. rshunt down to 1e8 and gmin 1e-10 did not help. A
  transient operating point cut to 100 ns "succeeded" with VOUT at 0.59 V, a state that is no
  operating point at all, so it is not used: a failed operating point must fail the run.
- Cause: not found. At tt the same deck converged only with the divider's r3_cmc units
  replaced by ideal resistors, or with rshunt and the .nodeset guesses.
- Fix for the transient benches (reg, iq, step, trim): they start from VIN = 0, whose operating
  point always converges, ramp VIN in 2 us with CLK held low (the chopper frozen in phase 2),
  let the loop settle and start the clock at 30 us. ``reg`` then gave 1.2009 V at slow_cold and
  1.1984 V at tt (23:22-23:29 runs; frozen 1.2005 / 1.2010 V just before the clock starts).
- Open: the .ac and .noise benches (stab, psrr, noise) need the operating point with the clock
  held; at slow_cold they still give no value (signoff/pending).

bias (blk_bias runs at tt, slow_cold, fast_hot; block notes in doc/bias.rst)
----------------------------------------------------------------------------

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

fbdiv, trimdec, trim.py (blk_fbdiv runs; block notes in doc/trim.rst)
---------------------------------------------------------------------

- Tap count: with the plan's 460 units the worst tap error was 0.131 % and one step in the range
  was two units. Cause: 460/1.2 x 0.0026 is not one unit a step. Fix: 461 units (0.087 %, one unit
  a step).
- Pull-down too strong: one LV NMOS of 0.15/40 um passed 0.5..0.6 uA at a pin held at 1.2 V. Cause:
  the current of a long device at VGS = 1.2 V only falls as 1/L. Fix: two such devices in series,
  0.24..0.35 uA over the corners.
- Yosys script: ``rename -enumerate`` failed with "wrong # args". Cause: under ``yosys -import`` the
  name ``rename`` is Tcl's own command. Fix: ``yosys rename -enumerate``.
- Netlist generator: a cell pin on a bit that no netname holds raised a KeyError. Fix: such a bit
  is named nbitN, and the checks (one driver, every output read, no constant) still apply.
- Bench: the first version took 6 minutes at tt (2 ns steps over 66 us) and printed every ``meas``
  result of its loop as a figure. Fix: a 10 ns maximum step, the settling read on the simulator's
  own points, and the per-code values read from a ``linearize``d copy with no ``meas``: 1 min 40 s.
- Bench: ``signoff sim ... --corner slow_cold,fast_hot`` is refused ("never uses {vdd}"). Cause: this
  block is on the regulated VOUT, 1.2 V at every corner, not on VIN. Fix: run one corner at a
  time; a [[spec]] row over this bench would need a reason saying so.

codes: a code-map figure that measured the wrong thing
------------------------------------------------------

- Seen: ``signoff sim signoff/ldo.toml codes --corner tt`` (23:18) gave code_err_max_pct 0.169 %
  against the row's 0.15 % with VOUT(k) taken relative to code 0.
- Cause: the measurement, not the divider: the taps follow VOUT = VREF x 461 / (384 - k), a
  slight bowl about the linear formula (-0.087 .. +0.077 %, bottom near k = 0), and dividing by
  code 0 put the whole bowl on one side.
- Fix: one common scale that centres the spread of VOUT(k)/formula(k); an order error is still
  several steps (0.26 % each) of error.

clkin, lvlshift (blk_lvlshift runs; block notes in doc/lvlshift.rst)
--------------------------------------------------------------------

1. **Both phases on while VIN ramps with VOUT still at 0.** This is the regulator's own order,
   with the output off until the bias is up. At tt, P1 and P2 both reached 0.8 V at VIN = 0.8 V.
   Then the chain settled in phase 2 only at VIN = 1.1 V. Cause: the DEAD pull-up (MPDT, 0.3/20
   um, weak so that it costs < 0.5 uA) could not follow a 1 us ramp. Its 6 um2 channel drew charge
   out of DEAD as VIN rose, and DEAD went to -0.4 V. MNR (then 0.3/2 um) stayed off, the shifter
   was left undecided, and both NOR outputs sat mid-rail. Fix: 20 fF of cap_cmim from VIN to
   DEAD (CDU), so that DEAD follows a fast ramp. MNR was made 0.5/0.6 um. MNF (1/0.6 um, gate
   DEAD) was added on N1, so that phase 1 is held off directly.
2. **Shifter nodes undershot to -0.4 V at every clock edge (fast_hot).** The HV PMOS gate on that
   node then saw 4.0 V. Cause: the input NMOS that turns off (its gate at the falling clock) dumps
   part of its channel charge and its overlap kick into its drain. That drain is low and floats
   until the other side's PMOS turns on. Making the NMOS narrower did not help, because the
   node's junction capacitance shrinks with it. Fix: MDA and MDB, charge-injection dummies with
   drain and source on the node and the gate on the opposite clock. The rising clock takes the
   same charge back. Undershoot is now >= -0.07 V.
3. **Dead time below 0.5 ns with the ea cell's real switch loads.** The first sizing fed each NOR
   directly from the other phase's output, with 3.5/1.4 um drivers. It gave 0.63 / 2.18 / 0.60 ns
   (tt / slow_cold / fast_hot) with the plan's 40 fF. The present ea cell loads each phase with
   only 10-14 fF, and with that load the dead time fell to 0.42 ns (tt) and 0.44 ns (fast_hot).
   Cause: the dead time was three gate delays, two of them the drivers of the load, and the NOR's
   series PMOS already conducts when its input has fallen only abs(Vtp) below VIN. A lighter load
   therefore shortened every part of it. Fix: the feedback now passes through two inverters
   (E1/E1D, E2/E2D). Their threshold is near VIN/2 and their load is fixed. The drivers went to
   4.5/1.8 um so that slow_cold with 40 fF stays under 3 ns, and the NOR pull-ups went to 3/0.5 um.
   Dead time is now 0.63-0.82 ns at tt and fast_hot with either load, and 2.0-2.7 ns at
   slow_cold. VIN current went from 24.9 to 29.1 uA at tt with 40 fF (about 23 uA with the real
   load). The bench now keeps a 15 fF copy (``dead_min_15ff_ns``).
4. **Operating point failed in the bench.** The failures were at tt with mismatch, and at
   ff/-40 C. Gmin and source stepping failed on five copies of the circuit. In copy 3, VIN is up
   and VOUT at 0, so clkin has no supply and its nodes float; there the fallback transient
   operating point also failed, with NaN on those nodes. Removing two diode-connected reference
   devices, which printed the HV thresholds, was not enough. Fix: ``.nodeset`` on the cells' pins
   only (phase 2 levels on P1..P2B, CK = 0, CKB = vclk). Each of those states is the only DC
   solution for its inputs. No more stepping failures at any corner, crossing or mismatch sample.
5. **The literal ramp check fails for any circuit.** "P1B and P2B never both below VIN/2" holds
   at no VIN below the HV thresholds, because every gate starts at 0 together with VIN. A
   threshold-based check was tried: a switch counts as on when its gate drive exceeds Vt at
   100 nA x W/L. It gave 0 or 1 on 10-50 mV of margin, which depends on how fast the 40 fF loads
   follow VIN just above Vt. Fix (in the bench): ``both_on_during_ramp`` counts overlaps with VIN >=
   1.0 V, above the HV thresholds at every corner (0.45-0.77 V) and below where the rest of the
   regulator is biased. ``phase2_from_vin_v`` reports the VIN from which the state is phase 2 for
   good. All of them are 0.85 V or lower, so the state is defined before the check starts.

Tried and not kept: a NAND latch fed directly by A and B, one stage shorter than the NOR latch.
Its slow/fast dead-time ratio was 3.9, against 3.6 for the NOR latch, so it gave no gain over
the NOR latch that the architecture names.

trim bench: a 0 mA reading taken after a load release
-----------------------------------------------------

- Seen: a trial of the trim bench with one point run (code 0 at 0 and 10 mA, then the trimmed
  code at 10 mA and back to 0 mA) at tt, 125 C, VIN 1.6 V (23:28-23:39): the trimmed 0 mA
  reading was 1.2415 V, 3.5 % high.
- Cause: after the 10 to 0 mA release VOUT overshoots, and only the bleed and the divider
  (about 60 uA into 140 pF) pull it back: some 0.4 mV per us. The loop cannot sink current.
- Fix: two point runs again, each at 0 mA first and then stepped up to 10 mA. The release
  overshoot itself is the ``step`` bench's overshoot_mv.

Output error at 1.6 V, slow corner: a 10 mA reading taken before the loop had settled
-------------------------------------------------------------------------------------

- Seen: CI run of 8fde16b, trim rows: after the 27 C trim, at slow_cold and VIN 1.6 V 1.54 %
  (-40 C), 1.59 % (27 C) and 2.43 % (125 C), against 1 %; the code-0 readings fell between 0
  and 10 mA by 23-35 mV (single trim run at slow_cold, 2026-12-23 01:38-01:44).
- Cause: the measurement. A run of the code-0 point at slow_cold, 125 C, 1.6 V carried on to
  40 us (01:51-01:58) showed VOUT 1.1675 V over 33.5-34 us, 1.5 us after the 0 -> 10 mA edge,
  1.1999 V at 36 us and 1.2005 V from 37 us on: with GATE near 0.61 V the amplifier recovers
  from the step slowly, and the bench read the recovery, not the settled output.
- Fix: the point run pauses the clock (CLK low, chopper frozen) from 31.53 to 38.99 us while
  the load steps at 32-33 us and the loop settles, restarts it at 39 us and reads 10 mA over
  40-41 us. At that point (02:12-02:21 run) the 10 mA reading is 1.20046 V; 39.5-40, 40-41 and
  41-42 us agree to 42 uV. The 0 mA reading (30.5-31.5 us) is 1.20225 V; its two halves differ by
  0.4 mV, so it is still moving slightly 0.5-1.5 us after the clock starts.

trim bench: a point run that stopped at a clock edge (VIN 3.6 V)
----------------------------------------------------------------

- Seen: CI run of 8fde16b, trim at 27 C, VIN 3.6 V, at tt and slow_cold: the code-0 point run
  stopped ("tran simulation(s) aborted"); in the slow_cold trim run of 01:38 all three 3.6 V
  points stopped the same way, 0.1-0.45 us into the 0 -> 10 mA edge (time step too small,
  trouble with node "vin").
- Cause: a run of that point saving every node (01:46-01:50) stopped at a CLK rising edge,
  in the level shifter's flip, while VOUT was falling fast with the load edge (1.20 to 1.05 V
  in 100 ns, the amplifier still slewing GATE down from 3.01 V). The same deck with itl4 = 100,
  with method = trap, with gmin = 1e-10, and with rshunt at 1e11 and 1e13 stopped at the same
  place; without rshunt it ran through. Without rshunt, though, ``step`` and the same start-up
  at slow_cold stopped in the VIN ramp (1.96 us, time step too small) and ran with it (runs
  02:43-03:04), so rshunt stays. (In those runs the fixture also ramped the load up with VIN,
  so that no load current pulled VOUT below ground at VIN = 0; that let the operating point at
  VIN = 0 converge without rshunt at slow_cold, and was dropped with it.)
- Fix: the trim bench's point run pauses the clock during the load step (the 10 mA reading
  needed the pause for its settling anyway, see above): no clock edge falls in the edge. The
  slow_cold trim run of 03:04-03:12 then gave all six points, 3.6 V among them. The ``step``
  bench, which steps the load with the chopper running, ran at tt (VIN 3.3 V) and fast_hot
  (3.6 V).

CI time: the trim rows (D9)
---------------------------

- Seen: CI run of 8fde16b: 18 trim commands in about 40 min with eight side by side, so the
  40 of them and the other benches would take the whole run close to CI's 120-minute limit.
- Tried: averaging 10 periods instead of 20 and reading 10 mA 0.5 us after the step's edge. A
  trial at tt, 125 C, VIN 1.6 V (00:26-00:41) read 1.1403 V at 10 mA against 1.1929 V from the
  longer window: the loop had not settled, and the calibration moved by 0.26 mV, enough to
  change the code from 1 to 0 at this point, which sits near a code boundary.
- Fix: the transients are back to the windows of the CI run (calibration 31-32 us, 10 mA
  reading 33.5-34 us; both since replaced, see the two notes above); the VREF 3 % trim case
  became a record outside CI, two commands fewer.
- Found later: the transients ran with the simulator's default time-step cap, the 1 ns print
  step, in the frozen settling too. With a 5 ns cap (tran 1n T 0 5n) ``reg`` to 32 us took 91 s
  against 223 s, and VOUT averaged over 30.5-32 us moved by 4 uV (1.198483 against 1.198487 V,
  runs of the reg deck at tt, 01:36-01:46); a 2 ns cap took 137 s; a 10 ns cap stopped 1 us into
  the VIN ramp (time step too small). The KLU solver took 12 % off, and is not used (the kit's
  own .spiceinit says it does not yet work for every simulation).
- Fix: reg, iq, step and the trim decks cap the step at 5 ns (``step`` at tt and fast_hot, ``reg``
  at slow_cold and ``start`` at tt ran with it, 02:30-03:00, in runs without rshunt). The chopped part now costs about
  30 s per simulated us and the 30 us frozen settling about 30 s. The trim points of one corner
  and mismatch sample share one calibration, as one die is trimmed once on the tester: at tt
  the six points with their calibration took 8 min on six cores (02:13-02:21).

trim bench: a second code that never reached the pins
-----------------------------------------------------

- Seen: the first trial of the one-run point deck (tt, 125 C, VIN 3.6 V, 09:35-09:41, five
  mismatch samples and the nominal die) printed the same VOUT for code 0 and the trimmed code at
  both loads, although the trimmed code was 1.
- Cause: ngspice evaluates a ``.param`` expression where it stands. The fixture derived the
  second code's offset value ``kk2`` from ``k2`` before the deck set ``k2`` after the include, so
  ``kk2`` kept the default, while a later plain ``.param`` of the same name does win.
- Fix: the TRIM sources take their bits from a ``.func`` (``tbit``), which is expanded on the
  instance lines after every ``.param`` is read. The nominal run of 09:41-09:49 then read
  1.2015 V at code 0 and 1.2046 V at code 1 (0 mA), one step of 0.26 % apart.

ea: a chopped offset that followed VIN (E1)
-------------------------------------------

- Seen: D1 record at tt (2026-12-22 23:05): VOUT with the chopper running minus frozen was
  +0.025 % at VIN 1.6 V and -0.24 % at 3.6 V, so a trim at 27 C and 3.3 V left about 0.2 %
  at 1.6 V.
- Taken apart with diagnostic runs of the D1 record at tt, VIN 3.6 V, each with one change
  made by hand in the netlist (the ideal sources in them are diagnostics, never part of the
  design):

  .. list-table::
     :header-rows: 1

     * - change (09:55-10:23 runs)
       - chopped minus frozen
     * - none (record of 2026-12-22 23:05)
       - -0.24 %
     * - demodulator gates swung VIN - 1.8 V .. VIN (ideal drive)
       - -0.243 %
     * - input chopper's NMOS halves W 1 -> 0.3 um
       - -0.263 %
     * - NMOS halves' gates at GND (halves off)
       - -0.0096 %
     * - NMOS halves' gates swung 0 .. min(VIN, 1.8 V) (ideal drive)
       - -0.014 %

- Cause: the NMOS halves of the input chopper, whose gates swung 0 .. VIN, so that their
  overdrive (VIN - 1.0 V - Vt) and with it their share of the input sampling grew with VIN.
  Their width hardly mattered, so it is not their channel charge alone. The demodulator and
  the NMOS mirror's switches, also driven with VIN swings, did not move the figure.
- The halves are still needed while VFB is below the PMOS threshold (start-up, deep
  undershoot). `start` at slow_cold with them switched off still started (1.2005 V), but a
  loop that opens below VFB 0.7 V was seen before (the stuck step above).
- Fix: lvlshift makes a clamped rail VCL (a long PMOS from VIN into two NMOS diodes, about
  1.7 V, VIN below that) with a 0.3 pF reservoir, and two inverters on it drive the halves
  with P1N = not P1B and P2N = not P2B. D1 record at tt (10:20-10:23 runs): -0.034 % at VIN
  3.6 V, +0.019 % at 1.6 V.

ea: offset at fast_hot from the GATE-side cascode and the GATE controls' leakage
--------------------------------------------------------------------------------

- Seen: ``offset`` of the extracted amplifier at fast_hot (2026-12-23 12:10 run, commit
  636a14a) gave +3.13 to +4.65 mV over the 5 samples against the +-2 mV of ``ea_offset``; tt
  gave +0.03 to +0.29 mV and slow_cold +0.04 to +0.51 mV. The offset was the same in sign and
  size in every sample, so it was not mismatch.
- Taken apart with ``offset`` on the schematic at fast_hot (12:17-12:55 runs, diagnostic
  configurations outside the repository):

Undershoot at slow_cold (E2)
----------------------------

- Seen: CI run of a62c5b3, ``step`` at slow_cold (ss, -40 C, VIN 1.5 V): 224.9 mV for the
  0.1 to 10 mA step against 200 mV, with 150.6 mV at tt.
- Cause: the amplifier slews GATE at B x It / Cc, and It follows the bias (PTAT over rppd), which
  is 31 % low at slow_cold. GATE could not move the 0.4 V that 10 mA needs within the 1 us edge.
- Fix: the GATE sink of gatectl, which pulls GATE down in proportion to the error once VOUT is
  below 1.130 V, with the VOUT boost beside it. It is idle in regulation and armed only after
  start-up. ``step`` on the extracted ea (tree of 636a14a, 2026-12-23):

Held benches: no operating point at slow_cold on the extracted ea
-----------------------------------------------------------------

- Seen: ``stab`` at slow_cold on the extracted ea (2026-12-23 12:02-12:08): the case of phase 1
  at 0 mA failed its operating point (gmin and source stepping, then the transient operating
  point) although it started from the settled nodes, and the run took 5 min 56 s to fail.
  ``psrr`` at slow_cold, VIN 1.8 V failed the same way in phase 2 at 0 mA (12:30-12:35).
- Cause: the tolerance of the held decks (reltol 1e-6, vntol 1e-9, set so that two operating
  points at tt agreed on GATE), together with nodes that the settled transient holds by their
  charge. From the same settled nodes the stab case converged at reltol 1e-3, 1e-4 and 1e-5
  with the same PM (74.11 deg), but at VIN 1.8 V no single tolerance served both phases:
  1e-3 failed in phase 1 and converged in phase 2, 1e-5 the other way round, 1e-4 failed in
  phase 2. In a converged operating point the nodes farthest from the settled values were the
  idle sink diode of gatectl (0.39 V settled, 0 V at DC), the clamp diodes and a stacked node of
  the lvlshift NOR.
- Tried: rshunt 1e9 in the held deck converged, but with VOUT 6 mV off the settled value, so it
  is not used; no nodesets on the gatectl, lvlshift, clkin and trimdec nodes converged after gmin
  stepping in 44 s (PSRR 54.13 dB, phase 1, 0 mA).
- Fix: each case runs at the header's reltol (1e-3) and, only if that fails, again at 1e-5.

D10: the chopped line transfer is about 5 dB worse than the held .ac
--------------------------------------------------------------------

- Seen: ``d10`` record (records/records.toml, no load, VIN up 50 mV to vdd over 2 us). Below
  the loop's UGF the line transfer is a + s tau, taken from the settled shift (a) and the area
  of VOUT (tau), so the same figure comes out with the chopper running and with CLK held low:

  .. list-table::
     :header-rows: 1

     * - case
       - offset_mv, 5 samples
     * - schematic, gatectl in
       - +2.26 to +2.75
     * - schematic, gatectl left out
       - +1.31 to +1.61
     * - the same at 27 C
       - +0.09 to +0.21
     * - the same at 8 mA (GATE 2.81 V instead of 3.08 V)
       - +0.35 to +0.44
     * - the same with M8 at L 2 um (VCP 0.16 V higher)
       - +0.80 to +0.96

- Cause: at fast_hot and 1 mA, VIN - GATE is only 0.52 V. The copies took 0.44 V of it, and
  the GATE-side PMOS cascode M6A was left with 52 mV (SPA 3.131 V, GATE 3.079 V), in triode,
  while the N1-side cascode kept 2.4 V. The copy that feeds SPA then sees another drain
  voltage from the one that feeds SPB, and that difference is not chopped. Currents into GATE
  from the pass device, Cc and the soft-start switch were measured at under 0.2 nA, so GATE
  leakage was not the cause. gatectl added about +1 mV on top: at 125 C its off mirrors
  passed their leakage on, multiplied (blk_gatectl at fast_hot: sink 0.31 uA, clamp 0.16 uA
  on GATE in regulation).
- Fix: M8 from L 3 to L 2 um, so the copies keep about 0.36 V at fast_hot and the cascode
  gets the rest (slow_cold copies still 0.11 V or more at L 1.5 um, 12:52 run); and four
  leakage bleeds in gatectl (about 45 nA at tt) on the sink, boost, clamp and shunt mirror
  inputs. blk_gatectl at fast_hot afterwards (12:58 run): sink 1.5 nA and clamp 2.4 nA in
  regulation; the sink now starts at 1.119 V (was 1.146 V) and the clamp at 1.473 V (was
  1.426 V), with 145 uA at 1.55 V (was 151 uA).
- Result, extracted ``offset`` after the fix: fast_hot +0.77 to +1.07 mV (13:00-13:06 run),
  slow_cold -0.14 to +0.46 mV (13:06-13:09 run).

Benches: an ideal load drawn during the VIN ramp
------------------------------------------------

- Seen: ``reg``, ``d1`` and the trim calibration started 1 mA at t = 0, and ``step``,
  ``dropout`` and ``e7`` 0.1 mA. At tt, 3.6 V on the schematic ea VOUT was -0.70 V at VIN = 0
  and -0.14 V at VIN 1.58 V, and the run stopped at 0.978 us (time step too small). With the
  same 1 mA switched on at 2.5 us it ran through (design review, F4).
- Cause: an ideal sink takes its current whatever VOUT is. Before the regulator can supply it,
  it pulls VOUT below ground through the output's junctions. ``codes``, ``offset`` and
  ``plot_codes`` had a constant 1 mA of their own as well.
- Fix: no current flows while VIN ramps. benches/fixture.inc holds the load at 0 until 3 us
  after the ramp, then takes il0 with a 1 us edge (5.1-6.1 us for the usual ramp of
  0.1-2.1 us). At ss, -40 C, 1.5 V VOUT came within 1 % of its level 1.9 us after the ramp
  (2026-12-24 16:32), so the load meets a regulating output. A deck whose VIN does not ramp (the
  settled starts of benches/held.py) keeps il0 from t = 0. ``codes``, ``offset`` and
  ``plot_codes`` take their 1 mA the same way, ``plot_vin_step`` steps to 10 mA at 7 us
  instead of 5 us, and ``settle`` reads its 1 mA case at 8 us instead of 5 us. Every
  other measurement window starts at least 5.4 us after the load edge (``codes`` at 11.5 us).
  ``vin_step`` keeps its 120 ohm from t = 0, since a resistor draws nothing at VOUT = 0.

Records: time step too small in the VIN ramp (ea schematic)
-----------------------------------------------------------

- Seen: in records/records.toml, whose amplifier is the schematic ``ea.sch``, ``d1`` at tt with
  its own VIN of 3.3 V (12:27 run, 9610db8) and the ``reg`` deck inside the stress record at
  tt (12:25 run) stopped at 1.037 us, in the VIN ramp (VIN about 1.55 V), with "time step too
  small, trouble with node vin". ``d1`` at tt with VIN 1.6 and 3.6 V ran (11:54-12:00). At
  slow_cold the stress record's ``vin_step`` deck stopped the same way in two of its eight
  transients: the edges into 120 ohm at 1.989 us (VIN ramping to 1.5 V in 2 us) and the 3 us
  start ramp with no load at 2.746 us (12:49 run).
- Cause, first part: ``d1``, ``reg`` and the trim calibration drew 1 mA from t = 0, which the
  regulator cannot supply while VIN ramps (previous note).
- Seen after that fix: the ``vin_step`` ramp into 120 ohm at slow_cold on the schematic ea, run
  alone with every node saved, still stopped at 1.995 us (VIN 1.42 V, 2026-12-24 16:35). The
  3 us ramp with no load ran through alone.
- Cause, second part: the bias starts as VIN passes 1.38-1.42 V at slow_cold. IEA1 rises from
  0.09 to 0.77 V within 60 ns, M11 pulls VCP from 1.16 to 0.48 V, and the cascode M6B drives
  its whole current into N1, the gate node of the chopped NMOS mirror M4A/M4B, while M7B,
  which closes the mirror's diode, is still turning on with IEA2. N1 is the node that moves
  fastest before the stop, and it accelerates: 0.4, 8 and 50 V/us over the last three steps
  (0.27 to 0.57 V). The same deck ran through with 20 fF from N1 to GND (the extracted ea gives N1 19 fF to GND), with the extracted ea,
  with reltol = 1e-4 and with a 1 ns step cap, and stopped again with 5 fF (16:39-16:55
  runs). The stop is the simulator's, at reltol = 1e-3 and a 5 ns cap, on a fast edge of N1
  that the schematic leaves without its wiring capacitance.
- Seen later: with the load fixed, ``reg`` and ``d1`` at tt, 3.3 V on the schematic ea ran
  through the ramp and stopped at 30.432 us, on the ninth falling CLK edge (16:49-16:53 runs).
  The node that jumps is S3 in clkin's starved delay (0.01 to 0.23 V, its rate rising from 15
  to 150 V/us over the last three steps), the output of the slow inverter MP3/MN3 whose input
  S2 falls slowly from the starved stage. S3 has only the gates of MP4/MN4 on it. On the
  extracted ea ``reg`` ran through at tt and slow_cold, but ``step`` at tt, 3.3 V stopped the
  same way at 33.38 us in the stress record (17:10-17:35) and at 33.43 us with the fixture as
  it was before the load change (17:41 run), both 7 ns after a falling CLK edge just after the
  10 mA edge, with S3 again the node that jumps. The stop is not the load change's. Proposed
  for clkin.sch, which is being reworked: a small capacitance on S3 as on S1 and S2, or a
  shorter slow inverter. ``step`` at tt with 10 fF from S3 to GND added in the deck ran
  through 34 us (18:00-18:09 run).
- Seen too: the trim record's calibration (tt, VIN 3.3 V) in mismatch sample 1 stopped at
  1.034 us (13:21 run), and in the stress record the TRIM pull-downs' middle node in ``fbdiv``
  rose to 4.34 V at 1.199 us of the ``reg`` ramp (tt, VIN 3.6 V), which no real state allows.
- Fix: none in the benches. The records and the sign-off simulate the extracted ea, on which
  the ramp runs. Proposed for ea.sch: N1 carries its wiring capacitance (a 20 fF cap_cmim to
  GND) so that runs of the schematic see the node as drawn. The 4.34 V on the TRIM pull-downs
  came from a run that had stopped, and such readings are now refused (next note).

Records: fbdiv's TRIM pull-down node above VIN in a run that completed
----------------------------------------------------------------------

- Seen: the stress record at slow_cold (16:34-17:20) ran every bench through and still read
  3.48 V across the LV pull-downs MPDA/MPDB of ``fbdiv``. A ``vin_step`` run at slow_cold
  with PD0 read in each transient (17:46-17:52) put it in the start ramps into 120 ohm, where
  VOUT stays low: PD0 reached 3.48 V at 1.004 us of the 1 us ramp (VIN about 1.36 V), 2.33 V
  in the 3 us ramp and 1.93 V in the 10 us ramp, and at most 1.05 V elsewhere.
- Cause: PD sits between two long LV NMOS whose gates are on VOUT and whose bulk is at GND.
  With VOUT low both are off and PD floats, held by little more than junction leakage and
  rshunt, so the solver's current tolerance (abstol 1 pA) leaves its voltage loose by volts.
  A node with no path to any supply cannot rise above VIN, so the reading is taken for the
  simulator's, not the circuit's. A run with a smaller abstol, to confirm it, was not made.
- Fix: none yet, so the record still lists these ten devices over their rating. A bench fix would read PD only where VOUT is up, and a circuit fix would give PD
  a defined level with VOUT low.

Records: the stress record lost every reading when one run stopped
------------------------------------------------------------------

- Seen: the stress record at slow_cold (12:25-12:49 run) ran ``reg``, ``step`` and ``start``
  and then failed on ``vin_step``; the readings of the three good benches were dropped with it.
- First fix: benches/stress.py kept the waveforms of a stopped transient up to where it
  stopped, printed the readings and then failed the command. This was wrong: the 4.34 V on
  fbdiv's TRIM pull-downs came from such a run (below), and a stopped run describes no real

  fbdiv's TRIM pull-downs came from such a run (previous note), and a stopped run describes no real
  state.
- Fix: benches/stress.py runs every bench and prints no figure when any run failed, stopped
  ("Timestep too small", "simulation(s) aborted") or wrote waveforms that end before the stop
  time of their transient; the error names each such run. Each bench is parsed as its own
  circuit (the cells' netlist, the files its deck includes and the deck itself), so a block
  bench such as blk_lvlshift can be stressed alone (``stress_lvlshift`` in
  records/records.toml, the HV devices inside lvlshift only).

     * - corner (run)
       - undershoot
       - sink peak
       - ripple at 10 mA
     * - tt (11:53-12:00)
       - 121.6 mV
       - 122 uA
       - 0.40 mVpp
     * - slow_cold (12:16-12:22)
       - 117.8 mV
       - 97 uA
       - 0.96 mVpp
     * - fast_hot (12:24-12:32)
       - 122.6 mV
       - 106 uA
       - 0.75 mVpp

dropout: the DC sweep lost its operating point at slow_cold
-----------------------------------------------------------

- Seen: ``dropout`` at slow_cold on the extracted ea (2026-12-23 12:56-12:58): the DC operating
  point at VIN 1.8 V and 10 mA failed (gmin and source stepping, then the transient operating
  point with time step too small), so the row had no value. The same sweep gave 112.9 mV in the
  CI run of a62c5b3, before gatectl and the drawn ea.
- Cause: not taken apart. The bench was the last whole-circuit DC analysis that started from an
  operating point at VIN above 0.
- Fix: the bench is a transient from VIN = 0, as the others are. VIN ramps to 1.8 V, the load
  steps from 0.1 to 10 mA at 8 us, and from 20 us VIN falls to 1.1 V at 5 mV/us (the fixture
  has a second VIN segment for it, vin2 from tv2 to tv3). The dropout is read where VOUT has
  fallen 1 % below its level over 16-20 us. Run at slow_cold 13:01-13:10: 117.9 mV (VOUT
  1.2005 V at 1.8 V, 1 % point at VIN 1.306 V).

     * - corner, VIN
       - tau chopped / held
       - 1 kHz chopped / held
       - ``psrr`` .ac, phase 2, 0 mA
     * - tt, 3.6 V (2026-12-23 12:35-12:46)
       - 430.8 / 237.8 ns
       - 48.45 / 53.19 dB
       - 54.85 dB
     * - slow_cold, 3.6 V (12:48-13:00)
       - 553.6 / 286.0 ns
       - 47.82 / 53.03 dB
       - 54.23 dB
     * - fast_hot (13:08-13:17)
       - 344.7 / 204.1 ns
       - 47.78 / 52.99 dB
       - 53.06 dB
     * - tt, 1.8 V (13:18-13:26)
       - 507.4 / 258.0 ns
       - 49.85 / 55.77 dB
       - 55.76 dB
     * - slow_cold, 1.8 V (13:28-13:36)
       - 686.2 / 310.8 ns
       - 46.32 / 54.12 dB
       - 54.13 dB
     * - fast_hot, 1.8 V (13:36-13:44)
       - 421.3 / 230.1 ns
       - 44.37 / 49.89 dB
       - 50.12 dB

  The held step lands 0-1.7 dB below the .ac, because its a is read 5 us after the edge.
  The chopped step is 4.7-7.8 dB below the held step by the same method. The D10 test
  (chopped within 3 dB of ``psrr``) fails. By the chopped figure the row itself (45 dB) is
  missed at fast_hot and 1.8 V (44.37 dB) and held by 1.3 dB at slow_cold and 1.8 V (where VOUT
  was still moving 46 uV in the last microsecond).
- Cause: not found. tau = Cc / (beta Gm), so the chopped amplifier delivers about 0.55 of the
  held-phase Gm at tt (0.51 at 1.8 V), 0.52 at slow_cold (0.45 at 1.8 V) and 0.59 at
  fast_hot (0.55 at 1.8 V). A 100 ns edge gave the same tau
  as the 2 us edge (431.1 against 430.6 ns at tt), so the amplifier is not slewing. A
  diagnostic copy of the tt deck saving the inner nodes (13:17-13:23) read, during the edge,
  8.2 mV more on VFB - VREFR, 7.3 mV more on the pair's demodulated input INA - INB, and 0.98 uA
  in Cc (GATE - VOUT rising 24.5 mV/us): 134 uS from the pair's input, against 202 uS held
  (Cc / (beta tau)). The phases P1B/P2B, P1N/P2N and P1/P2 never overlapped, each pair being
  off together for 2-4 % of the time. About a tenth of the Gm is thus lost at the input
  chopper and a third between the pair and GATE (mirrors and demodulator), not yet taken
  apart.
- Fix: none yet. If the loss is one of Gm, the running loop's UGF is near half the held one,
  and the held-phase margin does not describe the running loop either.
- Also seen: at fast_hot the chopped VOUT before the step was 1.2104 V against 1.2054 V held
  (+0.41 %), close to the regulation row's 1.212 V.

Fast_hot: the idle GATE sink and clamp take 37 dB of low-frequency loop gain
----------------------------------------------------------------------------

- Seen: ``stab`` at fast_hot (13:01-13:03): loop gain at 10 Hz 29.9 dB at 0 mA (30.7 dB at
  10 mA), against 92.6 dB at tt and 85.4 dB at slow_cold; VOUT 1.2055 V at 0 mA and 1.2020 V at
  10 mA. ``psrr`` at fast_hot reads the sink at 0.34 uA and the clamp at 0.13 uA, inside their
  1 uA budget.
- Cause: diagnostic copies of the fast_hot case (phase 2, 0 mA) with gates tied off by hand
  gave 51.5 dB with MSINK off, 30.7 dB with MCLAMP off and 67.3 dB with both off. The two paths
  are idle by their current but not by their small-signal effect at 125 C. Which of their
  devices sets it is not taken apart yet.
- PSRR at 1 kHz (set by Cc) and the phase margin hardly move (68.39 against 68.91 deg with
  both off), but the load regulation at fast_hot (3.5 mV) does.
- Fix: the leakage bleeds on gatectl's mirror inputs (see the note on the offset at fast_hot
  below), which keep those mirrors off at 125 C. ``stab`` at fast_hot in the clean-clone CI
  of 2f290f3 (2026-12-23, 15:29-16:20) then gave a loop gain at 10 Hz of 72.3 dB at 0 mA and
  84.9 dB at 10 mA, and a worst PM of 69.0 deg.

CI time: the trim transients shortened (D9, E6)
-----------------------------------------------

- Seen: the clean-clone CI of 2f290f3 took 68 min against the 60 aimed at; its 38 trim
  commands each ran a calibration of 31.5 us and a point of 48.5 us, 7.6 us of it chopped,
  about 8.5 min a command with eight side by side.
- Measured (plain ngspice runs of the trim and reg decks at tt, ss -40 C 1.6 V and ff 125 C
  3.6 V, 2026-12-23 20:40-22:05): a chopped microsecond of the whole circuit costs about 50 s,
  a frozen one about 2 s; a pause of the clock (CLK held low by the enable while its PULSE
  source runs on) costs more than a frozen start, since the source still sets a time-step
  breakpoint at each of its edges.
- Fix, shown by the record ``settle`` (records/records.toml, benches/settle.sp, ``make
  record-settle`` on the working tree of 391ebdd, 21:30-21:36, extracted ea; design_review 2.9): frozen, VOUT settles
  from the VIN ramp within 2 uV in 5 us at no load at tt, ss -40 C 1.6 V and ff 125 C 3.6 V,
  and at 1 mA within 30 uV in 10 us (ss -40 C 1.6 V), so the clock starts at 15 us instead of
  30 us. A reading averages 5 whole periods from 0.75 us after the clock starts instead of 10
  from 1 us: at those points 0.06-0.14 mV below the longer window at no load, within 0.02 mV
  at 10 mA. The point's four readings are four clock bursts (fixture.inc: ncl, tbN, nbN)
  instead of one clock with pauses: 264 s against 300 s for the same point run (ff 125 C
  3.6 V, 21:47-21:52), the same readings within 0.01 mV except the trimmed code at no load,
  which after a pause read 0.08 mV below the same code before it. Chopped time per command:
  7.6 us before, 5.1 us now; frozen 72 us before, 43 us now. The two trim decks also run on
  the KLU solver: the same point run took 213 s against 245 s with the same four readings to
  7 digits (22:02-22:07); the other benches keep the default solver (KLU breaks .noise, and the
  kit's .spiceinit leaves it off).
- Cost: in mismatch samples, whose frozen offset is larger, the shorter readings moved by up
  to 0.7 mV (0.06 %) against the old ones: sample 2 at ss -40 C 1.6 V read 0.44 mV lower in the
  calibration, 0.68 mV lower at no load and 0.48 mV lower at 10 mA (trim bench old and new side
  by side, 20:59-21:22); output_error's limit is 1 %. At ff 125 C 3.6 V the five samples and the
  nominal point read error_pct 0.475-0.530 % with the bursts (21:54-22:01) against
  0.500-0.528 % for the three that ran with the old windows.
- Tried and dropped: the ``offset`` bench of signoff/ea.toml with the clock from 20 us and
  windows of 1.5 us settling and 1 us averaging (1.5 min a run against 2.3 min): its five
  samples at slow_cold moved by -0.42 to +0.24 mV (-0.14..+0.64 mV against -0.14..+0.46 mV,
  21:37-21:45), too much on a figure of +-2 mV; its chopped windows stay as they were.
- Result: the clean-clone CI of 59c32ca (22:13-23:15) took 61 min, SIGNOFF PASS and OPEN; the
  38 trim commands took 192 min of run time (5.0 min each, 8.6 before), but ran first and left
  start, step, dropout and vin_step (7-13 min a corner) to the end, and signoff/ea.toml (18 min
  before it) kept the cores half idle in its waves of 15 runs.
- Fix: signoff/ea.toml runs beside signoff/ldo.toml on three cores (Makefile, ``signoff``); the
  frozen starts shrink again where the settle record shows VOUT settled: the trim point's clock
  from 10 us (no load: 2 uV at 5 us), the calibration's from 12 us (1 mA: 0 at 12 us at ss
  -40 C 1.6 V), and ``offset``'s from 20 us instead of 30 with its chopped windows unchanged:
  its five samples at slow_cold read +0.225 / +0.455 / -0.134 / +0.406 / +0.275 mV against
  +0.223 / +0.458 / -0.137 / +0.403 / +0.273 mV in the CI of 59c32ca (23:16-23:19), and the
  trim at ss -40 C 1.6 V read the same to 0.01 mV as with the clock from 15 us for the nominal
  point and samples 1 and 2 (23:16-23:22; samples 3-5 were stopped unrun).
- Tried and dropped: listing signoff/ldo.toml's benches longest first, so that start, step,
  dropout and vin_step would not be left to the end. The CI of d3d436f showed that signoff
  starts the runs in the order of the rows of the locked limits (regulation, then the trim
  rows), not of the benches; the list is back in its old order.

vin_step: rows refused in CI
----------------------------

- Seen: in the clean-clone CI of 2f290f3 (2026-12-23, 15:12-16:20) signoff refused
  ``vin_step_max`` and ``vin_step_min``: the deck never names ``{vdd}``, which their corners
  set.
- Cause: the deck read the corner's VIN only inside a conditional (``{ramp ? vdd : 1.5}``),
  and signoff looks for ``{vdd}`` written as such.
- Fix: ``.param vcorner={vdd}``, and the conditionals use ``vcorner``; the deck's behaviour is
  unchanged.

codes: no operating point on the extracted ea
---------------------------------------------

- Seen: in the same CI run ``codes`` at tt stopped in its first operating point (dynamic and
  true gmin stepping and source stepping failed, then "timestep too small"), so
  ``trim_codes`` and ``trim_steps_min`` had no value. On the schematic ea it had run
  (2026-12-22 23:19: 0.085 % worst, 0.242 % least step).
- Cause: not taken apart. It was the only deck of the whole circuit that started from an
  operating point with VIN up rather than from VIN = 0, which the other benches do because
  that always converges (reg.sp).
- Fix: codes.sp starts from VIN = 0 (VIN ramps to 3.3 V in 2 us), holds code 0 for 10 us and
  then walks the 32 codes as before, with the 5 ns time-step cap of the trim decks. ``signoff
  sim signoff/ldo.toml codes --corner tt`` (2026-12-23 20:48-20:51, extracted ea) ran through:
  0.0845 % worst (``trim_codes``, at most 0.15 %), 0.243 % least step (``trim_steps_min``, at
  least 0.2 %), VOUT 1.153 / 1.201 / 1.250 V at codes -16 / 0 / +15. Both rows left
  signoff/pending.

model: the amplifier's block fit at VFB = VREF missed the transistors by 3.5 dB at 10 Hz
----------------------------------------------------------------------------------------

- Seen: ``signoff sim signoff/ldo.toml model --corner fast_hot --at vdd=1.8`` (2026-12-24
  02:53-02:57, extracted ea): the model gave 55.79 dB at 10 Hz with no load, the transistors
  52.32 dB (``psrr_10hz_error_db`` 3.47 dB, over its 3 dB row); at 1 kHz 53.13 against
  50.90 dB. Every other point agreed within 0.9 dB.
- Cause: the amplifier's block runs held VFB at VREF and GATE at the pass device's gate
  voltage. With no load GATE sits 0.35 V below VIN at fast_hot, so the PMOS output side runs in
  triode (its conductance to VIN came out at 6.8 uS) and the amplifier needs 2.8 mV at its
  input to balance. At VFB = VREF its output current instead flowed into the GATE source and
  moved the mirror currents; the loop in the transistors sat at the balance point (VOUT 3.4 mV
  high at no load).
- Fix: each amplifier deck first sweeps VFB to the point where the current into the held GATE
  is zero and takes its small-signal runs there; the model carries that input as VOS, so its DC
  VOUT also follows the transistors' static error. The same point then agreed within 0.05 dB
  (52.36 against 52.32 dB at 10 Hz, 02:58-03:01), and tt and slow_cold within 0.05 dB.

model: parts of the GATE conductance with a negative sign
---------------------------------------------------------

- Seen: the first fits refused slow_cold (conductance to VIN -0.66 to -0.97 nS) and fast_hot at
  VIN 1.8 V (conductance to ground -280 nS) (02:45-02:52).
- Cause: the conductance to VIN is the amplifier's output current against VIN with GATE held,
  so it also carries the bias currents' dependence on VIN; with the PMOS side in triode the part
  left to ground can come out negative. Neither is a fault of the circuit.
- Fix: the fit and the model accept either sign for the two parts and require only their sum,
  GATE's own conductance, to be positive.

model: twelve amplifier copies in one deck needed gmin stepping
----------------------------------------------------------------

- Seen: the first block deck held every phase, load and excitation (twelve copies of the
  amplifier with its bias, clock stage and level shifter) and took 175 s, 56 s of it in each
  operating point's dynamic gmin stepping.
- Fix: one deck for each phase and load with three copies (3-5 s an operating point); the block
  fit takes about 35 s at tt.

Planted fault 2: a lost output cascode stays above the 10 Hz PSRR row
---------------------------------------------------------------------

- Seen: with the gates of the output NMOS cascodes M7A/M7B on VIN (tests/faults/
  ea_cascode_lost.patch), the transistors gave 54.16 dB at 10 Hz at tt, 3.6 V (59.89 dB
  healthy; model bench 02:54-02:58) and 51.70 dB at fast_hot, 1.8 V (52.32 dB healthy;
  03:17-03:33), all above the 50 dB of ``model_psrr_10hz``. The model followed within 0.9 dB
  (53.33 and 51.70 dB).
- Cause: GATE's conductance to ground at 10 mA rose from 45-82 nS to 0.24-0.41 uS, within the
  0.1-0.9 uS estimated in review (E12), but the cascode's gate on VIN also gives the output
  current a dependence on VIN of the opposite sign (-0.10 to -0.33 uS), and with no load the
  healthy circuit already has 0.17-0.25 uS at 3.6 V from the cascode's high drain voltage. Two
  other slips were tried on the amplifier's block deck: the mirror switches wired straight to
  GATE (the cascode bypassed) lowered GATE's conductance, since the mirror left triode; the
  cascode gates on IEA1 left the amplifier unable to balance within 40 mV (the block fit stops).
- Fix: the fault is aimed at the figure that it moves, GATE's conductance to ground at 10 mA
  from the model's block fit (bench ``model_fit``, row ``model_g_gnd``, at most 120 nS); the
  10 Hz PSRR row stays as it is.

flow: tool traps of the kit's OpenROAD flow on trimdec
------------------------------------------------------

Met while building flow/trimdec.py (``signoff sim signoff/ldo.toml flow``; 40-56 s a run on one
thread):

- ``extract_parasitics`` alone leaves the timer without wire loads (88 drivers unannotated);
  they count only after ``write_spef`` and ``read_spef``. The script fails if any driver is
  left unannotated.
- Yosys's abc hung when TMPDIR was about 50 characters or longer with TERM unset (54 runs hung,
  16 ran). The script gives TMPDIR as a path relative to the run folder.
- The stock power grid needs a core at least 54 um wide (PDN-0185): the core is 60.48 um for 42
  cells.
- The platform's Liberty copies are an older revision than the kit's; the flow reads the kit's
  files for the slow, fast and typical corners.
- The router leaves an empty DRC report when routing is clean, so an empty report cannot be told
  from a failed run; the script checks the report against the log's last count of violations
  (DRT-0199).
- ``check_setup`` only warns about unconstrained paths and the worst slack skips them; the
  script stops when it reports any.
- Fillers placed after routing, as the stock flow does, can break spacing rules; flow/fill.tcl
  places them before detailed routing (no decap cells).
- The flow's ``make lvs`` runs no LVS on this platform ("LVS not supported on this platform",
  exit 0); pointed at the platform's deck it fails ("'source': No layout loaded"). It is not run.

logic: the decoder's RTL hides an unknown TRIM
----------------------------------------------

- Seen: in the reset test (logic/reset_tb.sv) an unknown TRIM left every SEL_N of the RTL at 1
  rather than X, while the gate-level netlist with the kit's cell models gave X.
- Cause: ``sel_n[tap] = 0`` with an unknown ``tap`` writes nothing in simulation.
- Fix: none in the RTL (the silicon is not affected); the reset test runs on the gate-level
  netlist as well, which catches a missing pull-down (76 unknown outputs with the testbench's
  pull-downs removed).

Observations from the datasheet's curves (make plots, 2026-12-24 03:09-03:33)
-----------------------------------------------------------------------------

- ``trim_codes`` compares VOUT(k) with trim.py's straight line 1.2 V (1 + 0.0026 (k + 0.5)),
  not with VREF x 461 / (384 - k): the line alone departs from the tap formula by 0.082 %, so
  most of the 0.0845 % in CI is trim.py's model of the code map, and against the tap formula
  the circuit's codes spread by 0.004 % (``plot_codes`` at tt). The row is kept as it is,
  since the trim chooses its code by that line.
- ``vin_step_min`` reads VOUT after the falling VIN edge only. With no load the rising edge also
  pulls VOUT down, to 1.064 V at tt and 1.063 V at slow_cold about 1.7 us after the edge, and
  with a 10 mA current load (the row uses 120 ohm) the falling edge at slow_cold reaches
  1.013 V, against the row's 1.0 V.
- Before VIN rises, the benches already drive VREF, which lifts VOUT to 0.15-0.30 V through the
  amplifier's input and draws about 8.8 uA from the VREF source: a bench effect of applying VREF
  first, seen at the start of ``plot_start``.

CI time: the offset bench's chopped average shortened (D9)
----------------------------------------------------------

- Seen: the clean-clone CI of 2c69510 (2026-12-24 03:44-04:45) took 60.6 min, both sign-offs
  SIGNOFF PASS. signoff/ldo.toml ended at 57 min; signoff/ea.toml's planted mirror fault, 15
  offset runs at most two at a time (2509 s), ended the CI.
- Cause: every offset run simulated 5 us with the chopper running (about 50 s of CPU a
  microsecond) to average 40 periods from 23 us.
- Fix: the average takes 20 periods from 22 us and the transient ends at 23 us. One run of the
  bench with both windows at tt (5 mismatch samples, 2026-12-24 04:46-04:52) gave 0.279 /
  0.402 / 0.131 / 0.324 / 0.376 mV over 22-23 us against 0.276 / 0.419 / 0.127 / 0.313 /
  0.396 mV over 23-25 us, at most 0.020 mV apart against the +-2 mV of ``ea_offset``. Under the
  planted mirror fault the five samples that fail it lie 0.10-0.68 mV beyond 2 mV (CI of
  2c69510).

ea: the running chopper delivered half the held Gm (F1)
-------------------------------------------------------

- Seen: the amplifier block (bias, extracted ea, gatectl, clkin, lvlshift and fbdiv at code 0,
  GATE held at VIN - 0.75 V, VOUT held at 1.2005 V, VSNS stepped by -4.8 mV so that VFB moves
  -4 mV, GATE current averaged over ten whole periods on each side) at tt, VIN 3.6 V gave
  199.3 uS held in either phase and 112 uS chopped (0.56).
- Cause: the demodulator and the NMOS mirror's switches changed phase on the input chopper's
  edges, while the signal needs several ns to cross the pair and the PMOS diodes, so each half
  period began with the copy current sent to the wrong side.
- Fix: clkin delays CLK through two inverters whose pull-downs are starved by copies of the
  amplifier's bias (IEA1, about IEA / 4, no static current), and lvlshift shifts the delayed
  clock to its own phases D1/D1B/D2/D2B with a second cross-coupled shifter whose nodes turn a
  phase off through the fast edge and on through the slow one, so each pair breaks before it
  makes. The input chopper keeps the early phases. The delay follows IEA, so it is longer at
  slow_cold and shorter at fast_hot.
- Result (same block bench, extracted ea as drawn before F6, /tmp runs 2026-12-24
  16:00-16:45 UTC):

  .. list-table::
     :header-rows: 1

     * - corner, VIN
       - held (uS)
       - chopped (uS)
       - ratio
       - delay of the delayed phases (ns)
     * - tt, 3.6 V
       - 199.3
       - 148.7
       - 0.746
       - 2.4
     * - slow_cold, 1.8 V
       - 166.6
       - 121.4
       - 0.729
       - 4.2
     * - fast_hot, 1.8 V
       - 192.9
       - 124.7
       - 0.647
       - -0.1

- The target of 0.85 is not met. Three attempts are recorded:

  1. The delay swept with CS1/CS2 from 1.2 to 4.2 um at tt, 3.6 V: 0.727 at 1.3 ns, 0.746 at
     3.7 ns, 0.725 at 4.5 ns, 0.69 at 5.3 ns, 0.59 at 7.2 ns. The optimum is broad and lies
     near 0.75.
  2. The delayed drivers at the early drivers' size (4.5 / 1.8 um): 0.733 at the same delay,
     slower edges and 13 uA more from VIN.
  3. The input side (runs of the block with ideal-delayed phases): input switches W 4 um, VCL
     on three diodes, and 2 pF on VFB and VREFR each moved the ratio by at most 0.01.

  A first-order signal path with time constant tau, demodulated at its zero crossing, keeps
  1 - 2.77 tau / T of its Gm at a clock period T. The ratio of 0.75 at 50 ns puts tau near
  4.5 ns (the input switch into the pair's gate and the PMOS diode node), and 0.85 needs
  tau <= 2.7 ns: more diode current or smaller copies, which the quiescent budget does not
  hold. At fast_hot and 1.8 V the early phases come late through the slower NOR latch at low
  VIN, so the delayed phases gain almost nothing there. The ratio stays open in
  signoff/pending (``chopped_gm_ratio``); the row that it sets, ``psrr_chopped``, is met
  (48.0 dB at fast_hot, 1.8 V, against 44.4 dB before).

lvlshift: Miller overshoot over the rating on clock edges (F2, F12)
-------------------------------------------------------------------

- Seen: at VIN 3.6 V, clocked, the feedback inverters' outputs E1D/E2D rose 105 mV over VIN
  (3.705 V across MN2B). With the delayed shifter added, its nodes AD/BD fell to -0.31 V
  (3.93 V across MPG1B) and at slow_cold the NOR's series node X1 to -0.30 V.
- Cause: gate-drain capacitance couples a fast input edge into an output that has not yet
  moved. AD/BD had no charge-injection dummies, unlike A and B.
- Fix: dummies MDAD/MDBD on AD/BD; the P1/P2 drivers (0.6 / 0.3 um), the feedback inverters
  (E1 0.6 / 0.3, E1D 1.5 / 0.6 um) and the NOR pull-ups (1 um) made smaller, so that their edges
  are slower; the P1B/P2B drivers 2 / 0.8 um; edge capacitance on X1/X2, E1/E2, E1D/E2D,
  P1/P2 and P1N/P2N; the dummies on A/B 2.5 um.
- Result (lvlshift's block bench, clocked part, the largest abs(VGS), abs(VGD) or abs(VDS) of the
  level shifter's HV devices at VIN 3.6 V, /tmp runs 2026-12-24 16:35-17:00 UTC): 3.660 V at
  tt, 3.655 V at slow_cold, 3.664 V at fast_hot, against 3.65 V. Three attempts are recorded:

  1. Dummies and smaller P1 and E drivers: 3.697 / 3.884 / 3.693 V (tt / slow_cold /
     fast_hot), X1 still at -0.28 V at slow_cold.
  2. NOR pull-ups 1.5 um and 2.5 um of MIM on X1/X2, then edge capacitance on E1D/E2D, P1B and
     the dummies: 3.656 / 3.656 / 3.656 V, at 3 uA more from VIN (the chosen sizes give up
     5 mV of it for the current).
  3. The NOR's series PMOS swapped (E2D on the device at VIN): X1/X2 rose 0.19 V over VIN,
     3.79 V.

  The last 5-15 mV come from E1D/E2D, kicked by the NOR outputs through MP1B/MN1B, and from
  P1B/P2B. What is left is the architecture's own fix, drivers on rails referred to their
  switches (NMOS gates on 0..VCL, PMOS gates on a rail referred to VIN) and a cascoded shifter,
  which was not built. The rows ``lvlshift_vgs``, ``lvlshift_vgd`` and ``lvlshift_vds`` stay in
  signoff/pending with these figures.

Model: the running loop's PSRR misses the model rows at fast_hot and 1.8 V (F5)
-------------------------------------------------------------------------------

- Seen: ``model`` with the chopped Gm (``signoff sim``, 2026-12-24 16:43-16:55, ea extracted)
  at fast_hot and 1.8 V, no load: the model's PSRR is 47.49 dB at 1 kHz and 48.90 dB at 10 Hz
  against 50.91 and 52.33 dB from the transistors' held .ac, so ``model_psrr`` (3.42 dB),
  ``model_psrr_10hz_error`` (3.42 dB) and ``model_psrr_10hz`` (48.90 dB) are missed. Every
  other corner and VIN holds them, with 2.12-2.53 dB at 1 kHz.
- Cause: the model now takes the chopped amplifier's Gm, averaged over whole periods, while the
  rows compare it with the held .ac, which sees the held Gm. Their ratio is 0.671 in that case
  (0.746-0.783 elsewhere), so the model lies about 20 log 0.671 = -3.5 dB from the held
  transistors at any frequency where the PSRR follows Gm. The rows thus compare the running
  loop with the held one.
- Fix: none in the model. The rows hold once the amplifier meets its target ratio of 0.85 (the
  delayed demodulator phases of F1).

ea layout: pair members coupled through their wiring (F6)
---------------------------------------------------------

- Seen: the extracted ea of commit fec17e3 (``signoff extract signoff/ea.toml ea``, read by
  layout/coupling.py) had DA-DB 17.3 fF and INA-INB 11.2 fF, and couplings on one member only:
  INB-N1 7.27 fF (INA 0.07 fF), VFB-GATE 7.27 fF (VREFR 0.02 fF), VREFR-VCP 9.23 fF (VFB 0.12 fF).
  The diodes M2A and M2B were one unit each, in different rows.
- Cause: the metal4 spines were sorted by name, so the members of a pair sat side by side and
  their outer neighbours differed. The channels stacked DA next to DB and INA next to INB over
  the whole run from the spines to the devices.
- Fix, first try: the spines alone in an explicit order with GND lines round every member left
  DA-DB at 12.2 fF, which came from the channels.
- Fix, second try: a shield track on both sides of every member in every channel brought DA-DB
  to 1.5 fF, but raised DA's wiring from 37.5 to 81 fF, a load of 82.5 fF for a differential
  signal against 54.8 fF before, which costs more of the diode pole than the coupling did.
- Fix: the pair moved directly under the PMOS mirror, the DA/DB and INA/INB spines nearest the
  rings, only one shield where a member borders its own row (the other row of the centroid
  exchanges the members), and both members' tracks ending at the same point. ``make
  record-coupling`` on c04ce7a: DA-DB 1.70 fF, INA-INB 0.73 fF, the one-sided couplings gone,
  DA's differential load 56.4 fF. The diodes and copies are now one 2 um unit (2 and 8
  fingers) in a two-row common centroid.

ea layout: ea_offset missed at fast_hot, and the redrawn wiring's share
-----------------------------------------------------------------------

- Seen: ``signoff sim signoff/ea.toml offset --corner fast_hot`` on c04ce7a (2026-12-24
  16:53-17:00) gave +1.024 to +2.344 mV, two samples beyond 2 mV; on fec17e3, the previous
  drawing with the same circuit, +0.402 to +2.098 mV (17:07-17:14), one sample beyond. Run
  without mismatch (the bench's fast_hot deck in plain ngspice, nominal model sections), the
  chopped offset was 1.209 mV on c04ce7a and 0.951 mV on fec17e3, both with a frozen offset
  of 0.751 mV.
- Cause: not taken apart. The miss is already there on fec17e3, after the delayed
  demodulator phases; 4fee7ac gave +0.77 to +1.07 mV. Layout variants of c04ce7a, run the same
  way without mismatch, did not follow the wiring capacitance. Empty tracks in place of the
  shields beside DC/DD, SPA/SPB, SNA/SNB and DMA/DMB gave 1.103 mV (DC 33 fF against 39 fF),
  the same with lighter input channels 1.370 mV (INA 41 fF against 46 fF), and a 1.0 um
  spine pitch on top of that 1.470 mV (INA 32 fF, DA 43 fF). The old 4 um PMOS mirror units
  alone gave 1.154 mV. Single runs like these cannot separate the causes.
- Seen also: runs that stop at 20.9-21.0 us, just after the clock starts, with "Timestep too
  small" at node vin: fec17e3 at tt, sample 4 (16:44-16:52), and c04ce7a with the planted
  mirror fault applied at tt, sample 2 (17:34-17:42), whose other samples gave -0.229,
  -0.750, +2.158 and +1.918 mV.
- Open: the fast_hot residual and the stopped runs. None of the variants is kept.

clkin: transients stop a few ns after a clock edge (time step too small)
------------------------------------------------------------------------

- Seen: with the starved delay in clkin, whole-regulator transients at tt stopped with 'time
  step too small' (trouble at node vin) 0.2-1.4 us after the clock started: ``iq`` at 30.18 us,
  ``step`` at 33.38 us, single mismatch samples of ``offset`` at 20-22 us. Saved waveforms up to
  the stop (``iq``, ``offset``, 2026-12-24 17:50-18:20) show the same moment each time: S2
  falling through about 0.55 V with T2 within 10 mV of it, and S3 switching.
- Tried, each with its runs: the restoring inverter MP3/MN3 at L 0.13 um (``iq`` ran through
  once); 10 fF on S3 (CS3; ``iq`` and ``step`` at tt ran through, one ``offset`` sample of five
  still stopped); the starving device moved above the switch, so that its source sits at GND
  (every ``iq``, ``step`` and ``offset`` run stopped); an rppd RC in place of the starved stages
  (every run stopped as well, 18:30-18:49). reltol 1e-4 ran the stopped case through, at about
  1.75 times the run time of every bench.
- The clean-clone CI of 3041c51 (2026-12-24 18:49 onwards) then lost 16 of the trim bench's
  transients the same way, 13 of them at -40 C. One of them (tt, -40 C, 3.6 V, point run, stop
  at 10.06 us) was run alone three ways (19:40-19:46): as in CI it stopped at the same time;
  with CKD/CKDB taken straight from Y (no delay, a diagnosis only) and with about 4 fF of MIM
  on T1 and T2 it ran through.
- Cause: T1/T2, the series node between each stage's switch and its starving device, has
  almost no capacitance. While a stage pulls down, S and T fall together within 10 mV, and the
  simulator cannot hold the pair at reltol 1e-3.
- Fix: CT1/CT2 (1.6 x 1.6 um MIM) on T1/T2; CS3 and the L 0.13 um restoring inverter stay.

Planted fault 1: the unswapped NMOS mirror stays inside ea_offset
-----------------------------------------------------------------

- Seen: in the clean-clone CIs of 4583e4d and 4b10990, signoff/ea.toml's fault
  ``ea_mirror_unchopped`` (SA2/SB2 wired like SA1/SB1, so the mirror is never swapped) left
  every item of ``ea_offset`` passing. In the CI of 4b10990 the 15 runs with the fault read
  -1.73 to +1.58 mV, against -0.59 to +0.83 mV without it (the CI of 3041c51: -0.97 to
  +1.82 mV over 14 runs). The CI of 2c69510, before the delayed phases, caught it with five
  samples at 2.10-2.68 mV.
- Cause: with the mirror never swapped its mismatch adds to the offset, scaled by the mirror's
  gm over the pair's. In these five fixed draws that share stays under 2 mV at every corner.
  The fault is visible (up to 1.9 mV more in a sample) but not beyond the row.
- Open: the case stays in signoff/ea.toml and is listed in signoff/pending as a miss. The row's
  limit and the mirror's sizes are left as they are.

CI time: breakpoints of a held clock (D9)
-----------------------------------------

- Seen: the clean-clone CI of 4583e4d took 90 min. ``start`` at tt, with the clock held,
  took 14 min a run. Its waveform at 10-14 us (VIN near 0.3 V, a plain ngspice run of the deck,
  2026-12-24 22:10) had 450 time points a microsecond, evenly spread, while every node moved
  smoothly.
- Cause: the fixture held the clock by giving its pulse source equal levels (cklo = ckhi = 0)
  from tck = 10 ns. The source still sets a time-step breakpoint at each of its edges, four
  every 50 ns, so the steps stayed near 2 ns for the whole 170 us. ``dropout`` (160 us) did the
  same, ``vin_step`` from 10 us in each of its edge runs, ``step`` in its pause, the held
  benches' settle runs (benches/held.py) and ``psrr_chopped``'s held run.
- Fix: a held clock starts after the run's end (tck = 1 s) in ``start``, ``dropout``,
  ``vin_step``, the held benches and ``psrr_chopped``'s held run, and ``step`` runs two clock
  bursts instead of a pause. Same-corner runs before
  and after, with ``signoff sim`` and plain ngspice (2026-12-24 22:05-22:52, tt unless named):
  ``dropout`` at slow_cold 118.639 mV both ways; ``vin_step`` highest / lowest VOUT 1.5796 /
  1.0456 V at tt, 1.5894 / 1.0225 V at slow_cold and 1.5551 / 1.0635 V at fast_hot, within
  1.1 mV of the CI of 3041c51; ``step`` undershoot 118.84 mV, overshoot 228.75 mV, ripple
  0.706 mVpp with the bursts against 118.84 mV, 228.74 mV and 0.708 mVpp with the pause.
- Without the breakpoints ``start``'s slow ramp stopped (time step too small at vin) where the
  bias starts, near VIN 0.6-0.9 V: at reltol 1e-3 with a step cap of 20 ns (tt), 50 ns
  (slow_cold) or 200 ns (tt, slow_cold), and at 1e-4 with 200 ns (fast_hot), the last point
  with clkin's S2 and T2 falling together as IEA1 came up. The deck runs at reltol 1e-4 with a
  50 ns cap, which ran through at every corner in about 3 min (three side by side with seven
  other runs) against 14-21 min: VOUT 1.2005 / 1.2036 / 1.2011 V, bias current 0.693 /
  1.371 / 0.950 uA and the fast ramp's highest VOUT 1.2005 / 1.5526 / 1.5791 V at slow_cold /
  fast_hot / tt, within 0.4 mV of the CI of 3041c51.
- The held benches' settle runs ramp VIN in 2 us with a 10 ns cap and ran through without
  the breakpoints (``signoff sim``, 23:14-23:35): phase margin 70.52 / 74.66 / 68.89 deg at tt
  / slow_cold / fast_hot, ``psrr`` 55.16 / 54.71, 53.65 / 54.03 and 51.08 / 53.96 dB (VIN
  1.8 / 3.6 V) and noise 31.93 / 27.52 / 42.04 uVrms, each the same to its last printed digit
  as in the CI of 3041c51; ``stab`` at tt took 2.4 min against 4 min. ``psrr_chopped``'s held run at tt, 1.8 V (plain ngspice) gave
  55.3999 dB and tau 268.275 ns as before, from 2244 time points instead of 4680.
- Measured, not used: the KLU solver on a chopped run of the whole regulator (3 us chopped,
  tt) saved 4.5 % (278 s against 290 s, the same VOUT to 7 digits); removing clkin's starved
  delay stages (diagnosis only) saved 24 % of the same run, with 21 % fewer time points.

CI time: psrr_chopped stays at about 9 CPU-min a run
----------------------------------------------------

- Seen: one run of ``psrr_chopped`` at tt, 1.8 V (``signoff sim`` on 4583e4d, 2026-12-24
  22:08-22:17) took 553 s of CPU. The chopped transient alone (7 us with the clock running),
  run as the twin below, took 515 s, about 75 s a microsecond. The held run took the other
  38 s and wrote every node (199 MB), because ``reset`` drops the save list.
- Tried: a twin of the chopped run without the step, the same deck with ``dls`` = 0, run in
  plain ngspice with the bench run's header and cells (tt, 1.8 V 22:09-22:18; fast_hot, 1.8 V
  22:20-22:30; tt, 3.6 V 22:43-22:53). Its time points and VOUT equal those of the bench's
  step run exactly up to the step, so the clock's start-up drift cancels in the difference.
  The difference shows that the wait after the edge is set by the loop and not by the drift.
  The table below gives the settled shift (the difference's mean over the last 0.25 us) and
  the PSRR that follows if the run ends earlier. The bench ends 3 us after the edge.

  .. list-table::
     :header-rows: 1

     * - End after the edge
       - tt, 1.8 V
       - tt, 3.6 V
       - fast_hot, 1.8 V
     * - 1.5 us
       - +514 uV, 39.47 dB
       - +161 uV, 48.20 dB
       - +481 uV, 40.01 dB
     * - 2.0 us
       - +117 uV, 48.84 dB
       - +90 uV, 50.96 dB
       - -26 uV, 50.83 dB
     * - 2.5 us
       - +24 uV, 50.97 dB
       - +79 uV, 51.34 dB
       - -173 uV, 46.95 dB
     * - 3.0 us
       - -1 uV, 51.07 dB
       - +73 uV, 51.56 dB
       - -199 uV, 46.18 dB

- Cause: the 1 us edge leaves about 20 mV on VOUT, which the chopped loop removes with a time
  constant of about 350 ns. At fast_hot a slower part of the order of 100 uV follows. At
  fast_hot, 1.8 V the shift sets most of the figure (a = -4.0e-3 against
  2 pi 1 kHz tau = 2.9e-3), and reading it within about 10 uV (0.3 dB) takes 3 us after the
  edge. The step alone thus needs 4 us of chopped time. A twin that cancels the start-up drift
  doubles that, and a single run needs the clock running long before the step, while 3 CPU-min
  a run allows about 2.3 us with the clock running.
- Tried also: exponentials fitted to the settling after the edge of runs that end 1.0-1.5 us
  after it, one over the last 0.3 us or two with the level over the whole settling (the pairs
  above, and pairs with a 0.5 us edge, the clock from 4 us and the step at 4.5 us,
  22:30-22:42). Depending on the fitted window the shift scattered by up to 55 uV at tt and
  165 uV at fast_hot. A twin that sits at the final VIN from the start would make the level
  after the step exactly zero. It fails because the clock's start moves VOUT by +3.64 mV at
  fast_hot, 1.8 V (-0.10 mV at tt), and by up to 170 uV differently at the two VINs.
- Fix: the held run gives its save list again after ``reset``. The bench at tt, 1.8 V
  (``signoff sim``, 22:42-22:53) then wrote 106 kB for the held run instead of 199 MB and
  printed the same figures to the last digit. Its time hardly changed (48.5 against 50.7 s
  from the chopped run's end to the held run's).
- Tried and dropped: the clock from 4 us, after VOUT has settled from the ramp with CLK held,
  still 3 us before the step (at 7 us) and 3 us after the edge (to 11 us), at the same chopped
  cost. Started at 2.5 us the clock meets the ramp's own settling. The table below compares the bench's figure with the drift-cancelled one of the
  pairs above (the bench's own 0.5 us windows), with the drift of VOUT in the 0.5 us before
  the step.

  .. list-table::
     :header-rows: 1

     * - Corner, VIN
       - Drift cancelled
       - Clock from 2.5 us
       - Clock from 4 us
     * - tt, 1.8 V
       - 51.07 dB
       - 51.07 dB, -32 uV
       - 51.06 dB, -3 uV
     * - tt, 3.6 V
       - 51.52 dB
       - 50.56 dB, +160 uV
       - 51.38 dB, +1 uV
     * - fast_hot, 1.8 V
       - 46.30 dB
       - 45.92 dB, -38 uV
       - 46.47 dB, +17 uV

  The runs with the clock from 2.5 us are ``signoff sim`` 22:08-22:17 (tt, 1.8 V),
  22:53-23:04 (tt, 3.6 V, with the save fix) and 22:19-22:29 (fast_hot). Those with the clock
  from 4 us are ``signoff sim`` at tt, 1.8 V (23:13-23:22, 532 s of CPU against 553 s before)
  and tt, 3.6 V (23:13-23:24), and the chopped run alone in plain ngspice at fast_hot
  (23:04-23:11, 416 s of CPU). A plain run at tt, 3.6 V gave the bench's figure to the last
  digit. The held figures moved by at most 0.03 dB, and the held run still takes about 50 s.
  With the clock from 4 us, however, the run at slow_cold, 3.6 V stopped 0.48 us after the
  clock started (time step too small at vin, ``signoff sim`` 00:08-00:17), as clkin's starved
  stages still can (see above), while the clock from 2.5 us had run through at every corner in
  the CI of 4583e4d. The bench keeps the clock from 2.5 us, whose figure reads up to 1 dB low.
- Open: 3 CPU-min a run is not reached. The bench still costs about 9 CPU-min, set by the
  chopped loop's settling after the edge.
- Also seen: the same bench gave 47.81 dB (fast_hot, 1.8 V), 52.68 dB (tt, 1.8 V) and
  52.26 dB (tt, 3.6 V) in the CI of 3041c51. The only circuit change since is b19c030 (clkin),
  so the 1.6-1.9 dB lost at 1.8 V is open.

CI time: block transients on step caps meant for the edges (D9)
---------------------------------------------------------------

- Seen: the clean-clone CI took 90 min against 60. ``blk_lvlshift`` ran its clocked part
  (310 ns, five copies of the clock path) with a 10 ps step cap, 31000 steps, and its start-up
  part (2.3 us) with a 1 ns cap. ``lvlshift_stress`` runs the same deck again with every node
  saved. The chopped Gm deck of benches/model_bench.py, run in every ``model``, ``model_fit``
  and ``logic`` run, caps the step at 0.2 ns over 2.9 us (15700 steps).
- Cause: each cap was set for the clock edges, but it also holds the flat half periods and the
  slow ramps, which are most of each run.
- Tried on the clocked part alone (plain ngspice runs of the signoff decks, 2026-12-24
  22:15-23:00). At reltol 1e-3 a 100 ps cap moved the dead times at tt by up to 20 ps and the
  delay by 32 ps, and a 40 ps cap moved them by up to 10 ps. A 20 ps cap stayed within 2.3 ps,
  but ``lvlshift_stress`` then read 5.1 mV less at tt and 3.9 mV less at fast_hot (``signoff
  sim`` on 6f5774a, 22:59-23:04). The peak is the Miller kick on E1D/E2D, which lasts a few
  tens of ps and falls between the points of a fixed grid. At slow_cold, reltol 1e-4 with the
  10 ps cap gave the 10 ps figures of reltol 1e-3 to every printed digit, so those are the
  reference. reltol 1e-4 with a 200 ps (100 ps) cap moved the slow_cold delay by 13 ps (25 ps).
- Fix: the clocked part runs at reltol 1e-4 with a 50 ps cap, so the truncation error sets the
  step on the edges. The option holds to the end of the run, so the start-up part now runs
  first, at the header's reltol 1e-3, with a 5 ns cap.
- Resolution: in the clocked part's waveforms at reltol 1e-4 and 50 ps the step at the phase
  crossings was 27 ps (median) and 50 ps (largest) at fast_hot, and 50 ps at slow_cold. A
  crossing interpolated linearly lies within 0.6 ps of a parabola through three points.
- Fix: the held .ac decks of the amplifier (``model_ea_*``) ran an op at VFB0 only to print
  IEA1, and it repeated the gmin stepping of the .ac's own operating point. IEA1 is now read
  from the sweep at VFB0. The fast_hot, 1.8 V, phase 1 deck took 21 s against 28 s with the
  same printed figures (plain runs, 23:23-23:24). The sweep's and the .ac's operating points
  still need gmin stepping.
- Not changed: the chopped Gm deck's 0.2 ns cap. Its Gm has not settled in the step. Plain runs
  of the 10 mA deck (22:14-23:38, the 1 ns cap at tt from ``model_fit`` at 23:21) gave the
  following deviations from a 0.1 ns cap.

  .. list-table::
     :header-rows: 1

     * - cap
       - tt, 1.8 V
       - tt, 3.6 V
       - fast_hot, 1.8 V
     * - 0.1 ns (reference)
       - 114.75 uS
       - 144.06 uS
       - 105.77 uS
     * - 0.2 ns (the bench)
       - -1.05 %
       - -0.13 %
       - -0.18 %
     * - 0.5 ns
       - -0.08 %
       - +0.38 %
       - -0.04 %
     * - 1 ns
       - +0.57 %
       - +0.87 %
       - -0.08 %

  A 0.5 ns cap lies within 0.4 % of the reference at all three points and takes about a
  quarter off the deck (a plain run of 106 s at tt, 1.8 V, against 135 s in ``model_fit``),
  but it moves the bench's gm_ratio at tt and 1.8 V from 0.624 to 0.630, more than the 0.5 %
  by which a change of simulator settings may move it. The choice is left open.

The table below compares runs of ``signoff sim signoff/ldo.toml BENCH --corner C`` on 4583e4d
(before) and with the benches of ab4ba91 (``blk_lvlshift``, ``lvlshift_stress``) and 1db2640
(``model_fit``) after, 2026-12-24, two at a time on a machine loaded 3-8 on its 8 cores. Every
dead time moved by less than 5 ps and the delay, which has no row, by up to 10 ps. The currents
ivin_ua and ivout_ua moved by less than 0.5 %, and the start-up figures phase2_from_vin_v and
seq_phase2_from_vin_v by up to 7.4 mV, less than one 5 ns step of the VIN ramp. Every start-up
flag and overlap is unchanged. The unchanged chopped Gm deck took 166 s and 130 s in the two
``model_fit`` runs, so the load accounts for part of their difference. Their amplifier decks
took 60 s and 42 s.

.. list-table::
   :header-rows: 1

   * - bench, corner
     - figure
     - before
     - after
     - run time before / after
   * - ``blk_lvlshift``, tt
     - dead_min / dead_max / delay (ns), overlap
     - 0.6316 / 0.8799 / 1.6909, 0
     - 0.6312 / 0.8825 / 1.6987, 0
     - 337 s (22:08) / 114 s (23:04)
   * - ``blk_lvlshift``, slow_cold
     - the same
     - 2.1353 / 2.7603 / 3.6543, 0
     - 2.1384 / 2.7641 / 3.6470, 0
     - 342 s (22:20) / 89 s (23:06)
   * - ``blk_lvlshift``, fast_hot
     - the same
     - 0.7032 / 0.9653 / 0.2863, 0
     - 0.7028 / 0.9689 / 0.2964, 0
     - 327 s (22:26) / 99 s (23:06)
   * - ``lvlshift_stress``, tt, 3.6 V
     - hv_vgs / hv_vgd / hv_vds (V)
     - 3.7047 / 3.7021 / 3.7047
     - 3.7023 / 3.6994 / 3.7023
     - 437 s (22:31) / 109 s (23:03)
   * - ``lvlshift_stress``, fast_hot
     - the same
     - 3.6998 / 3.6965 / 3.6998
     - 3.6979 / 3.6948 / 3.6979
     - 402 s (22:41) / 110 s (23:08)
   * - ``model_fit``, fast_hot, 1.8 V
     - gm_chopped_us, gm_ratio, g_gnd_ns
     - 105.58, 0.5458, 52.033
     - 105.58, 0.5458, 52.033
     - 228 s (22:09) / 174 s (23:28)

clkin: the series-node caps shortened the delay (F1)
----------------------------------------------------

- Seen: the delay from the early to the delayed phases (``blk_lvlshift``, delay_ns) was 4.30 /
  6.00 / 1.88 ns at tt / slow_cold / fast_hot in the CI of 3041c51 and 1.69 / 3.65 / 0.29 ns on
  4583e4d, after CT1/CT2 (``signoff sim``, 2026-12-24 22:08-22:15). ``model_fit``'s gm_ratio at
  1.8 V fell from 0.778 to 0.624 at tt and from 0.662 to 0.546 at fast_hot, and
  ``psrr_chopped`` at fast_hot, 1.8 V from 47.81 to 45.92 dB.
- Cause: T idles at GND, held there by the starving device while the switch is open. When
  the switch closes, S shares its charge with CT (3.8 fF against 6 fF on S), falls by about a
  third of VOUT at once and starts its ramp close to the next stage's threshold. At fast_hot
  the jump nearly reaches it.
- Tried: CS1/CS2 enlarged, so that the jump is a smaller part of the swing. The sweep below
  (``signoff sim`` of ``blk_lvlshift`` and ``model_fit``, 23:39-00:00; gm_ratio at VIN 1.8 /
  3.6 V, a dash where the run was not made) gives the least ratio at 2.45 um: 0.649 at
  fast_hot, 1.8 V, against 0.546 with 2.0 um and 0.662 before CT1/CT2.

  .. list-table::
     :header-rows: 1

     * - CS1, CS2
       - delay tt / slow_cold / fast_hot
       - gm_ratio tt
       - gm_ratio slow_cold
       - gm_ratio fast_hot
     * - 2.0 um, no CT (CI of 3041c51)
       - 4.30 / 6.00 / 1.88 ns
       - 0.778 / 0.810
       - 0.712 / 0.668
       - 0.662 / 0.754
     * - 2.0 um
       - 1.69 / 3.65 / 0.29 ns
       - 0.624 / -
       - 0.745 / 0.799
       - 0.546 / -
     * - 2.3 um
       - 3.18 / 6.05 / 0.84 ns
       - 0.733 / 0.797
       - 0.754 / 0.734
       - 0.612 / 0.710
     * - 2.45 um
       - 4.09 / 7.40 / 1.21 ns
       - 0.771 / 0.811
       - 0.704 / 0.656
       - 0.649 / 0.742
     * - 2.6 um
       - 5.11 / 8.75 / 1.63 ns
       - 0.787 / 0.798
       - 0.625 / 0.557
       - 0.685 / 0.768
     * - 3.0 um
       - 8.15 / 12.52 / 2.91 ns
       - \-
       - \-
       - 0.760 / 0.811

- Dead times (0.63 / 2.14 / 0.70 ns least) and the absence of overlap did not move with CS.
  With 2.45 um ``ea_offset`` at fast_hot read +0.69 to +1.24 mV (00:00), but ``psrr_chopped``
  at slow_cold, 3.6 V stopped 0.11 us after the clock started (time step too small at vin,
  00:00), with S1 and T1 falling together 14 mV apart, and so did the trim's point runs at tt
  and slow_cold, -40 C, 3.6 V (00:00-00:08): the slower ramp keeps the pair in the state that
  CT1/CT2 had made rare. CS1/CS2 stay at 2.0 um.
- Open: the delay's charge sharing, and a delay that the ratio can use at every corner. The
  ratio wants about 3-4 ns everywhere (slow_cold did best with 3.65 ns, fast_hot with 2.9 ns),
  while the starved delay spreads 6:1. Both stay under ``f1_chopped_gm_ratio`` in
  signoff/pending.

CI time: 82 min in the CI of 4b10990 (D9)
-----------------------------------------

- Seen: the clean-clone CI of 4b10990 (2026-12-25 00:19-01:41) took 4945 s against the
  60 min asked, against 90 min for 4583e4d. Both sign-offs ended SIGNOFF OPEN with every miss
  listed. The runs add up to 733 min (README, CI time), of which the trim's 38 commands took
  307 min (8.1 min each on average, 11.4 at most), the offset runs of signoff/ea.toml 134 min
  (53 with the design and 81 under the planted mirror fault), ``psrr_chopped`` 55 min and
  ``step`` 53 min.
- Cause: chopped transients. The breakpoints of a held clock and the block benches' step caps
  are gone (the notes above); what is left is a chopped microsecond of the whole regulator at
  about 75 s of CPU, of which clkin's delay stages take about a quarter.
- Open: ``d9_ci_time`` in signoff/pending. The levers left need records first: the trim's
  burst readings (0.75 us after each burst starts) already lie up to 0.7 mV from longer
  windows in mismatch samples, the offset bench's 2 us of settling moved by up to 0.42 mV when
  cut to 1.5 us, and the line step needs 3 us after its edge.

CI time: trapezoidal integration, KLU and a two-burst trim point (D9)
---------------------------------------------------------------------

- Seen: a chopped microsecond of the whole regulator (tt, VIN 3.3 V, 1 mA, clock from 7 us;
  plain ngspice runs to 7 and to 8 us, 2026-12-25 03:19-03:27) took 48 s of CPU in 3915 time
  steps, 1092 of them rejected at the clock edges; device evaluation was 81 % of the time. As
  a diagnosis only, the same run with the decoder's 32 outputs held by sources in place of its
  238 transistors took about 30 % less.
- Measured (the same microsecond, one option changed at a time, VOUT averaged over 7.25-7.75
  us; reference gear at reltol 1e-4, 1.200421 V): trapezoidal integration 28 % less CPU,
  1.200399 V; gear as run, 1.200420 V; chgtol 1e-13 50 % less CPU but 1.200778 V (+0.36 mV)
  and 5e-14 +0.19 mV, dropped; trtol 10 and bypass no gain.
- Per bench, each against the same bench with gear and the default solver at tt (signoff sim,
  2026-12-25):

  - ``trim``: trapezoidal integration (KLU already). 18 commands (tt 125 C 1.6 V, ss -40 C
    1.6 V, ff 125 C 3.6 V, each with five mismatch samples, 03:30-03:54) read within 0.18 mV
    (0.015 %) of gear, and gear stopped in sample 1 at ff 125 C 3.6 V (time step too small at
    14.25 us, a clock edge) where trap ran through. Point run at tt 125 C 1.6 V: 154 against
    215 CPU-s.
  - ``trim`` again: every one of those 18 calibrations gave code 0, and the four-burst point
    run then reads code 0 twice at each load; the two readings agreed within 0.01 mV in all 18.
    For code 0 the point run now reads each load once (two bursts, the same timing after the
    burst start and after the load edge; benches/trim_bench.py). Six commands at tt 125 C
    1.6 V (04:31-04:35) read the same figures as the four-burst runs (error_pct 0.21 %, samples
    0.1458-0.2858 %), 156 CPU-s a command with its calibration.
  - ``reg``: trapezoidal and KLU, 198 against 332 CPU-s, VOUT the same to 0.01 mV.
  - ``step``: trapezoidal and KLU, 457 against 797 CPU-s; undershoot 118.79 against
    118.84 mV, overshoot 226.3 against 228.8 mV, ripple 0.78 against 0.71 mVpp.
  - ``model_fit`` (the chopped block transient): trapezoidal and KLU, 385 against 445 CPU-s
    for both VIN, gm_ratio 0.6276 / 0.7245 against 0.6242 / 0.7224.
  - ``offset`` (signoff/ea.toml): KLU only, 660 against 886 CPU-s for the five samples, the
    same within 0.004 mV. Trapezoidal read 0.04-0.10 mV lower; on sample 2 gear read
    0.232 mV, trap 0.128 mV, gear at reltol 1e-4 0.193 mV and trap at 1e-4 0.185 mV, so gear
    stays.
  - ``psrr_chopped``: KLU only read the same figures at tt in 821 against 950 CPU-s, and
    trapezoidal read 50.14 against 50.56 dB at 3.6 V. In the clean-clone CI of 12e7b68
    (2026-12-25 04:31-05:22, 51 min) the KLU run at slow_cold, 3.6 V stopped 0.23 us after
    the VIN step (time step too small at vin, 6.73 us; signoff/ldo.toml ended SIGNOFF FAIL on
    that run alone), so the bench keeps gear and the default solver, with which it ran at
    every corner in the CI of 4b10990.
  - ``iq``: KLU only, 146.6 uA as before, 271 CPU-s.

- Scheduling: ``psrr_chopped``'s six runs, the longest of the project's own rows, are listed
  first among them in signoff/ldo.toml, so that they no longer start last.
- Result: the clean-clone CI of 76bc9dc (2026-12-25 05:22-06:12) took 2975 s (50 min) against
  4945 s for 4b10990; both sign-offs ended SIGNOFF OPEN with every miss listed, and every row
  read what it read in the CI of 12e7b68, and ``psrr_chopped`` what it read in the CI of
  4b10990. All 38 trim commands calibrated to code 0 and took the two-burst point run; the 38
  took 156 run-minutes (307 before), the offset runs of signoff/ea.toml 107 (134 before). The
  clean-clone CI of 1e006e5 (documents, the stress record and the trim bench's templates since,
  with the same deck text) printed the same figures for every row in 2545 s (42 min,
  06:36-07:18, 404 run-minutes against 476): the same runs vary by up to a fifth in time from
  one CI to the next.
- Open: ``d9_ci_time`` (45 min aimed at next, 30 in the specification). The two sign-offs
  now end within a minute of each other, so both must shorten: the mirror fault's 15 offset
  runs (62 run-minutes) and the trim's calibrations, which repeat the same 27 C, 3.3 V run for
  every point of a corner and sample since no run may read what another wrote.
