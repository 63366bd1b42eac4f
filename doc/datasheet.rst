ldo: capless 1.2 V, 10 mA chopper-stabilised LDO (IHP SG13G2)
==============================================================

1. Description
--------------

The ldo is a low-dropout regulator for an always-on domain. It delivers 1.2 V at up to 10 mA
from a 1.5 to 3.6 V input over -40 to 125 C, with no external capacitor: the load is the
100 pF of on-chip capacitance. A 5-bit trim, set once at 27 C by the tester, corrects VOUT in
0.26 % steps over about +-4 %.

The error amplifier is a symmetric OTA with a mirror copy factor of 4, cascoded on both output
mirrors and chopped at 20 MHz: the input pair is modulated, and the mirror currents are
demodulated at the cascodes' sources onto the Miller capacitance at the pass gate, so the
amplifier is a chopped Gm-C integrator. The demodulator and the NMOS mirror's switches change
phase a few ns after the input chopper (a delay in the 1.2 V domain that follows the bias
current), once the signal has crossed the pair and the PMOS diodes; running, the amplifier keeps
0.64-0.78 of its held-phase Gm (``model_fit``). The offsets and flicker noise of the pair and of both
mirrors alternate in sign every half period and average out, so a trim taken at 27 C holds
over temperature and input voltage. The loop's unity-gain frequency lies far below the
chopping frequency, so the chopped offset appears at VOUT only as a small ripple.

A beta-multiplier bias with start-up supplies the amplifier and a bleed on VOUT. A GATE sink
and clamp hold VOUT within 1.0-1.65 V on 1 us VIN edges and load steps. The feedback divider
is a string of 461 rppd units with 32 taps, selected by a decoder of sg13g2 standard cells on
VOUT. Everything on VIN uses sg13_hv devices; the decoder, the clock input stage and the tap
switches, below 1.2 V, use sg13_lv devices.

The amplifier with its chopper switches is drawn (layout/ea.tcl) and is simulated as extracted
in every whole-circuit figure below; the other blocks are simulated as schematics with junction
areas and estimated wire loads.

::

   VIN ──┬─────────────────┬──────────────────────────────┬────────────────────┐
      [bias] ─IEA1,IEA2,BOK─> [ea: chopped cascoded OTA] ─ GATE ─ [pass PMOS] ─┬─ VOUT
      start-up, bleed          VREF ─ rppd ─> input chopper │                   │
                               VFB ──────────>              ├─[ccomp: Rz+Cc]────┤
                         ^ P1B P2B P1N P2N D1 D1B D2 D2B    └─[gatectl]         │
      [lvlshift, VIN] <── CK, CKB, CKD, CKDB ── [clkin, on VOUT] <── CLK          │
   VSNS ─[fbdiv: 461 rppd units, 32 taps]─ VFB                                  │
                    ^ SEL_N[31:0]                                               │
   TRIM[4:0] ─> [trimdec: sg13g2 standard cells on VOUT] ────────────────────────┘

2. Pins
-------

The macro has eleven pins.

.. list-table::
   :header-rows: 1
   :widths: 12 10 60

   * - Pin
     - Type
     - Function
   * - VIN
     - supply
     - input, 1.5 to 3.6 V
   * - GND
     - supply
     - ground
   * - VOUT
     - output
     - regulated 1.2 V; also supplies the decoder and the clock input stage
   * - VSNS
     - input
     - top of the divider (Kelvin sense), tied to VOUT at the load
   * - VREF
     - input
     - 1.0 V reference; it reaches the input chopper through a series rppd resistor
   * - CLK
     - input
     - 20 MHz chopping clock, 0 / 1.2 V (section 6)
   * - TRIM4..TRIM0
     - input
     - trim code k = -16..+15 in two's complement (00000 is nominal), 0 / VOUT; weak
       pull-downs, so an open pin reads 0

3. Operating conditions
-----------------------

Every figure of section 4 holds over the following conditions.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 10

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - VIN
     - 1.5
     - 3.3
     - 3.6
     - V
   * - Junction temperature
     - -40
     - 27
     - 125
     - C
   * - Load current
     - 0
     -
     - 10
     - mA
   * - Load capacitance (on chip, included in every figure)
     -
     - 100
     -
     - pF
   * - VREF
     -
     - 1.0
     -
     - V
   * - CLK frequency, high level
     -
     - 20, 1.2
     -
     - MHz, V

