==========================
column  Column Pair
==========================

1. Description
==============

The column pair is the slice of the Release 2 array that one sense amplifier
serves. Two columns of eight bitcells share the word lines WL0 to WL7. Each
column has its own bitline precharge, and both columns share one 2:1 column
mux, one write driver and one sense amplifier, whose BL and BLB sit on the
mux's SBL and SBLB. The pair is assembled from the cells by their ports in
benches/column.inc, so that the extracted netlists of the cells replace the
schematic ones without a change to the bench.

The instances are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - Instance
     - Cell
     - Connection
   * - xc0r0 to xc0r7
     - bitcell
     - column 0 (BL0, BLB0), rows 0 to 7 on WL0 to WL7
   * - xc1r0 to xc1r7
     - bitcell
     - column 1 (BL1, BLB1), rows 0 to 7 on WL0 to WL7
   * - xpch0, xpch1
     - precharge
     - one on each column, both on PCH_N
   * - xmux
     - column_mux
     - both columns to SBL and SBLB (read) and from WD and WDB (write)
   * - xwd
     - write_driver
     - DIN and WE to WD and WDB
   * - xsa
     - sense_amp
     - BL and BLB on SBL and SBLB, 20 fF on Q and on Q_N

A 0 V source (vsbl, vsblb) sits between each mux output and the sense
amplifier. Each one carries the sum of the two read-mux devices on its sense
node, MPR0 and MPR1 on SBL and MPRB0 and MPRB1 on SBLB.

2. Cycle
========

One read or write takes one cycle of 4 ns in the order of Gulrow
Architecture, section 7.4. The table below gives the events of each phase as
the bench drives them.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Phase
     - Read
     - Write
   * - precharge
     - PCH_N and PRE_N low, both SEL_N high
     - PCH_N and PRE_N low, both SEL_N high
   * - access
     - PCH_N and PRE_N rise, then SEL_N of the column falls and the word line
       rises one edge later
     - PCH_N rises, then WE, the WSEL of the column and the word line rise
       one edge later, with DIN set from the start of the phase
   * - sense
     - SEL_N rises, SAE rises one SAE edge after SEL_N is high
     - the word line falls, WE and WSEL fall two edges later
   * - restore
     - the word line and SAE fall, PRE_N falls one SAE edge after SAE, PCH_N
       falls at the end of the phase
     - PCH_N falls at the end of the phase

PCH_N falls at the end of the restore phase, not at its start, so that the
precharge phase alone restores the bitlines. Every control edge at a driver
input takes 50 ps.

The precharge, access and sense phases are each sized to the need of the
schematic column at ss (1.08 V, 125 C) with a margin of 1.5, and the restore
phase takes the rest of the cycle. A padded access or precharge phase would
let a half-restored bitline read right, which would hide the precharge fault
of section 6 (Design Review of the Gulrow Plan, DR-19). The chosen lengths
are given below.

.. list-table::
   :header-rows: 1
   :widths: 14 40 14 14 18

   * - Phase
     - Need at ss
     - Need
     - Chosen
     - Parameter
   * - precharge
     - worst precharge time of the reads with a 1 ns phase
     - 193.5 ps
     - 0.29 ns
     - t_pch
   * - access
     - shortest phase in which every write flips its cell, with the bitline
       below 0.1 V while the word line is high
     - 0.24 ns
     - 0.36 ns
     - t_acc
   * - sense
     - worst time from the start of the phase to the higher output at
       0.8 VDD
     - 444.0 ps
     - 0.67 ns
     - t_sense
   * - restore
     - remainder of the 4 ns cycle
     -
     - 2.68 ns
     -

The needs come from the commands below on the schematic at ss. The access
need is set by the write. A read alone develops 100 mV of split within about
65 ps of its word line, but with an access phase of 0.23 ns every write that
must flip its cell leaves it unflipped, and four of the eight reads misread.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Command
     - Result
   * - ``python3 -m gulrow.column --schematic --corners ss --param t_pch=1n``
     - worst precharge 193.5 ps, worst resolve 444.0 ps, no error
   * - ``python3 -m gulrow.column --schematic --corners ss --param t_acc=0.23n``
     - 4 errors
   * - ``python3 -m gulrow.column --schematic --corners ss --param t_acc=0.24n``
     - no error, highest write level 0.078 V

Note that the needs are those of the schematic cells. The extracted column
needs longer phases at ss, which are given in section 8.

