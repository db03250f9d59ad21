# ==============================================================================
# precharge.py  Bitline precharge layout and netlist generator
# ==============================================================================

import math
import pathlib

from .. import netlist, params as parameter_file
from ..primitives import column_strip, guard_ring, precharge
from ..tech import check_kit, rules as r
from ..tech.mos import assemble, HEAD, PMOS, Strip, draw_strip
from ..tech.route import PAD
from ..tech.sketch import Sketch
from . import precharge_circuit as circuit

PARAMETERS = pathlib.Path(__file__).resolve().parent / "precharge.toml"
COMMAND = "make netlist"


def snap(value):
    """A height rounded up to the manufacturing grid."""
    return math.ceil(value / r.GRID - 1e-6) * r.GRID


def load(path=PARAMETERS):
    return parameter_file.load(path, circuit.SIZED)


def write_netlist(params, path):
    text = netlist.subckt(params["cell"]["name"], circuit.PORTS, circuit.devices(params), COMMAND)
    return netlist.write(path, text)


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def strips(params):
    """The trio island with its origin (um), the n-well tie row and the least frame height."""
    devices, plan = params["devices"], params["floorplan"]
    precharge.check_column(devices)
    width, height = column_strip.frame(params["cell"])
    centre = width / 2

    # rows above the island up to the n-well tie, clear of its pSD, its Activ and its gate ends
    probe = Strip("pmos", *precharge.island(devices, plan, "PCH_N", "down", r.Cnt_e - r.Cnt_d), square=False)
    _, geometry = draw_strip(probe, "probe")
    widest = max(g.w for g in probe.gates)
    tallest = max(d["h"] for d in geometry["diffusions"])
    rise = snap(max(max(widest + r.pSD_i, tallest + r.pSD_c) + r.pSD_d1, tallest + r.Act_b,
                    widest + r.Gat_c + r.Gat_d))

    # Gate heads stand on the bottom edge. They reach down far enough to clear
    # the island's Metal1 straps and, with the PCH_N landing pad on Metal2,
    # the bitline vias under the n-well rail.
    strap = min(d["strap"][0] for d in geometry["diffusions"])
    reach = max(r.Cnt_e - r.Cnt_d, r.M1_b - strap, PAD + r.Mn_b - HEAD / 2 - precharge.column_via(rise))
    island_y = snap(max(HEAD + reach, r.NW_c, r.pSD_i))
    trio = Strip("pmos", *precharge.island(devices, plan, "PCH_N", "down", island_y - HEAD), square=False)

    least = island_y + rise + (height - guard_ring.row_edges(height)["vdd"])
    if height < least - 1e-9:
        raise ValueError(f"floorplan: the rows need a cell {least:.3f} um high, more than the frame's {height:.3f} um")
    return {
        "trio": (trio, (centre - geometry["length"] / 2, island_y)),
        "ties": guard_ring.well_row(width, height), "least": least,
        "width": width, "height": height, "centre": centre,
    }


def build_sketch(params, kit="ihp-sg13g2"):
    """The routing, tie row and well of the cell, in um, and the island to place as a template instance."""
    check_kit(kit)
    plan = params["floorplan"]
    placed = strips(params)
    width, height = placed["width"], placed["height"]
    sketch = Sketch(params["cell"]["name"])

    _, trio = draw_strip(*placed["trio"][:1], "trio", placed["trio"][1])
    ties = placed["ties"]
    sketch.extend(ties["sketch"])

    tracks = column_strip.bitlines(width, plan["bitline_inset"])
    precharge.route_column(sketch, trio, ties, width, height, tracks)
    sketch.box("prBoundary", 0, 0, width, height)
    return sketch, [(PMOS, "precharge_trio", *placed["trio"], "R0")]


def build_design(params, kit="ihp-sg13g2"):
    """The cell as a laygo2 design: the island template instance and one instance of routing."""
    return assemble(params["cell"]["name"], *build_sketch(params, kit))


# ------------------------------------------------------------------------------
# Devices as drawn
# ------------------------------------------------------------------------------

def drawn_devices(params):
    """Each device as the island draws it: {name: (total width, length, fingers, primitive)}."""
    found = {}
    for gate in strips(params)["trio"][0].gates:
        if gate.name in found:
            raise ValueError(f"{gate.name}: drawn twice")
        found[gate.name] = (gate.w, gate.l, 1, gate.primitive)
    return found