The corners are tt (typical devices, 3.3 V, 27 C), slow_cold (ss, 1.5 V, -40 C) and fast_hot
(ff, 3.6 V, 125 C); rows with an input voltage of their own run at it at each corner.

4. Electrical characteristics
-----------------------------

The table gives every row of the sign-off with its limit, the least and greatest value over the
corners and conditions, the value at tt, and the spread over the fixed-seed mismatch samples
where the row has them. "Extracted ea" means the whole regulator with the amplifier as
extracted from its layout; "model" means the real-number model of section 5 with parameters
from block simulations at the same corner. The noise is an estimate from .noise with the
flicker noise of the chopped devices removed, since ngspice has no periodic noise analysis.
Rows marked stretch gate nothing.

.. include:: characteristics.rst

5. Loop model
-------------

``model/ldo_model.sv`` is a real-number SystemVerilog model of the averaged loop. The amplifier
is a transconductance Gm from VFB - VREF into GATE, with GATE's conductances to ground and to
VIN taken apart; the pass device is linearised about its operating point (gm, gds, Cgs, Cgd);
the Miller capacitance Cc and the 100 pF load close the loop; the divider gives beta =
(384 - k) / 461. The amplifier is linearised at its balance point, so the model also carries
the loop's static error. The CI bench ``model`` takes every parameter from block simulations of
the cells at the run's corner and VIN, then compares the model's PSRR with the transistors'
held operating point at 1 kHz and at 10 Hz, where the PSRR is about beta Gm / g_gnd.

The model's Gm is that of the running chopper. The amplifier's block (with its bias, clock
stage, level shifter and gatectl) runs with the clock on, GATE and VOUT held by sources at the
load's operating point, and VFB fed from the divider at code 0 and stepped by 4 mV about the
balance of the held phases. The Gm is the change of the output current, averaged over 10 whole
clock periods before and after the step, divided by the change of VFB averaged the same way.
GATE's conductances and the held Gm come from the .ac of the same block with the clock held in
each phase. The model's curves therefore describe the running loop, while the transistors'
held .ac sees the held Gm, so at 1 kHz the two differ by about 20 log of the Gm ratio.

The following table gives the bench's figures from the clean-clone CI of 76bc9dc (2026-12-25,
ea extracted). Each PSRR is the least over 0 and 10 mA and both phases, the difference the
largest, and the Gm is given at the load with the least ratio.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Figure
     - tt 1.8 V
     - tt 3.6 V
     - slow_cold 1.8 V
     - slow_cold 3.6 V
     - fast_hot 1.8 V
     - fast_hot 3.6 V
   * - Gm chopped (uS)
     - 114.3
     - 144.3
     - 123.6
     - 145.1
     - 98.8
     - 140.8
   * - Gm held, mean of the phases (uS)
     - 182.1
     - 199.2
     - 166.3
     - 182.0
     - 185.7
     - 214.2
   * - Gm ratio, chopped / held
     - 0.627
     - 0.725
     - 0.743
     - 0.797
     - 0.532
     - 0.657
   * - PSRR at 1 kHz, model, running loop (dB)
     - 51.14
     - 51.91
     - 51.09
     - 52.08
     - 45.64
     - 50.30
   * - PSRR at 1 kHz, transistors, held .ac (dB)
     - 55.16
     - 54.71
     - 53.65
     - 54.03
     - 51.08
     - 53.96
   * - ``model_psrr``: difference at 1 kHz (dB)
     - 4.03
     - 2.79
     - 2.56
     - 1.95
     - 5.43
     - 3.66
   * - PSRR at 10 Hz, model, running loop (dB)
     - 65.30
     - 57.09
     - 67.16
     - 60.70
     - 47.12
     - 52.72

The design target for the ratio is 0.85 at every corner, which the amplifier does not meet
yet. ``model_psrr`` (at most 3 dB) now carries the Gm ratio as well as the model's error. It is
missed at tt, 1.8 V (4.03 dB) and at fast_hot (5.43 / 3.66 dB), as is the project's row on the
same cases at 10 Hz, and ``model_psrr_10hz`` is missed at fast_hot, 1.8 V (47.12 dB against
50 dB).

