===========================
laygo2 Fallbacks to KLayout
===========================

1. GDS export
=============

Every Gulrow block is placed and routed on laygo2 0.6.9 grids, and its GDS is
written through klayout.db by gulrow/tech/gds.py. The gdspy exporter of
laygo2 0.6.9 skips instance transforms, paths and text, so a cell written
through it would have its mirrored instances drawn unmirrored, and would lack
its wires and its port labels. laygo2 has no KLayout exporter of its own, so
the writer is project code with its own tests.

2. Shapes drawn with klayout.db
===============================

The table in this section lists each shape that a generator draws with
klayout.db instead of laygo2, with the reason that laygo2 cannot express it.
