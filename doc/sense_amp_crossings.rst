=======================================
Sense Amplifier at the Corner Crossings
=======================================

1. Crossings
============

The operating range of Gulrow Architecture, section 1.1 allows four corner
crossings beyond the five signed-off corners. The sense bench was run once on
each, outside CI, on the extracted cell with the sizes of
doc/sense_amp_attempts.rst, attempt 6, and the routes of layout 7 (section
10 there), at commit 6125608, by ``make crossings PARTS=sense``
(gulrow/crossings.py), which extracts the
built layout with ``signoff extract`` and runs benches/sense.sp with the
kit's corner sections for each crossing.

The table below lists the crossings and the worst of the two data values of
each figure.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Crossing
     - delay_ps (limit 300)
     - energy_fj (limit 80)
     - static_na
     - glitch_v
     - bitline_fj
   * - ss, 1.08 V, -40 C, wcs
     - 277.7
     - 51.0
     - 0.01
     - 0.0017
     - 0.39
   * - ff, 1.08 V, 125 C, bcs
     - 174.2
     - 55.0
     - 75.4
     - 0.0186
     - 0.00
   * - ff, 1.32 V, -40 C, wcs
     - 112.3
     - 79.8
     - 0.58
     - 0.0077
     - -0.60
   * - ss, 1.08 V, 125 C, bcs
     - 286.7
     - 52.5
     - 2.85
     - 0.0025
     - 0.72

2. Results against the rows
===========================

Delay and energy are met at every crossing, with the least delay margin at
ss and 125 C (the signed-off ss corner) and the least energy margin at ff
with wcs passives (79.85 fJ, the figure of the signed-off ff corner). ss at
-40 C is 9.0 ps faster than ss at 125 C, so the cold crossing is not the
slow one. The static current row holds at 27 C, which no crossing is, so its
figure is given for information and not judged. At ff, 125 C and 1.08 V the
cell draws 75 nA after resolution, which is leakage at the hot corner.

The passives corner changes no figure of this cell. The cell holds no kit
resistor or capacitor, and the extraction gives plain wiring capacitance,
so ff with wcs gives the figures of ff with bcs, and ss with bcs those of ss
with wcs.

Only the sense bench was run at the crossings, not the offset and
supply-step benches. No row is missed at a crossing, so gulrow:r1:crossings
is no longer in signoff/pending.
