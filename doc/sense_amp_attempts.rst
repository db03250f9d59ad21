==========================
Sense Amplifier Attempts
==========================

1. Energy and delay
===================

The energy row (at most 80 fJ at ff) and the delay row (at most 300 ps at ss)
meet in a narrow window, as Gulrow Architecture, section 3.2, expected. Each
attempt below was extracted and run with ``signoff sim signoff/sense_amp.toml
sense --corner ss`` and ``--corner ff`` on a copy of the project with the
sizes changed in gulrow/blocks/sense_amp.toml, after ``signoff run
signoff/sense_amp.toml --only drc,lvs`` on the same layout. The figures are
the worst of the two data values.

2. Attempt 1, the plan's starting sizes
=======================================

The first layout used the second set of sizes of the plan (tail 1.0 um,
access 0.6 um, trio 0.25 um, output stage 0.2 um and 0.9 um, latch PMOS
1.0 um). It gave 303.6 ps at ss and 86.4 fJ at ff, so both rows were missed.

3. Attempt 2, one device at a time
==================================

Each device was changed alone from attempt 1. The table below gives the
change and the figures reached.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Change
     - Delay at ss (ps)
     - Energy at ff (fJ)
     - Note
   * - trio 0.25 to 0.15 um
     - 303.3
     - 85.3
     - bitline_fj 1.8 fJ at ss
   * - tail 1.0 to 0.8 um
     - 322.1
     - 85.2
     -
   * - access 0.6 to 0.4 um
     - 303.9
     - 86.1
     -
   * - output NMOS 0.2 to 0.15 um
     - 302.9
     - 86.2
     -
   * - output PMOS 0.9 to 1.0 um
     - 292.6
     - 87.0
     -
   * - output PMOS 0.9 to 1.1 um
     - 282.9
     - 87.4
     -
   * - latch PMOS 1.0 to 0.8 um
     - 300.6
     - 85.8
     -

The narrower trio saves 1.1 fJ but has not restored the node that fell when
the mux turns on again at ss, so the bitline sources finish the restore
(bitline_fj 1.8 fJ), which the bench must not allow. A wider output PMOS buys
about 11 ps for each 0.1 um at a cost of 0.6 fJ, and a narrower latch PMOS
lowers both delay and energy, because it loads the sense nodes less.

4. Attempt 3, combinations
==========================

The table below gives the combinations run, all from attempt 1.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Change
     - Delay at ss (ps)
     - Energy at ff (fJ)
     - Kept
   * - output 0.15 and 1.0 um, access 0.4 um, latch PMOS 0.8 um
     - 288.7
     - 85.8
     - no
   * - the same and tail 0.9 um
     - 296.6
     - 85.2
     - no
   * - output 0.15 and 1.0 um, access 0.4 um, latch PMOS 0.7 um
     - 287.3
     - 85.6
     - yes
   * - output 0.15 and 0.95 um, access 0.3 um, latch PMOS 0.8 um, tail 0.9 um
     - 301.6
     - 84.7
     - no
   * - output 0.15 and 1.05 um, access 0.4 um, latch PMOS 0.8 um, tail 0.8 um
     - 301.5
     - 84.8
     - no

The third line is kept, with 12.7 ps of delay margin at ss. The lowest energy
of any layout that meets the delay row is 85.2 fJ, 5.2 fJ over the limit, and
every size change moves the energy by 1.2 fJ or less. The energy row stays
open in signoff/pending with its best figure of 85.6 fJ for the kept sizes.
The sizing flow goes on from here, with the control-pin wiring and the sense
node capacitance as the terms left to work on.

5. Where the energy goes
========================

The energy at ff of the kept sizes splits as shown below, for the data value
with the higher figure. The extracted column comes from ``signoff sim
signoff/sense_amp.toml sense --corner ff`` and the schematic column from the
same command with ``--schematic``.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Term
     - Extracted (fJ)
     - Schematic (fJ)
   * - Cell supply, of which 34.8 fJ charge the 20 fF load
     - 71.0
     - 66.8
   * - PRE_N
     - 4.5
     - 2.3
   * - SAE
     - 7.5
     - 3.6
   * - SAE_N
     - 2.4
     - 0.9
   * - Charge through the mux after it turns on
     - 0.1
     - 0.1
   * - Total
     - 85.6
     - 73.6

