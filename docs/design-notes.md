# Design notes: failures met, with cause and fix

Each entry names the run that showed it. "Stand-in run" means a plain ngspice run of the error
amplifier, pass device and ccomp schematics with behavioural stand-ins for bias, clock path and
divider (ideal 3 uA sources, tanh-edged phases, an ideal 11.6k/58.4k divider); such runs are
not part of the sign-off and were used only to size the error amplifier before the other
blocks existed.

## ea: a chopped offset that grew with VIN
- Seen: stand-in `reg` runs at tt: VOUT averaged with the chopper running was 7 mV (0.6 %) above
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

## ea: the loop stuck after the 10 mA load step
- Seen: stand-in `step` run at tt: VOUT fell to 0.79 V and stayed there while the load was
  10 mA; GATE stopped moving although the input pair was fully steered.
- Cause: with the pair steered, each input branch is starved in alternate half periods; the slow
  diode node of the starved branch (above) could not follow at 20 MHz, so both copies carried
  about the same current and the OTA's net output averaged to nearly zero: the chopped mirror
  lost its large-signal drive. The slew B It / Cc = 12 uA / 35 pF was also short of the GATE
  swing (0.4 V) needed within the 1 us edge.
- Fix: the fast mirror above, and It 3 -> 6 uA with Cc 35 -> 40 pF (slew 0.6 V/us; the pair
  moved to W 10 / L 1 um so that Gm, and with it the UGF, stayed near 0.6 MHz). Stand-in `step`:
  undershoot 143 mV, load regulation 1.5 mV, ripple 4.3 mVpp at 10 mA.

## ea: the PMOS-only input chopper opens the loop below VFB ~0.7 V
- Seen: in the stuck step run above, VFB fell to 0.69 V, where a PMOS switch with its gate at
  0 V has no overdrive (Vsg = VFB); the same holds while VOUT rises at start-up.
- Cause: a PMOS-only switch passes only signals above its threshold.
- Fix: NMOS halves (W 1 / L 0.6 um, gates P1/P2) beside the PMOS input switches, so the input
  chopper conducts from 0 V up. This departs from the plan's PMOS-only input chopper (D2/D5);
  in the stand-in `reg` runs they moved VOUT by at most 0.5 mV (1.1983 / 1.1991 V with them,
  1.1982 / 1.1986 V without, at VIN 1.6 / 3.6 V).

## Whole circuit: the operating point did not converge
- Seen: `signoff sim ... stab --corner tt` with CLK held high, `psrr` at VIN 3.6 V, `dropout` and
  `ea` at slow_cold: dynamic and true gmin stepping and source stepping failed, the transient
  operating point then ran for minutes or failed with NaN node voltages (22:00-22:40 runs).
- Cause: the 461 r3_cmc units of the divider. The same deck converged in 10 s with the 373
  lower units replaced by ideal resistors (a diagnosis run only), and the held-high clock adds a
  latch flip on the homotopy path (the level shifter defaults to phase 2 while VOUT is low).
- Fix: the simulator option rshunt = 1e12 (1 Tohm from every node to ground, a few pA a node),
  and .nodeset starting guesses for the loop's main nodes in benches/fixture.inc (written
  relative to VIN; guesses only, not forced). The held-high tt case then converged in 1.3 s.
- Seen again (2026-12-23 01:56): `stab` at tt (VIN 3.3 V, CLK held high) failed its operating
  point after the later level-shifter and VREF-resistor changes, while `psrr` at VIN 1.8 and
  3.6 V converged. Tried: itl1 = 1000, gminsteps = 100 and srcsteps = 100 in the decks that
  start from the operating point at VIN; with them the direct Newton solve of `stab` converged
  in 2 s (71.8 deg at tt, 69.9 deg at fast_hot, 02:56-03:00 runs), but in the CI run of
  848be00 `codes` (tt), `dropout` (slow_cold) and `psrr` (tt, 3.6 V), which had converged
  without them, then failed their operating points. At slow_cold `stab` failed either way
  (29 min, then the CI run's 30-minute limit).
- Fix: the setting stays in `stab` and `noise` only (both ran at tt and fast_hot in that CI
  run); `codes`, `dropout` and `psrr` are back to the global options, under which they ran
  again (`codes` tt, `dropout` slow_cold, `psrr` tt and fast_hot, 04:39 runs). `stab`, `psrr`
  and `noise` have a 5-minute run limit (their runs at tt and fast_hot took under 30 s), so
  that a failing operating point at slow_cold no longer holds a core for 30 minutes.

## Whole circuit: simulation time (D9)
- Seen: `reg` at tt took 6 min 55 s for 6 us of chopped transient (about 70 s per simulated us
  with four other runs on the machine); the divider's r3_cmc units were 40 % of it (a run with
  ideal divider resistors took 44 s per us against 75 s).
- Fix: reltol 1e-3 instead of 1e-4 (42 s per us; averaged VOUT moved by 0.26 mV, 0.02 %), and
  chopped transients cut to 4 us (reg, iq), 7.5 us (step), 2.5 + 5 + 5 us (trim): the loop settles
  from the frozen operating point in under 2 us (VOUT averaged over 2-3 us equalled the 3-6 us
  average to 10 uV).

