=============================================
Sizing of the Sense Amplifier and the Bitcell
=============================================

1. Flow
=======

``make sizing`` runs the sizing method of "Design of a Low Power Latch Based
SRAM Sense Amplifier", section 3.3, on the schematic netlist of the cell, with
one ngspice process a core and every run in a folder of its own. It has six
parts, each a module of gulrow/sizing/, and writes CSV files, PNG plots and
the report build/sizing/report.txt. The fifth part sizes the 6T bitcell
(section 9) and the sixth the column periphery (section 10). The plots below,
except the trio plot of section 4, are copies of those written by the run,
kept in doc/sizing/ as small views.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Part
     - What it runs
     - Time on 1 worker
   * - latch
     - DC transfer curves of the latch halves, butterfly and SNM at tt, ss
       and ff, and the noise-source loop at tt
     - 14 s
   * - devices
     - tail NMOS length and access PMOS width, each against delay at ss,
       energy at ff and the metastable window at ss
     - 359 s
   * - stage
     - output PMOS, output NMOS, precharge pair and equaliser widths, against
       the same figures
     - 642 s
   * - offset_area
     - Pelgrom estimate for 16 latch NMOS sizes and a 20-sample Monte Carlo
       for each size that the generator draws
     - 483 s
   * - bitcell
     - bitcell pull-down and pull-up widths, each against read SNM at fs,
       write trip at sf and drawn area
     - 32 s
   * - column
     - precharge, column mux and write driver widths on the column bench at
       ss, and the read-mux share of the offset at tt
     - 2210 s

Every figure in this report comes from one run of ``make sizing WORKERS=1``
on commit 2c8d706, on the sizes of gulrow/blocks/sense_amp.toml, unless it
names another command or run. On that commit the sense bench read the cell
through the two stand-in PMOS of the read mux. ``make sizing`` now runs it
through the schematic column mux, and that run has not been repeated. The
sweeps move one device (or one matched group) at a time from those sizes,
which are marked "toml" in each plot. The metastable window is the split
below which an offset-search trial has not resolved 1 ns after SAE
(doc/sense_amp_offset.rst, section 4).

2. Latch inverter
=================

With the latch NMOS at 1.5 um by 0.18 um, the latch PMOS width was swept at
0.13 um length from 0.45 um to 6 um at tt. The width whose switching threshold
lies nearest VDD/2 is 3.375 um (0.599 V). The drawn width is 0.45 um, with a
threshold of 0.487 V, because the PMOS width loads both sense nodes and the
energy row is the tightest one.

.. image:: sizing/vtc_family.png

The static noise margin of each lobe of the butterfly of the two latch
halves is given below for both widths. The halves are alike, so the lobes
are equal at every corner. An off-centre threshold shrinks both lobes
together, and the drawn width gives up 35.8 to 38.8 mV (7 to 9%) of margin.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Drawn 0.45 um, each lobe (mV)
     - Centred 3.375 um, each lobe (mV)
     - Supply and temperature
   * - tt
     - 430.5
     - 467.8
     - 1.2 V, 27 C
   * - ss
     - 382.8
     - 421.6
     - 1.08 V, 125 C
   * - ff
     - 463.8
     - 499.6
     - 1.32 V, -40 C

.. image:: sizing/butterfly_tt_drawn.png

The SNM is measured by gulrow/snm.py with the curves turned by 45
degrees. tests/test_snm.py holds it to ideal step inverters with thresholds
of 0.5 V and 0.7 V, whose lobes are worked out by hand, to the same curves fed
in the other order, which swaps the lobes, to unequal lobes checked by a
second method, and to missing and garbled curves, which must fail. The second
simulation (benches/sizing/snm_noise.sp) closes the loop with two series
noise sources and raises them until the latch flips. At tt with the drawn
sizes the latch flips at 430.23 mV against an SNM of 430.47 mV, 0.24 mV
apart.

3. Tail and access devices
==========================

The tail length sets the current of the latch, so delay at ss rises by 1 to
3 ps and energy at ff by about 0.17 fJ for each 0.01 um above 0.13 um, and
above 0.30 um the delay at ss is over 300 ps. The minimum length is kept. The
access width costs about 0.24 fJ for each 0.1 um and leaves the delay alone,
while the window at ss falls from 460.291 uV at 0.3 um to 130.649 uV at
1.6 um. It narrows the window without costing delay, but the window no
longer constrains the sizes (section 5), so the drawn 0.3 um is kept.