3. Bench
========

benches/column.sp runs the write-then-read pattern of Gulrow Architecture,
section 7.4 on the pair in one transient of 20 cycles (80 ns). Each control
pin (PCH_N, PRE_N, SAE, SAE_N, SEL_N0, SEL_N1, WSEL0, WSEL1, WE and DIN) is
driven through the sense bench's inverter, drive (NMOS 1 um, PMOS 2 um), and
each word line from its address through a buffer of two such inverters. The
input of each driver is the waveform of one cycle (a pulse source of period
4 ns) gated by the pattern, so the pattern is written once and every phase
length is a .param at the top of the deck.

The pattern below runs on rows 0 and 7, the two ends of a column, in cycles
0 to 9 on column 0 and again in cycles 10 to 19 on column 1.

.. list-table::
   :header-rows: 1
   :widths: 16 8 8 8 8 8 8 8 8 8 8

   * - Access
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
     - 8
     - 9
   * - Operation
     - W
     - W
     - R
     - W
     - R
     - W
     - W
     - R
     - W
     - R
   * - Row
     - 7
     - 0
     - 7
     - 7
     - 0
     - 7
     - 0
     - 7
     - 7
     - 0
   * - Data
     - 0
     - 1
     - 0
     - 0
     - 1
     - 1
     - 0
     - 1
     - 1
     - 0

Every read follows a write of the opposite value to the cell at the other end
of the same column, so the bitline that the write pulled down is the one that
must stay high in the read. The stored values start from .ic on each cell's Q
and QB. Rows 7 and 0 hold the opposite of the value first written to them,
and rows 1 to 6 alternate, with 1 in row 1.

The figures are printed as ``name = number`` in pattern order. They are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Figure
     - Printed
     - Definition
   * - read_value
     - each read
     - 1 for Q high and Q_N low, 0 for the opposite, read as SAE falls with
       0.8 VDD and 0.2 VDD as the levels, 999 when neither holds
   * - read_match
     - each read
     - 1 when read_value equals the data written
   * - split_mv
     - each read
     - SBL - SBLB, signed, as SEL_N rises through 0.5 VDD
   * - develop_ps
     - each read
     - word line rising through 0.5 VDD to SEL_N rising through 0.5 VDD
   * - resolve_ps
     - each read
     - start of the sense phase to the higher output at 0.8 VDD, 999 if it
       is not reached before SAE falls
   * - precharge_ps
     - each read
     - PCH_N falling through 0.5 VDD to both bitlines of the column within
       50 mV of VDD and within 10 mV of each other, 999 if not within the
       phase
   * - sel_guard_ps
     - each read
     - bitlines of the column back within 50 mV of VDD to SEL_N leaving
       VDD - 50 mV, -999 if they are not back within the phase
   * - write_level_v
     - each write
     - lowest level of the bitline that the write pulls down while the word
       line is above 0.5 VDD
   * - write_guard_ps
     - each write
     - last SEL_N rise through VDD - 50 mV (or the start of the run) to the
       first of WE and WSEL rising through 50 mV, -999 if any SEL_N is below
       VDD - 50 mV at the end of the next precharge phase
   * - errors
     - once
     - reads whose read_match is 0
   * - mux_fight_ua
     - once
     - largest current through vsbl or vsblb while WSEL0 or WSEL1 is above
       50 mV
   * - mux_fight_fc
     - once
     - largest charge that the same current carries in one write cycle
   * - steps
     - once
     - accepted time points of the transient

The transient time of the run is printed by ngspice as ``Transient analysis
time``, which ``make column`` reads from the log.

``make column`` (gulrow/column.py) extracts the five cells with ``signoff
extract``, the bitcell from signoff/bitcell.toml, the sense amplifier from
signoff/sense_amp.toml and the three column cells from signoff/array8x8.toml,
and runs the bench at the five corners of signoff/array8x8.limits.toml, one
ngspice process a core (``JOBS``, 2 unless set). ``make column SCHEMATIC=1``
runs the committed netlists instead. The command prints one line for each
corner and exits 1 when a run fails, a figure is missing, unreadable or
miscounted, the misreads that it counts from the expected data differ from
the bench's own count, or a limit is missed. A missed limit is marked with a
star. The limits are those below.

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - Column of the table
     - Limit
   * - errors
     - 0
   * - least \|split\|
     - at least 100 mV
   * - worst precharge
     - within the precharge phase (t_pch)
   * - worst resolve
     - within the sense phase (t_sense)
   * - highest write level
     - at most 0.1 V
   * - read-mux current
     - at most 1 uA
   * - least SEL_N guard, least WE guard
     - above 0

