clkin and lvlshift: block notes
===============================

The figures come from ``signoff sim records/records.toml blk_lvlshift --corner ...`` (ngspice,
schematics with estimated wire loads). The bench was first run through signoff/ldo.toml, with the
same figures. Nothing here is extracted.

Early and delayed phases
------------------------

The demodulator and the NMOS mirror's switches change phase a few ns after the input chopper,
when the signal has crossed the pair and the PMOS diodes. The table lists the pins.

.. list-table::
   :header-rows: 1

   * - cell
     - pins
     - purpose
   * - ``clkin``
     - ``VOUT GND CLK IEA1 CK CKB CKD CKDB``
     - CK/CKB as before; CKD/CKDB the same clock delayed
   * - ``lvlshift``
     - ``VIN VOUT GND CK CKB CKD CKDB P1B P2B P1N P2N D1 D1B D2 D2B``
     - early phases P1B/P2B (input PMOS) and P1N/P2N (NMOS halves, VCL); delayed phases D1B/D2B
       (demodulator) and D1/D2 (NMOS mirror)

The delay is made in the 1.2 V domain by two inverters whose pull-downs are starved by HV NMOS
copies of the amplifier's bias (IEA1, W/L 2 against M10's 8, about IEA / 4). The first stage
delays the rising edge of CLK, the second the falling one, and neither draws static current.
The delay therefore follows IEA over process and temperature: the delayed phases turn on 0.8 ns
(fast_hot), 2.2 ns (tt) and 3.0 ns (slow_cold) after the early ones on the block bench with
CS1/CS2 of 1.6 um (``blk_lvlshift`` through signoff/ldo.toml, 2026-12-24 17:25-17:35); the cell
now carries 2 um, about 2 ns more at tt (block runs of the amplifier, 17:50). In lvlshift a second cross-coupled shifter (AD/BD,
dummies MDAD/MDBD, DEAD on BD like B) drives one inverter for DnB and a second for Dn. The node
pulled down by its input NMOS turns its phase off on the fast edge, and the other node rises
through the weak PMOS and turns its phase on later, so each delayed pair breaks before it makes
without a latch. With CLK held, both sets settle in the same phase, and with VOUT dead both
default to phase 2.

Against the Miller kicks of F2 the P1/P2 drivers (0.6 / 0.3 um, their only load is now E1/E2)
and the edge capacitance on X1/X2, E1D/E2D and P1B/P2B were changed. The largest abs(VGS), abs(VGD)
or abs(VDS) of the level shifter's HV devices at VIN 3.6 V stays 3.70-3.71 V against 3.65 V; with
slower feedback edges it reached 3.655 V but the dead time at VIN 1.5 V grew past 3 ns
(doc/design_notes.rst).

.. list-table::
   :header-rows: 1

   * - figure (``blk_lvlshift``, 17:25-17:35)
     - tt (3.3 V)
     - slow_cold (1.5 V)
     - fast_hot (3.6 V)
     - row
   * - least dead time, every pair (ns)
     - 0.632
     - 2.135
     - 0.703
     - >= 0.3
   * - largest dead time (ns)
     - 0.880
     - 2.760
     - 0.965
     - <= 3
   * - overlap
     - 0
     - 0
     - 0
     - 0
   * - VIN current, 8 phase loads (uA)
     - 29.1
     - 9.2
     - 32.9
     -

The sections below describe the first version of the cells, before the delayed phases; their
device sizes and figures are those of that version.

Cells and pins
--------------

``clkin`` (sg13_lv only, supplied from VOUT): ``VOUT GND CLK CK CKB``.
CLK -> inverter -> X -> inverter -> Y; CKB = inverter(Y), CK = always-on transmission gate(Y).
Both outputs are driven from the same node through about the same resistance, so their edges
line up without a keeper. CK follows CLK, CKB is its complement, 0/VOUT. Minimum length
throughout; no device sees more than VOUT (1.34 V at most).

``lvlshift`` (sg13_hv only, supplied from VIN): ``VIN VOUT GND CK CKB P1 P1B P2 P2B``.

- One cross-coupled shifter with input NMOS on CK (node A) and CKB (node B): A is CKB at 0/VIN,
  B is CK at 0/VIN. The plan asked for two shifters, one from CK and one from CKB. With both clock
  polarities available, one pair already shifts both of them: A falls fast when CLK rises and
  B falls fast when CLK falls. A second pair would be a logical copy of the first, with the same
  edges and twice the contention current. The shifter PMOS are 0.5/1 um, weak enough that the
  2/0.6 um input NMOS, with only VOUT on their gates, still flip them at ss, -40 C, VIN 3.6 V,
  VOUT 1.08 V (2.8 ns there).
