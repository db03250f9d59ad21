=========================
Sense Amplifier Floorplan
=========================

1. Cell frame
=============

The cell is 6.72 um wide, two columns of 3.36 um or twelve 0.56 um placement
tracks, and 5.95 um tall, so its area is 39.98 um2 against the 40 um2 limit.
Every shape lies inside this frame, including the guard ring. The figures come
from ``signoff run signoff/sense_amp.toml`` (area and pitch rows, and the DRC,
LVS and extraction checks).

The cell is built from four device strips and one guard ring. The strips are
laygo2 template instances of the sg13_lv_nmos and sg13_lv_pmos strip templates
in gulrow/tech/mos.py, and the BLB half of the PMOS row is the BL half placed
with the MY transform. The table below gives each strip with its devices in
order from left to right and the bottom edge of its Activ.

.. list-table::
   :header-rows: 1
   :widths: 18 62 20

   * - Strip
     - Devices, with the diffusion nets between them
     - Activ bottom
   * - NMOS
     - [Q_N] MNQN [VSS] MNT [TAIL_N] MND1 [BL] MN1 [TAIL_N] MN2 [BLB] MND2
       [TAIL_N] MNT [VSS] MNQ [Q]
     - 0.81 um
   * - PMOS, two halves
     - [Q_N] MPQN [VDD] MPH [TAIL_P] MP1 [BL], a 0.21 um break, then
       [BLB] MP2 [TAIL_P] MPH [VDD] MPQ [Q]
     - 3.465 um
   * - Precharge trio
     - [VDD] MPP1 [BL] MPE [BLB] MPP2 [VDD]
     - 4.83 um

Each gate keeps its own width inside a strip. Where a diffusion is taller than
the gate beside it, the tall part of the diffusion stands 0.07 um (Gat.d) from
the gate, so that the gate's end cap clears it, and the contact moves 0.03 um
away from the gate to keep its Activ enclosure. The single-finger latch NMOS
(1.5 um) is the tallest device, and the NMOS strip is 5.27 um long.

2. Rows that do not fit one strip
=================================

The eight PMOS devices meet at VDD, BL, BLB, TAIL_P, Q and Q_N, and six of these
nodes have an odd number of device ends. One strip per row therefore cannot
hold them, as the second reading of the plan found (doc/design_review.rst,
section 2). The access device MPH is split into two fingers, which makes VDD
and TAIL_P even, and the trio is moved to a strip of its own below the n-well
tie. The PMOS row is then two mirrored halves whose BL and BLB ends meet at a
0.21 um break on the cell's axis.

The trio gates are joined by a poly comb above the trio strip, inside the
0.33 um that pSD.i and pSD.d1 leave between the trio gates and the n-well
tie. The comb runs out to a contact head beside each end of the strip, 0.18 um
from the strip's supply strap on Metal1.

3. Alignment of the two rows
============================

Each latch gate line and each output gate line is one poly line from its NMOS
gate to its PMOS gate. The centre tail diffusion of the NMOS strip is widened
by 0.51 um until MN1 and MN2 end where MP1 and MP2 end, and the supply
diffusion of each PMOS half is widened by 0.61 um until the output PMOS gates
stand over the output NMOS gates. The output and latch lines have their
contact heads in the row gap, 0.20 um above the NMOS strip, moved 0.20 um
towards the source side of the NMOS, because the drain straps of BL and BLB
pass through the gap on the other side.

4. Wiring
=========

