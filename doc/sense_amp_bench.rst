=====================
Sense Amplifier Bench
=====================

1. Bench
========

benches/sense.sp runs one read cycle of the cell for each data value in one
transient. Each data value has a copy of the whole bench, so that the two
cycles share nothing but the schedule. The bitline model, drivers and
schedule follow Gulrow Architecture, section 3.4, and the read mux keeps the
order of section 3.1. The read mux is the column mux that the cell serves
in the column pair, in place of the two 1 um PMOS that section 3.4 names as
a stand-in. The offset and supply-step benches keep that stand-in
(benches/standin_mux.inc), because their figure is the cell's own offset.

The bench elements are listed below. None of them belongs to the cell.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Element
     - Model
   * - Bitlines
     - Ideal PWL sources with 25 fF on each line. The split (100 mV) goes on
       BLB for data 1 and on BL for data 0, from 0.1 ns to 0.3 ns, and both
       lines return to VDD at 3.7 ns, while the mux is still off.
   * - Read mux
     - The extracted column_mux (benches/column_read_mux.inc). Column 0
       takes the bitlines and SEL_N. Column 1 is idle, with BL1, BLB1 and
       SEL_N1 at VDD, WSEL0 and WSEL1 low and WD and WDB at VDD. SEL_N rises
       at 0.35 ns (50 ps edge) and falls 0.45 ns after PRE_N. SBL and SBLB
       feed the cell through 0 V sources.
   * - Control drivers
     - One inverter for each of PRE_N, SAE and SAE_N (NMOS 1 um, PMOS 2 um)
       on a supply of their own, each feeding its pin through a 0 V source.
       SAE starts to rise one SAE edge (50 ps) after the mux is fully off.
   * - Load
     - 20 fF on Q and on Q_N, each through a 0 V source.

One transient of 7 ns holds the whole cycle. The issue that asked for the
bench set a cap of 3 ns on each transient, which the definitions below cannot
keep, because static_na is read from 2 ns to 3 ns after SAE with SAE still
high, and energy_fj runs from one PRE_N rise to the next (5.2 ns with this
schedule).

The figures are printed once for each data value. Their definitions are the
ones of Gulrow Architecture, section 3.4, with the windows below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Figure
     - Window
   * - delay_ps
     - SAE rising through 0.5 VDD to the output that must rise (Q for
       data 1) rising through 0.5 VDD, or 999 when glitch_v reaches 0.5 VDD.
   * - glitch_v
     - Highest level of the other output while SAE is high.
   * - energy_fj
     - Cell supply from one PRE_N rise to the next, plus VDD times the signed
       charge of PRE_N, SAE and SAE_N, each from the driver edge that raises
       it to the edge that lowers it (SAE_N up to its fall in the next
       cycle), plus VDD times the charge through the mux into BL and BLB from
       SEL_N falling through 0.5 VDD to the next PRE_N rise.
   * - bitline_fj
     - Signed energy of the two bitline sources over the cycle.
   * - static_na
     - Mean cell supply current from 2 ns to 3 ns after SAE starts to rise.
   * - skew_ps, load_fj, mux_na
     - Checks on the bench: SAE_N falling minus SAE rising at 0.5 VDD,
       VDD times the charge into the rising output's load, and the mux
       current when SAE starts to rise.

2. Results after extraction
===========================

The figures below come from a whole run of ``signoff run
signoff/sense_amp.toml`` on the extracted cell (Magic, capacitance only) of
the sources of commit aa31fed, with the sizes of
doc/sense_amp_attempts.rst, section 9, on the routes of layout 7 (section
10 there), read through the extracted column_mux. The table gives the worst
of the two data values at each corner, and static current at 27 C.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - delay_ps (limit 300)
     - energy_fj (limit 80)
     - static_na at 27 C (limit 50)
   * - tt
     - 179.6
     - 66.7
     - 0.41
   * - ss
     - 298.6
     - 53.8
     - 0.06
   * - ff
     - 116.5
     - 81.8
     - 3.14
   * - sf
     - 178.8
     - 66.6
     - 0.44
   * - fs
     - 181.5
     - 66.8
     - 0.73

Delay and static current are met at every corner. Energy is missed at ff
(81.80 fJ), and met at the other four corners. The two data values differ
by at most 1.6 ps in delay and 0.13 fJ in energy.