.. image:: sizing/tail_l.png

.. image:: sizing/access_w.png

4. Output stage and trio
========================

The output PMOS sets the delay into the 20 fF load. Narrower devices save
about 0.6 fJ for each 0.1 um but lose 11 to 34 ps, and below 0.8 um the delay
at ss is over 300 ps on the schematic alone, before extraction adds about
28 ps. The window has its minimum at 0.6 um (130.782 uV), because a wider
PMOS lifts the losing output further while both nodes fall, and a narrower
one slows the winning output. The drawn 1.05 um is kept. The output NMOS
pulls the losing output back below 0.2 VDD, and 0.6 um narrows the window
from 460.291 uV at 0.15 um to 261.367 uV for 2.98 fJ. The window does not
constrain the sizes, so 0.15 um is kept. The trio is swept as two groups
(section 5). Each 0.1 um costs about 1.0 fJ on the precharge pair (MPP1,
MPP2) and about 0.7 fJ on the equaliser (MPE). A narrower precharge pair than
0.25 um leaves the node that fell short of VDD when the read mux turns on
again at ss (bitline_fj 1.41 fJ at 0.2 um after extraction,
doc/sense_amp_attempts.rst, section 6), so 0.25 um is kept, and the
equaliser stays at 0.15 um.

.. image:: sizing/output_p_w.png

.. image:: sizing/output_n_w.png

.. image:: sizing/precharge_w.png

.. image:: sizing/equaliser_w.png

5. Chosen point
===============

The sweeps of sections 3 and 4 were first made on the sizes of attempt 4,
when a trial inside the metastable window still voided an offset search.
That rule made the window a design figure, and attempt 4 widened the access
device, the latch PMOS, the output NMOS and the tail switch to narrow it, at
4.0 fJ at ff (doc/sense_amp_attempts.rst, section 6). The offset search now
retries such a trial one final step either side (doc/sense_amp_offset.rst,
section 1), so the window no longer constrains the sizes. The cell was then
moved to the lowest energy at ff that keeps 10 ps of delay margin at ss,
point by point on the extracted cell (doc/sense_amp_attempts.rst, section 7,
attempt 5). The trio sweep is now two sweeps, one for MPP1 and MPP2 and one
for MPE, because MPE is drawn narrower than the precharge pair. The figures
and plots of sections 3 and 4, except the trio plot, come from
``make sizing WORKERS=1`` on commit 2c8d706, on the sizes of attempt 6
(below).

The sizes of attempt 5 are listed below. Layout attempt 3 then lowered the
wiring, and attempt 6 moved the tail to 0.76 um and the output PMOS to
1.05 um on it (doc/sense_amp_attempts.rst, section 9), which is the cell of
doc/sense_amp.rst.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Device
     - W (um)
     - L (um)
     - Fingers
   * - MN1, MN2 (and dummies)
     - 1.5
     - 0.18
     - 1
   * - MNT
     - 0.84
     - 0.13
     - 2
   * - MP1, MP2
     - 0.45
     - 0.13
     - 1
   * - MPH
     - 0.3
     - 0.13
     - 2
   * - MPP1, MPP2
     - 0.25
     - 0.13
     - 1
   * - MPE
     - 0.15
     - 0.13
     - 1
   * - MPQ, MPQN
     - 1.1
     - 0.13
     - 1
   * - MNQ, MNQN
     - 0.15
     - 0.13
     - 1

A whole run of ``signoff run signoff/sense_amp.toml`` on these sizes, in a
copy of the project, passed DRC, LVS, extraction, area (39.984 um2) and
pitch, gave 288.3 ps of delay at ss, 37.3 mV of offset over the 40 sign-off
samples and at most 0.49 mV of supply-step shift. Energy at ff is 83.96 fJ,
so the energy row stays in signoff/pending as unmet.

6. Energy budget
================

The table below sets the energy budget of Gulrow Architecture, section 3.2
beside the terms that the sense bench prints at ff for the sizes of attempt 6, on
the schematic (data 1, the worse of the two data values).

