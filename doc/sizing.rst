=============================================
Sizing of the Sense Amplifier and the Bitcell
=============================================

1. Flow
=======

``make sizing`` runs the sizing method of "Design of a Low Power Latch Based
SRAM Sense Amplifier", section 3.3, on the schematic netlist of the cell, with
one ngspice process a core and every run in a folder of its own. It has five
parts, each a module of gulrow/sizing/, and writes CSV files, PNG plots and
the report build/sizing/report.txt. The fifth part sizes the 6T bitcell
(section 9). The plots below are copies of those
written by the run, kept in doc/sizing/ as small views.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Part
     - What it runs
     - Time on 8 cores
   * - latch
     - DC transfer curves of the latch halves, butterfly and SNM at tt, ss
       and ff, and the noise-source loop at tt
     - 2 s
   * - devices
     - tail NMOS length and access PMOS width, each against delay at ss,
       energy at ff and the metastable window at ss
     - 23 s
   * - stage
     - output PMOS, output NMOS and trio widths, against the same figures
     - 29 s
   * - offset_area
     - Pelgrom estimate and a 20-sample Monte Carlo for 16 latch NMOS sizes
     - 309 s
   * - bitcell
     - bitcell pull-down and pull-up widths, each against read SNM at fs,
       write trip at sf and drawn area
     - 5 s (3 workers)

Every figure in this report comes from one run of ``make sizing`` on the
sizes of gulrow/blocks/sense_amp.toml, unless it names another command. The
sweeps move one device (or one matched group) at a time from those sizes,
which are marked "toml" in each plot. The metastable window is the split
below which an offset-search trial has not resolved 1 ns after SAE
(doc/sense_amp_offset.rst, section 4).

2. Latch inverter
=================

With the latch NMOS at 1.5 um by 0.18 um, the latch PMOS width was swept at
0.13 um length from 0.75 um to 6 um at tt. The width whose switching threshold
lies nearest VDD/2 is 3.375 um (0.599 V). The drawn width is 1.0 um, with a
threshold of 0.532 V, because the PMOS width loads both sense nodes and the
energy row is the tightest one.

.. image:: sizing/vtc_family.png

The static noise margin of each lobe of the butterfly of the two latch
halves is given below for both widths. The halves are alike, so the lobes
are equal at every corner. An off-centre threshold shrinks both lobes
together, and the drawn width gives up 15 to 17 mV (about 3.5%) of margin.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Drawn 1.0 um, each lobe (mV)
     - Centred 3.375 um, each lobe (mV)
     - Supply and temperature
   * - tt
     - 452.4
     - 467.8
     - 1.2 V, 27 C
   * - ss
     - 404.8
     - 421.6
     - 1.08 V, 125 C
   * - ff
     - 486.6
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
sizes the latch flips at 452.24 mV against an SNM of 452.41 mV, 0.17 mV
apart.

3. Tail and access devices
==========================

The tail length sets the current of the latch, so delay at ss rises by about
6 ps and energy at ff by about 0.3 fJ for each 0.01 um above 0.13 um. The
minimum length is kept. The access width costs about 0.24 fJ for each
0.1 um and leaves the delay alone, while the window at ss falls from 83 uV at
0.3 um to 6.4 uV at 1.6 um. It is the cheapest lever on the window, and
1.2 um is taken (10.9 uV).

.. image:: sizing/tail_l.png

.. image:: sizing/access_w.png

4. Output stage and trio
========================

The output PMOS sets the delay into the 20 fF load. Narrower devices save
about 0.6 fJ for each 0.1 um but lose 17 to 34 ps, and below 0.8 um the delay
margin at ss after extraction (about 28 ps is added) is gone. The window has
its minimum near 0.8 to 1.0 um, because a wider PMOS lifts the losing output
further while both nodes fall, and a narrower one slows the winning output.
1.0 um is kept. The output NMOS pulls the losing output back below 0.2 VDD,
and 0.3 um halves the window against 0.15 um for 1.4 fJ. The trio costs
1.8 fJ for each 0.1 um. A narrower trio than 0.25 um leaves the node that fell
short of VDD when the read mux turns on again at ss (bitline_fj 1.41 fJ at
0.2 um after extraction, doc/sense_amp_attempts.rst, section 6), so 0.25 um
is kept.