The runs of section 3 for DR-1, DR-2, DR-3, DR-10 and DR-15 were repeated on
commit 2c8d706, before the routes changed and while the bench carried the
stand-in read mux, and not on layout 7 or on the column mux; DR-14 comes
from the whole run on commit 2c8d706.

3. Runs for the review findings
===============================

The runs below show the findings of doc/design_review.rst fixed. Each names
its command. The figures are for the extracted cell unless the command says
``--schematic``.

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - Finding
     - Command
     - Result
   * - DR-1
     - ``signoff sim signoff/sense_amp.toml sense --corner tt --schematic``
       and ``--corner ss --schematic``
     - Two delays at each corner and no failed measure: 160.1 ps at tt and
       260.8 ps at ss on commit 2c8d706 (the schematic is symmetric, so both
       values are equal). The fault tail_shrunk (tail 0.6 um) fails
       spec:delay in the CI run.
   * - DR-2 (delay)
     - ``signoff sim signoff/sense_amp.toml sense --corner C --at e_sae=E``
       for C in tt, ss, ff and E in 20p, 50p, 100p
     - On the final sizes (commit 2c8d706) the delay moves by at most
       4.0 ps (tt 172.4, 172.6, 175.8; ss 285.8, 285.8, 287.0; ff 110.7,
       112.0, 114.7 ps for 20, 50 and 100 ps edges). The mux current when
       SAE starts to rise is 528, 14 and 96 nA at tt, 447, 11 and 85 nA at
       ss and 614, 16 and 104 nA at ff, under 1 uA at every corner and edge,
       so the mux is off before the tail turns on. The offset part of DR-2
       comes with the offset bench.
   * - DR-3
     - ``signoff sim signoff/sense_amp.toml sense --corner ff`` with
       ``--at t_precharge=1n`` and ``--at t_precharge=2n``
     - On commit 2c8d706 bitline_fj is -0.60 fJ at ff. Energy is 79.65 fJ
       with 1 ns and 79.77 fJ with 2 ns of precharge, 0.12 fJ apart.
       load_fj is 34.81 fJ against 20 fF x 1.32 V x 1.32 V = 34.8 fJ by
       hand.
   * - DR-10
     - tests/test_sense_bench.py::test_energy_of_known_capacitors and
       ``signoff sim signoff/sense_amp.toml sense --corner ff --at t_on=3.75n``
     - The bench returns C VDD squared for 10 fF on PRE_N and V squared over
       R times the cycle for 1 Mohm across the supply, within 0.05 fJ. With
       the mux reconnected before PRE_N falls, bitline_fj rises to 16.5 fJ
       on commit 2c8d706.
   * - DR-14
     - ``signoff run signoff/sense_amp.toml`` and
       tests/test_sense_bench.py::test_glitch_stays_low_at_ss
     - glitch_v at ss is 2.5 mV at most on commit 2c8d706, far below 0.5 VDD, for both data
       values. The bench prints 999 when both outputs rise
       (test_both_outputs_high_read_as_failed). The copy without the
       winning node's latch PMOS does not fail, see section 4.
   * - DR-15
     - tests/test_sense_bench.py::test_energy_of_known_capacitors and
       ``signoff sim signoff/sense_amp.toml sense --corner ff --at t_on=3.95n``
     - The bench returns 2 C VDD squared for 10 fF between PRE_N and SAE
       and for 10 fF from each of SAE and SAE_N to VSS. With the mux on
       0.1 ns after PRE_N falls, before the trio has restored the node,
       energy is 79.12 fJ against 79.69 fJ on commit 2c8d706, 0.57 fJ
       apart.

4. Listed miss
==============

The review expected that removing the latch PMOS of the winning node would
make the other output rise. In this cell it does not. Without MP1 the node BL
only droops once the gate of MN1 (BLB) has fallen, so Q_N glitches by
27 mV at ss, 50 mV at tt and 177 mV at ff, and the delay stays valid. These
figures come from the sense bench on the schematic cell without MP1 and the
schematic column mux at the corners of the limits file, run through
gulrow/spice.py by a work script at commit 81dca43. The test
tests/test_sense_bench.py::test_winning_node_without_pull_up_fails, which
runs the ss models at 1.2 V and 27 C (8.5 mV of glitch there), is kept as
an expected failure with this reason. The path that prints 999 is held by
test_both_outputs_high_read_as_failed, in which a stand-in cell drives both
outputs high.
