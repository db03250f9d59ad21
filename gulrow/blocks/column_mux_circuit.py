# ==============================================================================
# column_mux_circuit.py  2:1 column mux devices and nets
# ==============================================================================

from .. import netlist

PORTS = ["BL0", "BLB0", "BL1", "BLB1", "SEL_N0", "SEL_N1", "WSEL0", "WSEL1",
         "SBL", "SBLB", "WD", "WDB", "VDD", "VSS"]

# ------------------------------------------------------------------------------
# Device table
# ------------------------------------------------------------------------------
# name, kind, d, g, s, size source, placing primitive
# The read mux is a PMOS pass pair from each column to the sense nodes, the
# write mux an NMOS pass pair from the write lines to each column.

TABLE = [
    ("MPR0",  "pmos", "SBL",  "SEL_N0", "BL0",  "MPR0",  "column_strip"),
    ("MPRB0", "pmos", "SBLB", "SEL_N0", "BLB0", "MPRB0", "column_strip"),
    ("MPR1",  "pmos", "SBL",  "SEL_N1", "BL1",  "MPR1",  "column_strip"),
    ("MPRB1", "pmos", "SBLB", "SEL_N1", "BLB1", "MPRB1", "column_strip"),
    ("MNW0",  "nmos", "BL0",  "WSEL0",  "WD",   "MNW0",  "column_strip"),
    ("MNWB0", "nmos", "BLB0", "WSEL0",  "WDB",  "MNWB0", "column_strip"),
    ("MNW1",  "nmos", "BL1",  "WSEL1",  "WD",   "MNW1",  "column_strip"),
    ("MNWB1", "nmos", "BLB1", "WSEL1",  "WDB",  "MNWB1", "column_strip"),
]

SIZED = sorted({row[5] for row in TABLE})


def devices(params):
    """Every transistor of the cell with its nets and its size from the parameter file."""
    return netlist.devices(TABLE, params)
