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