- MDA/MDB: charge-injection dummies (HV NMOS 1.5/0.6 um, drain = source = A or B, gate on the
  opposite clock). They keep A and B above -0.07 V at the edges.
- NOR latch with delayed feedback: N1 = NOR(NB, E2D) -> P1B -> P1, N2 = NOR(NA, E1D) -> P2B -> P2.
  E1D is P1 through two inverters (E1 1.5/0.6 um, E1D 3/1.2 um), and E2D the same for P2.
  A phase can turn on only after the other phase's NMOS gate Pn has crossed about VIN/2 and its
  PMOS gate PnB has risen, plus two gate delays that do not depend on the load. The phases cannot
  overlap in either view. The dead time is five gate delays in the NMOS view (Pn at VIN/2) and in
  the PMOS view (PnB at VIN/2), on both edges.
- CLK high = phase 1: P1 = VIN, P1B = 0, P2 = 0, P2B = VIN. CLK low = phase 2, the opposite.
  NMOS switches of phase n take Pn, PMOS switches take PnB.
- Default state: DEAD = VIN while VOUT is below an NMOS threshold (weak MPDT 0.3/20 um against
  MNDT, with CDU = 20 fF from VIN for fast ramps). DEAD drives MNR, which holds B low (the
  shifter in its CLK-low state), and MNF, which holds N1 low (phase 1 off). Phase 2 is then on as
  soon as VIN passes the HV thresholds. When VOUT follows VIN, CKB = VOUT does the same through
  MNB. MNFD is an always-off copy of MNF on N2, so that N1 and N2 carry the same load.
  With VOUT up, DEAD draws about 0.5 uA from VIN.
- Every HV device uses the rated length (PMOS >= 0.5 um, NMOS >= 0.6 um).

Figures, bench blk_lvlshift (schematic)
---------------------------------------

Copy 1 has 40 fF of cap_cmim on each phase, as the plan asks. Copy 5 has 15 fF: the present ea
cell loads PnB with about 14 fF and Pn with about 10 fF (the full-swing charge of 4 x 2/0.5 um
PMOS and 4 x 1/0.6 um NMOS switches). With EA-like MOS loads in place of copy 5's capacitors, the
dead time agreed to within 0.02 ns at tt and fast_hot.

.. list-table::
   :header-rows: 1

   * - figure
     - tt (3.3 V, 27 C)
     - slow_cold (ss, 1.5 V, -40 C)
     - fast_hot (ff, 3.6 V, 125 C)
     - target
   * - dead_n_rise_ns
     - 0.806
     - 2.683
     - 0.804
     - 0.5-3
   * - dead_n_fall_ns
     - 0.806
     - 2.683
     - 0.804
     - 0.5-3
   * - dead_p_rise_ns
     - 0.805
     - 2.599
     - 0.821
     - 0.5-3
   * - dead_p_fall_ns
     - 0.805
     - 2.599
     - 0.821
     - 0.5-3
   * - dead_max_ns
     - 0.806
     - 2.683
     - 0.821
     - <= 3
   * - overlap
     - 0
     - 0
     - 0
     - 0
   * - dead_min_15ff_ns / overlap_15ff
     - 0.631 / 0
     - 2.016 / 0
     - 0.642 / 0
     - 0.5-3 / 0
   * - ivin_ua (20 MHz, 4 x 40 fF)
     - 29.1
     - 11.4
     - 32.0
     - <= 30 at tt
   * - ivout_ua (clkin + shifter inputs)
     - 0.82
     - 0.74
     - 1.14
     - <= 5
   * - ck_skew_ps
     - 47
     - 70
     - 36
     - < 150
   * - phase2_on_at_end (VIN ramp 1 us, VOUT following)
     - 1
     - 1
     - 1
     - 1
   * - both_on_during_ramp
     - 0
     - 0
     - 0
     - 0
   * - phase2_from_vin_v
     - 0.74
     - 0.85
     - 0.57
     - 
   * - vout_ramp_phase2_on_at_end / _both_on / _phase2_throughout
     - 1 / 0 / 1
     - 1 / 0 / 1
     - 1 / 0 / 1
     - 1 / 0 / 1
   * - seq_phase2_on_at_end / seq_both_on (VIN ramp with VOUT at 0, then VOUT ramp)
     - 1 / 0
     - 1 / 0
     - 1 / 0
     - 1 / 0
   * - seq_phase2_from_vin_v
     - 0.74
     - 0.85
     - 0.57
     - 


