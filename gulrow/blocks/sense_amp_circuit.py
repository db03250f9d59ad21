# ==============================================================================
# sense_amp_circuit.py  Latch sense amplifier devices and nets
# ==============================================================================

from .. import netlist

PORTS = ["BL", "BLB", "PRE_N", "SAE", "SAE_N", "Q", "Q_N", "VDD", "VSS"]

# ------------------------------------------------------------------------------
# Device table
# ------------------------------------------------------------------------------
# name, kind, d, g, s, size source, placing primitive

TABLE = [
    ("MND1", "nmos", "BL",     "VSS",   "TAIL_N", "MN1",  "diff_pair"),
    ("MN1",  "nmos", "BL",     "BLB",   "TAIL_N", "MN1",  "diff_pair"),
    ("MN2",  "nmos", "BLB",    "BL",    "TAIL_N", "MN2",  "diff_pair"),
    ("MND2", "nmos", "BLB",    "VSS",   "TAIL_N", "MN2",  "diff_pair"),
    ("MNT",  "nmos", "TAIL_N", "SAE",   "VSS",    "MNT",  "tail_switch"),
    ("MNQN", "nmos", "Q_N",    "BL",    "VSS",    "MNQN", "column_strip"),
    ("MNQ",  "nmos", "Q",      "BLB",   "VSS",    "MNQ",  "column_strip"),
    ("MP1",  "pmos", "BL",     "BLB",   "TAIL_P", "MP1",  "latch"),
    ("MP2",  "pmos", "BLB",    "BL",    "TAIL_P", "MP2",  "latch"),
    ("MPH",  "pmos", "TAIL_P", "SAE_N", "VDD",    "MPH",  "latch"),
    ("MPP1", "pmos", "BL",     "PRE_N", "VDD",    "MPP1", "precharge"),
    ("MPE",  "pmos", "BL",     "PRE_N", "BLB",    "MPE",  "precharge"),
    ("MPP2", "pmos", "BLB",    "PRE_N", "VDD",    "MPP2", "precharge"),
    ("MPQN", "pmos", "Q_N",    "BL",    "VDD",    "MPQN", "column_strip"),
    ("MPQ",  "pmos", "Q",      "BLB",   "VDD",    "MPQ",  "column_strip"),
]

SIZED = sorted({row[5] for row in TABLE})


def devices(params):
    """Every transistor of the cell with its nets and its size from the parameter file."""
    return netlist.devices(TABLE, params)
