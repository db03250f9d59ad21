# ==============================================================================
# bitcell_circuit.py  6T bitcell devices and nets
# ==============================================================================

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
    found = []
    for name, kind, drain, gate, source, sized, primitive in TABLE:
        size = params["devices"][sized]
        body = "VSS" if kind == "nmos" else "VDD"
        found.append({"name": name, "kind": kind, "pins": {"d": drain, "g": gate, "s": source, "b": body},
                      "w": size["w"], "l": size["l"], "nf": size["nf"], "primitive": primitive})
    return found