Extraction adds 12 fJ, of which 7.5 fJ are on the control pins, whose wiring
is 1.85 fF (SAE), 1.63 fF (PRE_N) and 1.10 fF (SAE_N) in the extraction of
``signoff run signoff/sense_amp.toml``. The three control lines must cross
the whole cell on Metal3, so that neighbouring cells share them.

6. Attempt 4, the sizing flow
=============================

The sweeps of ``make sizing`` (doc/sizing.rst) show the trade of delay at ss,
energy at ff and the metastable window (doc/sense_amp_offset.rst, section 4)
for each device on the schematic. The points that narrow the window most for
the least energy were extracted and run as in section 1, with
``signoff sim signoff/sense_amp.toml supply_step --corner ss`` and
``offset --corner tt`` (40 samples) added. The table below gives the figures,
each as a change from the sizes of attempt 3.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 38

   * - Change
     - Delay at ss (ps)
     - Energy at ff (fJ)
     - Offset and supply step
   * - access 0.4 to 1.2 um
     - 287.3
     - 86.8
     - every supply-step search at ss prints 999
   * - access 1.2 um, latch PMOS 1.0 um, output NMOS 0.3 um
     - 294.1
     - 88.5
     - at ss the rising step gives -0.39 mV, the falling step 999
   * - access 1.0 um, trio 0.2 um
     - 287.0
     - 85.9
     - offset 36.19 mV, supply step at ss 999, bitline_fj 1.41 fJ at ss
   * - access 0.4 to 1.0 um
     - 287.2
     - 86.5
     - one of the 40 offset samples prints 999, so the offset row fails
   * - access 1.6 um, output NMOS 0.3 um
     - 289.9
     - 88.3
     - offset 36.00 mV, supply step at ss 999 (falling step)
   * - access 1.2 um, latch PMOS 1.0 um, output NMOS 0.3 um, tail 1.2 um
     - 281.5
     - 89.6
     - offset 35.11 mV (300 samples: 39.16 mV, no failed search), supply
       step at ss 999 (falling step)
   * - latch NMOS 1.75 um
     - 291.0
     - 88.4
     - DRC fails, and offset samples print 999
   * - latch NMOS 0.20 um long
     - 292.1
     - 86.5
     - DRC fails (off the 0.56 um placement grid), and offset samples print
       999

No point lowers the energy below the 85.6 fJ of attempt 3, and every point
that narrows the window raises it. The window closes only when the losing
output settles sooner, and the levers that do this (a wider access device,
latch PMOS or output NMOS) all add charge to the sense nodes or the control
pins. ``make mc RUNS=1000 SEED=0`` on the sizes of attempt 3 showed 33 of
1000 searches at 999 (3.3%), so the offset row passed in CI only because its
40 seeds missed the window, and the fourth line shows a small change of sizes
putting one of them inside it.

The sizes of the sixth line are taken for the cell. They cost 4.0 fJ at ff
against attempt 3, gain 5.8 ps of delay margin at ss, and move the window at
tt on the schematic from 1.2 uV to 0.005 uV, so that 300 samples hold no
failed search. The energy row is out of reach in this topology and area
after four attempts: the 20 fF load takes 34.8 fJ, the extracted control
pins about 14 fJ, and the cell's own nodes at least 36 fJ at the smallest
sizes that meet the delay row. It stays in signoff/pending as unmet, with
89.6 fJ for the cell and 85.6 fJ as the best figure of any attempt.

7. Attempt 5, sizes without the window
======================================

