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
amplifier. Each one carries the current of the two read-mux devices on its
sense node (MPR0 and MPR1 on SBL, MPRB0 and MPRB1 on SBLB), together with
the displacement current into the mux's wiring on that node. The current
through each read-mux device is read from the device's own channel
(section 3).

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

The signed-off views of the cells are extracted, so the precharge, access and
sense phases are each sized to the need of the extracted column at ss
(1.08 V, 125 C) with a margin of 1.5, and the restore phase takes the rest of
the cycle. The precharge phase is therefore the healthy precharge time at ss
on the extracted column times 1.5 (Design Review of the Gulrow Plan, DR-19).
A padded access or precharge phase would let a half-restored bitline read
right, which would hide the precharge fault of section 6. The chosen lengths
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
     - 379.9 ps
     - 0.57 ns
     - t_pch
   * - access
     - shortest phase in which every write flips its cell, with the bitline
       below 0.1 V while the word line is high
     - 0.37 ns
     - 0.56 ns
     - t_acc
   * - sense
     - worst time from the start of the phase to the higher output at
       0.8 VDD, with the shortest access
     - 476.8 ps
     - 0.72 ns
     - t_sense
   * - restore
     - remainder of the 4 ns cycle
     -
     - 2.15 ns
     -

The needs come from the commands below, run on the extracted cells at ss at
commit 1df0d4a. The access need is set by the write. With an access phase of
0.36 ns the write of 1 to row 7 of column 0 in cycle 5 leaves its cell
unflipped with the bitline at 0.1011 V, and the read of cycle 7 misreads. The
sense need is taken with the shortest access, because a shorter access
leaves less split for the sense amplifier to resolve. The precharge time is
read on the bench's time points, which lie about 10 ps apart, so the 369.9 ps
of the chosen access and the 379.9 ps of the shortest one differ by one
point. The larger one sets the phase.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Command
     - Result
   * - ``python3 -m gulrow.column --jobs 1 --corners ss --param t_pch=1n
       --param t_acc=0.37n``
     - worst precharge 379.9 ps, worst resolve 476.8 ps, no error, highest
       write level 0.0954 V
   * - ``python3 -m gulrow.column --jobs 1 --corners ss --param t_acc=0.36n``
     - 1 error, highest write level 0.1011 V
   * - ``python3 -m gulrow.column --jobs 1 --corners ss --param t_acc=0.37n``
     - no error, highest write level 0.0953 V
   * - ``python3 -m gulrow.column --jobs 1 --corners ss --param t_pch=1n``
     - worst precharge 369.9 ps, worst resolve 456.4 ps, no error

The schematic column needs less. The same method on the schematic cells,
with the phases that the bench had before the column cells were drawn
(0.29 ns, 0.36 ns and 0.67 ns), gave the needs below at the same commit.

.. list-table::
   :header-rows: 1
   :widths: 14 12 50 24

   * - Phase
     - Need
     - Command
     - Result
   * - precharge, sense
     - 193.5 ps, 444.0 ps
     - ``python3 -m gulrow.column --jobs 1 --schematic --corners ss --param
       t_pch=1n --param t_acc=0.36n --param t_sense=0.67n``
     - no error
   * - access
     - 0.24 ns
     - ``python3 -m gulrow.column --jobs 1 --schematic --corners ss --param
       t_pch=0.29n --param t_acc=0.24n --param t_sense=0.67n``
     - no error, highest write level 0.0782 V, and 4 errors with
       ``t_acc=0.23n``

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
     - largest channel current of any of the four read-mux devices while
       WSEL0 or WSEL1 is above 50 mV
   * - mux_port_ua
     - once
     - largest current through vsbl or vsblb in the same window, printed for
       information
   * - mux_port_fc
     - once
     - largest charge that the port current carries in one write cycle,
       printed for information
   * - steps
     - once
     - accepted time points of the transient

The transient time of the run is printed by ngspice as ``Transient analysis
time``, which ``make column`` reads from the log.

The read-mux current is the channel current that the kit's PSP device gives in
a transient (``@n.xmux.<device>.nsg13_lv_pmos[ids]``), because the current
through a 0 V source also holds the displacement current into the mux's wiring
and into the off devices' capacitance (section 8). gulrow/column.py finds the
four read-mux devices in the column_mux subcircuit of the netlist that it
hands to the deck, as the sg13_lv_pmos devices whose gate is SEL_N0 or SEL_N1
and which have SBL or SBLB as drain or source. The schematic names them XMPR0,
XMPRB0, XMPR1 and XMPRB1, and the extracted netlist numbers its devices (X0,
X1, X4 and X5 in the present layout). The runner fails unless it finds exactly
four, and names them to the bench in the ngspice variable mux_devices, ahead
of the bench's control section.

