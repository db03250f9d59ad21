=======================================
Sense Amplifier at the Corner Crossings
=======================================

1. Crossings
============

Gulrow Architecture, section 1.1 names four corner crossings to be run once
beyond the five signed-off corners: ss at -40 C, ff at 125 C and 1.08 V, and
the passives at wcs against ff and at bcs against ss. These are not the whole
operating range, which allows every combination of 1.08 V to 1.32 V and
-40 C to 125 C with each MOS corner. The sense bench was run once on each of
the four, outside CI, on the extracted cell with the sizes of
doc/sense_amp_attempts.rst, attempt 6, and the routes of layout 7 (section
10 there), read through the extracted column_mux with its second column
idle, at commit aa31fed, by ``make crossings PARTS=sense``
(gulrow/crossings.py), which extracts the built layouts with ``signoff
extract`` and runs benches/sense.sp with the kit's corner sections for each
crossing.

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
     - 288.1
     - 52.3
     - 0.02
     - 0.0017
     - 0.36
   * - ff, 1.08 V, 125 C, bcs
     - 181.4
     - 56.4
     - 75.3
     - 0.0171
     - -0.11
   * - ff, 1.32 V, -40 C, wcs
     - 116.5
     - 81.8 (missed)
     - 0.58
     - 0.0063
     - -0.76
   * - ss, 1.08 V, 125 C, bcs
     - 298.6
     - 53.8
     - 2.92
     - 0.0024
     - 0.79

2. Results against the rows
===========================

Delay is met at the four crossings, with the least margin at ss and 125 C
(the signed-off ss corner). ss at -40 C is 10.5 ps faster than ss at 125 C,
so the cold crossing is not the slow one. Energy is missed at ff with wcs
passives (81.80 fJ), as at the signed-off ff corner, and met at the other
three. The static current row holds at 27 C, which no crossing is, so its
figure is given for information and not judged. At ff, 125 C and 1.08 V the
cell draws 75 nA after resolution, which is leakage at the hot corner.

The passives corner changes no figure of this cell. The cells hold no kit
resistor or capacitor, and the extraction gives plain wiring capacitance,
so ff with wcs gives the figures of ff with bcs, and ss with bcs those of ss
with wcs.

The energy row is signed off at the five corners only. It fails at 1.32 V
and 125 C at ff, sf and fs, and at ff, 1.32 V and 27 C, which are inside the
operating range but are not among the four crossings, so ``make crossings``
does not run them. Only the sense bench
was run at the crossings, not the offset and supply-step benches. The miss
at ff with wcs passives stands in signoff/pending as gulrow:r1:crossings,
beside sense_amp:spec:energy.
