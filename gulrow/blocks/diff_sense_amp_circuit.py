# ==============================================================================
# diff_sense_amp_circuit.py  Differential sense amplifier devices and nets
# ==============================================================================

from .. import netlist

PORTS = ["BL", "BLB", "PRE_N", "SAE", "SAE_N", "Q", "Q_N", "VDD", "VSS"]

# ------------------------------------------------------------------------------
# Device table
# ------------------------------------------------------------------------------
# name, kind, d, g, s, size source
#
# Each amplifier's output node sits at VDD while PRE_N is low and falls when
# its own side wins, so both outputs are low before SAE and exactly one rises.
# SAE_N is not used inside the cell.

TABLE = [
    ("MNA1", "nmos", "REF_Q",  "BLB",   "TAIL",   "MNA1"),
    ("MNA2", "nmos", "AMP_Q",  "BL",    "TAIL",   "MNA2"),
    ("MNB1", "nmos", "REF_QN", "BL",    "TAIL",   "MNB1"),
    ("MNB2", "nmos", "AMP_QN", "BLB",   "TAIL",   "MNB2"),
    ("MNT",  "nmos", "TAIL",   "SAE",   "VSS",    "MNT"),
    ("MPA1", "pmos", "REF_Q",  "REF_Q", "VDD",    "MPA1"),
    ("MPA2", "pmos", "AMP_Q",  "REF_Q", "VDD",    "MPA2"),
    ("MPB1", "pmos", "REF_QN", "REF_QN", "VDD",   "MPB1"),
    ("MPB2", "pmos", "AMP_QN", "REF_QN", "VDD",   "MPB2"),
    ("MPRA", "pmos", "AMP_Q",  "PRE_N", "VDD",    "MPRA"),
    ("MPRB", "pmos", "AMP_QN", "PRE_N", "VDD",    "MPRB"),
    ("MNQ",  "nmos", "Q",      "AMP_Q", "VSS",    "MNQ"),
    ("MPQ",  "pmos", "Q",      "AMP_Q", "VDD",    "MPQ"),
    ("MNQN", "nmos", "Q_N",    "AMP_QN", "VSS",   "MNQN"),
    ("MPQN", "pmos", "Q_N",    "AMP_QN", "VDD",   "MPQN"),
]

SIZED = sorted({row[5] for row in TABLE})


def devices(params):
    """Every transistor of the cell with its nets and its size from the parameter file."""
    return netlist.devices(TABLE, params)
