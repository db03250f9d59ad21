=====================================
sense_amp  Latch Sense Amplifier
=====================================

1. Description
==============

sense_amp is a latch-type voltage sense amplifier for the IHP SG13G2
low-voltage devices at 1.2 V, drawn at the pitch of two 3.36 um SRAM columns
(6.72 um by 5.95 um). Two cross-coupled inverters (MN1/MP1, MN2/MP2) hold the
sense nodes BL and BLB. The NMOS tail switch MNT and the PMOS access device
MPH turn the latch on while SAE is high and SAE_N low. The precharge and
equaliser trio (MPP1, MPP2, MPE) holds both nodes at VDD while PRE_N is low.
Each node drives one inverting output stage, so Q follows BL and Q_N follows
BLB, both are low during precharge, and exactly one of them rises in each
sense. The latch NMOS pair is drawn as a matched pair with a dummy gate at
each end, and one guard ring lies inside the cell frame.

The cell is generated from gulrow/blocks/sense_amp.toml into
netlist/sense_amp.spice and build/gds/sense_amp.gds by ``make``.

2. Ports
========

The ports are listed below. Each is labelled on its metal in the top cell.

.. list-table::
   :header-rows: 1
   :widths: 15 12 15 58

   * - Port
     - Direction
     - Layer
     - Function
   * - BL, BLB
     - inout
     - Metal2, top edge
     - sense nodes, connected to the column through the read mux
   * - PRE_N
     - input
     - Metal3, across the cell
     - precharge and equalise the sense nodes, active low
   * - SAE, SAE_N
     - input
     - Metal3, across the cell
     - sense enable and its complement
   * - Q, Q_N
     - output
     - Metal2, bottom edge
     - buffered data, both low during precharge, valid while SAE is high
   * - VDD, VSS
     - supply
     - Metal1 rails
     - 1.2 V supply and ground, also the n-well and substrate ties

3. Read cycle
=============

The column control must keep the order below. The read mux must be fully
off before SAE rises, so that the tail never draws current through it, and
it may turn on again only after PRE_N has fallen and the trio has restored
the nodes.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Event
     - Order
     - Bench timing
   * - PRE_N rises
     - first, the split develops
     - 0.1 ns, 20 ps edge
   * - read mux off (SEL_N at VDD)
     - at least one SAE edge before SAE starts to rise
     - 0.35 ns, 50 ps edge
   * - SAE rises, SAE_N falls
     - together, within 20 ps
     - 0.45 ns, 50 ps edges at the driver inputs
   * - SAE falls, SAE_N rises
     - after the output has settled
     - 3.2 ns after SAE
   * - PRE_N falls
     - after SAE falls
     - 0.2 ns after SAE falls
   * - read mux on
     - after PRE_N falls and the bitlines are at VDD
     - 0.45 ns after PRE_N falls

A write must keep both read muxes fully off from before the write driver
turns on until the bitlines are back at VDD, because the trio would otherwise
fight the driver through the mux.

The delay figures of section 6 hold with SAE and SAE_N each driven at its
pin by one inverter of NMOS 1 um and PMOS 2 um with no other load, as in
the benches. A slower SAE edge, such as one small inverter driving a line
that the pins of other cells share, fails the delay row at ss.

4. Device sizes
===============

The sizes below are those of attempt 6 (doc/sense_amp_attempts.rst,
section 9), the lowest energy at ff found on the routes of layout 3 with the
delay at ss within 290 ps. The cell now carries them on the balanced routes
of layout 7 (section 10 there).

.. list-table::
   :header-rows: 1
   :widths: 35 20 20 25

   * - Device
     - W (um)
     - L (um)
     - Fingers
   * - MN1, MN2, and a dummy at each end
     - 1.5
     - 0.18
     - 1
   * - MNT (tail)
     - 0.76
     - 0.13
     - 2
   * - MP1, MP2
     - 0.45
     - 0.13
     - 1
   * - MPH (access)
     - 0.3
     - 0.13
     - 2
   * - MPP1, MPP2 (precharge)
     - 0.25
     - 0.13
     - 1
   * - MPE (equaliser)
     - 0.15
     - 0.13
     - 1
   * - MPQ, MPQN (output PMOS)
     - 1.05
     - 0.13
     - 1
   * - MNQ, MNQN (output NMOS)
     - 0.15
     - 0.13
     - 1