## Whole circuit: no operating point at slow_cold, and at -40 C
- Seen: at slow_cold (ss, -40 C, VIN 1.5 V) every bench that starts from an operating point
  failed: gmin and source stepping fail and the transient operating point stops with a time
  step too small (`reg`, `step`, `noise`, `stab`, `psrr`, `ea` runs, 22:40-23:05); the trim
  bench's point runs at tt, -40 C failed the same way (23:19). `dropout` (VIN 1.8 V, 10 mA) and
  `start` (from VIN = 0) did run there. rshunt down to 1e8 and gmin 1e-10 did not help. A
  transient operating point cut to 100 ns "succeeded" with VOUT at 0.59 V, a state that is no
  operating point at all, so it is not used: a failed operating point must fail the run.
- Cause: not found. At tt the same deck converged only with the divider's r3_cmc units
  replaced by ideal resistors, or with rshunt and the .nodeset guesses.
- Fix for the transient benches (reg, iq, step, trim): they start from VIN = 0, whose operating
  point always converges, ramp VIN in 2 us with CLK held low (the chopper frozen in phase 2),
  let the loop settle and start the clock at 30 us. `reg` then gave 1.2009 V at slow_cold and
  1.1984 V at tt (23:22-23:29 runs; frozen 1.2005 / 1.2010 V just before the clock starts).
- Open: the .ac and .noise benches (stab, psrr, noise) need the operating point with the clock
  held; at slow_cold they still give no value (signoff/pending).

## bias (blk_bias runs at tt, slow_cold, fast_hot; block notes in docs/bias.md)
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

## fbdiv, trimdec, trim.py (blk_fbdiv runs; block notes in docs/trim.md)
- Tap count: with the brief's 460 units the worst tap error was 0.131 % and one step in the range
  was two units. Cause: 460/1.2 x 0.0026 is not one unit a step. Fix: 461 units (0.087 %, one unit
  a step).
- Pull-down too strong: one LV NMOS of 0.15/40 um passed 0.5..0.6 uA at a pin held at 1.2 V. Cause:
  the current of a long device at VGS = 1.2 V only falls as 1/L. Fix: two such devices in series,
  0.24..0.35 uA over the corners.
- Yosys script: `rename -enumerate` failed with "wrong # args". Cause: under `yosys -import` the
  name `rename` is Tcl's own command. Fix: `yosys rename -enumerate`.
- Netlist generator: a cell pin on a bit that no netname holds raised a KeyError. Fix: such a bit
  is named nbitN, and the checks (one driver, every output read, no constant) still apply.
- Bench: the first version took 6 minutes at tt (2 ns steps over 66 us) and printed every `meas`
  result of its loop as a figure. Fix: a 10 ns maximum step, the settling read on the simulator's
  own points, and the per-code values read from a `linearize`d copy with no `meas`: 1 min 40 s.
- Bench: `signoff sim ... --corner slow_cold,fast_hot` is refused ("never uses {vdd}"). Cause: this
  block is on the regulated VOUT, 1.2 V at every corner, not on VIN. Fix: run one corner at a
  time; a [[spec]] row over this bench would need a reason saying so.

## codes: a code-map figure that measured the wrong thing
- Seen: `signoff sim signoff/ldo.toml codes --corner tt` (23:18) gave code_err_max_pct 0.169 %
  against the row's 0.15 % with VOUT(k) taken relative to code 0.
- Cause: the measurement, not the divider: the taps follow VOUT = VREF x 461 / (384 - k), a
  slight bowl about the linear formula (-0.087 .. +0.077 %, bottom near k = 0), and dividing by
  code 0 put the whole bowl on one side.
- Fix: one common scale that centres the spread of VOUT(k)/formula(k); an order error is still
  several steps (0.26 % each) of error.

## clkin, lvlshift (blk_lvlshift runs; block notes in docs/lvlshift.md)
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
   (tt / slow_cold / fast_hot) with the brief's 40 fF. The present ea cell loads each phase with
   only 10-14 fF, and with that load the dead time fell to 0.42 ns (tt) and 0.44 ns (fast_hot).
   Cause: the dead time was three gate delays, two of them the drivers of the load, and the NOR's
   series PMOS already conducts when its input has fallen only |Vtp| below VIN. A lighter load
   therefore shortened every part of it. Fix: the feedback now passes through two inverters
   (E1/E1D, E2/E2D). Their threshold is near VIN/2 and their load is fixed. The drivers went to
   4.5/1.8 um so that slow_cold with 40 fF stays under 3 ns, and the NOR pull-ups went to 3/0.5 um.
   Dead time is now 0.63-0.82 ns at tt and fast_hot with either load, and 2.0-2.7 ns at
   slow_cold. VIN current went from 24.9 to 29.1 uA at tt with 40 fF (about 23 uA with the real
   load). The bench now keeps a 15 fF copy (`dead_min_15ff_ns`).