4. Results
==========

The table below was printed by ``make column SCHEMATIC=1 JOBS=3`` at commit
a4cd600 on the schematic netlists. The read-mux charge and the guards are
described in section 5.

.. list-table::
   :header-rows: 1
   :widths: 10 9 11 11 11 11 11 9 9 8

   * - Corner
     - Errors
     - Least \|split\| (mV)
     - Worst precharge (ps)
     - Worst resolve (ps)
     - Highest write level (V)
     - Read-mux current (uA)
     - Read-mux charge (fC)
     - Least SEL_N guard (ps)
     - Least WE guard (ps)
   * - tt
     - 0
     - 459.7
     - 121.0
     - 313.4
     - -0.0104
     - 0.918
     - 0.043
     - 207
     - 370
   * - ss
     - 0
     - 365.8
     - 193.5
     - 444.1
     - -0.0137
     - 0.352
     - 0.030
     - 135
     - 380
   * - ff
     - 0
     - 508.8
     - 76.5
     - 229.5
     - -0.0207
     - 1.073, missed
     - 0.102
     - 251
     - 370
   * - sf
     - 0
     - 476.1
     - 109.4
     - 292.7
     - -0.0132
     - 0.858
     - 0.053
     - 218
     - 370
   * - fs
     - 0
     - 440.4
     - 132.6
     - 332.3
     - -0.0258
     - 0.928
     - 0.041
     - 196
     - 380
   * - limit
     - 0
     - at least 100
     - at most 290
     - at most 670
     - at most 0.1
     - at most 1
     -
     - above 0
     - above 0

Every read is right at every corner, and the split is at least 365.8 mV. The
split is large because a column of eight rows is light. A bitline alone is
3.9 fF, and a bitline with the mux on and the sense node 13.0 fF at tt
(tests/cases/column_charge.sp). The split levels off near 460 mV at tt,
because the PMOS read mux cannot pull SBLB much below its threshold while
BLB itself falls to about 0 V. The write level is slightly below 0 V,
because the falling word line couples onto the bitline before it crosses
0.5 VDD.

The read-mux current misses its limit at ff by 73 nA. It is not a fight. At
ff the rising PCH_N and then the rising WE and WSEL lift the floating bitlines
to about 1.54 V, and the write then pulls one of them down to about 0.6 V
within about 30 ps. The displacement current through the capacitance of the
read-mux devices, which are off, peaks at 1.07 uA and carries 0.10 fC in the
cycle, against 21.8 fC for the broken order of section 5. The row of Gulrow
Architecture, section 7.5 counts the peak current, so the miss stands on the
schematic. On the extracted column the mux's own wiring adds a larger
coupling current (section 8).

Each run took 35 s to 46 s of transient time on one core with 8904 time
points (maximum step 10 ps), and the five corners took 84 s on 3 cores.

5. Write contract
=================

Both read muxes must be fully off (SEL_N at VDD) from before a write driver
or write mux turns on until the bitlines are back within 50 mV of VDD
(Gulrow Architecture, section 7.3). The bench shows the margin at both ends
of that window. write_guard_ps runs from the last SEL_N rise to the write
turning on, and sel_guard_ps from the bitlines being back to the next SEL_N
falling. The least write guard (370 ps to 380 ps) belongs to the first write
of the run, which is timed from the start, and every later write has at
least 3.6 ns. The least SEL_N guard is 135 ps at ss.

tests/cases/column_broken_order.sp is a copy of the bench whose first lines
say that it is a deliberate test bug. SEL_N of the written column falls with
WE and WSEL in every write, so the sense amplifier's trio, which holds SBL
and SBLB at VDD while PRE_N is low, fights the write driver through the read
mux. The table below compares the two at tt on the schematic, and
tests/test_column.py runs both.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Bench
     - Broken order
   * - read-mux current
     - 0.918 uA
     - 77.45 uA
   * - read-mux charge in one write cycle
     - 0.043 fC
     - 21.84 fC
   * - least WE guard
     - 370 ps
     - -441 ps
   * - highest write level
     - -0.0104 V
     - 0.0828 V
   * - errors
     - 0
     - 0