Once the offset search stopped voiding a search for a trial inside the
metastable window (doc/sense_amp_offset.rst, section 1), the window was no
longer a constraint on the sizes. The sweeps of ``make sizing`` were run
again on the schematic at the sizes of attempt 4. They gave, per 0.1 um,
0.24 fJ at ff and no delay for the access device, 0.7 fJ and about 2 ps for
the output NMOS, 0.6 fJ and 15 to 24 ps for the output PMOS, and 1.8 fJ and
under 1 ps for the trio, while a longer tail only cost delay and energy. The
cell was then moved from the sizes of attempt 3 towards the lowest energy at
ff that keeps at least 10 ps of delay margin at ss (at most 290 ps). Each
point was built, checked with ``signoff run signoff/sense_amp.toml --only
drc,lvs,pex`` and run with ``signoff sim signoff/sense_amp.toml sense
--corner ss,ff`` in a copy of the project. The table below gives the points,
as changes from attempt 3 (tail 1.0 um, access 0.4 um, latch PMOS 0.7 um,
output 0.15 and 1.0 um, trio 0.25 um). Every listed point passed DRC and
LVS and kept the area at 39.984 um2 unless its note says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 46 13 13 13 15

   * - Change from attempt 3
     - Delay at ss (ps)
     - Energy at ff (fJ)
     - wiring_fF
     - Note
   * - none
     - 287.3
     - 85.6
     - 11.06
     -
   * - latch PMOS 0.5 um, access 0.3 um
     - 285.5
     - 85.0
     - 11.13
     -
   * - latch PMOS 0.35 um
     - 284.0
     - 85.4
     - 11.15
     - DRC (M1.b, M1.d) and LVS fail
   * - latch PMOS 0.5 um, access 0.3 um, MPE 0.15 um
     - 285.2
     - 84.6
     - 11.13
     -
   * - the same, tail 0.9 um, output PMOS 1.05 um
     - 288.0
     - 84.2
     - 11.13
     -
   * - the same, MPP1 and MPP2 0.22 um
     - 287.9
     - 84.0
     - 11.14
     - bitline_fj 1.22 fJ at ss
   * - tail 0.9 um, output PMOS 1.05 um, latch PMOS 0.45 um, access 0.3 um,
       MPE 0.15 um
     - 287.4
     - 84.1
     - 11.14
     -
   * - the same, tail 0.84 um, output PMOS 1.1 um
     - 288.3
     - 83.96
     - 11.14
     - kept
   * - the same, tail 0.82 um, output PMOS 1.11 um
     - 289.5
     - 83.9
     - 11.14
     - 10.5 ps of margin
   * - the same, tail 0.83 um, output PMOS 1.11 um
     - 288.5
     - 83.9
     - 11.14
     - DRC fails (CntB.h1)
   * - the same, tail 0.8 um, output PMOS 1.11 um
     - 291.5
     - 83.8
     - 11.14
     - delay margin under 10 ps

The kept point is the eighth line: tail 0.84 um in two fingers, access
0.3 um in two fingers, latch PMOS 0.45 um, output NMOS 0.15 um, output PMOS
1.1 um, MPE 0.15 um, MPP1 and MPP2 0.25 um. It saves 5.6 fJ at ff against
attempt 4 and 1.6 fJ against attempt 3, and keeps 11.7 ps of delay margin at
ss. The precharge devices stay at 0.25 um because bitline_fj passes 1 fJ at
ss below that (1.02 fJ at 0.24 um), while MPE alone can shrink. A latch PMOS
under 0.45 um is not drawn cleanly by the generator, and a PMOS over 1.11 um
leaves no room for the trio island. A whole run of
``signoff run signoff/sense_amp.toml`` on these sizes, in a copy of the
project, gave the offset row
3-sigma bounds of -37.29 and 27.37 mV (37.3 mV against 50 mV), the supply
step at most 0.49 mV, the static current at 27 C at most 3.16 nA, and the
energy 83.96 fJ at ff, so the energy row is still missed by 3.96 fJ. The
wiring is unchanged at 11.1 fF by any size change, so the wiring is the
term left to work on.

8. Layout attempts on the wiring
================================

Attempts 1 to 5 changed only device sizes, and the extracted wiring stayed at
11.1 fF, which costs about 20 fJ at ff (Design Review of the Gulrow Plan,
DR-17). Three layout attempts then changed the routes, each built in a copy
of the project on the sizes of attempt 4, checked with ``signoff run
signoff/sense_amp.toml --only drc,lvs,pex`` (DRC and LVS pass, area
39.984 um2 and pitch 6.72 um in every one) and run with ``signoff sim
signoff/sense_amp.toml sense --corner ss,ff``. The wiring per net is the sum
of the extracted capacitors that touch the net, so each capacitor counts for
both of its nets. The first table gives the wiring.

.. list-table::
   :header-rows: 1
   :widths: 16 8 7 7 7 7 8 7 7 7 7 7 7

   * - Layout
     - wiring_fF
     - VSS
     - BL
     - BLB
     - VDD
     - TAIL_N
     - SAE
     - PRE_N
     - SAE_N
     - Q
     - Q_N
     - TAIL_P
   * - attempt 4 layout
     - 11.19
     - 3.77
     - 3.11
     - 3.25
     - 2.88
     - 2.15
     - 1.85
     - 1.63
     - 1.12
     - 0.98
     - 0.98
     - 0.67
   * - layout 1
     - 11.05
     - 3.96
     - 3.09
     - 3.23
     - 2.88
     - 1.92
     - 1.64
     - 1.67
     - 1.15
     - 0.95
     - 0.95
     - 0.66
   * - layout 2
     - 10.86
     - 4.09
     - 3.20
     - 3.16
     - 2.91
     - 1.59
     - 1.36
     - 1.61
     - 1.17
     - 0.99
     - 0.99
     - 0.67
   * - layout 3
     - 10.50
     - 4.08
     - 2.95
     - 2.99
     - 2.91
     - 1.36
     - 1.34
     - 1.61
     - 1.19
     - 0.95
     - 0.95
     - 0.67