4. **Operating point failed in the bench.** The failures were at tt with mismatch, and at
   ff/-40 C. Gmin and source stepping failed on five copies of the circuit. In copy 3, VIN is up
   and VOUT at 0, so clkin has no supply and its nodes float; there the fallback transient
   operating point also failed, with NaN on those nodes. Removing two diode-connected reference
   devices, which printed the HV thresholds, was not enough. Fix: `.nodeset` on the cells' pins
   only (phase 2 levels on P1..P2B, CK = 0, CKB = vclk). Each of those states is the only DC
   solution for its inputs. No more stepping failures at any corner, crossing or mismatch sample.
5. **The literal ramp check fails for any circuit.** "P1B and P2B never both below VIN/2" holds
   at no VIN below the HV thresholds, because every gate starts at 0 together with VIN. A
   threshold-based check was tried: a switch counts as on when its gate drive exceeds Vt at
   100 nA x W/L. It gave 0 or 1 on 10-50 mV of margin, which depends on how fast the 40 fF loads
   follow VIN just above Vt. Fix (in the bench): `both_on_during_ramp` counts overlaps with VIN >=
   1.0 V, above the HV thresholds at every corner (0.45-0.77 V) and below where the rest of the
   regulator is biased. `phase2_from_vin_v` reports the VIN from which the state is phase 2 for
   good. All of them are 0.85 V or lower, so the state is defined before the check starts.

Tried and not kept: a NAND latch fed directly by A and B, one stage shorter than the NOR latch.
Its slow/fast dead-time ratio was 3.9, against 3.6 for the NOR latch, so it gave no gain over
the NOR latch that the architecture names.

## trim bench: a 0 mA reading taken after a load release
- Seen: a trial of the trim bench with one point run (code 0 at 0 and 10 mA, then the trimmed
  code at 10 mA and back to 0 mA) at tt, 125 C, VIN 1.6 V (23:28-23:39): the trimmed 0 mA
  reading was 1.2415 V, 3.5 % high.
- Cause: after the 10 to 0 mA release VOUT overshoots, and only the bleed and the divider
  (about 60 uA into 140 pF) pull it back: some 0.4 mV per us. The loop cannot sink current.
- Fix: two point runs again, each at 0 mA first and then stepped up to 10 mA. The release
  overshoot itself is the `step` bench's overshoot_mv.

## Output error at 1.6 V, slow corner: a 10 mA reading taken before the loop had settled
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

## trim bench: a point run that stopped at a clock edge (VIN 3.6 V)
- Seen: CI run of 8fde16b, trim at 27 C, VIN 3.6 V, at tt and slow_cold: the code-0 point run
  stopped ("tran simulation(s) aborted"); in the slow_cold trim run of 01:38 all three 3.6 V
  points stopped the same way, 0.1-0.45 us into the 0 -> 10 mA edge (time step too small,
  trouble with node "vin").
- Cause: a run of that point saving every node (01:46-01:50) stopped at a CLK rising edge,
  in the level shifter's flip, while VOUT was falling fast with the load edge (1.20 to 1.05 V
  in 100 ns, the amplifier still slewing GATE down from 3.01 V). The same deck with itl4 = 100,
  with method = trap, with gmin = 1e-10, and with rshunt at 1e11 and 1e13 stopped at the same
  place; without rshunt it ran through. Without rshunt, though, `step` and the same start-up
  at slow_cold stopped in the VIN ramp (1.96 us, time step too small) and ran with it (runs
  02:43-03:04), so rshunt stays. (In those runs the fixture also ramped the load up with VIN,
  so that no load current pulled VOUT below ground at VIN = 0; that let the operating point at
  VIN = 0 converge without rshunt at slow_cold, and was dropped with it.)
- Fix: the trim bench's point run pauses the clock during the load step (the 10 mA reading
  needed the pause for its settling anyway, see above): no clock edge falls in the edge. The
  slow_cold trim run of 03:04-03:12 then gave all six points, 3.6 V among them. The `step`
  bench, which steps the load with the chopper running, ran at tt (VIN 3.3 V) and fast_hot
  (3.6 V).

## CI time: the trim rows (D9)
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
  step, in the frozen settling too. With a 5 ns cap (tran 1n T 0 5n) `reg` to 32 us took 91 s
  against 223 s, and VOUT averaged over 30.5-32 us moved by 4 uV (1.198483 against 1.198487 V,
  runs of the reg deck at tt, 01:36-01:46); a 2 ns cap took 137 s; a 10 ns cap stopped 1 us into
  the VIN ramp (time step too small). The KLU solver took 12 % off, and is not used (the kit's
  own .spiceinit says it does not yet work for every simulation).
- Fix: reg, iq, step and the trim decks cap the step at 5 ns (`step` at tt and fast_hot, `reg`
  at slow_cold and `start` at tt ran with it, 02:30-03:00, in runs without rshunt). The chopped part now costs about
  30 s per simulated us and the 30 us frozen settling about 30 s. The trim points of one corner
  and mismatch sample share one calibration, as one die is trimmed once on the tester: at tt
  the six points with their calibration took 8 min on six cores (02:13-02:21).