.. list-table::
   :header-rows: 1
   :widths: 34 14 30 22

   * - Term of the budget
     - Hand (fJ)
     - Bench figure
     - Bench (fJ)
   * - Output that rises (20 fF load)
     - 34.9
     - load_fj
     - 34.81
   * - SAE, SAE_N and PRE_N gates
     - 8.7
     - pre_fj + sae_fj + saen_fj
     - 5.37
   * - Output net, node that fell, tail node, dip and crowbar
     - 37.3
     - cell_fj - load_fj
     - 30.14
   * - Read mux after it turns on
     - none
     - mux_fj
     - 0.03
   * - Total
     - 80.9 (about 81)
     - energy_fj
     - 70.36

The schematic is 10.5 fJ under the hand total. On the sizes and wiring of
attempt 4, extraction added 10.6 fJ (89.6 against 79.0 fJ), most of it on the
control pins, whose Metal3 lines then crossed the whole cell.

7. Offset against area
======================

Every latch NMOS size on a grid of W 1.0 to 1.75 um and L 0.13 to 0.28 um
was given to the generator, and each size that it draws inside the frame was
simulated with 20 mismatch samples (seeds 1 to 20) on the schematic at tt.
Of the 16 sizes, the generator draws 1.5 um by 0.18 um alone, so the Monte
Carlo has a figure for that size only. The Pelgrom estimate follows the
budget of Gulrow Architecture, section 3.2, with the latch PMOS at its drawn
0.45 um. At the table's point of that section (PMOS 1.0 um), its
width-and-length row gives 6.5 mV where the plan has 2.5 mV, and no reading
of the stated model reproduces that row, so the estimate is pessimistic by
about 1.3 mV of sigma and tests/test_offset_area.py keeps that case as a
listed miss.

.. image:: sizing/offset_area.png

The table below gives the sizes around the chosen one.

.. list-table::
   :header-rows: 1
   :widths: 25 15 20 40

   * - W by L (um)
     - W L (um2)
     - Pelgrom 3 sigma (mV)
     - Monte Carlo, abs(mean) + 3 sigma (mV)
   * - 1.25 by 0.18
     - 0.225
     - 47.9
     - refused by the generator, no figure
   * - 1.5 by 0.13
     - 0.195
     - 53.4
     - refused by the generator, no figure
   * - 1.5 by 0.18 (chosen)
     - 0.270
     - 45.0
     - 34.4
   * - 1.5 by 0.23
     - 0.345
     - 40.2
     - refused by the generator, no figure
   * - 1.75 by 0.18
     - 0.315
     - 42.9
     - refused by the generator, no figure
   * - 1.75 by 0.28
     - 0.490
     - 35.2
     - refused by the generator, no figure

At the chosen size the Monte Carlo sigma is 11.09 mV (mean -1.19 mV) against
a Pelgrom sigma of 15.01 mV, so abs(mean) + 3 sigma is 34.4 mV, within the
design target of 36 mV, where the Pelgrom estimate gives 45.0 mV. A size
that the generator draws has not been through the kit DRC unless it is
chosen. Two were tried after extraction and fail it: W 1.75 um (M1.b in the
NMOS row) and L 0.20 um (off the 0.56 um placement grid, with NW.c, pSD.e,
Act.b and Cnt.g1 errors at the ring). The generator now refuses both, because
it accepts the latch NMOS only from 1.50 to 1.65 um wide and only 0.18 um long
(Sense Amplifier Floorplan, section 7). A longer latch NMOS also slows the
latch. The latch NMOS therefore stays at 1.5 um by 0.18 um.

8. Offset of the chosen cell
============================

The offset row is judged on the extracted cell. The table below gives the
runs of the chosen sizes.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Run
     - abs(mean) + 3 sigma (mV)
     - Failed searches
   * - ``signoff run signoff/sense_amp.toml``, 40 samples
     - 35.11
     - 0
   * - ``signoff sim signoff/sense_amp.toml offset --corner tt --samples 300``
     - 39.16
     - 0
   * - ``make mc RUNS=1000 SEED=0``
     - 40.65 (mean -7.21, sigma 11.15)
     - 0

The 40-sample figure is within the design target of 36 mV, but the larger
runs show that the true figure lies above it, so DR-9 stayed open until the
balanced routes of layout 7 (doc/sense_amp_offset.rst, section 2). The
1000-sample run took 17 minutes on 8 cores and printed a threshold spread of
10.80 mV for the latch NMOS pair, so the offset sigma is 1.03 times that
spread. The mean of -4 to -7 mV comes from the unequal extracted coupling of BL and BLB, and
bringing it under the 3 mV of the design target is layout work on the
routes of doc/sense_amp_layout.rst, section 5.

