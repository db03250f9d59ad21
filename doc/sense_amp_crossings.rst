=======================================
Sense Amplifier at the Corner Crossings
=======================================

1. Crossings
============

The operating range of Gulrow Architecture, section 1.1 allows four corner
crossings beyond the five signed-off corners. The sense bench was run once on
each, outside CI, on the extracted cell with the sizes of
doc/sense_amp_attempts.rst, attempt 5, by ``make crossings`` (gulrow/crossings.py), which extracts the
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
     - 280.5
     - 53.5
     - 0.01
     - 0.0018
     - 0.52
   * - ff, 1.08 V, 125 C, bcs
     - 174.3
     - 57.9
     - 75.9
     - 0.0234
     - 0.08
   * - ff, 1.32 V, -40 C, wcs
     - 112.7
     - 84.0
     - 0.58
     - 0.0108
     - -0.57
   * - ss, 1.08 V, 125 C, bcs
     - 288.3
     - 55.2
     - 2.88
     - 0.0031
     - 0.92

2. Results against the rows
===========================

Delay is met at every crossing, with the least margin at ss and 125 C (the
signed-off ss corner). ss at -40 C is 7.9 ps faster than ss at 125 C, so the
cold crossing is not the slow one. Energy is missed at ff with wcs passives
(84.0 fJ), as it is at the signed-off ff corner, and this miss stays on the
pending row of the energy row. The static current row holds at 27 C, which no
crossing is, so its figure is given for information and not judged. At ff,
125 C and 1.08 V the cell draws 76 nA after resolution, which is leakage at
the hot corner.

The passives corner changes no figure of this cell. The cell holds no kit
resistor or capacitor, and the extraction gives plain wiring capacitance,
so ff with wcs gives the figures of ff with bcs, and ss with bcs those of ss
with wcs.

Only the sense bench was run at the crossings, not the offset and
supply-step benches. gulrow:r1:crossings stays in signoff/pending because of
the energy miss at ff with wcs passives.