The second table gives the largest couplings and the figures of the sense
bench, the worse of the two data values.

.. list-table::
   :header-rows: 1
   :widths: 16 42 14 14 14

   * - Layout
     - Largest couplings (fF)
     - Energy at ff (fJ)
     - Delay at ss (ps)
     - bitline_fj at ss
   * - attempt 4 layout
     - BL-BLB 0.99, PRE_N-VDD 0.92, SAE-VSS 0.92, SAE-TAIL_N 0.71
     - 89.61
     - 281.5
     - 0.97
   * - layout 1
     - BL-BLB 1.00, SAE-VSS 0.94, PRE_N-VDD 0.91, SAE-TAIL_N 0.39
     - 88.29
     - 275.6
     - 0.90
   * - layout 2
     - BL-BLB 0.99, PRE_N-VDD 0.91, SAE-VSS 0.90, SAE-TAIL_N 0.14
     - 86.55
     - 274.5
     - 0.81
   * - layout 3
     - BL-BLB 0.95, PRE_N-VDD 0.91, SAE-VSS 0.90, BLB-VSS 0.62
     - 85.73
     - 268.6
     - 0.76

The attempts changed the following.

- Layout 1 moved SAE, SAE_N and PRE_N from Metal3 to Metal4 at minimum
  width, each stacked straight up from its contact heads, with its pin on
  Metal4. It gained little, because each line keeps about 0.23 fF to the
  substrate and the three parallel Metal4 lines couple to each other
  (SAE-SAE_N 0.15 fF, PRE_N-SAE_N 0.22 fF).
- Layout 2 moved the TAIL_N bar from Metal3 to Metal2 and put SAE_N back on
  Metal3, between the Metal4 SAE and PRE_N lines, so that no two control lines
  run side by side on one layer. It also moved the SAE heads of the tail
  fingers away from TAIL_N (tail_shift 0.145 to 0.06 um) and the VSS drops
  outwards (source_jog 0.02 to 0.10 um). SAE to TAIL_N fell from 0.71 to
  0.14 fF.
- Layout 3 raised the BL and BLB cross-couple track from 0.82 to 1.10 um
  above the NMOS strip (low_track), away from the TAIL_N bar, with the head
  drops drawn pad-wide for M2.b. It also brought the two data values closer
  (85.48 and 85.73 fJ).

The remaining large couplings sit in the devices' own surroundings rather
than in the routes. Removing one capacitor at a time from the extracted
netlist of layout 2 and running the sense bench at ff showed BL-BLB worth
1.9 fJ, PRE_N-VDD 1.6 fJ (about half in the poly that joins the three trio
gates, the rest in the PRE_N heads between two VDD straps) and SAE-VSS
1.6 fJ (about 0.65 fF in the poly and Metal1 of the SAE heads, which have
VSS Metal1 on three sides). None of these could be moved without a rule
error. With every metal layer taken out of the layout, the extraction still
holds 4.4 fF from poly alone, and 7.6 fF with Metal1 left in, so the wiring
target of 6 fF is out of reach in this floorplan.

9. Attempt 6, sizes on the new wiring
=====================================

Layout 3 cut about 4 fJ at ff and 13 ps at ss, so the sizes of attempt 5
were moved on it, again towards the lowest energy at ff with the delay at ss
within 290 ps. Each point was checked and run as above. The table below
gives the points on the wiring of layout 3, with the SAE-head shift
(tail_shift) and the VSS-drop shift (source_jog) of each.