``make column`` (gulrow/column.py) extracts the five cells with ``signoff
extract``, the bitcell from signoff/bitcell.toml, the sense amplifier from
signoff/sense_amp.toml and the three column cells from signoff/array8x8.toml,
and runs the bench at the five corners of signoff/array8x8.limits.toml, one
ngspice process a core (``JOBS``, 2 unless set). ``make column SCHEMATIC=1``
runs the committed netlists instead, and the option ``--bench`` of ``python3
-m gulrow.column`` runs a copy of the bench, such as the broken order of
section 5. The command prints one line for each corner and exits 1 when a run
fails, a figure is missing, unreadable or miscounted, the misreads that it
counts from the expected data differ from the bench's own count, or a limit is
missed. A missed limit is marked with a star. The limits are those below.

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
   * - mux port current, mux port charge
     - none
   * - least SEL_N guard, least WE guard
     - above 0

4. Results
==========

The table below was printed by ``make column SCHEMATIC=1 JOBS=3`` at commit
1df0d4a on the schematic netlists, with the phases of section 2. The guards
are described in section 5, and the extracted column in section 8.

.. list-table::
   :header-rows: 1
   :widths: 8 7 10 10 10 10 9 9 9 9 9

   * - Corner
     - Errors
     - Least \|split\| (mV)
     - Worst precharge (ps)
     - Worst resolve (ps)
     - Highest write level (V)
     - Read-mux current (uA)
     - Mux port current (uA)
     - Mux port charge (fC)
     - Least SEL_N guard (ps)
     - Least WE guard (ps)
   * - tt
     - 0
     - 472.3
     - 121.0
     - 292.7
     - -0.0104
     - 0.042
     - 0.918
     - 0.050
     - 487
     - 650
   * - ss
     - 0
     - 413.2
     - 193.5
     - 427.1
     - -0.0208
     - 0.032
     - 0.351
     - 0.036
     - 415
     - 660
   * - ff
     - 0
     - 509.3
     - 76.5
     - 196.6
     - -0.0208
     - 0.173
     - 1.073
     - 0.143
     - 531
     - 650
   * - sf
     - 0
     - 491.5
     - 109.4
     - 261.2
     - -0.0132
     - 0.104
     - 0.858
     - 0.066
     - 498
     - 650
   * - fs
     - 0
     - 451.5
     - 132.6
     - 322.4
     - -0.0258
     - 0.014
     - 0.927
     - 0.047
     - 476
     - 660
   * - limit
     - 0
     - at least 100
     - at most 570
     - at most 720
     - at most 0.1
     - at most 1
     -
     -
     - above 0
     - above 0

Every read is right at every corner, and the split is at least 413.2 mV. The
split is large because a column of eight rows is light. A bitline alone is
3.9 fF, and a bitline with the mux on and the sense node 13.0 fF at tt
(tests/cases/column_charge.sp). The split levels off near 470 mV at tt,
because the PMOS read mux cannot pull SBLB much below its threshold while
BLB itself falls to about 0 V. The write level is slightly below 0 V,
because the falling word line couples onto the bitline before it crosses
0.5 VDD.

The read-mux current stays under 0.18 uA. It is largest at ff (0.173 uA),
where it is not a fight but the conduction of an off device. The rising
PCH_N, WE and WSEL lift the floating bitlines above VDD, and in the write of
cycle 13 BLB1 reaches 1.60 V while SEL_N1 and SBLB stand near 1.30 V and
1.32 V. MPRB1 then conducts from BLB1 to SBLB in weak inversion, with 0.3 V
between its source and gate. The mux port current reads 1.073 uA at ff,
because it also carries the displacement current into the off devices'
capacitance.

Each run took 31 s to 35 s of transient time on one core with 8904 time
points (maximum step 10 ps), and the five corners took 68 s on 3 cores.

5. Write contract
=================

Both read muxes must be fully off (SEL_N at VDD) from before a write driver
or write mux turns on until the bitlines are back within 50 mV of VDD
(Gulrow Architecture, section 7.3). The bench shows the margin at both ends
of that window. write_guard_ps runs from the last SEL_N rise to the write
turning on, and sel_guard_ps from the bitlines being back to the next SEL_N
falling. The least write guard (650 ps to 660 ps) belongs to the first write
of the run, which is timed from the start, and every later write has at
least 3.4 ns. The least SEL_N guard is 415 ps at ss on the schematic and
236 ps at ss on the extracted cells.

