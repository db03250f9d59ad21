# ==============================================================================
# bitcell.py  6T bitcell layout and netlist generator
# ==============================================================================

import math
import pathlib

from .. import netlist, params as parameter_file
from ..primitives import column_strip, guard_ring, latch
from ..tech import check_kit, rules as r
from ..tech.mos import assemble, NMOS, PMOS, Strip, clearance, draw_strip, layout_strip
from ..tech.sketch import Sketch
from . import bitcell_circuit as circuit

PARAMETERS = pathlib.Path(__file__).resolve().parent / "bitcell.toml"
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
    """The NMOS row and the PMOS row, each with its origin (um)."""
    devices, plan = params["devices"], params["floorplan"]
    width, height = column_strip.frame(params["cell"])
    centre = width / 2
    nmos_pair, pmos_pair = latch.cross_pair(devices)

    # PMOS row centred, its source widened by pair_spread and its strap no lower than the contact
    pmos = Strip("pmos", *pmos_pair, square=False, side_caps=(1,))
    pmos.spread = [0.0, plan["pair_spread"], 0.0]
    pgates, pdiffs, plength = layout_strip(pmos)
    pmos_x = centre - plength / 2

    # NMOS source widened until the pull-down gates line up with the pull-up gates
    nmos = Strip("nmos", *column_strip.access_row(devices, plan, nmos_pair), square=False)
    drain = plan["drain_spread"]
    nmos.spread = [0.0, drain, 0.0, drain, 0.0]
    ngates, ndiffs, _ = layout_strip(nmos)
    nmos.spread[2] = (pgates[1]["x0"] - pgates[0]["x1"]) - (ngates[2]["x0"] - ngates[1]["x1"])
    ngates, ndiffs, nlength = layout_strip(nmos)
    nmos_x = centre - nlength / 2

    # NMOS drain contacts in line with the PMOS drain contacts
    nmos.contacts = {}
    for index, pindex in ((1, 0), (3, 2)):
        x = pmos_x + pdiffs[pindex]["contact"] - nmos_x
        left, right = ngates[index - 1], ngates[index]
        low = left["x1"] + clearance(left["gate"], ndiffs[index]["h"]) + r.Cnt_a / 2
        high = right["x0"] - clearance(right["gate"], ndiffs[index]["h"]) - r.Cnt_a / 2
        if not low - 1e-9 <= x <= high + 1e-9:
            raise ValueError(f"floorplan: the {ndiffs[index]['net']} drain contact cannot line up with the PMOS one; "
                             f"change drain_spread")
        nmos.contacts[index] = x

    # rows as close as the ties, the well edge and the cross-couple wiring allow
    edges = guard_ring.row_edges(height)
    nmos_y = snap(max(edges["psd_top"] + r.pSD_j, edges["vss"] + r.Act_b, edges["vss"] + r.Gat_c + r.Gat_d))
    nmos_top = nmos_y + max(d["h"] for d in ndiffs)
    _, probe = draw_strip(pmos, "probe")
    strap = min(d["strap"][0] for d in probe["diffusions"] if d["net"] == "VDD")
    wiring = latch.pair_reach(plan["cross_rise"])
    pmos_y = snap(nmos_top + max(r.NW_d + r.NW_c, wiring["metal"] + r.M1_b - strap,
                                 wiring["poly"] + r.Gat_d, wiring["contact"] + r.Cnt_e))
    well_y = snap((nmos_top + r.NW_d + pmos_y - r.NW_c) / 2)

    # n-well tie clear of the PMOS row, its pSD and its gate ends
    pmos_top = pmos_y + max(d["h"] for d in pdiffs)
    widest = max(g.w for g in pmos.gates)
    tie_y = snap(max(pmos_y + max(widest + r.pSD_i, pmos_top - pmos_y + r.pSD_c) + r.pSD_d1,
                     pmos_top + r.Act_b, pmos_y + widest + r.Gat_c + r.Gat_d))
    least = tie_y + (height - edges["vdd"])
    if height < least - 1e-9:
        raise ValueError(f"floorplan: the rows need a cell {least:.3f} um high, more than the frame's {height:.3f} um")
    ties = guard_ring.draw(width, height, well_y, sides=False)
    return {
        "nmos": (nmos, (nmos_x, nmos_y)),
        "pmos": (pmos, (pmos_x, pmos_y)),
        "ties": ties, "least": least,
        "width": width, "height": height, "centre": centre,
    }


def build_sketch(params, kit="ihp-sg13g2"):
    """The routing, ties and well of the cell, in um, and the strips to place as template instances."""
    check_kit(kit)
    plan = params["floorplan"]
    placed = strips(params)
    width, height = placed["width"], placed["height"]
    sketch = Sketch(params["cell"]["name"])

    _, nmos = draw_strip(*placed["nmos"][:1], "nmos", placed["nmos"][1])
    _, pmos = draw_strip(*placed["pmos"][:1], "pmos", placed["pmos"][1])
    ties = placed["ties"]
    sketch.extend(ties["sketch"])

    column_strip.route_rails(sketch, nmos, pmos, ties)
    latch.route_pair(sketch, nmos, pmos, plan["head_reach"], plan["cross_rise"])
    column_strip.route_bitlines(sketch, nmos, width, height, plan["bitline_inset"])
    column_strip.route_word_line(sketch, nmos, width)
    sketch.box("prBoundary", 0, 0, width, height)

    instances = [
        (NMOS, "nmos_row", *placed["nmos"], "R0"),
        (PMOS, "pmos_row", *placed["pmos"], "R0"),
    ]
    return sketch, instances


def build_design(params, kit="ihp-sg13g2"):
    """The cell as a laygo2 design: strip template instances and one instance of routing."""
    return assemble(params["cell"]["name"], *build_sketch(params, kit))


# ------------------------------------------------------------------------------
# Devices as drawn
# ------------------------------------------------------------------------------

def drawn_devices(params):
    """Each device as the strips draw it: {name: (total width, length, fingers, primitive)}."""
    placed = strips(params)
    found = {}
    for gate in list(placed["nmos"][0].gates) + list(placed["pmos"][0].gates):
        if gate.name in found:
            raise ValueError(f"{gate.name}: drawn twice")
        found[gate.name] = (gate.w, gate.l, 1, gate.primitive)
    return found