5. Layout
=========

The view below is written by ``python3 -m gulrow.views.layout
build/gds/sense_amp.gds doc/sense_amp/layout.png`` with the kit's layer
colours. The NMOS row sits at the bottom in the substrate ring, the PMOS row
and the trio in the n-well at the top. SAE and PRE_N cross the cell on
Metal4 and SAE_N on Metal3, and the TAIL_N bar lies on Metal2 with a Metal3
part right of the centre tap. The floorplan
and the wiring are described in doc/sense_amp_layout.rst, and each
primitive's accepted size range in its section 7.

.. image:: sense_amp/layout.png

6. Results
==========

The table below gives every row of the specification with its limit, the
worst figure over the five corners and its margin. The figures come from a
whole run of ``signoff run signoff/sense_amp.toml`` on the sources of commit
aa31fed, in a clone of the project, on the extracted cell of the sizes of
section 4 and the routes of layout 7 (doc/sense_amp_attempts.rst,
section 10). The sense bench reads the cell through the extracted
column_mux with its second column idle, and the offset and supply-step
benches through two stand-in PMOS without mismatch. The run ended with
SIGNOFF OPEN, because the energy row is missed at ff, and its planted faults
were caught as configured.

.. list-table::
   :header-rows: 1
   :widths: 24 16 18 16 26

   * - Row
     - Limit
     - Worst (where)
     - Margin
     - State
   * - offset, abs(mean) + 3 sigma of 40 samples
     - 50 mV
     - 35.14 mV (tt)
     - 14.9 mV
     - met
   * - delay
     - 300 ps
     - 298.6 ps (ss)
     - 1.4 ps
     - met
   * - energy
     - 80 fJ
     - 81.80 fJ (ff)
     - -1.80 fJ
     - missed
   * - static current at 27 C
     - 50 nA
     - 3.14 nA (ff)
     - 46.9 nA
     - met
   * - supply step
     - 10 mV
     - 0.20 mV
     - 9.8 mV
     - met
   * - area
     - 40 um2
     - 39.984 um2
     - 0.016 um2
     - met
   * - pitch
     - 6.715 to 6.725 um
     - 6.72 um
     - 0.005 um
     - met

The offset figure is that of the cell alone. It leaves out the mismatch of
the read mux and the coupling of the half-selected cell of the other column
on the shared word line, and both add to the offset on the column pair.

DRC, LVS and extraction pass for the cell and for the column mux of the
sense bench. The table below gives the worse of the two data values at each
corner from the same run, and both supply-step shifts (rising and falling
step).

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Delay (ps)
     - Energy (fJ)
     - Static at 27 C (nA)
     - Supply-step shifts (mV)
   * - tt
     - 179.6
     - 66.7
     - 0.41
     - -0.20, +0.00
   * - ss
     - 298.6
     - 53.8
     - 0.06
     - -0.20, +0.00
   * - ff
     - 116.5
     - 81.8
     - 3.14
     - -0.20, +0.00
   * - sf
     - 178.8
     - 66.6
     - 0.44
     - +0.00, +0.00
   * - fs
     - 181.5
     - 66.8
     - 0.73
     - -0.20, +0.00

The energy row is missed at ff by 1.80 fJ. Each sense node carries the two
read PMOS drains of the column mux and its wiring, and the trio restores the
node that fell in every sense. Three attempts on the read mux and the cell
reached 80.71 fJ at best (doc/sense_amp_attempts.rst, section 11).