The broken order reads right, because the write driver still wins, so only
the current, the charge and the guard show the fault. The test requires the
bench under 1 uA, the broken copy above 1 uA with a negative guard, and the
broken charge more than 100 times the bench's.

6. Precharge fault
==================

The planted fault precharge_removed of Gulrow Architecture, section 7.5
removes the BL pull-up MPP1 of the precharge, so that BL is restored only
through the equaliser MPE from BLB. The pattern is meant to misread, because
a read of 1 follows a write of 0 that pulled BL down.

On the schematic the fault does not misread at any timing tried. With the
patch applied in a copy of the project (MPP1 removed from
gulrow/blocks/precharge_circuit.py, gulrow/blocks/precharge.toml and
netlist/precharge.spice, and ``make netlist`` giving the same netlist),
``make column SCHEMATIC=1`` at the chosen phases (0.29 ns, 0.36 ns and
0.67 ns) gave the figures below.

.. list-table::
   :header-rows: 1
   :widths: 16 14 24 24 22

   * - Corner
     - Errors
     - Least \|split\| (mV)
     - Worst precharge (ps)
     - Least SEL_N guard (ps)
   * - tt
     - 0
     - 420.1
     - 999, missed
     - -999, missed
   * - ss
     - 0
     - 188.7
     - 999, missed
     - -999, missed
   * - ff
     - 0
     - 506.0
     - 237.9
     - 121
   * - sf
     - 0
     - 449.2
     - 999, missed
     - 48
   * - fs
     - 0
     - 384.8
     - 999, missed
     - -999, missed

At ss the shorter precharge phases of 0.11 ns to 0.29 ns with the chosen
access phase gave no misread either. The shortest, ``python3 -m gulrow.column
--schematic --corners ss --param t_pch=0.11n`` in the same copy, read every
bit right with a least split of 27.6 mV. A misread (2 of 8 reads) appeared
only with ``--param t_pch=0.15n --param t_acc=0.25n``, a precharge phase in
which the intact precharge does not finish either. The column therefore reads
right without MPP1 at every phase that the intact precharge needs. At the end of the precharge phase BL
still stands at about 0.7 V at ss, but when SEL_N falls it shares charge with
SBL, which holds more than twice the bitline's capacitance at VDD, and the
cell then develops its split within about 0.1 ns. The same check outside the
flow with the extracted bitcell and sense amplifier misread 2 of 8 reads at
a precharge phase of 0.29 ns, but none at 0.5 ns, the need of that column
(333.5 ps) with the same margin, with a least split of 94.9 mV.

On the schematic the fault is shown by the worst precharge time (999) at
four corners and by the SEL_N guard (-999) at three, not by the pattern's
errors, and at ff by no figure at all, since the read-mux current misses
there with or without the fault. The
patch is therefore not committed under tests/faults/, because Gulrow
Architecture, section 7.5 requires a misread on the schematic first.

7. Second method
================

The worst precharge time of the bench is compared with the time that the
pull-up's own current needs to charge one bitline from 0 V to 50 mV below
VDD, t = integral of C dV / I(V). C is the bitline capacitance read from the
deck by tests/cases/column_charge.sp, which draws 10 uA from BL1 with the
precharge and the mux off and reads the slope between 50 mV and 250 mV below
VDD. I(V) is the current into one line from tests/cases/precharge_iv.sp,
which sweeps both bitlines together, so that the equaliser carries nothing.
The table below gives the figures at two corners.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Bitline C
     - Pull-up current at 0 V
     - Integral
     - Bench
   * - tt
     - 3.90 fF
     - 64.4 uA
     - 109.1 ps
     - 121.0 ps
   * - ss
     - 4.09 fF
     - 35.7 uA
     - 176.5 ps
     - 193.5 ps

The bench is about 10% slower, because the bitline starts slightly below 0 V
after the write, the time runs from PCH_N at half swing, and the bitlines
must also come within 10 mV of each other. tests/test_column.py holds the
ratio at tt between 0.8 and 1.25, which a factor of 2 in the capacitance,
the current or the bench's timing would break.

8. Extracted run
================

Once the three column cells were drawn, ``make column JOBS=3`` ran on the
extracted cells at commit d382b5c, with the phases of section 2. Its table is
given below.

