===================
bitcell  6T Bitcell
===================

1. Description
==============

bitcell is the 6T SRAM cell of Release 2, drawn under the kit's logic rules
with sg13_lv devices at L 0.13 um. Two cross-coupled inverters hold the
internal nodes Q and QB, and two NMOS access devices connect Q to BL and QB
to BLB while WL is high. The nodes Q and QB are labelled in the top cell, so
the benches reach them in the extracted netlist as v(xdut.q) and v(xdut.qb).

The devices are listed below with the sizes of Gulrow Architecture,
section 7.2 (cell ratio 1.5).

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Device
     - W
     - Connection
   * - pull-down NMOS, two
     - 0.45 um
     - Q to VSS with gate QB, QB to VSS with gate Q
   * - pull-up PMOS, two
     - 0.15 um
     - Q to VDD with gate QB, QB to VDD with gate Q
   * - access NMOS, two
     - 0.30 um
     - BL to Q and BLB to QB, gate WL

2. Ports
========

The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - BL, BLB
     - inout
     - bitlines, Q is read and written through BL and QB through BLB
   * - WL
     - input
     - word line, active high
   * - VDD, VSS
     - supply
     - 1.2 V supply and ground, also the n-well and substrate ties

3. Benches
==========

Three ngspice decks measure the margins of one cell instance (xdut) without
opening its loop. Each deck writes its curves into its run folder, and the
post command of the bench (``python -m gulrow.margins``) reads them and prints
the figure once for each stored value, Q high first. The row takes the lower
of the two. The benches are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 17 65

   * - Bench
     - Figure
     - Conditions
   * - butterfly
     - hold_snm_mv
     - WL low, BL and BLB at VDD
   * - read_margin
     - read_snm_mv
     - WL high, BL and BLB at VDD
   * - write_trip
     - write_trip_mv
     - WL high, the other bitline at VDD

3.1 Butterfly and read margin
-----------------------------

Each node is forced in turn by a DC source that is swept from 0 V to VDD in
1 mV steps, and the other node is read. The source reaches v(xdut.q) or
v(xdut.qb) from the top level of the deck, because ngspice names a flattened
inner net by its instance path and accepts that name on a top-level element.
The source takes the output current of the half that drives the forced node,
so the other half sees its normal load, including its access device, and
the curve read is its transfer curve. The first sweep forces Q and gives
QB(Q), the second forces QB and gives Q(QB).

The source is connected through a resistor that is 1 mOhm while its node is
forced and 1 TOhm otherwise, and the resistors are changed with ``alter``
between the sweeps. The netlist is therefore parsed once, and a mismatch
sample holds for both sweeps. A test repeats the first sweep after the second
in a mismatch run and finds the same curve.

The two curves form the butterfly with Q across and QB up. Its largest
squares are found by the project's SNM code (gulrow/snm.py), which is shared
with the sizing flow of the sense amplifier and is held to its own tests
(Design Review of the Gulrow Plan, DR-8). The lobe that holds Q low gives the
figure for stored 0, and the lobe that holds Q high the figure for stored 1.

3.2 Write trip
--------------

The first sweep starts with Q high and lowers BL from VDD to 0 V in 1 mV
steps, with BLB at VDD. The second starts with QB high and lowers BLB with BL
at VDD. The stored value of each sweep is set by .nodeset on v(xdut.q) and
v(xdut.qb), switched between the sweeps by ``alterparam`` and ``reset``,
which keep the mismatch sample. The DC sweep starts each point from the last
solution, so the cell keeps its state until that state no longer exists.
write_trip_mv is the bitline voltage at which the node that started high
falls below its partner, interpolated within the 1 mV step.

3.3 Failures
------------

A curve file that is missing, unreadable, short, not finite or swept the
wrong way makes the post command exit with an error and print no figure, so
the row is not measured and fails. A butterfly that is not bistable, a write
sweep that does not start in its stored state, never flips or flips back fail
the same way. tests/test_margins.py holds the post command to hand-made
curves with values 1 mV on either side of each limit, to unequal values in
both orders and to each of these failures.

Note that a read butterfly can cross more than once between its stable
points. With the access devices widened to 0.9 um, the read butterfly at ss
and fs has a third stable point with both nodes near mid-level. Each stored
state then keeps only the lobe between its own stable point and the nearest
crossing, and the SNM code takes the largest square there
(tests/test_snm.py::test_third_stable_point_keeps_the_outer_lobes). The same
cell gives 129 mV at tt and ff and 160 mV at sf, so the planted fault
access_widened fails read_snm.

4. Second methods
=================

Both comparisons are run by tests/test_bitcell_benches.py on the schematic
copy of the cell at tt (1.2 V, 27 C).

