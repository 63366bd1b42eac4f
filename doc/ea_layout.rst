================================
ea: drawn error amplifier
================================

1. Layout
=========

The error amplifier ``ea`` is drawn by one Magic Tcl script, ``layout/ea.tcl``,
with the kit's own device generators (``sg13g2::sg13_hv_nmos``,
``sg13_hv_pmos`` and ``rppd``). Every transistor is built from single-finger
units, so a device with ``ng`` fingers in ``cells/ea.sch`` is drawn as ``ng``
units of ``w/ng`` each, and LVS merges the parallel units back into the
schematic's device. Dummies have all four terminals on their bulk, so LVS
drops them.

The units are placed in rows, and the rows in groups, each group in its own
guard ring. The groups are listed below from the bottom of the cell up
(A, B, C and D stand for M2A, M2B, M2C and M2D in the PMOS mirror).

============  ==========  =================================================
Group         Ring        Rows (units left to right)
============  ==========  =================================================
nmirror       GND, p+     dummy M4A M4B M4B M4A dummy / SA1 SA2 SB2 SB1
ncascode      GND, p+     M9 M7A M7B M7B M7A
nbias         GND, p+     dummy M5 M11 M5 M10 dummy / dummy M10 M5 M11 M5 dummy
chopfb        VFB, n+     S1 S4 (own n-well)
vref          GND, p+     RV
chopref       VREFR, n+   S3 S2 (own n-well)
pair          GND, p+     N1 N4 N3 N2 / dummy M1A M1B M1B M1A dummy /
                          dummy M1B M1A M1A M1B dummy
pmirror       VIN, n+     SC1 SC2 SD2 SD1 /
                          dummy C D C D A B D C D C dummy /
                          dummy D C D C B A C D C D dummy
pcascode      VIN, n+     dummy M6A M6B M6B M6A dummy MSS /
                          dummy M6B M6A M6A M6B dummy M8
============  ==========  =================================================

The input pair is a two-dimensional common centroid (ABBA over BAAB) with a
dummy at each row end, and the NMOS mirror M4A/M4B is a common centroid with
dummies. The PMOS diodes and their copies are built from one unit (W 2 /
L 0.5 um): M2A and M2B have two fingers each and M2C and M2D eight, so the
copy factor of 4 is a count of equal units. Each diode has one unit in each
row, beside the axis, and the second row is the first with A and B, and C
and D, exchanged. Every column thus holds both members of a pair, all four
devices share one centroid, and a gradient in either direction reaches both
halves alike. Each chopper row is mirror symmetric about the axis.

The pair is placed directly under the PMOS mirror, so that DA and DB run only
across the demodulator row. The VREF resistor lies between the two input
chopper wells, so that VFB and VREFR get wiring of about the same length.

2. Wiring
=========

Below each row a channel holds one metal3 track for each drain and source net,
and above it one for each gate net; a metal2 stub joins each terminal to its
track. A net found in more than one channel, and every port, has a metal4
spine on the left of the rings. The ports are labelled on the spines' metal4.

Where a channel holds both members of a pair, its track order is written out
in the script. A shield track (GND under the NMOS groups and the input
chopper, VIN in the PMOS groups) lies between the two members and between the
pair and any other net. Where a member has to border the row itself or
another net, the other row of the common centroid gives that place to the
other member. The two members' tracks end at the same point, so both pass
under the same stubs. The channel orders are listed below, from the bottom
up.

=================  ============================================
Channel            Tracks from the bottom up
=================  ============================================
nmirror 1, below   GND DMA GND DMB GND
nmirror 2, below   GND SNA GND DMA GND DMB GND SNB GND
ncascode, below    IEA2 GATE N1 GND SNA GND SNB GND
pair 1, below      GND INA GND INB GND VFB GND VREFR GND
pair 2, below      GND DA GND DB TAIL
pair 2, above      INA GND INB GND
pair 3, below      GND DB GND DA TAIL
pair 3, above      INB GND INA GND
chopref, below     GND INA GND INB GND VREFR
chopfb, below      GND INB GND INA GND VFB
pmirror 1, below   VIN SPA VIN SPB VIN DC VIN DD VIN
pmirror 2, below   VIN DC VIN DD VIN DA VIN DB
pmirror 2, above   DA VIN DB VIN
pmirror 3, below   VIN DD VIN DC VIN DB VIN DA
pmirror 3, above   DB VIN DA VIN
pcascode 1, below  GATE N1 VIN SPA VIN SPB VIN
pcascode 2, below  VCP N1 GATE VIN SPB VIN SPA VIN
=================  ============================================

The spines follow an explicit order, given below from the rings outwards.
Every member of a pair lies between two GND lines, and its partner is the
next signal line out, so both members see the same lines on either side. The
extra GND lines join the GND tracks with a via3 wherever they cross, and each
spans the lines beside it. GATE and the clocks lie beyond the last GND line
and VIN, so they reach the pairs only where their own tracks cross both
members' spines alike.

=====  ============================================
Lines  Nets, from the rings outwards
=====  ============================================
1-8    GND DA GND DB GND INA GND INB
9-16   GND DC GND DD GND SPA GND SPB
17-24  GND VFB GND VREFR GND SNA GND SNB
25-29  GND DMA GND DMB GND
30-38  VIN N1 TAIL VCP IEA1 IEA2 VREF GATE BOK
39-46  P1N P2N P1B P2B D1 D2 D1B D2B
=====  ============================================

The script stops with an error if a net that needs a spine has no place in
the order, or if a channel's written order misses one of its nets.

3. Build
========

``make layout`` runs Magic in batch (``magic -dnull -noconsole``, HOME may be
empty) and writes ``build/layout/ea.gds``. Magic leaves EXTBlock (111/0) out of
the rppd it writes, so ``layout/extblock.py`` adds it over the resistor's pSD.
``make layout-plot`` draws ``doc/ea_layout.png`` from that GDS with KLayout and
the kit's layer colours.