9. Bitcell
==========

The bitcell part sweeps the width of the pull-down pair (MPD1, MPD2) and of
the pull-up pair (MPU1, MPU2) of the 6T cell. Each pair is kept alike, and
the other devices stay at the sizes of gulrow/blocks/bitcell.toml (pull-down
0.45 um, pull-up 0.15 um, access 0.30 um). Every point is simulated on the
schematic with the read margin bench at fs (1.2 V, 27 C) and at the fs
crossing (1.08 V, 125 C), and with the write trip bench at sf (1.2 V,
27 C), and each figure is the lower of the two stored values. At the sizes
of the toml, fs gives the least read SNM of the five corners and the fs
crossing the least of the whole operating range, and sf the least write
trip of the five corners (6T Bitcell, sections 4 and 6). The area is the
3.36 um column pitch times the least height at which the generator stacks
the rows, found with the frame raised to 10 um. The cell is then drawn in
that height, and a size that the generator refuses is recorded as not
drawable, never as a zero area. A run that fails or leaves unreadable
curves stops the part with its run folder named.

The rows of the bitcell specification that bear on the sweep are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Row
     - Limit
     - Kind
   * - read SNM
     - at least 150 mV at every corner
     - binding
   * - write trip
     - at least 300 mV
     - stretch
   * - area
     - at most 6 um2
     - stretch, missed by the drawn cell at 10.198 um2

The read SNM must clear its 150 mV row at fs and at the fs crossing by a
guard of 9.70 mV, one sigma of the read margin under mismatch from ``make
bitcell-mc RUNS=1000 SEED=0`` (6T Bitcell, section 5), so that a cell one
sigma down still meets the binding row over the whole operating range. The
write trip must meet its stretch line of 300 mV at sf. Among the drawable
points that do both, the point of least area is chosen. Equal areas go to
the greater read SNM at fs and then to the narrower device, so the order of
the points never decides. No point comes near the area row, so it does not
enter the rule.

The table below gives every point of the run of ``make sizing WORKERS=1`` on
commit 2c8d706. The point of the toml is shared by both sweeps.

.. list-table::
   :header-rows: 1
   :widths: 18 10 15 17 15 13 12

   * - Pair
     - W (um)
     - Read SNM fs (mV)
     - Read SNM fs, 1.08 V, 125 C (mV)
     - Write trip sf (mV)
     - Area (um2)
     - Note
   * - MPD1, MPD2
     - 0.300
     - 184.42
     - 143.02
     - 369.63
     - 9.694
     -
   * - MPD1, MPD2
     - 0.375
     - 198.49
     - 154.58
     - 357.63
     - 9.946
     -
   * - MPD1, MPD2
     - 0.400
     - 202.85
     - 158.16
     - 353.63
     - 10.030
     -
   * - MPD1, MPD2
     - 0.450
     - 211.05
     - 164.87
     - 346.63
     - 10.198
     - toml, chosen
   * - MPD1, MPD2
     - 0.550
     - 225.43
     - 176.57
     - 334.62
     - 10.534
     -
   * - MPD1, MPD2
     - 0.650
     - 237.46
     - 186.27
     - 323.62
     - 10.870
     -
   * - MPD1, MPD2
     - 0.800
     - 252.03
     - 197.82
     - 310.62
     - 11.374
     -
   * - MPU1, MPU2
     - 0.150
     - 211.05
     - 164.87
     - 346.63
     - 10.198
     - toml, chosen
   * - MPU1, MPU2
     - 0.200
     - 206.91
     - 163.91
     - 354.62
     - 10.265
     -
   * - MPU1, MPU2
     - 0.250
     - 211.83
     - 170.37
     - 335.62
     - 10.433
     -
   * - MPU1, MPU2
     - 0.300
     - 217.29
     - 176.91
     - 313.62
     - not drawable
     -
   * - MPU1, MPU2
     - 0.400
     - 226.87
     - 187.99
     - 269.62
     - not drawable
     -

Each 0.1 um of pull-down width adds about 13.5 mV of read SNM at fs and
about 11 mV at the fs crossing, takes about 12 mV off the write trip at sf
and adds 0.1 um of height (0.336 um2). Every pull-down point meets the
write trip line. At the fs crossing, 0.30 um misses the 150 mV row itself
(143.02 mV), and 0.375 um and 0.40 um meet it by only 4.58 mV and 8.16 mV,
less than the guard. The narrowest point that clears the guard is 0.45 um,
the size of the toml, so the pull-down is kept. A pull-down of 0.40 um
would save 0.168 um2 (1.6%) and leave the area row as far out of reach.

