# ==============================================================================
# bitcell_circuit.py  6T bitcell devices and nets
# ==============================================================================

from .. import netlist

PORTS = ["BL", "BLB", "WL", "VDD", "VSS"]

# ------------------------------------------------------------------------------
# Device table
# ------------------------------------------------------------------------------
# name, kind, d, g, s, size source, placing primitive

TABLE = [
    ("MPG1", "nmos", "BL",  "WL", "Q",   "MPG1", "column_strip"),
    ("MPD1", "nmos", "Q",   "QB", "VSS", "MPD1", "latch"),
    ("MPD2", "nmos", "QB",  "Q",  "VSS", "MPD2", "latch"),
    ("MPG2", "nmos", "BLB", "WL", "QB",  "MPG2", "column_strip"),
    ("MPU1", "pmos", "Q",   "QB", "VDD", "MPU1", "latch"),
    ("MPU2", "pmos", "QB",  "Q",  "VDD", "MPU2", "latch"),
]

SIZED = sorted({row[5] for row in TABLE})


def devices(params):
    """Every transistor of the cell with its nets and its size from the parameter file."""
    return netlist.devices(TABLE, params)