The planted faults that act on the figures are described in
doc/sense_amp_offset.rst, section 6. ``make mc RUNS=1000 SEED=0`` on the
sources of commit 6125608 gives 35.08 mV (mean -0.17 mV, sigma 11.64 mV),
within the design target of 36 mV with at most 3 mV of mean
(doc/sense_amp_offset.rst, section 2). The crossings of
doc/sense_amp_crossings.rst were run on the same cell.

7. Comparison with a differential amplifier
===========================================

The latch is compared with the current-mirror differential sense amplifier
of "Design of a Low Power Latch Based SRAM Sense Amplifier", section 3.2.1,
as the report does in section 4.3. The differential amplifier
(gulrow/blocks/diff_sense_amp.toml, netlist/diff_sense_amp.spice) has two
mirror-image current-mirror stages that share one tail switch gated by SAE,
and an inverting output stage on each side, so that both outputs are low
during precharge and one rises, as in the latch. Its input gates follow the
tail when SAE rises, so it needs its bitlines connected while it amplifies,
and the benches hold its read mux on (static_amp=1). Its offset search
decides each bisection trial by the sign of Q - Q_N, because a static
amplifier near its crossing never reaches full swing. It has no layout, so
its figures come from its schematic and the latch's from its extracted
netlist.

The table below was printed by ``make compare`` on the sources of commit
aa31fed, on the sizes of section 4, with both amplifiers on the same read
paths (the extracted column mux on the sense bench, the two stand-in PMOS
on the offset bench) and 20 fF load. It gives
the worse of the two data values at each corner, and the offset as
abs(mean) + 3 sigma over the 40 seeds of ``make mc SEED=0`` at tt.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Delay latch (ps)
     - Delay diff (ps)
     - Energy latch (fJ)
     - Energy diff (fJ)
     - Static latch (nA)
     - Static diff (nA)
   * - tt
     - 179.6
     - 368.0
     - 66.7
     - 262.1
     - 0.4
     - 59050
   * - ss
     - 298.6
     - 601.7
     - 53.8
     - 127.7
     - 2.9
     - 28749
   * - ff
     - 116.5
     - 257.3
     - 81.8
     - 508.4
     - 0.6
     - 109883
   * - sf
     - 178.8
     - 352.9
     - 66.6
     - 240.4
     - 0.4
     - 53414
   * - fs
     - 181.5
     - 405.0
     - 66.8
     - 283.5
     - 0.7
     - 64725

The offset at tt is 35.1 mV for the latch and 65.5 mV for the
differential amplifier. The latch is about twice as fast and takes between
a half and a sixth of the energy, because the differential amplifier draws its tail
current (about 59 uA at tt) for as long as SAE is high, while the latch
draws none once it has resolved. This agrees with the report's conclusion
in section 4.3 and chapter 5. The comparison gates nothing. The tail current
is held to a square-law hand calculation in tests/test_compare.py.

8. CI time
==========

One run of ``.ci/run`` on a clean clone of main at 4dfbb26, with an empty
HOME and restricted to two cores by ``taskset -c 0,1``, took 1582 s, of
which ``signoff run signoff/sense_amp.toml`` took 1164 s. CI must end within
60 minutes on two cores. The stages are given in doc/sense_amp_offset.rst,
section 7.

9. Open items
=============

Every row of the specification is met except energy, and so is the design
target of 36 mV offset over 1000 samples (section 6). The items below stay
in signoff/pending with their reasons.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Reason
   * - energy, at most 80 fJ
     - Missed at ff on the shipped column mux with 81.80 fJ, and at the ff
       crossing with wcs passives. The best of three attempts gave
       80.71 fJ and is not drawn (pending rows sense_amp:spec:energy and
       gulrow:r1:crossings, doc/sense_amp_attempts.rst, section 11).
   * - wiring budget of 6 fF
     - Not a row. The extraction holds 10.70 fF of wiring, and 4.4 fF of
       it sits in poly and 7.6 fF in poly and Metal1 inside the devices' own
       surroundings (pending row gulrow:r1:wiring_budget,
       doc/sense_amp_attempts.rst, sections 8 and 10).