.. image:: sizing/bitcell_pull_down_w.png

The pull-up of the toml, 0.15 um, is chosen and kept. Every wider pull-up
adds area, and the generator refuses 0.30 um and 0.40 um because the Q and
QB gate heads come closer than Gat_b with the pair_spread of the toml
(0.08 um). At 0.40 um the write trip also misses its line. Between 0.15 um
and 0.20 um the read SNM falls and the write trip rises as the pull-up is
widened. A single-device DC run, made once outside the flow, gave a current
per micron of width of the sg13_lv PMOS at fs that falls from about 274 to
209 uA/um between these widths, so the pull-up does not grow stronger until
it is wider than about 0.20 um.

.. image:: sizing/bitcell_pull_up_w.png

The study therefore leaves the bitcell at the sizes of Gulrow Architecture,
section 7.2, and no attempt is recorded. The two sweeps move one pair at a
time, so combinations are not covered by this part. A grid of the pull-down
and pull-up widths and lengths and the access width and length, run once
outside the flow, is described with the crossings in 6T Bitcell, section 6.

10. Column periphery
====================

The column part sizes the bitline precharge, the 2:1 column mux and the
write driver of Gulrow Architecture, section 7.3, on their schematic
netlists. Each sweep moves one group of devices from the sizes of
gulrow/blocks/precharge.toml, column_mux.toml and write_driver.toml, and the
devices of a group are kept alike. The sweeps are listed below with the
figure that each one is judged on.

.. list-table::
   :header-rows: 1
   :widths: 24 30 18 28

   * - Sweep
     - Devices
     - W (um)
     - Figure
   * - precharge pair
     - MPP1, MPP2
     - 0.15 to 0.6
     - precharge time at ss
   * - equaliser
     - MPE
     - 0.15 to 0.4
     - precharge time at ss
   * - write mux
     - MNW0, MNWB0, MNW1, MNWB1
     - 0.15 to 0.8
     - write level at ss
   * - write driver NAND NMOS
     - MNA1, MNA2, MNB1, MNB2
     - 0.5 to 1.25
     - write level at ss
   * - read mux
     - MPR0, MPRB0, MPR1, MPRB1
     - 0.5 to 1.5
     - split at ss, share of the offset at tt

10.1 Figures and area
---------------------

Every point is one run of the column bench (benches/column.sp) at ss
(1.08 V, 125 C) with the phases of doc/column.rst, section 2, whose pattern makes 8 reads and 12 writes on both columns
of the pair. Each figure is the worst of the run. The precharge time is the
longest time of a read from PCH_N falling to both bitlines within 50 mV of
VDD and within 10 mV of each other. The split is the least split at the
sense nodes as SEL_N rises, and the write level is the highest level to
which a write pulls its bitline while the word line is high. The run also
counts misreads, gives the largest read-mux current while a write mux is on
and the longest time from the start of the sense phase to the higher output
at 0.8 VDD (the resolve time). The bench reads the precharge time on the
simulator's time points, so it moves in steps of about 10 ps. The read-mux
current is the channel current of the four read-mux devices, as in the
bench's mux_fight row.

The bench's own phases are 1.5 times the needs of the extracted column at
ss. The sweeps run on the schematic, whose needs are about half as long, so
they run in 1.5 times the needs of the schematic column at ss (0.29 ns of
precharge, 0.36 ns of access and 0.67 ns of sense, Column Pair, section 2)
and keep the same margin. The toml sizes set these needs, so a sweep
confirms or narrows the toml within phases sized for it.

The area of a point is the cell width times the least height at which the
cell's generator draws it, found with the frame raised to 10 um, as for the
bitcell. A width that the generator refuses is recorded as not drawable,
and a cell without a generator would be recorded as not drawn yet, never as
a zero area. All three cells are drawn. The area of a column pair's
periphery is that of two precharge cells, one column mux and one write
driver.

10.2 Read-mux share of the offset
---------------------------------