tests/cases/column_broken_order.sp is a copy of the bench whose first lines
say that it is a deliberate test bug. SEL_N of the written column falls with
WE and WSEL in every write, so the sense amplifier's trio, which holds SBL
and SBLB at VDD while PRE_N is low, fights the write driver through the read
mux. The table below compares the two at tt on the schematic at commit
1df0d4a, and tests/test_column.py runs both.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Bench
     - Broken order
   * - read-mux current
     - 0.042 uA
     - 89.85 uA
   * - mux port current
     - 0.918 uA
     - 77.45 uA
   * - mux port charge in one write cycle
     - 0.050 fC
     - 32.66 fC
   * - least WE guard
     - 650 ps
     - -641 ps
   * - highest write level
     - -0.0104 V
     - 0.0827 V
   * - errors
     - 0
     - 0

The broken order reads right, because the write driver still wins, so only
the current, the charge and the guard show the fault. ``python3 -m
gulrow.column --jobs 3 --schematic --bench tests/cases/column_broken_order.sp``
and the same command without ``--schematic`` ran it at the five corners at
the same commit. The read-mux current was 49.0 uA (ss) to 152.6 uA (ff) on
the schematic and 41.9 uA (ss) to 132.5 uA (ff) on the extracted cells, with
every read right and the least WE guard between -635 ps and -660 ps. The
fight also holds the written bitline above the 0.1 V write level at ff and
sf on the schematic and at ss, ff and sf on the extracted cells. The test
requires the bench under 1 uA, the broken copy above 1 uA with a negative
guard, and the broken port charge more than 100 times the bench's.

6. Precharge fault
==================

The planted fault precharge_removed of Gulrow Architecture, section 7.5
removes the BL pull-up MPP1 of the precharge, so that BL is restored only
through the equaliser MPE from BLB. The pattern is meant to misread, because
a read of 1 follows a write of 0 that pulled BL down.

The column does not misread with the fault at the phases of section 2. The
precharge generator draws the trio with MPP1 and refuses a device table
without it, so the fault was applied by removing XMPP1 from
netlist/precharge.spice in a copy of the project at commit 1df0d4a. ``make
column SCHEMATIC=1 JOBS=3`` then gave the figures below.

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
     - 470.4
     - 392.4
     - 267
   * - ss
     - 0
     - 391.0
     - 999, missed
     - 47
   * - ff
     - 0
     - 509.0
     - 237.9
     - 401
   * - sf
     - 0
     - 489.2
     - 350.8
     - 308
   * - fs
     - 0
     - 448.6
     - 433.9
     - 226

Every read is right, and at four corners the equaliser alone restores BL
within the precharge phase of 0.57 ns. Shorter precharge phases in the same
copy at ss did not misread either. ``python3 -m gulrow.column --jobs 1
--schematic --corners ss --param t_pch=0.11n`` read every bit right with a
least split of 77.7 mV, and ``--param t_pch=0.15n`` with 106.6 mV. A misread
(2 of 8 reads, split -15.5 mV) appeared only with ``--param t_pch=0.15n
--param t_acc=0.25n``, a precharge phase in which the intact precharge does
not finish either and an access phase close to the write's need. At the end of a short precharge phase BL still stands well below
VDD, but when SEL_N falls it shares charge with SBL, which holds more than
twice the bitline's capacitance at VDD, and the cell then develops its split
within about 0.1 ns.

The same check was run outside the flow on the extracted bitcell, column
mux, write driver and sense amplifier with the schematic precharge without
MPP1, each corner through the runner's own deck at the phases of section 2.
Its figures are given below.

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
     - 414.2
     - 999, missed
     - -999, missed
   * - ss
     - 0
     - 151.3
     - 999, missed
     - -999, missed
   * - ff
     - 0
     - 504.7
     - 497.9
     - 183
   * - sf
     - 0
     - 451.5
     - 999, missed
     - -999, missed
   * - fs
     - 0
     - 368.4
     - 999, missed
     - -999, missed

The extracted column also reads every bit right without MPP1, with a least
split of 151.3 mV at ss, and there the fault is shown by the worst precharge
time and the SEL_N guard at four corners. On the schematic it is shown only
by the worst precharge time at ss. The patch is therefore not committed
under tests/faults/, because Gulrow Architecture, section 7.5 requires a
misread on the schematic first.

7. Second method
================

7.1 Precharge time
------------------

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

7.2 Read-mux current
--------------------

