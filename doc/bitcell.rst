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

The devices are listed below. The sizes are the starting sizes of Gulrow
Architecture, section 7.2 (cell ratio 1.5, pull-up ratio 0.5), which the
sizing study of section 7 keeps.

.. list-table::
   :header-rows: 1
   :widths: 24 12 12 52

   * - Device
     - W
     - L
     - Connection
   * - MPD1, MPD2 (pull-down NMOS)
     - 0.45 um
     - 0.13 um
     - Q to VSS with gate QB, QB to VSS with gate Q
   * - MPU1, MPU2 (pull-up PMOS)
     - 0.15 um
     - 0.13 um
     - Q to VDD with gate QB, QB to VDD with gate Q
   * - MPG1, MPG2 (access NMOS)
     - 0.30 um
     - 0.13 um
     - BL to Q and BLB to QB, gate WL

The cell is 3.36 um wide and 3.035 um tall (10.198 um2). The summary below
gives the worst figure of each row over the five signed-off corners on the
extracted cell, from the run of section 4.

.. list-table::
   :header-rows: 1
   :widths: 30 22 22 26

   * - Row
     - Worst figure
     - Limit
     - Kind
   * - read_snm
     - 211.05 mV (fs)
     - at least 150 mV
     - binding
   * - read_snm_mismatch
     - 202.68 mV (tt, 40 samples)
     - at least 100 mV
     - binding
   * - hold_snm
     - 432.22 mV (ss)
     - at least 400 mV
     - stretch
   * - write_trip
     - 346.63 mV (sf)
     - at least 300 mV
     - stretch
   * - width
     - 3.36 um
     - 3.36 um
     - binding
   * - area
     - 10.198 um2
     - at most 6 um2
     - stretch, missed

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

3. Layout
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

The view below is written by ``python3 -m gulrow.views.layout
build/gds/bitcell.gds doc/bitcell/layout.png`` with the kit's layer colours.

.. image:: bitcell/layout.png

The stretch row of at most 6 um2 is missed. With a tie row at each edge and
the kit's logic rules, the tie rows, pSD.j, the well spacings NW.d and NW.c
and pSD.c alone take about 2.75 um of height, so 6 um2 at 3.36 um wide
cannot be reached in this arrangement. The miss stands in signoff/pending
under the project's row gulrow:r2:bitcell_area with this figure.

4. Results
==========