The offset bench models the read mux with two PMOS devices whose width is
the parameter mux_w of benches/standin_mux.inc. Its default of 1 um leaves
every deck as it was, and the sense bench at tt and ss and one offset sample
gave the same figures before and after the parameter was added, when the
sense bench still carried the same two devices. For
each width the offset bench was run on the schematic sense amplifier at tt
for seeds 1 to 10, once with mux_mm=0 and once with mux_mm=1. The mux's
draws follow the cell's in instance order, so each seed keeps the cell's
sample, and the difference of the two offsets is the shift that the mux's
own mismatch adds. Its sigma over the 10 seeds is the mux's share of the
offset.

The share comes from the charge that each mux device leaves on its sense
node as SEL_N rises. The estimate puts half of each device's channel charge
on its node and spreads that charge with the kit's mismatch coefficients of
the sg13_lv_pmos (2 nm of length, 4 nm of width and 2.2 mV um of
threshold). The capacitances come from a single-device operating point of
the kit model at tt with the gate at 0 V. The channel takes 0.583 fF/um and
grows by 4.8% for 2 nm of length, the overlap is 0.528 fF/um, the junction
0.385 fF/um and the threshold 0.44 V. The node is the 11 fF of Gulrow
Architecture, section 3.2, plus the mux's own overlap and junction. The
length term dominates, because the channel capacitance grows much faster
than the drawn length. At 1 um the estimate is 1.276 mV, of which 1.254 mV
is the length term. tests/test_sizing_column.py holds the estimate to this
hand calculation, and to a second method within a factor of 1.5. The second
method is the split that the mux's draws leave on the sense nodes just
before SAE, for the same 10 seeds.

The table below gives the share beside the estimate.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Read mux W (um)
     - Share (mV)
     - Mean shift (mV)
     - Estimate (mV)
     - Share / estimate
   * - 0.5
     - 0.864
     - 0.254
     - 0.679
     - 1.27
   * - 0.75
     - 1.087
     - 0.371
     - 0.983
     - 1.11
   * - 1.0 (toml)
     - 1.268
     - 0.547
     - 1.276
     - 0.99
   * - 1.25
     - 1.508
     - 0.683
     - 1.559
     - 0.97
   * - 1.5
     - 1.738
     - 0.801
     - 1.832
     - 0.95

The share grows with the width, from 0.86 mV at 0.5 um to 1.74 mV at
1.5 um. It adds to the cell's own offset in quadrature, so at 1 um it raises
abs(mean) + 3 sigma of a cell with the 11.15 mV sigma of section 8 by
0.2 mV. The mean shift lies within the scatter of 10 seeds. Note that the
offset row is judged with mux_mm=0, so the share is not part of it, but it
is part of the offset that the array sees.

.. image:: sizing/column_read_mux_offset.png

10.3 Rule and points
--------------------

Each sweep takes the point of least area, then the narrowest width, among
those that meet every line of its rule. Each line is its limit moved by 20%
of itself: precharge time at most 456 ps (the 0.57 ns precharge phase),
write level at most 0.08 V (0.1 V, Gulrow Architecture, section 7.3), split
at least 120 mV (the 100 mV split row), read-mux channel current during a
write at most 0.8 uA (the 1 uA mux_fight row), resolve time at most 576 ps
(the 0.72 ns sense phase), no misread, and for the read mux a share of the
offset of at most 1.94 mV, which adds 0.5 mV to abs(mean) + 3 sigma of a
cell with the 11.15 mV sigma of section 8.

The table below gives every point of the run of ``make sizing WORKERS=1`` on
commit 2c8d706 (2210 s for the column part on 1 worker), each the worst of
its run on the schematic at ss. Every point reads every bit right.