The wiring layers follow Gulrow Architecture, section 3.3. The table below
gives the connection of each net.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Net
     - Wiring
   * - VSS, VDD
     - Metal1 rails on the substrate and n-well parts of the ring. NMOS
       sources and the dummy gates drop to VSS, PMOS and trio sources rise to
       VDD, all on Metal1.
   * - BL, BLB
     - Metal2 from the top edge to the trio strip, Metal1 down to the latch
       PMOS drain and across the row gap to the latch NMOS drain. The gate of
       the other side's latch line and the output gate line of the same side
       reach the NMOS drain on a Metal2 track 1.10 um above the NMOS strip
       (low_track), clear of the TAIL_N bar. BL also carries a Metal3 plate
       on the drop from its output gate head (balance_y), which balances
       the coupling of the two links (section 5).
   * - Q, Q_N
     - Metal2 from the bottom edge through the output NMOS drain to the
       output PMOS drain.
   * - TAIL_N
     - A bar over the NMOS strip across the three tail diffusions, on
       Metal2 except from the centre tap to 0.86 um right of it
       (tail_reach), where it runs on Metal3 (tail_upper).
   * - TAIL_P
     - A Metal2 bar over the PMOS row across the two latch PMOS sources.
   * - SAE, SAE_N, PRE_N
     - Minimum-width lines across the whole width, SAE and PRE_N on Metal4
       and SAE_N on Metal3, each stacked straight up from the contact heads
       of the tail fingers (below the NMOS strip), the access fingers (in
       the row gap) and the trio comb (beside the trio strip). No two
       control lines run side by side on one layer, and the layer of each
       line is set in the floorplan (control_metal).

The two latch connections must cross. Both heads drop on Metal2 alike, and
the crossing itself is drawn as mirror images on two layers: BL runs on
Metal2 and BLB on Metal3, on the same track. An exact mirror image of the
whole crossing cannot be drawn, because a link and its mirror image cross
the axis at the same point on the same layer. The Metal3 part of the tail
bar lies on the side where BLB runs on Metal3, and the Metal3 plate on BL
stands in for the Metal3 turn of BLB, so that the two links couple alike to
the nets that swing (section 5). The base layers (Activ, GatPoly,
Cont, pSD, NWell) and Metal1 are exact mirror images about the cell's axis,
which tests/test_sense_amp_layout.py::test_halves_mirror holds.

5. Wiring balance after extraction
==================================

The crossing leaves BL and BLB with coupling to the nets that swing when
the latch fires, and any difference between the two sets the mean offset.
``make coupling`` (gulrow/coupling.py) reads the extracted cell (``signoff
extract signoff/sense_amp.toml sense_amp``, Magic, capacitance only), sums
the capacitors between each latch net and each of BL and BLB, with Q and
Q_N held against their mirror images (Q_N on BL against Q on BLB), and
takes the swing of each net from the read path of data 1 in the sense bench
at tt, from the SAE edge to 50 ps after its end (450 to 550 ps). The charge
that a net couples into a node is its coupling times its swing. It fails
when a coupling difference reaches 0.02 fF or the summed charge difference
reaches 0.02 fC, and it cannot pass on a missing or unreadable netlist or a
missing swing. Its output on the routes of layout 7
(doc/sense_amp_attempts.rst, section 10) at commit aa31fed, with the sense
bench on the column mux, is given below.
The mirror column names the net whose coupling to BLB is compared with the
row's coupling to BL.

::

   command = make coupling
   window = 450.0 ps to 550.0 ps, read path of data 1 at tt
   net      BL fF  BLB fF  mirror  BLB - BL fF
   TAIL_N  0.4263  0.4195  TAIL_N      -0.0069
   TAIL_P  0.1964  0.1831  TAIL_P      -0.0133
   SAE     0.0407  0.0397  SAE         -0.0009
   SAE_N   0.1981  0.1906  SAE_N       -0.0075
   PRE_N   0.0707  0.0706  PRE_N       -0.0001
   Q       0.0030  0.2045  Q_N         +0.0006
   Q_N     0.2060  0.0035  Q           -0.0015
   VDD     0.3736  0.3717  VDD         -0.0020
   VSS     0.5888  0.5923  VSS         +0.0035
   limit                            under 0.02

   net     swing V    BL fC   BLB fC  BLB - BL fC
   TAIL_N  -0.9060  -0.3863  -0.3800      +0.0062
   TAIL_P  -0.0549  -0.0108  -0.0100      +0.0007
   SAE     +1.1929  +0.0485  +0.0474      -0.0011
   SAE_N   -1.2027  -0.2383  -0.2292      +0.0090
   PRE_N   -0.0039  -0.0003  -0.0003      +0.0000
   Q       -0.0113  +0.0000  -0.0023      -0.0023
   Q_N     -0.0089  -0.0018  +0.0000      +0.0018
   VDD     +0.0000  +0.0000  +0.0000      +0.0000
   VSS     +0.0000  +0.0000  +0.0000      +0.0000
   sum                                    +0.0144
   limit                               under 0.02

   largest coupling difference = -0.0133 fF at TAIL_P
   summed charge difference = +0.0144 fC
   coupling limit 0.02 fF met, charge limit 0.02 fC met

