# ==============================================================================
# write_driver_circuit.py  Write driver devices and nets
# ==============================================================================

from .. import netlist

PORTS = ["DIN", "WE", "WD", "WDB", "VDD", "VSS"]

# ------------------------------------------------------------------------------
# Device table
# ------------------------------------------------------------------------------
# name, kind, d, g, s, size source, placing primitive
# WDB = NAND(WE, DIN) and WD = NAND(WE, DIN_N): with WE high, a 1 pulls WDB
# low and a 0 pulls WD low; with WE low both write lines stay at VDD.

TABLE = [
    ("MPI",  "pmos", "DIN_N", "DIN",   "VDD",   "MPI",  "column_strip"),
    ("MNI",  "nmos", "DIN_N", "DIN",   "VSS",   "MNI",  "column_strip"),
    ("MPA1", "pmos", "WD",    "WE",    "VDD",   "MPA1", "column_strip"),
    ("MPA2", "pmos", "WD",    "DIN_N", "VDD",   "MPA2", "column_strip"),
    ("MNA1", "nmos", "WD",    "WE",    "WD_X",  "MNA1", "column_strip"),
    ("MNA2", "nmos", "WD_X",  "DIN_N", "VSS",   "MNA2", "column_strip"),
    ("MPB1", "pmos", "WDB",   "WE",    "VDD",   "MPB1", "column_strip"),
    ("MPB2", "pmos", "WDB",   "DIN",   "VDD",   "MPB2", "column_strip"),
    ("MNB1", "nmos", "WDB",   "WE",    "WDB_X", "MNB1", "column_strip"),
    ("MNB2", "nmos", "WDB_X", "DIN",   "VSS",   "MNB2", "column_strip"),
]

SIZED = sorted({row[5] for row in TABLE})


def devices(params):
    """Every transistor of the cell with its nets and its size from the parameter file."""
    return netlist.devices(TABLE, params)