``make record-coupling`` extracts the amplifier as the sign-off does
(``signoff extract signoff/ea.toml ea``, capacitance only) and runs
``layout/coupling.py`` on ``build/extracted/ea.spice``. For each pair it prints
the capacitance between the members, each member's coupling to every other
net, and the asymmetry, the largest \|C(a,x) - C(b,x)\| over the other nets x,
with x named.

.. figure:: ea_layout.png

   Layout of ``ea`` (generated by ``make layout-plot``).

4. Results
==========

DRC (the kit's KLayout deck) and LVS (Magic and netgen) are clean, from
``signoff run signoff/ea.toml --only drc``, ``--only lvs`` and ``--only pex``
on commit c04ce7a (2026-12-24 16:32). The figures of the previous drawing
are those recorded for commit 4fee7ac; its wiring capacitance was extracted
again on fec17e3 with the same result.

=====================================  =================  ==========
Figure                                 Previous drawing   c04ce7a
=====================================  =================  ==========
Area (bounding box)                    10530 um2          14907 um2
Wiring capacitance, extracted (total)  487 fF             886 fF
=====================================  =================  ==========

The coupling record of the previous drawing was taken on commit fec17e3 with
``signoff extract signoff/ea.toml ea`` and ``python3 layout/coupling.py
build/extracted/ea.spice ea``, and that of the present drawing with ``make
record-coupling`` on commit c04ce7a (2026-12-24 16:34). Values are in fF.

==========  ===============  ===============  ======================  ======================
Pair        Between, before  Between, after   Asymmetry, before       Asymmetry, after
==========  ===============  ===============  ======================  ======================
INA/INB     11.17            0.73             7.20 (N1)               1.17 (GND)
DA/DB       17.34            1.70             4.10 (DC)               0.89 (VIN)
DC/DD       6.16             0.88             4.12 (DB)               0.84 (VIN)
SPA/SPB     9.14             0.33             6.12 (GATE)             3.91 (GATE)
SNA/SNB     2.55             0.11             3.60 (GATE)             2.10 (GND)
VFB/VREFR   0.47             0.16             9.11 (VCP)              1.77 (VREF)
DMA/DMB     4.21             0.18             1.90 (SNB)              0.25 (GND)
==========  ===============  ===============  ======================  ======================

The one-sided couplings of the previous drawing are gone: INB-N1 was 7.27 fF
against 0.07 fF on INA, VFB-GATE 7.27 fF against 0.02 fF on VREFR, and
VREFR-VCP 9.23 fF against 0.12 fF on VFB; none of these nets couples to those
members in the present drawing. SPA/SPB's largest difference is the
cascodes' own source to drain coupling, SPA-GATE 5.40 fF through M6A against
SPB-N1 5.36 fF through M6B, which is symmetric once GATE and N1 are taken as
the two sides. SNA/SNB has the same pattern through M7A and M7B (SNA-GATE
2.12 fF, SNB-N1 2.61 fF). The shields add capacitance to the supplies, so the diode node
DA carries 54.7 fF of wiring against 37.5 fF before, but its load for a
differential signal (its total plus C(DA,DB)) is 56.4 fF against 54.8 fF.
The input node INA carries 45.8 fF against 26.7 fF.

The residual chopped offset ``offset_mv`` (row ``ea_offset``, limit +-2 mV, 5 mismatch
samples at each corner) is measured by ``benches/offset.sp`` on the extracted amplifier in
the regulator's loop, with gatectl on GATE. The runs below are single benches
(``signoff sim signoff/ea.toml offset --corner C -j 2``) on the present drawing and, for
comparison, on the previous one at fec17e3, which has the same circuit with the delayed
demodulator phases. The two drawings have different numbers of units, so their mismatch
draws differ and the samples cannot be compared one by one.

=========  ==========  ====  =========================================  ===========
Drawing    Corner      VIN   offset_mv, samples 1 to 5                  Run
=========  ==========  ====  =========================================  ===========
c04ce7a    tt          3.3   +0.943 +0.910 +0.632 +1.707 +1.848         16:35-16:44
c04ce7a    slow_cold   1.5   +0.049 +0.009 +0.005 +0.716 +0.555         17:00-17:07
c04ce7a    fast_hot    3.6   +1.292 +1.187 +1.024 +2.080 +2.344         16:53-17:00
fec17e3    tt          3.3   +0.478 +1.620 +0.493 (stopped) +1.807      16:44-16:52
fec17e3    fast_hot    3.6   +0.823 +1.788 +0.733 +0.402 +2.098         17:07-17:14
=========  ==========  ====  =========================================  ===========

All runs are of 2026-12-24. The row is met at tt and slow_cold and missed at fast_hot, on
the present drawing (two samples above 2 mV) and on fec17e3 (one sample). On fec17e3 the
tt sample 4 stopped at 20.93 us, just after the clock started, with "Timestep too small"
at node vin, so that run gave no figure for the row.

Without mismatch the same fast_hot deck (the bench's deck run by plain ngspice with the
kit's nominal sections mos_ff, res_bcs, cap_bcs and hbt_bcs in place of their mismatch
sections) gives 1.209 mV on c04ce7a against 0.951 mV on fec17e3, with the same frozen
offset (0.751 and 0.750 mV). The present drawing thus adds about 0.26 mV of systematic
offset at fast_hot (doc/design_notes.rst). The figures recorded for commit 4fee7ac, before
the delayed demodulator phases, were +0.13 to +0.42 mV at tt, -0.14 to +0.46 mV at
slow_cold and +0.77 to +1.07 mV at fast_hot.