The largest difference is 0.0133 fF (TAIL_P) and the summed charge
difference is +0.0144 fC, so both limits are met. By hand, the TAIL_N row
gives 0.4263 fF x -0.9060 V = -0.3862 fC into BL, against -0.3863 fC
printed from the unrounded values. On the same extraction the offset bench
at tt without mismatch (``make mc NOMINAL=1``) gives +0.453 mV; the plate was set for a nominal
offset near +0.6 mV (doc/sense_amp_attempts.rst, section 10).

On the routes of layout 3 the same check printed TAIL_N 0.4374 against
0.3434 fF, SAE_N 0.1309 against 0.1958 fF and VSS 0.5540 against
0.6284 fF, with a summed charge difference of +0.0161 fC that was met only
because the TAIL_N and SAE_N charges cancelled, and a nominal offset of
+1.82 mV. The earlier routes had the opposite sign on TAIL_N (0.469
against 0.560 fF). Other crossings were drawn and extracted on the way to
the first routes. The charge that the firing edges couple in differed
between BL and BLB by 0.13 fC with the two links on Metal2 at two tracks,
by 0.15 fC with the tail bar on Metal2 at the old track, and by 0.24 fC
with the layers of the drops exchanged.

6. Structure check
==================

``make check-structure`` reads every cell in build/gds (the top cell is named
after its file) and fails unless the guard ring and the dummies of the matched
pair are drawn. The substrate tie is Activ under pSD outside the NWell and the
n-well tie is Activ inside the NWell without pSD. A substrate tie and an
n-well tie that face each other across the well edge are joined when they
stand at most 0.48 um apart, which is NW.f plus NW.e and so the least break
that the kit allows there. The ties and these joins must form one closed ring
with every device (GatPoly over Activ) inside it, so any other gap, even 5 nm,
fails with "guard ring". The substrate tie must be strapped to VSS and the
n-well tie to VDD. The matched pair is found on the NMOS strip as the two
neighbouring gates of equal W and L whose shared diffusion contains the
cell's axis (x = 3.36 um). Each of them must have a gate of the same W and L
as its outer neighbour, one diffusion away, or the check fails with "dummy".
A missing or unreadable GDS, or one without its top cell, also fails. The
check runs in ``make test`` after the build, and the planted faults
guard_ring_missing and dummy_missing must make it fail. Both faults and the
clean cell were run with the check in copies of the project, but not through
``signoff run``.

7. Accepted device sizes
========================