.. image:: sizing/output_p_w.png

.. image:: sizing/output_n_w.png

.. image:: sizing/trio_w.png

5. Chosen point
===============

The sweeps of sections 3 and 4 and their plots were made on the sizes of
attempt 4, when a trial inside the metastable window still voided an offset
search. That rule made the window a design figure, and attempt 4 widened the
access device, the latch PMOS, the output NMOS and the tail switch to narrow
it, at 4.0 fJ at ff (doc/sense_amp_attempts.rst, section 6). The offset
search now retries such a trial one final step either side
(doc/sense_amp_offset.rst, section 1), so the window no longer constrains
the sizes. The sweeps were run again with ``make sizing`` on the sizes of
attempt 4 and gave the same trades per 0.1 um as above. The cell was then
moved to the lowest energy at ff that keeps 10 ps of delay margin at ss,
point by point on the extracted cell (doc/sense_amp_attempts.rst, section 7,
attempt 5). The trio sweep is now two sweeps, one for MPP1 and MPP2 and one
for MPE, because MPE is drawn narrower than the precharge pair.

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
beside the terms that the sense bench prints at ff for the sizes of attempt 4, on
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
     - 34.82
   * - SAE, SAE_N and PRE_N gates
     - 8.7
     - pre_fj + sae_fj + saen_fj
     - 9.44
   * - Output net, node that fell, tail node, dip and crowbar
     - 37.3
     - cell_fj - load_fj
     - 34.70
   * - Read mux after it turns on
     - none
     - mux_fj
     - 0.09
   * - Total
     - 80.9 (about 81)
     - energy_fj
     - 79.04

The schematic is 1.9 fJ under the hand total. Extraction adds 10.6 fJ (89.6
against 79.0 fJ), most of it on the control pins, whose Metal3 lines cross
the whole cell.

7. Offset against area
======================

Every latch NMOS size on a grid of W 1.0 to 1.75 um and L 0.13 to 0.28 um
was drawn by the generator inside the frame and simulated with 20 mismatch
samples (seeds 1 to 20) on the schematic at tt. The Pelgrom estimate follows
the budget of Gulrow Architecture, section 3.2, with the latch PMOS at its
drawn 1.0 um. Its width-and-length row gives 6.5 mV at the table's point
where the plan has 2.5 mV, and no reading of the stated model reproduces
that row, so the estimate is pessimistic by about 1.3 mV of sigma and
tests/test_offset_area.py keeps that case as a listed miss.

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
     - 45.7
     - 36.4
   * - 1.5 by 0.13
     - 0.195
     - 51.4
     - 39.0
   * - 1.5 by 0.18 (chosen)
     - 0.270
     - 42.7
     - 33.3
   * - 1.5 by 0.23
     - 0.345
     - 37.5
     - 30.2
   * - 1.75 by 0.18
     - 0.315
     - 40.4
     - 30.9
   * - 1.75 by 0.28
     - 0.490
     - 32.2
     - one of 20 searches failed, no figure

The Monte Carlo sigma is 0.75 to 0.8 of the Pelgrom sigma at every size. A
size that the generator draws has not been through the kit DRC unless it is
chosen. Two were tried after extraction and fail it: W 1.75 um (M1.b in the
NMOS row) and L 0.20 um (off the 0.56 um placement grid, with NW.c, pSD.e,
Act.b and Cnt.g1 errors at the ring). The generator now refuses both, because
it accepts the latch NMOS only from 1.50 to 1.65 um wide and only 0.18 um long
(Sense Amplifier Floorplan, section 7). A longer latch NMOS also slows the
latch, and at L 0.28 um searches fail on the window.
The latch NMOS therefore stays at 1.5 um by 0.18 um.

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
runs show that the true figure lies above it, so DR-9 stays open. The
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

The table below gives every point of one run of ``make sizing``. The point
of the toml is shared by both sweeps.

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