.. list-table::
   :header-rows: 1
   :widths: 28 9 13 11 12 12 15

   * - Devices
     - W (um)
     - Precharge (ps)
     - Split (mV)
     - Write level (V)
     - Read-mux current (uA)
     - Area (um2)
   * - MPP1, MPP2
     - 0.150
     - 255.3
     - 406.92
     - -0.0210
     - 0.021
     - 5.141, rule
   * - MPP1, MPP2
     - 0.200
     - 244.7
     - 409.15
     - -0.0210
     - 0.024
     - 5.141
   * - MPP1, MPP2
     - 0.300
     - 193.5
     - 413.21
     - -0.0208
     - 0.032
     - 5.477, drawn
   * - MPP1, MPP2
     - 0.400
     - 152.2
     - 416.86
     - -0.0207
     - 0.040
     - 5.645
   * - MPP1, MPP2
     - 0.500
     - 130.9
     - 420.16
     - -0.0206
     - 0.048
     - 5.846
   * - MPP1, MPP2
     - 0.600
     - 119.7
     - 423.12
     - -0.0205
     - 0.056
     - 6.182
   * - MPE
     - 0.150
     - 183.8
     - 411.07
     - -0.0209
     - 0.028
     - 5.477, rule
   * - MPE
     - 0.200
     - 193.5
     - 413.21
     - -0.0208
     - 0.032
     - 5.477, drawn
   * - MPE
     - 0.300
     - 193.0
     - 417.39
     - -0.0207
     - 0.042
     - 5.477
   * - MPE
     - 0.400
     - 202.4
     - 421.45
     - -0.0205
     - 0.054
     - 5.813
   * - MNW0, MNWB0, MNW1, MNWB1
     - 0.150
     - 163.5
     - 410.84
     - -0.0280
     - 0.009
     - not drawable
   * - MNW0, MNWB0, MNW1, MNWB1
     - 0.300
     - 173.5
     - 411.65
     - -0.0265
     - 0.014
     - 27.518, rule
   * - MNW0, MNWB0, MNW1, MNWB1
     - 0.450
     - 183.5
     - 412.44
     - -0.0233
     - 0.021
     - 28.022
   * - MNW0, MNWB0, MNW1, MNWB1
     - 0.600
     - 193.5
     - 413.21
     - -0.0208
     - 0.032
     - 28.930, drawn
   * - MNW0, MNWB0, MNW1, MNWB1
     - 0.800
     - 203.5
     - 414.19
     - -0.0185
     - 0.051
     - 30.341
   * - MNA1, MNA2, MNB1, MNB2
     - 0.500
     - 193.5
     - 413.21
     - -0.0217
     - 0.031
     - 21.672, rule
   * - MNA1, MNA2, MNB1, MNB2
     - 0.750
     - 193.5
     - 413.21
     - -0.0216
     - 0.031
     - 23.352
   * - MNA1, MNA2, MNB1, MNB2
     - 1.000
     - 193.5
     - 413.21
     - -0.0208
     - 0.032
     - 25.032, drawn
   * - MNA1, MNA2, MNB1, MNB2
     - 1.250
     - 193.5
     - 413.21
     - -0.0202
     - 0.032
     - 26.712
   * - MPR0, MPRB0, MPR1, MPRB1
     - 0.500
     - 173.5
     - 405.93
     - -0.0215
     - 0.025
     - 27.317, rule
   * - MPR0, MPRB0, MPR1, MPRB1
     - 0.750
     - 183.5
     - 412.97
     - -0.0212
     - 0.030
     - 27.317
   * - MPR0, MPRB0, MPR1, MPRB1
     - 1.000
     - 193.5
     - 413.21
     - -0.0208
     - 0.032
     - 28.930, drawn
   * - MPR0, MPRB0, MPR1, MPRB1
     - 1.250
     - 193.5
     - 410.57
     - -0.0205
     - 0.032
     - 30.072
   * - MPR0, MPRB0, MPR1, MPRB1
     - 1.500
     - 203.5
     - 406.57
     - -0.0202
     - 0.031
     - 31.752

The run also printed points at 0.6 um and 0.9 um of the NAND NMOS, which
read like their neighbours and are left out of the table. The write level
stays near 0 V at every point, because the word line falls while the write
is still on and couples the bitline below 0 V, so the write sweeps are not
limited by the write level at ss. With every size of the rule at once the
column still meets every line (precharge 215.6 ps, split 395.5 mV, write
level -0.0252 V, read-mux current 0.006 uA), in 59.14 um2 for the mux,
driver and two precharges against the drawn 64.92 um2.

The rule therefore narrows every swept group: the pull-ups to 0.15 um, the
equaliser to 0.15 um, the write mux to 0.3 um, the NAND NMOS to 0.5 um and
the read mux to 0.5 um. These sizes are a proposal and are not drawn. The
phases of the cycle and the precharge fault of doc/column.rst are sized on
the extracted column of the drawn sizes, and a narrower pull-up lengthens
the precharge time that sets the precharge phase (255.3 ps against 193.5 ps
on the schematic), so moving the sizes means redrawing the three cells and
sizing the phases again on the extracted column. The figures here are those
of the schematic at ss only.

.. image:: sizing/column_read_mux_offset.png