.. list-table::
   :header-rows: 1
   :widths: 46 14 14 26

   * - Sizes, tail_shift and source_jog
     - Delay at ss (ps)
     - Energy at ff (fJ)
     - Note
   * - attempt 5, 0.06 and 0.10 um (layout 3 as drawn)
     - 272.4
     - 79.96
     - DRC fails (M1.b)
   * - attempt 5, 0.10 and 0.10 um
     - 273.0
     - 80.13
     -
   * - tail 0.70 um, 0.10 and 0.10 um
     - 287.4
     - 79.21
     - DRC fails (M1.b)
   * - tail 0.76 um, output PMOS 1.05 um, 0.10 and 0.10 um
     - 285.0
     - 79.39
     - tail 0.72, 0.74 and 2.68 um fail M1.b
   * - the same, 0.145 and 0.02 um (as attempt 5)
     - 285.8
     - 79.69
     - kept
   * - the same, 0.145 and 0.10 um
     - 285.8
     - 79.63
     -
   * - the same, 0.10 and 0.02 um
     - 285.2
     - 79.51
     - DRC fails (M1.b)

With the shifts of layout 2, a VSS drop comes within M1.b of an SAE head
for most tail widths, so the tail could no longer be drawn over a useful
range, for a gain of 0.3 fJ. The kept point therefore has the shifts of
attempt 5, the sizes of attempt 5 with the tail at 0.76 um and the output
PMOS at 1.05 um, and the routes of layout 3. Its extraction holds 10.51 fF
of wiring (VSS 4.09, BLB 3.00, BL 2.96, VDD 2.93, PRE_N 1.62, SAE 1.44,
TAIL_N 1.41, SAE_N 1.17, Q and Q_N 0.91 each, TAIL_P 0.59 fF), with BL-BLB
0.95, SAE-VSS 0.94 and PRE_N-VDD 0.92 fF as the largest couplings. It meets
the energy row at ff with 79.69 fJ and keeps the delay at ss at 285.8 ps.
A whole run of ``signoff run signoff/sense_amp.toml`` on it, in a copy of
the project, passed DRC, LVS, area and pitch and gave an offset of 36.65 mV
(3-sigma bounds -28.17 and 36.65 mV over the 40 samples, so a mean of about
+4.2 mV, whose sign the new routes turned), supply-step shifts of at most
0.20 mV, a static current of at most 3.35 nA at 27 C, and 79.69 fJ at ff, so
every row of the specification is met. The margin on the energy row is
0.31 fJ.

10. Layout attempts on the coupling balance
===========================================

The routes of layout 3 leave BL and BLB with unequal coupling to the nets
that swing when the latch fires (doc/sense_amp_layout.rst, section 5), and
that imbalance sets the mean offset. ``make coupling`` prints, for each latch
net, the coupling to BL and to BLB in the extracted cell and the charge that
the net's swing couples into each node, and holds the largest difference
under 0.02 fF and the summed charge difference under 0.02 fC. Four layout
attempts were made on the sizes of section 9. Each was built in a copy of
the project, checked with ``signoff run signoff/sense_amp.toml --only
drc,lvs``, extracted with ``signoff extract signoff/sense_amp.toml
sense_amp`` and read by ``make coupling``; layouts 5 to 7 were then run with
``signoff run signoff/sense_amp.toml --only drc,lvs,pex,spec``. Area and
pitch are 39.984 um2 and 6.72 um in every one. The nominal offset is the
offset bench at tt without mismatch on the same extraction, which ``make mc
NOMINAL=1`` prints. That command was run on commit 2c8d706 (layout 3,
+1.820 mV) and on commit 6125608 (layout 7 as kept, +0.453 mV); for the
other layouts and the copy with the links exchanged, the same deck (the
offset bench without a seed, through gulrow/spice.py) was run by a work
script in the copy before the option existed.

A copy of the cell with the two links exchanged (BL on Metal3 and BLB on
Metal2, everything else unchanged) turned the sign of every difference and
gave -1.89 mV nominal offset against +1.82 mV, so the rest of the cell is
balanced to within 0.04 mV and the whole imbalance lies in the crossing.
An exact mirror image of the crossing cannot be drawn: a link and its mirror
image cross the axis at the same point, so they meet there unless they are
on different layers, and a mirror image keeps the layer. Each attempt
therefore keeps the Metal2 and Metal3 crossing and balances what it leaves.

