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
