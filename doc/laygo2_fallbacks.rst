===========================
laygo2 Fallbacks to KLayout
===========================

1. GDS export
=============

Every Gulrow block is a laygo2 0.6.9 design. Its device strips are instances of
the laygo2 templates in gulrow/tech/mos.py, and its ring and wiring are laygo2
rectangles, pins and texts in one virtual instance. The GDS is written through
klayout.db by gulrow/tech/gds.py. The gdspy exporter of laygo2 0.6.9 skips
instance transforms, paths and text, so a cell written through it would have
its mirrored PMOS half drawn unmirrored, and would lack its port labels. laygo2
has no KLayout exporter of its own, so the writer is project code with its own
tests (tests/test_tech.py).

2. Grids
========

The laygo2 placement grid of gulrow/tech/grids.py (0.56 um across) holds the
width of a column strip to whole placement tracks. The devices inside a strip
are placed by the contacted pitch of their own gate length (0.51 um at
0.13 um, 0.56 um at 0.18 um) and by the widened diffusions that align the two
rows, so their wires lie off any single routing grid. The wires are therefore
placed from the strip geometry with the rule values of gulrow/tech/rules.py,
and laygo2's grid routing is not used.

The bitcell is placed the same way. Its NMOS and PMOS rows are strip template
instances whose pull-down and pull-up gates are brought in line by widening the
source diffusions. The BL and BLB tracks on Metal2 lie at the bitline inset of
its parameter file inside the column edges, so that the tracks of two abutted
columns stay Mn_b apart, and the cross-couple heads and wires are placed from
the strip geometry.

3. Shapes drawn with klayout.db
===============================

No generator draws a shape with klayout.db. The writer only merges the
rectangles of each layer before it writes them.