The first table gives the coupling differences (BLB minus BL, fF) as
``make coupling`` printed them, the summed charge difference and the
nominal offset. PRE_N, Q, Q_N and VDD stay under 0.006 fF in every layout.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 10 10 12 12

   * - Layout
     - TAIL_N
     - TAIL_P
     - SAE
     - SAE_N
     - VSS
     - Charge (fC)
     - Nominal (mV)
   * - layout 3 (main before)
     - -0.0940
     - -0.0133
     - +0.0052
     - +0.0649
     - +0.0744
     - +0.0161
     - +1.82
   * - layout 4
     - -0.0890
     - +0.0114
     - +0.0036
     - -0.0235
     - +0.0379
     - +0.1145
     - +6.90
   * - layout 5
     - -0.0108
     - -0.0138
     - +0.0021
     - +0.0039
     - +0.0176
     - +0.0082
     - +0.65
   * - layout 6
     - -0.0143
     - -0.0107
     - +0.0028
     - +0.0079
     - +0.0613
     - +0.0072
     - +2.21
   * - layout 7, plate 1.685 um up
     - -0.0069
     - -0.0133
     - -0.0012
     - +0.0079
     - +0.0027
     - -0.0042
     - -0.91
   * - layout 7, plate 1.76 um up (kept)
     - -0.0069
     - -0.0133
     - -0.0009
     - -0.0075
     - +0.0035
     - +0.0148
     - +0.45

The second table gives the figures of the specification rows that the
routes move, from the spec run of each layout (the worst of the two data
values; the offset is abs(mean) + 3 sigma of the 40 samples at tt).

.. list-table::
   :header-rows: 1
   :widths: 16 14 16 16 20 18

   * - Layout
     - wiring_fF
     - Energy at ff (fJ)
     - Delay at ss (ps)
     - Offset, 40 samples (mV)
     - State
   * - layout 3 (main before)
     - 10.51
     - 79.69
     - 285.8
     - 36.65 (-28.17 to 36.65)
     - every row met
   * - layout 4
     - not run
     - not run
     - not run
     - not run
     - DRC fails
   * - layout 5
     - 11.07
     - 81.11
     - 292.9
     - 35.27 (-29.27 to 35.27)
     - energy missed
   * - layout 6
     - 10.53
     - 80.41
     - 286.7
     - 36.89 (-27.72 to 36.89)
     - energy missed
   * - layout 7, plate 1.685 um up
     - 10.69
     - 79.91
     - 287.1
     - 33.74 (-30.86 to 33.74)
     - every row met
   * - layout 7, plate 1.76 um up (kept)
     - 10.70
     - 79.85
     - 286.7
     - 35.14 (-29.45 to 35.14)
     - every row met

The attempts changed the following.

- Layout 4 gave each link one Metal2 and one Metal3 run: BL on Metal3 and
  BLB on Metal2 on a track 1.395 um above the NMOS strip, and from each drain
  a stub on the other layer over the same span on a track 0.985 um above it.
  Lower stubs 0.70 um above the strip, next to the Metal2 tail bar, had given
  -0.279 fF on TAIL_N first. Raised, the Metal2 stub of BL still coupled
  more to the bar than the Metal2 run of BLB one track higher, so TAIL_N
  stayed at -0.089 fF, and the heads broke M2.d, M3.d, M2.b and M3.b. It was
  not taken further.
- Layout 5 laid a Metal3 strap over the whole Metal2 tail bar, which alone
  brought TAIL_N to -0.009 fF and VSS to +0.036 fF, and added a Metal3 plate
  on the BL head drop at the turn (x 3.40 to 3.90 um, y 2.22 to 2.555 um)
  to give BL the share of SAE_N that BLB takes through its Metal3 turn.
  Every difference met its limit, but the plate lies one space above the
  BLB Metal3 run, so BL-BLB grew by 0.17 fF, and the strap added 0.18 fF of
  SAE-TAIL_N; the wiring grew by 0.56 fF and the energy at ff by 1.42 fJ.
- Layout 6 kept a Metal3 strap over the middle of the bar only (x 2.60 to
  4.12 um) and moved the SAE_N line from Metal3 to Metal4, away from the
  BLB turn. SAE_N came to +0.008 fF with no plate, but the BLB run then took
  more of the substrate (VSS +0.061 fF), and the Metal4 SAE_N line coupled
  0.17 fF more to the Metal4 PRE_N line, so the energy at ff rose by
  0.72 fJ with the wiring almost unchanged.