.. list-table::
   :header-rows: 1
   :widths: 10 9 11 11 11 11 11 9 9 8

   * - Corner
     - Errors
     - Least \|split\| (mV)
     - Worst precharge (ps)
     - Worst resolve (ps)
     - Highest write level (V)
     - Read-mux current (uA)
     - Read-mux charge (fC)
     - Least SEL_N guard (ps)
     - Least WE guard (ps)
   * - tt
     - 0
     - 428.6
     - 236.4
     - 331.0
     - -0.0124
     - 3.910, missed
     - 0.487
     - 91
     - 380
   * - ss
     - 0
     - 250.8
     - 999, missed
     - 488.4
     - 0.0933
     - 2.015, missed
     - 0.391
     - -999, missed
     - 380
   * - ff
     - 0
     - 507.4
     - 144.4
     - 242.4
     - -0.0116
     - 6.455, missed
     - 0.553
     - 183
     - 370
   * - sf
     - 0
     - 444.0
     - 207.2
     - 313.7
     - -0.0025
     - 3.627, missed
     - 0.489
     - 119
     - 370
   * - fs
     - 0
     - 407.3
     - 260.4
     - 348.0
     - -0.0139
     - 4.211, missed
     - 0.493
     - 67
     - 380

The phases found on the schematic are too short for the extracted column at
ss. With a 1 ns precharge phase the worst precharge time is 379.9 ps, and the
write of 1 to row 7 of column 0 in cycle 5 does not flip its cell, so the read
of cycle 7 misreads and the write level reaches 0.1012 V. An access phase of
0.40 ns removes both (write level 0.0733 V), and the worst resolve time is
478.5 ps. The same rule as in section 2 therefore gives 0.57 ns, 0.60 ns and
0.72 ns, and ``python3 -m gulrow.column --jobs 3 --param t_pch=0.57n --param
t_acc=0.6n --param t_sense=0.72n`` meets every limit at every corner on the
extracted cells except the read-mux current, with a least split of 390.4 mV
and a worst precharge time of 369.9 ps at ss. The bench keeps the schematic
phases until the design review decides which column sets them.

The read-mux current misses at every corner on the extracted cells (2.0 uA
to 6.5 uA), and again it is not a fight. The extracted column mux couples
each bitline to its sense node through its wiring (0.110 fF from BL0 and
0.127 fF from BL1 to SBL, 0.171 fF from BLB0 and 0.156 fF from BLB1 to
SBLB), so each write edge drives a current spike through the 0 V sources. The
charge of one write cycle stays at 0.39 fC to 0.56 fC, against 21.8 fC for
the broken order on the schematic. A peak limit of 1 uA cannot be met with this wiring, so the
row needs either a figure that leaves out displacement current, such as the
charge of one write cycle, or less coupling in the mux.

The fault of section 6 was also run outside the flow on the extracted
bitcell, column mux, write driver and sense amplifier with the schematic
precharge without MPP1, because the precharge generator draws the trio with
MPP1 and cannot build the faulty cell. At the phases of 0.57 ns, 0.60 ns and
0.72 ns it read every bit right at ss, tt and fs, with a least split of
158.8 mV at ss, and only the worst precharge time (999) showed the fault.

Each extracted run took 46 s to 55 s of transient time on one core with 8904
time points.

9. Layout
=========

The three column cells are drawn by their generators from their parameter
files with the primitives alone, and each passes the kit's full DRC deck
(LU.b included), LVS and extraction on its own in ``signoff run
signoff/array8x8.toml``. Each is as tall as its rows allow, and its
parameter file holds that least height, so a shorter frame is refused. The
table below gives the drawn cells and the figures of that run.

.. list-table::
   :header-rows: 1
   :widths: 18 14 14 14 14 26

   * - Cell
     - Width
     - Height
     - Area
     - Wiring
     - Devices
   * - precharge
     - 3.36 um
     - 1.63 um
     - 5.477 um2
     - 1.84 fF
     - MPP1, MPP2 0.3 um, MPE 0.2 um
   * - column_mux
     - 6.72 um
     - 4.305 um
     - 28.93 um2
     - 13.50 fF
     - read PMOS 1.0 um, write NMOS 0.6 um
   * - write_driver
     - 6.72 um
     - 3.725 um
     - 25.03 um2
     - 5.36 fF
     - NAND NMOS 1.0 um, NAND PMOS 0.5 um, inverter 0.45/0.3 um

9.1 Precharge
-------------