Each primitive holds a range for every device that it places and refuses a
size outside it before anything is drawn. The refusal is a ValueError that
names the device, the size and the accepted range (for example "diff_pair: MN1
w = 1.75 um is outside the accepted range, which is 1.5 to 1.65 um"). Widths
are total widths as the parameter file gives them, so each finger of MNT and
MPH is half of the value. Several limits depend on the neighbouring devices,
and the ranges hold with every other device at its parameter file size. The
table below gives each range and the rule that bounds it.

.. list-table::
   :header-rows: 1
   :widths: 14 12 16 9 5 44

   * - Primitive
     - Devices
     - W (um)
     - L (um)
     - nf
     - Bound
   * - diff_pair
     - MN1, MN2
     - 1.50 to 1.65
     - 0.18
     - 1
     - Under 1.50 um, the lowest contact row of the tail diffusions stands
       closer than M1.b to the gate heads below the strip, and at 1.66 um a
       fifth row starts as low again. A shorter gate brings the dummy heads
       within Gat.b of the latch gates, and a longer one pushes the PMOS row
       into the n-well tie of the ring (Act.b, pSD.d1).
   * - tail_switch
     - MNT
     - 0.60 to 2.68
     - 0.13
     - 2
     - A finger under 0.30 um lengthens the NMOS strip, which pushes the
       PMOS row into the n-well tie. A 1.34 um finger ends Gat.b below the
       output gate head above the strip, and a 1.49 um finger fails Gat.b
       there.
   * - latch
     - MP1, MP2
     - 0.45 to 1.115
     - 0.13
     - 1
     - Under 0.45 um the TAIL_P contact pad ends below the via stack of the
       TAIL_P bar, which leaves TAIL_P open (M1.b, M1.d and LVS). Over
       1.115 um the trio has no room above the PMOS row.
   * - latch
     - MPH
     - 0.30 to 0.88
     - 0.13
     - 2
     - A finger as wide as the latch PMOS (0.45 um) moves its head closer
       than M1.b to the BL link in the row gap.
   * - precharge
     - MPP1, MPP2, MPE
     - 0.15 to 0.265
     - 0.13
     - 1
     - Over 0.265 um the trio moves down into the PMOS row.
   * - column_strip
     - MNQ, MNQN
     - 0.15 to 1.50
     - 0.13
     - 1
     - A wider output NMOS would be taller than the latch pair.
   * - column_strip
     - MPQ, MPQN
     - 0.765 to 1.115
     - 0.13
     - 1
     - Under 0.765 um the pSD of the PMOS row ends closer than pSD.b to the
       pSD of the trio. Over 1.115 um the trio has no room.

Contacts are centred on the 5 nm grid. A diffusion an odd number of grid
steps tall (an MNT finger of 0.415 um, for example) has its contact column
moved down by 2.5 nm, because a contact centred half a step off is written
as a 0.155 um bar and fails CntB.h1.

``make sizes`` builds the cell once for every size set, each in its own
folder under build/sizes/, and runs ``signoff run signoff/sense_amp.toml
--only drc,lvs`` on it. Each set changes one device group from the parameter
file to the least, middle or greatest value of its range. A set passes
when both DRC and LVS pass, and a missing or unreadable report counts as a
failure. Two sets run at a time unless ``JOBS`` is given.

The ranges were found on the routes before layout 1 of
doc/sense_amp_attempts.rst, section 8. One run of ``make sizes`` on the
routes of layout 3 and the sizes of attempt 6 built the 25 size sets in 2.7
minutes with two runs at a time, and all 25 passed DRC and LVS. The table
below gives the sizes of that run. The ranges hold with every other device
at its parameter-file size; combinations of changed devices were not built.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Devices
     - Least (um)
     - Middle (um)
     - Greatest (um)
     - DRC and LVS
   * - MN1, MN2 W
     - 1.50
     - 1.575
     - 1.65
     - pass
   * - MN1, MN2 L
     - 0.18
     - 0.18
     - 0.18
     - pass
   * - MNT W
     - 0.60
     - 1.64
     - 2.68
     - pass
   * - MNQ, MNQN W
     - 0.15
     - 0.825
     - 1.50
     - pass
   * - MP1, MP2 W
     - 0.45
     - 0.78
     - 1.115
     - pass
   * - MPH W
     - 0.30
     - 0.59
     - 0.88
     - pass
   * - MPP1, MPP2 W
     - 0.15
     - 0.21
     - 0.265
     - pass
   * - MPE W
     - 0.15
     - 0.21
     - 0.265
     - pass
   * - MPQ, MPQN W
     - 0.765
     - 0.94
     - 1.115
     - pass