- Layout 7 keeps SAE_N on Metal3 and changes three things. The TAIL_N bar
  runs on Metal3 from the centre tap to 0.86 um right of it (tail_reach) and
  on Metal2 elsewhere, so the BLB Metal3 run and the BL Metal2 run each have
  the bar beside them on their own layer, with no added length. The BLB via
  at the turn has its end caps along x, so the turn lies one wire and one
  space above the track (0.41 um instead of 0.50 um) and the Metal3 of BLB
  ends 0.135 um lower. A Metal3 plate of the least area that M3.d allows
  (0.50 by 0.29 um) sits on the BL drop of the left output gate, 1.76 um
  above the NMOS strip (balance_y), away from BLB and from the SAE stacks,
  where it gives BL the coupling to SAE_N and to the substrate that the BLB
  Metal3 run has. Every difference and the summed charge meet their
  limits, and every row of the specification is met.

The plate of layout 7 was placed by extractions. At y 2.66 um, level with
the output gate head, it gave SAE_N -0.045 fF, and 1.685 um above the NMOS
strip (y 2.495 um) it gave +0.008 fF and a nominal offset of -0.91 mV. On
layout 3 the mean of ``make mc RUNS=1000 SEED=0`` lay 0.60 mV below the
nominal offset of the same extraction (+1.22 against +1.82 mV,
doc/sense_amp_offset.rst, section 2), so a nominal offset near +0.6 mV
puts the 1000-run mean near zero. With the same seeds the two cells draw the
same mismatch, so the shift should carry over. Raising the plate to 1.73 um
gave -0.13 mV and to 1.76 um +0.45 mV, with SAE_N at -0.0075 fF and a summed
charge of +0.0148 fC, and the energy at ff fell to 79.85 fJ, because the two
data values moved closer together. The plate stays at 1.76 um (balance_y);
a higher plate would bring the summed charge to its 0.02 fC limit. With MN1
and MN2 at 1.65 um (``make sizes``) the via under the plate first came
within M2.b of the head pad above it; its pads are now one wire wide, as
the drop is.

``make mc RUNS=1000 SEED=0`` on layout 7 gives 35.08 mV (mean -0.17 mV,
sigma 11.64 mV) against 36.20 mV (mean +1.22 mV, sigma 11.66 mV) on
layout 3, so the design target of 36 mV with at most 3 mV of mean is met
(doc/sense_amp_offset.rst, section 2).

The latch NMOS pair was not widened. By the Pelgrom estimate of Gulrow
Architecture, section 3.2, the threshold spread falls as one over the
square root of W L, so 1.65 um against 1.5 um would lower the sigma by
4.7%, about 0.5 mV. With MN1 and MN2 drawn at 1.65 um on the routes of
layout 7 in a copy of the project, ``signoff sim signoff/sense_amp.toml
sense`` gave 81.37 fJ at ff (1.46 fJ more) and 289.8 ps at ss, so the
energy row leaves no room for it.

11. Attempts on the shipped column mux
======================================

The sense bench reads the cell through the extracted column_mux with its
second column idle, as the column pair places it (doc/column.rst,
section 1). On it, ``signoff sim signoff/sense_amp.toml sense`` at commit
aa31fed gives 81.80 fJ at ff and 298.55 ps at ss, against 79.85 fJ and
286.7 ps on the two 1 um stand-in PMOS that the bench carried before (the
spec run of layout 7 at commit 6125608, section 10). Each
sense node now holds two read PMOS drains, one of them the idle column's,
and the mux's own wiring (0.87 fF on SBL and 0.91 fF on SBLB in the
extraction of that commit), and the trio restores the node that fell in
every sense. Three attempts were made on that load. Each point was built in
a copy of the project at commit aa31fed with the sizes changed in
gulrow/blocks/column_mux.toml or gulrow/blocks/sense_amp.toml and run with
``signoff sim signoff/sense_amp.toml sense --corner ss`` and ``--corner
ff``. The figures are the worse of the two data values, and bitline_fj at ss
is given because it must stay under 1 fJ (Gulrow Architecture, section 3.4).

The first attempt narrows the four read PMOS of the mux, drawn alike, to
lower the capacitance that they put on the sense nodes. The table below
gives the widths.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Read PMOS width
     - Delay at ss (ps)
     - Energy at ff (fJ)
     - bitline_fj at ss
     - Note
   * - 1.0 um (drawn)
     - 298.55
     - 81.80
     - 0.79
     -
   * - 0.8 um
     - 298.33
     - 81.31
     - 0.54
     -
   * - 0.7 um
     - 299.10
     - 81.14
     - 0.42
     - least energy with the delay met
   * - 0.6 um
     - 300.03
     - 80.88
     - 0.29
     - delay missed
   * - 0.5 um
     - 302.48
     - 80.76
     - 0.17
     - delay missed