4.1 Noise loop
--------------

A copy of the cell has the gates of each half moved onto a port of its own,
and two DC noise sources close the loop again in series with those gates.
The half driven by Q sees Q - Vn and the half driven by QB sees QB + Vn for
stored 1, and the opposite signs for stored 0. The cell starts in its stored
value and Vn is raised in 0.1 mV steps until Q - QB changes sign. The table
below compares the noise at the flip with the largest square of the bench,
which must agree within 5 mV.

.. list-table::
   :header-rows: 1
   :widths: 25 20 20 20 15

   * - Case
     - Stored value
     - Noise at flip
     - Largest square
     - Difference
   * - hold, WL low
     - 1 and 0
     - 479.148 mV
     - 479.153 mV
     - -0.005 mV
   * - read, WL high
     - 1 and 0
     - 236.845 mV
     - 236.869 mV
     - -0.024 mV

4.2 Slow bitline ramp
---------------------

A transient lowers the bitline from VDD to 0 V in 1.2 us (1 mV/ns), which is
slow against the time constants of the cell, and the bitline voltage is read
where the node that started high crosses its partner. The table below
compares it with the DC sweep, which must agree within 10 mV.

.. list-table::
   :header-rows: 1
   :widths: 30 25 25 20

   * - Stored value
     - Ramp
     - DC sweep
     - Difference
   * - 1 (BL falls)
     - 395.65 mV
     - 396.63 mV
     - -0.98 mV
   * - 0 (BLB falls)
     - 396.92 mV
     - 396.63 mV
     - +0.29 mV

The ramp reads slightly low for stored 1 because the cell flips a little
after the DC trip point while the bitline keeps falling.

5. Layout
=========

The cell is 3.36 um wide and 3.035 um tall (10.198 um2), drawn by
gulrow/blocks/bitcell.py from gulrow/blocks/bitcell.toml with the latch
primitive (the cross-coupled pair) and the column strip (the access row,
the bitlines, the word line and the rails). From the bottom up it holds the
substrate tie row with the VSS rail on Metal1, the NMOS row (BL, MPG1, Q,
MPD1, VSS, MPD2, QB, MPG2, BLB), a gap of 0.80 um in which the gate lines
run straight from each pull-down to its pull-up, the PMOS row (Q, MPU1, VDD,
MPU2, QB) in the n-well, and the n-well tie row with the VDD rail on Metal1.
BL and BLB run on Metal2 over the full height at x = 0.22 um and 3.14 um, so
that cells abut in a column, and WL crosses the full width on Metal3. Every
port is labelled on its metal, and Q and QB on Metal1.

The stretch row of at most 6 um2 is missed. With a tie row at each edge and
the kit's logic rules, the tie rows, pSD.j, the well spacings NW.d and NW.c
and pSD.c alone take about 2.75 um of height, so 6 um2 at 3.36 um wide
cannot be reached in this arrangement. A stretch row gates nothing, and
signoff refuses a pending row under which nothing fails, so the miss is not
on signoff/pending. Every run of ``signoff run signoff/bitcell.toml`` prints
it as a note.

6. Results
==========

The figures below come from a whole run of ``signoff run
signoff/bitcell.toml`` on the extracted cell, made on a clone of the project
in the same state as its CI run. DRC (the kit's full deck, LU.b included),
LVS and extraction pass, and the planted fault access_widened is caught.
Both stored values gave the same figure at every corner, as the cell has no
mismatch there and both halves are alike. The benches are DC sweeps, so the
extracted wiring capacitance (2.90 fF) leaves these figures equal to those
of the schematic.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner
     - hold_snm_mv (stretch)
     - read_snm_mv
     - write_trip_mv (stretch)
   * - tt, 1.2 V, 27 C
     - 479.15
     - 236.87
     - 396.63
   * - ss, 1.08 V, 125 C
     - 432.22
     - 211.23
     - 353.61
   * - ff, 1.32 V, -40 C
     - 509.05
     - 251.06
     - 455.64
   * - sf, 1.2 V, 27 C
     - 486.26
     - 261.70
     - 346.63
   * - fs, 1.2 V, 27 C
     - 462.90
     - 211.05
     - 450.61
   * - limit
     - at least 400
     - at least 150
     - at least 300

The same run drew the 40 mismatch samples of the read_snm_mismatch row at
tt on the extracted cell. The lowest read_snm_mv was 202.68 mV (sample 24,
whose other stored value gave 253.04 mV), against a limit of 100 mV, and the
80 values spread from 202.68 mV to 261.04 mV. The width is 3.36 um and the
area 10.198 um2.
