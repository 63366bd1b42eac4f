.. ---------------------------------------------------------------------------------------------
.. design_review.rst    review findings, their fixes and tests
.. ---------------------------------------------------------------------------------------------

Design review
=============

The plan was reviewed before the first circuit (findings D1 to D10), after it (E1 to E7) and
once more after its second revision (E8 to E12), and a second review of the plan added two cases.
Each finding was answered by a change to the plan and by the test or run named below. No limit
was eased.

1. Findings and their tests
---------------------------

The table gives for each finding the case that fails, its severity, the fix (or the reason for
none), the test or run that covers it, and its result with the run that made it. "CI" is the
clean-clone run named in the README; a single bench at one corner is named by its bench, corner
and time of day (2026-12-23 unless stated). Figures are from the schematic unless they say
"extracted".

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 22 18 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
@ROWS@

2. Records outside CI
---------------------

Records are runs too long for CI, made by a make target and kept here with the run that made
them, failures too.

Every record below simulates the schematic netlists of records/records.toml (the error
amplifier as drawn in ``ea.sch``, not extracted), with one ngspice run at a time. Each run is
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
and reads the largest |VGS|, |VGD| and |VDS| of each MOS device. The following table gives the
runs at 9610db8 (stress.py of 9610db8 at tt and fast_hot, with the partial-run change at
slow_cold).

.. list-table::
   :header-rows: 1

   * - Run
     - HV largest (V)
     - HV devices over 3.6 V
     - LV largest (V)
     - LV devices over 1.65 V
   * - tt, ``--at vdd=3.6`` (12:27-12:55)
     - 3.713 (VGS xlvl.xmn2b, step)
     - 49
     - 4.344 (VDS xfb.xmpdb[0], reg)
     - 10
   * - fast_hot (12:54-13:18)
     - 3.707 (VGD xlvl.xmn1b, step)
     - 49
     - 4.464 (VDS xfb.xmpdb[2], reg)
     - 10
   * - slow_cold (13:21-13:41), failed run
     - 3.601 (xgatectl.xmpia, vin_step)
     - 12
     - 3.472 (VDS xfb.xmpdb[0], vin_step)
     - 10

The HV devices over 3.6 V are the level shifter's (every device of ``xlvl`` that switches,
up to 3.71 V, 3 % over, from its clock edges at VIN 3.6 V) and, within 1 mV of VIN, devices
of ``bias`` (xmni2, xmpi1, xmpi2) and ``gatectl`` (the arming latch xmpia, xmpib, xmnia, xmnib,
xmr, xms2) that see the whole rail. The LV devices over 1.65 V are the ten TRIM pull-downs of
``fbdiv`` (xmpda[0..4], xmpdb[0..4]). Their middle node PD rose to 4.34 V at 1.199 us in the
VIN ramp of ``reg`` (tt, VIN 3.6 V, a run with only that node saved, 13:32-13:35). A node
between two NMOS whose bulk is at ground and whose gates are on VOUT cannot hold 4.3 V, so
this is taken for a simulator fault near the ramp point where other runs stop (see the
design notes), but it is not explained and stays open. At slow_cold the ``vin_step`` run
stopped in two transients, so its readings cover them only up to that point. tt at VIN 3.3 V
does not run (design notes).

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
ramp (time step too small, as in the design notes). The other samples were not run.