The bench ``model_fit`` prints the main parameters at 10 mA, the larger of the two held phases
(the pass device's gm the smaller), and the chopped Gm that the model takes. The following
table gives them from the clean-clone CI of 76bc9dc.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 12 12

   * - Parameter (10 mA)
     - tt 1.8 V
     - tt 3.6 V
     - slow_cold 1.8 V
     - slow_cold 3.6 V
     - fast_hot 1.8 V
     - fast_hot 3.6 V
   * - Gm, held (uS)
     - 181.9
     - 199.2
     - 166.1
     - 182.0
     - 193.4
     - 214.2
   * - Gm, chopped (uS)
     - 114.2
     - 144.3
     - 123.4
     - 145.1
     - 108.5
     - 140.8
   * - GATE to ground (nS)
     - 50.8
     - 65.6
     - 44.4
     - 50.6
     - 52.0
     - 82.1
   * - GATE to VIN (nS)
     - 3.1
     - 3.6
     - -1.4
     - 1.5
     - 34.3
     - 14.8
   * - VOS, input at balance (mV)
     - 0.02
     - 0.37
     - -0.02
     - 0.32
     - 0.12
     - 0.46
   * - Cc (pF)
     - 40.0
     - 40.0
     - 44.0
     - 44.0
     - 36.0
     - 36.0
   * - pass gm (mS)
     - 53.4
     - 54.7
     - 57.7
     - 58.9
     - 46.8
     - 48.2
   * - pass gds (uS)
     - 808
     - 228
     - 738
     - 241
     - 951
     - 207

The conductance to VIN also carries the bias currents' dependence on VIN, so it can be
negative. With no load GATE sits near VIN, and at fast_hot the amplifier's PMOS side then runs
in triode: VOS rises to about 3 mV and VOUT sits about 3 mV higher than at 2.5 mA (the load
regulation curve of section 10).

The row ``model_g_gnd`` (GATE's conductance to ground at 10 mA, at most 120 nS) was added to
catch the second planted circuit fault, ``tests/faults/ea_cascode_lost.patch``, in which the
gates of the output NMOS cascodes are strapped to VIN. It guards GATE's conductance to ground,
which sets the PSRR at low frequency and the line error (beta Gm / g_gnd). Under the fault
it read 243.5-414.0 nS at every corner and VIN in the clean-clone CI of 76bc9dc.


The model leaves out the compensation's zero resistor and the pass device's drain capacitance,
whose effects lie above 1 MHz, and it is linear: it holds for small signals about the load at
which it was fitted.

6. Trim procedure
-----------------

The trim is taken once, at 27 C.

1. Apply VIN 3.3 V, VREF 1.0 V, the clock, a 1 mA load, and TRIM = 00000 (or leave TRIM open).
2. Measure VOUT averaged over whole clock periods (at least 1 us).
3. Write ``vout_v = <volts>`` to a file and run ``python3 trim/trim.py FILE``. It prints the code
   k nearest 1.2 V on the straight line VOUT(k) = VOUT0 (1 + 0.0026 (k + 1/2)) / 1.0013, clamped
   to -16..+15. The divider's codes follow VOUT0 x 384 / (384 - k) instead, so for some readings
   the printed code is the neighbour of the one nearest 1.2 V and leaves up to about one step at
   27 C. A reading outside 0.5-2.0 V is refused.
4. Program TRIM4..TRIM0 with the 5-bit two's complement of k (``trim.bits(k)``).

One code moves VOUT by 0.250 % (k = -16) to 0.271 % (k = +15). The code map is the divider's
(doc/trim.rst); the CI's ``trim`` bench runs this procedure on the whole circuit for every
``output_error`` point.

7. Clock requirements
---------------------

CLK is a 20 MHz square wave of 0 / 1.2 V, with about 50 % duty cycle; the CI benches drive it
through 1 kOhm with 1 ns edges. The clock input stage runs on VOUT, so while VOUT starts the
clock's high level must not rise more than 0.2 V above it (the benches' driver is limited so);
TRIM has the same limit. The level shifter makes two pairs of non-overlapping phases on VIN,
early ones for the input chopper and delayed ones for the demodulator and the NMOS mirror. Their
dead time is 0.63-2.76 ns at the three corners and no pair ever overlaps (rows
``lvlshift_dead_min``, ``lvlshift_dead_max`` and ``lvlshift_overlap``; doc/lvlshift.rst). On the
clock edges at VIN 3.6 V its HV devices see up to 3.71 V, over the 3.65 V of the project's stress
rows, which stay open (doc/design_notes.rst).

With CLK held (either level) the chopper stays in one phase and the regulator keeps
regulating, with the amplifier's offset no longer averaged out: stability and PSRR are given
for both held phases, and the output error of section 4 assumes the clock running. At start-up
the chopper rests in phase 2 until VOUT is up.

8. Trim decoder
---------------

The decoder (``rtl/trim_decoder.sv``) is combinational: SEL_N[k + 16] is the one low output
for code k. Its self-checking bench (``logic/logic_tb.sv``) drives the model of section 5 with the
decoder's outputs for all 32 codes, on the RTL and on the synthesised gates with the kit's cell
models, and checks the one-hot select and VOUT against (VREF + VOS) x 461 / (384 - k) within
0.05 %. The model's parameters come from the block fit of section 5 in the same run, at tt, no
load and phase 2, with the chopped Gm.
The reset test (``logic/reset_tb.sv``, Icarus) starts from time 0 with TRIM driven and undriven
(pulled down) and counts any unknown output once the inputs settle. The flow script
(``flow/trimdec.py``) takes the decoder through the kit's stock OpenROAD flow to detailed
routing, with a virtual clock of 50 ns on its input-to-output paths, and times it with the slow
and fast Liberty and a 5 % derate. The flow's own ``make lvs`` is not run: as installed it
checks nothing on this platform, and with the platform's deck it fails.

9. Device stress
----------------

At VIN 3.6 V the HV devices that see the whole rail between gate and source carry 3.6 V, 9 %
over the kit's 3.3 V VGS rating, at rated lengths (PMOS at least 0.5 um, NMOS at least
0.6 um); this is the product's specified input range. VOUT, which supplies the LV devices,
stays at or below 1.65 V on 1 us VIN edges and start ramps at every corner (row
``vin_step_max``).