Of the 29.1 uA at tt, 10.6 uA charges the four 40 fF loads (4 x 40 fF x 3.3 V x 20 MHz), and
about 0.5 uA is the DEAD detector. With the ea cell's own switch loads (15 fF copy) the VIN current
is about 23 uA. The bench takes about 70 s per corner on one thread.

Runs outside the bench, once, with the same netlists:

- 100 us ramps (the bench's start-up part with 100 us in place of 1 us): all of phase2_on_at_end,
  vout_ramp_phase2_throughout and seq_phase2_on_at_end are 1 and all both_on are 0, at tt,
  slow_cold and fast_hot. Phase 2 is defined from VIN = 0.52 / 0.68 / 0.26 V.
- Mismatch, 4 samples each (``--samples 4``) at tt, slow_cold and fast_hot: dead time spread
  below 0.03 ns, ck_skew_ps up to 84 (slow_cold), every start-up figure unchanged.
- Crossings (``--at``), 40 fF / 15 fF loads:

  .. list-table::
     :header-rows: 1

     * - case
       - dead time 40 fF, min..max (ns)
       - dead_min_15ff_ns
       - ivin_ua
       - start-up
     * - ss, -40 C, VIN 3.6 V, vclk 1.08
       - 0.751..0.762
       - 0.581
       - 38.0
       - all pass
     * - ss, -40 C, VIN 1.44 V, vclk 1.08
       - 2.89..2.99
       - 2.244
       - 10.8
       - all pass
     * - ss, 125 C, VIN 1.44 V, vclk 1.08
       - 3.88..3.91
       - 2.933
       - 11.2
       - all pass
     * - ff, 125 C, VIN 1.44 V, vclk 1.32
       - 2.62..2.65
       - 2.066
       - 10.6
       - all pass
     * - ff, -40 C, VIN 3.6 V, vclk 1.32
       - 0.537..0.541
       - 0.430
       - 31.6
       - all pass
     * - tt, 27 C, VIN 1.5 V
       - 2.47..2.50
       - 1.933
       - 11.1
       - all pass
     * - tt, 27 C, VIN 3.6 V
       - 0.746..0.748
       - 0.584
       - 33.0
       - all pass


  At two crossings the dead time leaves the 0.5-3 ns window. At ss, 125 C, 1.44 V with 40 fF it
  is 3.9 ns, and at ff, -40 C, 3.6 V with 15 fF it is 0.43 ns. Neither is a sign-off corner, and
  the phases never overlap at either of them. The spread comes from the gate delays: about 9x from
  the slowest crossing with the heavy load to the fastest with the light one, against 6x for the
  window. A fix would need a delay element that stays constant over supply and temperature. A
  delay starved from VOUT or an rppd RC was considered. Neither reaches the window without about
  30% faster gates, and faster gates would break the 30 uA budget. Listed, not mended.
- Device voltages, every device of both cells over the clocked and start-up runs (copies 1-4).
  LV: at most 1.34 V (limit 1.65 V). HV at fast_hot: at most 3.705 V, for about 0.1 ns at edges.
  E1D/E2D overshoot VIN by about 0.1 V, coupled from the NOR's internal node through the 3/0.5 um
  series PMOS. P1B/P2B overshoot by 0.07 V and P1/P2 undershoot GND by 0.04 V. Internal nodes
  (NA/NB, N1/N2, E1D/E2D) dip to -0.1 V. A and B stay above -0.063 V.
  At the ss, -40 C, 3.6 V, vclk 1.08 V crossing, the NOR's internal series node (X1/X2) is left
  floating at -0.29 V for as long as the slow shifter there delays NB/NA (about 2 ns).
  MP1A/MP2A then see 3.885 V drain-source. These are 3% (fast_hot) and 8% (crossing) above the
  3.6 V that the D8 record allows.

Design failures met (cause and fix)
-----------------------------------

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

Open
----

- Dead time at two crossings (3.9 ns at ss/125 C/1.44 V with 40 fF; 0.43 ns at ff/-40 C/3.6 V
  with 15 fF).
- HV transient overshoot: 3.705 V at fast_hot, and 3.885 V at the ss/-40 C/3.6 V/vclk 1.08
  crossing, for the D8 stress record.
- VIN current 29.1 uA at tt with the bench's 40 fF loads. That leaves 0.9 uA against the 30 uA
  budget for extraction.
- Schematic only; no layout or extraction of these cells.
