# ==============================================================================
# precharge_circuit.py  Bitline precharge devices and nets
# ==============================================================================

from .. import netlist

PORTS = ["BL", "BLB", "PCH_N", "VDD"]

# ------------------------------------------------------------------------------
# Device table
# ------------------------------------------------------------------------------
# name, kind, d, g, s, size source, placing primitive

TABLE = [
    ("MPP1", "pmos", "BL",  "PCH_N", "VDD", "MPP1", "precharge"),
    ("MPE",  "pmos", "BL",  "PCH_N", "BLB", "MPE",  "precharge"),
    ("MPP2", "pmos", "BLB", "PCH_N", "VDD", "MPP2", "precharge"),
]

SIZED = sorted({row[5] for row in TABLE})


def devices(params):
    """Every transistor of the cell with its nets and its size from the parameter file."""
    return netlist.devices(TABLE, params)