The channel current of the bench is compared with the DC current of one
read-mux device at the same terminal voltages. In the broken order at tt on
the schematic, the channel current of XMPR0 peaks at 89.49 uA while a WSEL
is on, with SEL_N0 at -0.014 V, SBL at 1.014 V and BL0 at 0.634 V.
tests/cases/read_mux_dc.sp sets one 1 um PMOS, drawn as in the column mux, to
those voltages and gives 89.47 uA in an operating point. The two agree within
0.1%, because the device's channel current depends on its terminal voltages
alone and the charging currents of its capacitance are not part of it.
tests/test_column.py holds the ratio between 0.9 and 1.1, with the peak
above 1 uA and no larger than the broken copy's mux_fight_ua, so a wrong device, a
wrong vector or a factor of 2 would break it.

8. Extracted run
================

``make column JOBS=3`` ran on the extracted cells at commit 1df0d4a, with the
phases of section 2. Its table is given below.

.. list-table::
   :header-rows: 1
   :widths: 8 7 10 10 10 10 9 9 9 9 9

   * - Corner
     - Errors
     - Least \|split\| (mV)
     - Worst precharge (ps)
     - Worst resolve (ps)
     - Highest write level (V)
     - Read-mux current (uA)
     - Mux port current (uA)
     - Mux port charge (fC)
     - Least SEL_N guard (ps)
     - Least WE guard (ps)
   * - tt
     - 0
     - 466.0
     - 228.9
     - 310.9
     - -0.0186
     - 0.001
     - 3.922
     - 0.497
     - 378
     - 660
   * - ss
     - 0
     - 383.4
     - 369.9
     - 456.5
     - -0.0120
     - 0.002
     - 2.078
     - 0.440
     - 236
     - 660
   * - ff
     - 0
     - 517.6
     - 144.4
     - 211.7
     - -0.0119
     - 0.001
     - 6.456
     - 0.559
     - 463
     - 650
   * - sf
     - 0
     - 485.1
     - 207.2
     - 282.7
     - -0.0197
     - 0.002
     - 3.633
     - 0.499
     - 399
     - 650
   * - fs
     - 0
     - 444.1
     - 250.4
     - 337.7
     - -0.0173
     - 0.000
     - 4.232
     - 0.505
     - 357
     - 660
   * - limit
     - 0
     - at least 100
     - at most 570
     - at most 720
     - at most 0.1
     - at most 1
     -
     -
     - above 0
     - above 0

Every limit is met at every corner, and every read is right. The least split
is 383.4 mV and the worst precharge time 369.9 ps, both at ss.

The read-mux current is 0.2 nA to 2.4 nA, because the extracted bitlines
carry the capacitance of their wiring and rise less above VDD than the
schematic ones (at most 1.46 V at ff against 1.60 V), so the off devices hardly
conduct. The mux port current is 2.1 uA to 6.5 uA and is not a fight. The
extracted column mux couples each bitline to its sense node through its
wiring (0.110 fF from BL0 and 0.127 fF from BL1 to SBL, 0.171 fF from BLB0
and 0.156 fF from BLB1 to SBLB), so each write edge drives a current spike
through the 0 V sources. The port charge of one write cycle stays at
0.44 fC to 0.56 fC, against 31.9 fC for the broken order on the same cells
at tt. A peak limit on the port current could not be met with this wiring,
which is why the row is judged on the channel current.

Each extracted run took 32 s to 36 s of transient time on one core with
8904 time points, and the five corners took 71 s on 3 cores.

9. Sizes
========

The drawn sizes are those of the parameter files: precharge pull-ups
MPP1 and MPP2 0.3 um and equaliser MPE 0.2 um, read mux 1 um PMOS (as in the
sense bench), write mux 0.6 um NMOS, and write driver NAND NMOS 1.0 um, NAND
PMOS 0.5 um and inverter 0.45/0.3 um, all at L 0.13 um. With these sizes the
extracted column at ss precharges a bitline from a write in 379.9 ps, pulls
a bitline to 0.0954 V or less within the shortest access that flips every
write, and leaves at least 383.4 mV of split (sections 2 and 8).

``make sizing`` sweeps each group on the schematic at ss (Sizing of the
Sense Amplifier and the Bitcell, section 10). Every group could be narrowed
and still meet the lines of its rule, and the read mux's share of the
offset at tt grows from 0.86 mV at 0.5 um to 1.74 mV at 1.5 um (1.27 mV at
the drawn 1 um). The narrower sizes are kept as a proposal and are not
drawn, because the phases of section 2 and the fault check of section 6 are
sized on the extracted column of the drawn sizes, and a narrower pull-up
lengthens the precharge time that sets the precharge phase.

10. Layout
==========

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

10.1 Precharge
--------------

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

10.2 Column mux
---------------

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

10.3 Write driver
-----------------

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