The figures below come from a whole run of ``signoff run
signoff/bitcell.toml`` on the extracted cell at commit b168f3e, whose cell
is the one of this datasheet. DRC (the kit's full deck, LU.b included), LVS
and extraction pass, and the planted fault access_widened is caught. Both
stored values gave the same figure at every corner, as the cell has no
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

4.1 Beside the kit cell
-----------------------

The kit's own bitcell is taken as a peer on the same three benches. The peer
is the project's 6T circuit at the kit cell's device sizes (pull-down 0.30
um, access 0.30 um, pull-up 0.15 um, all at L 0.13 um, as the kit's SRAM
netlists give them), and nothing of the kit cell is used. Both cells are run
as schematics by ``make compare-bitcell`` (gulrow/peer_bitcell.py), which
prints the table below, the lower of the two stored values in each place.
The figures of the project cell at the five corners equal those of the
extracted cell above, and the peer's read margins agree with the kit-cell
column of Gulrow Architecture, section 7.2 to within 0.6 mV.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Corner
     - hold, cell
     - read, cell
     - write, cell
     - hold, peer
     - read, peer
     - write, peer
   * - tt, 1.2 V, 27 C
     - 479.15
     - 236.87
     - 396.63
     - 485.90
     - 213.23
     - 421.62
   * - ss, 1.08 V, 125 C
     - 432.22
     - 211.23
     - 353.61
     - 442.05
     - 191.49
     - 377.60
   * - ff, 1.32 V, -40 C
     - 509.05
     - 251.06
     - 455.64
     - 511.09
     - 222.42
     - 480.64
   * - sf, 1.2 V, 27 C
     - 486.26
     - 261.70
     - 346.63
     - 486.98
     - 240.58
     - 369.63
   * - fs, 1.2 V, 27 C
     - 462.90
     - 211.05
     - 450.61
     - 473.53
     - 184.42
     - 476.61
   * - fs, 1.08 V, 125 C
     - 391.70
     - 164.87
     - 424.62
     - 403.64
     - 143.02
     - 450.61
   * - sf, 1.08 V, -40 C
     - 463.51
     - 261.35
     - 256.60
     - 461.00
     - 246.16
     - 274.61

The wider pull-down of the project cell buys 19.7 mV to 28.6 mV of read
margin at the five corners and 21.9 mV at the fs crossing, where the peer
would miss the 150 mV row. It costs 18 mV to 26 mV of write trip and up to
11.9 mV of hold margin, because the stronger pull-down pulls each inverter's
threshold down.

5. Read margin under mismatch
=============================

``make bitcell-mc RUNS=N SEED=S`` (gulrow/bitcell_mc.py) extracts the built
layout with ``signoff extract``, runs the read-margin bench at tt on N
mismatch samples with the seeds S * 10000 + 1 to S * 10000 + N, as signoff
numbers its samples, and prints the lowest margin with its seed, the mean
and the sigma. The margin of a sample is the lower of its two stored values.
The command exits 1 when any sample is under the 100 mV limit.

With ``make bitcell-mc RUNS=40 SEED=0`` every one of the 80 values equals
the one that the signoff run of section 4 gave for the same sample, and the
lowest is 202.68 mV (seed 24). The table below gives the run of 1000
samples, ``make bitcell-mc RUNS=1000 SEED=0`` at commit b168f3e's cell, which
took about 7 minutes on 2 cores.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - 40 samples
     - 1000 samples
   * - lowest margin
     - 202.68 mV (seed 24)
     - 198.08 mV (seed 111)
   * - mean
     - 227.76 mV
     - 228.04 mV
   * - sigma
     - 9.30 mV
     - 9.70 mV
   * - mean less 6 sigma
     - 171.99 mV
     - 169.86 mV

No sample is under 100 mV. The mean less 6 sigma, 169.86 mV, is printed as a
guide to a large array and is not a row.

6. Crossings
============

``make crossings`` runs the three bitcell benches once on the extracted cell
at the two crossings of Gulrow Architecture, section 7.2, outside CI, beside
the sense bench of the sense amplifier (doc/sense_amp_crossings.rst).
``make crossings PARTS=bitcell`` runs the bitcell part alone. The table below
gives the lower of the two stored values of each figure from that command.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Crossing
     - hold_snm_mv (stretch)
     - read_snm_mv
     - write_trip_mv (stretch)
   * - fs, 1.08 V, 125 C
     - 391.70, missed
     - 164.87
     - 424.62
   * - sf, 1.08 V, -40 C
     - 463.51
     - 261.35
     - 256.60, missed
   * - limit
     - at least 400
     - at least 150
     - at least 300

The binding read margin holds at both crossings, with 14.87 mV to spare at
fs, 1.08 V and 125 C. Two stretch rows are missed. At fs, 1.08 V and 125 C
the fast pull-downs pull each inverter's threshold low and the hold margin
falls 8.3 mV short. At sf, 1.08 V and -40 C the fast pull-up holds Q against
the slow access device and the write trip falls 43.4 mV short.

Both misses could be mended only at the cost of the binding read margin. A
grid of 144 schematic variants was run once outside the flow by a short
script that the project does not keep: pull-down width 0.36 um to 0.50 um,
pull-up width 0.15 um to 0.25 um and length 0.13 um to 0.18 um, access
width 0.30 um and 0.36 um and length 0.13 um and 0.15 um, each judged for
hold and read SNM at the fs crossing, write trip at the sf crossing, read
SNM at fs and write trip at sf. One variant met all five (pull-down 0.36
um, pull-up 0.25/0.15 um, access 0.30/0.15 um), with 0.2 mV to spare in
its worst figure, the read SNM at the fs crossing (150.5 mV against 164.87
mV for the drawn cell), and its read SNM at fs fell to 190.0 mV. Giving up
14 mV of the binding row's margin at its worst condition for two stretch
rows at the crossings is not a good trade, so the cell is kept.

signoff judges the cell at its five locked corners, where both rows are
met, so neither miss stands under its bitcell row. Each is kept in
signoff/pending under the project's own row (gulrow:r2:crossing_hold_snm
and gulrow:r2:crossing_write_trip) with the crossing, its figure and the
limit.

7. Sizing
=========

The sizing part of ``make sizing`` sweeps the pull-down and the pull-up
pairs one at a time on the schematic against the read SNM at fs and at the
fs crossing, the write trip at sf and the drawn area, with plots under
build/sizing/bitcell/. Its rule, its points and its plots are given in
Sizing of the Sense Amplifier and the Bitcell, section 9. The read SNM must
clear the 150 mV row by one sigma of the 1000-run read margin (9.70 mV) at
the fs crossing, which the pull-down of 0.45 um does with 164.87 mV and
0.40 um does not (158.16 mV). The study therefore keeps every size of
Gulrow Architecture, section 7.2, and the cell signed off in section 4 is
the cell of this datasheet. No attempt is recorded, because no size moved.

8. Benches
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

8.1 Butterfly and read margin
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

8.2 Write trip
--------------

The first sweep starts with Q high and lowers BL from VDD to 0 V in 1 mV
steps, with BLB at VDD. The second starts with QB high and lowers BLB with BL
at VDD. The stored value of each sweep is set by .nodeset on v(xdut.q) and
v(xdut.qb), switched between the sweeps by ``alterparam`` and ``reset``,
which keep the mismatch sample. The DC sweep starts each point from the last
solution, so the cell keeps its state until that state no longer exists.
write_trip_mv is the bitline voltage at which the node that started high
falls below its partner, interpolated within the 1 mV step.

8.3 Failures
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

9. Second methods
=================

Both comparisons are run by tests/test_bitcell_benches.py on the schematic
copy of the cell at tt (1.2 V, 27 C).

9.1 Noise loop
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

9.2 Slow bitline ramp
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