The stress record (the commands of ``make record-stress`` on 76bc9dc, extracted ea,
2026-12-25 06:12-06:35; doc/design_review.rst 2.3) finds the level shifter's switching devices
at up to 3.93 V (9 % over 3.6 V) on the clock edges of the load step at fast_hot, VIN 3.6 V,
and 3.70-3.71 V on its block bench at every corner; gatectl and bias devices within 18 mV of
3.6 V while VIN steps to 3.6 V; and a reading of 3.48-4.04 V across the divider's LV TRIM
pull-downs during the start ramps, from a middle node between two grounded-bulk NMOS that the
simulator leaves floating; the latter is not explained. Both stay open (doc/design_review.rst,
D8).

10. Typical curves
------------------

The curves come from the make targets named below. ``make plots`` runs the transistor-level
curves (the whole regulator, ea extracted) and ``make record-model`` the model's; the runs that
made each PNG are listed in doc/plots.txt and doc/model_curves.txt, and the layout plot comes
from ``make layout-plot``.

.. figure:: plot_step.png

   Load step 0.1 to 10 mA and back with 1 us edges, clock running (``make plots``).

.. figure:: plot_vin_step.png

   VIN step 1.5 to 3.6 V and back with 1 us edges while regulating (``make plots``).

.. figure:: plot_start.png

   Start-up from VIN = 0 (``make plots``).

.. figure:: plot_codes.png

   VOUT at the 32 trim codes against VREF x 461 / (384 - k) (``make plots``).

.. figure:: psrr_model.png

   PSRR against frequency from the model of section 5 (``make record-model``). These runs
   predate the chopped Gm and show the held loop. At 1 kHz the running loop's PSRR is lower by
   20 log of the Gm ratio of section 5 (2.0-5.4 dB in the CI of 76bc9dc).

.. figure:: regulation_model.png

   Line and load regulation from the model (``make record-model``).

.. figure:: codes_model.png

   VOUT over the trim codes and temperature from the model (``make record-model``).

.. figure:: ea_layout.png

   Layout of the error amplifier ``ea`` (``make layout-plot``).