A narrower mux leaves less capacitance on the node, but the node follows
its bitline through a higher resistance, so it holds less of the split when
SEL_N rises, and below 0.8 um the delay grows. The energy falls by less
than the width alone would give, because most of the mux's wiring on the
node does not scale with it (0.80 fF on SBL at 0.7 um against 0.87 fF at
1.0 um).

The second attempt keeps the 0.7 um mux and lowers the cell's own energy on
the sense nodes. The table below gives the changes of the cell.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Change on the 0.7 um mux
     - Delay at ss (ps)
     - Energy at ff (fJ)
     - bitline_fj at ss
     - Note
   * - MPP1 and MPP2 0.22 um
     - 299.02
     - 80.95
     - 0.70
     -
   * - MPP1 and MPP2 0.20 um
     - 298.96
     - 80.82
     - 0.91
     -
   * - MPP1 and MPP2 0.18 um
     - 298.90
     - 80.70
     - 1.10
     - bitline_fj over 1 fJ
   * - MPQ and MPQN 1.10 um, MNT 0.72 um
     - 299.30
     - 81.09
     - 0.43
     -
   * - MP1 and MP2 0.40 um
     - not run
     - not run
     - not run
     - refused by the generator (0.45 to 1.115 um)

The narrower mux leaves the precharge pair room that it did not have on
the drawn mux, because the bitline sources deliver less through it
(bitline_fj at ss 0.42 fJ against 0.79 fJ). The pair gives about 0.06 fJ
for each 0.01 um until bitline_fj passes 1 fJ between 0.20 and 0.18 um.

The third attempt buys back with the output PMOS the delay that a narrower
mux costs, so that the mux can go below 0.7 um with the precharge pair at
0.20 um. The table below gives the points.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Read PMOS, MPP1 and MPP2, MPQ and MPQN
     - Delay at ss (ps)
     - Energy at ff (fJ)
     - bitline_fj at ss
     - Note
   * - 0.6 um, 0.20 um, 1.08 um
     - 297.17
     - 80.71
     - 0.76
     - best figure
   * - 0.6 um, 0.20 um, 1.10 um
     - 295.45
     - 80.79
     - 0.77
     -
   * - 0.65 um, 0.20 um, 1.05 um
     - 299.56
     - 80.74
     - 0.84
     -

The best point meets every other row of the sense bench at the five
corners: at tt, sf and fs (``--corner tt``, ``sf`` and ``fs``) it gives
176.7, 175.7 and 178.8 ps and 65.8, 65.7 and 66.0 fJ, the static current at
27 C is at most 3.10 nA (ff), and bitline_fj is at most 0.76 fJ (ss). After
``make netlist`` in its copy, ``signoff run signoff/sense_amp.toml --only
drc,lvs,pex`` passes DRC and LVS of both cells, with the area of the sense
amplifier unchanged at 39.984 um2. Its offset and supply-step rows were not
run.

The bound of the mux's share was taken on the decks that ``signoff sim``
wrote, with capacitors or devices taken out of the extracted netlists by a
work script outside the project. On the drawn cells, taking out every
wiring capacitor of the mux on SBL and SBLB gives 80.15 fJ at ff and
290.2 ps at ss, and taking out the idle column's MPR1 and MPRB1 gives
81.03 fJ. On the best point, taking out every capacitor between a sense
node and SEL_N0 or SEL_N1 and between SBL and SBLB (0.44 fF on each node)
gives 79.88 fJ. The row could therefore be met only by a mux whose sense
nodes hardly couple to the select lines or to each other, while SBL and
SBLB must cross both select lines on their way to the sense amplifier's
pins, 0.82 um apart at the cell's bottom edge. The energy row stays unmet
after the three attempts, with 81.80 fJ for the drawn cells and 80.71 fJ as
the best figure, and stands in signoff/pending as sense_amp:spec:energy.

The best point is not drawn. It still misses the row by 0.71 fJ, and it
changes both signed-off cells: the read mux of the column pair, whose
phases are sized on the extracted column of the drawn sizes (doc/column.rst,
section 2), and the trio and output stage of the sense amplifier, whose
offset Monte Carlo, coupling balance and range ends (sections 9 and 10,
``make sizes``) would all have to be run again, for 1.09 fJ of a 1.80 fJ
miss. The cells therefore stay as they are signed off.