The precharge is drawn by gulrow/blocks/precharge.py with the
precharge/equaliser trio primitive, the column strip for the frame and the
bitline tracks, and the guard ring primitive for the tie row. The whole cell
is n-well and holds no NMOS, so it has an n-well tie and no substrate tie.
From the bottom up it holds the three gate heads of PCH_N on the bottom
edge, joined on Metal1, with PCH_N crossing the full width on Metal3, the
PMOS island (VDD, MPP1, BL, MPE, BLB, MPP2, VDD) centred in the cell, and
the n-well tie row with the full-width VDD rail on Metal1. BL and BLB leave
their diffusions through Via1 under the VDD rail and run on Metal2 over the
full height at x = 0.22 um and 3.14 um, so the cell abuts a bitcell column.
Its bottom edge must meet the n-well edge of a bitcell, because against the
substrate tie edge its n-well would stand closer than NW.f. The accepted
widths are 0.15 um to 0.6 um for MPP1 and MPP2, drawn alike, and 0.15 um to
0.4 um for MPE, and the four combinations of the range ends pass DRC and
LVS.

.. image:: column/precharge.png

9.2 Column mux
--------------

The column mux is drawn by gulrow/blocks/column_mux.py with the column strip
for the pass rows and their routing and the guard ring primitive for the tie
rows. The tie rows are flipped against the bitcell's, so that the substrate
tie abuts the bitcell above and the n-well tie abuts the sense amplifier's
ring below. From the bottom up the cell holds the n-well tie row, SEL_N1 and
SEL_N0 on Metal3, the PMOS read row with its gate heads down, the well edge,
the NMOS write row with its heads up, WD and WDB on Metal4, WSEL0 and WSEL1
on Metal3, and the substrate tie row. The read row holds BL0, MPR0, SBL,
MPR1, BL1 and, mirrored, BLB1, MPRB1, SBLB, MPRB0, BLB0, so that both sense
nodes see the same wiring and the same select heads. With both strips in the
same order SBLB coupled twice as much to SEL_N0 as SBL did, which would kick
the split as SEL_N0 rises before sensing. SBL and SBLB enter the bottom edge
on Metal2 at x = 2.95 um and 3.77 um, where the sense amplifier's BL and BLB
leave its top edge, and the four bitlines leave the top edge on Metal2 at
x = 0.22, 3.14, 3.58 and 6.50 um. No track runs the full height. SBL and
SBLB carry 0.87 fF and 0.91 fF of wiring. The accepted widths are 0.3 um to
1.5 um for the read PMOS and 0.3 um to 1.2 um for the write NMOS, the four
of a row drawn alike, and the range ends pass DRC and LVS.

Note that the kit's Magic extraction merges two Via1 cuts of different nets
that stand exactly 0.22 um apart into one contact, which LVS then reports as
a short. The BLB0 riser is placed to keep the cuts further apart.

.. image:: column/column_mux.png

9.3 Write driver
----------------

The write driver is drawn by gulrow/blocks/write_driver.py with the column
strip for the devices and the guard ring primitive for the tie rows. From
the bottom up it holds the substrate tie row, the NMOS row in two strips
([WD] MNA1 [WD_X] MNA2 [VSS] and [DIN_N] MNI [VSS] MNB2 [WDB_X] MNB1
[WDB]), a gap in which every gate line runs straight to its PMOS, the PMOS
row ([VDD] MPA1 [WD] MPA2 [VDD] and [DIN_N] MPI [VDD] MPB2 [WDB] MPB1
[VDD]) in the n-well, and the n-well tie row. The series NMOS of each NAND
share their middle diffusion. WE crosses the full width on Metal3, WD and
WDB on Metal4, and DIN is a vertical Metal2 pin at x = 4.385 um that reaches
the bottom edge. The driver carries no bitline, and its Metal2 keeps Mn_b
clear of the bitline tracks and of the sense amplifier's inputs. The
accepted widths are 0.5 um to 1.5 um for the NAND NMOS, 0.3 um to 1.0 um
for the NAND PMOS, 0.45 um to 0.9 um for MPI and 0.3 um to 0.6 um for MNI,
and the range ends pass DRC and LVS.

.. image:: column/write_driver.png

The array that places these cells is not built yet. WD and WDB cross both
the mux and the driver on Metal4, so that the array can strap them together,
and the control lines cross each cell on Metal3 so that a row of cells
shares them.
