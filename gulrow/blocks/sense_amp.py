# ==============================================================================
# sense_amp.py  Latch sense amplifier layout and netlist generator
# ==============================================================================

import dataclasses
import pathlib

from .. import netlist, params as parameter_file
from ..primitives import column_strip, diff_pair, guard_ring, latch, precharge, tail_switch
from ..tech import check_kit, rules as r
from ..tech.mos import assemble, CONTACTED, NMOS, PMOS, Strip, draw_strip, layout_strip
from ..tech.sketch import Sketch
from . import sense_amp_circuit as circuit

PARAMETERS = pathlib.Path(__file__).resolve().parent / "sense_amp.toml"
COMMAND = "make netlist"
BREAK = r.Act_b                       # space between the two PMOS halves
PRIMITIVES = (diff_pair, tail_switch, latch, precharge, column_strip)


def load(path=PARAMETERS):
    return parameter_file.load(path, circuit.SIZED)


def write_netlist(params, path):
    text = netlist.subckt(params["cell"]["name"], circuit.PORTS, circuit.devices(params), COMMAND)
    return netlist.write(path, text)


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

SWAP = {"BL": "BLB", "BLB": "BL", "Q": "Q_N", "Q_N": "Q"}


def mirror(geometry, axis):
    """Geometry of a strip drawn as the mirror image of another about x = axis."""
    flip = lambda x: 2 * axis - x
    gates = [{**g, "x": flip(g["x"]), "left": flip(g["right"]), "right": flip(g["left"]),
              **({"head_x": flip(g["head_x"])} if "head_x" in g else {})} for g in geometry["gates"]]
    diffusions = [{**d, "x": flip(d["x"]), "left": flip(d["right"]), "right": flip(d["left"])} for d in geometry["diffusions"]]
    return {"gates": gates, "diffusions": diffusions, "length": geometry["length"]}


def strips(params):
    """The NMOS strip, the left PMOS half and the trio island, each with its origin (um)."""
    devices, plan = params["devices"], params["floorplan"]
    for primitive in PRIMITIVES:
        primitive.check(devices)
    width, height = column_strip.frame(params["cell"])
    centre = width / 2

    nmos = Strip("nmos", *column_strip.nmos_row(devices, plan, diff_pair.segment(devices, plan), tail_switch.fingers(devices, plan)))
    nmos.square = (0, len(nmos.nets) - 1)
    pmos = Strip("pmos", *latch.pmos_half(devices, plan))
    trio = Strip("pmos", *precharge.island(devices, plan), square=False)

    # centre tail diffusion widened until each latch NMOS gate lines up with its PMOS gate
    _, pdiffs, _ = layout_strip(pmos)
    latch_right = centre - BREAK / 2 - (pdiffs[-1]["x1"] - pdiffs[-1]["x0"])
    gates, diffusions, _ = layout_strip(nmos)
    middle = len(nmos.nets) // 2
    nmos.spread = [0.0] * len(nmos.nets)
    nmos.spread[middle] = 2 * (centre - latch_right) - (diffusions[middle]["x1"] - diffusions[middle]["x0"])
    gates, ndiffs, length = layout_strip(nmos)
    nmos_x = centre - length / 2

    # supply diffusion of the PMOS half widened until the output gates line up
    output_x = nmos_x + gates[0]["x0"]
    pgates, _, plength = layout_strip(pmos)
    pmos.spread = [0.0] * len(pmos.nets)
    pmos.spread[1] = (centre - BREAK / 2 - plength) - (output_x - pgates[0]["x0"])
    _, pdiffs, plength = layout_strip(pmos)
    pmos_x = centre - BREAK / 2 - plength
    pmos.contacts = {1: pdiffs[1]["x0"] + r.Cnt_f + r.Cnt_a / 2}

    # both rows clear of the well boundary
    nmos_top = plan["nmos_y"] + max(d["h"] for d in ndiffs)
    if nmos_top + r.NW_d > plan["well_y"] + 1e-9:
        raise ValueError(f"floorplan: the NMOS row reaches {nmos_top:.3f} um, closer than NW_d to the well at "
                         f"{plan['well_y']:.3f} um; the NMOS widths must stay under {plan['well_y'] - r.NW_d - plan['nmos_y']:.3f} um")
    if plan["pmos_y"] - r.NW_c < plan["well_y"] - 1e-9:
        raise ValueError(f"floorplan: pmos_y {plan['pmos_y']:.3f} um leaves less than NW_c inside the well at {plan['well_y']:.3f} um")

    # trio island as high as the comb and the n-well tie allow
    _, tdiffs, tlength = layout_strip(trio)
    widest = max(g.w for g in trio.gates)
    tallest = max(d["h"] for d in tdiffs)
    ring_bottom = height - r.NW_e - CONTACTED
    trio_y = ring_bottom - max(widest + r.pSD_i + r.pSD_d1, tallest + 2 * r.Gat_d + precharge.COMB)
    pmos_top = plan["pmos_y"] + max(d["h"] for d in pdiffs)
    if pmos_top + r.Gat_c + r.Gat_d > trio_y + 1e-9:
        raise ValueError(f"floorplan: the PMOS row reaches {pmos_top:.3f} um, so the trio island at {trio_y:.3f} um "
                         f"has no room; the PMOS widths must stay under {trio_y - r.Gat_c - r.Gat_d - plan['pmos_y']:.3f} um")
    return {
        "nmos": (nmos, (nmos_x, plan["nmos_y"])),
        "pmos": (pmos, (pmos_x, plan["pmos_y"])),
        "trio": (trio, (centre - tlength / 2, trio_y)),
        "width": width, "height": height, "centre": centre,
    }


def build_sketch(params, kit="ihp-sg13g2"):
    """The routing, ring and wells of the cell, in um, and the strips to place as template instances."""
    check_kit(kit)
    plan = params["floorplan"]
    placed = strips(params)
    width, height, centre = placed["width"], placed["height"], placed["centre"]
    sketch = Sketch(params["cell"]["name"])
    half = Sketch("left_half")

    _, nmos = draw_strip(*placed["nmos"][:1], "nmos", placed["nmos"][1])
    _, pmos = draw_strip(*placed["pmos"][:1], "pmos", placed["pmos"][1])
    _, trio = draw_strip(*placed["trio"][:1], "trio", placed["trio"][1])
    pmos_right = mirror(pmos, centre)

    ring = guard_ring.draw(width, height, plan["well_y"])
    sketch.extend(ring["sketch"])

    # tracks over the NMOS strip and in the gap
    bottom = plan["nmos_y"]
    tail_track, low_track = bottom + plan["tail_track"], bottom + plan["low_track"]
    head_top = max(p["head"][1] for p in nmos["gates"] if p["gate"].head == "up")
    link = head_top + r.M1_b + r.M1_a / 2 + 0.01

    lines = plan["control_metal"]
    diff_pair.route_dummies(half, nmos, ring)
    diff_pair.route_tail(sketch, nmos, tail_track, plan["tail_metal"], plan["tail_upper"], plan["tail_reach"])
    diff_pair.route_cross(sketch, nmos, low_track)
    column_strip.route_balance(sketch, nmos, low_track, bottom + plan["balance_y"])
    tail_switch.route(sketch, nmos, width, lines["SAE"])
    column_strip.route_outputs(half, nmos, pmos, low_track)
    column_strip.route_supplies(half, nmos, pmos, ring, plan["source_jog"])
    latch.route_half(half, nmos, pmos, link)
    latch.route_access(sketch, [pmos, pmos_right], width, lines["SAE_N"])
    latch.route_source(sketch, [pmos, pmos_right], plan["pmos_y"] + 0.5)
    precharge.route(sketch, half, trio, pmos, ring, width, height, lines["PRE_N"])

    sketch.extend(half)
    sketch.extend(half.mirrored(centre, SWAP))
    sketch.box("prBoundary", 0, 0, width, height)

    (pmos_strip, (pmos_x, pmos_y)) = placed["pmos"]
    instances = [
        (NMOS, "nmos_strip", *placed["nmos"], "R0"),
        (PMOS, "pmos_left", pmos_strip, (pmos_x, pmos_y), "R0"),
        (PMOS, "pmos_right", pmos_strip, (2 * centre - pmos_x, pmos_y), "MY"),
        (PMOS, "precharge_trio", *placed["trio"], "R0"),
    ]
    return sketch, instances


def build_design(params, kit="ihp-sg13g2"):
    """The cell as a laygo2 design: strip template instances and one instance of routing."""
    return assemble(params["cell"]["name"], *build_sketch(params, kit))


# ------------------------------------------------------------------------------
# Devices as drawn
# ------------------------------------------------------------------------------

MIRRORED = {"MPQN": "MPQ", "MPHa": "MPHb", "MP1": "MP2"}
FINGERS = {"MNTa": "MNT", "MNTb": "MNT", "MPHa": "MPH", "MPHb": "MPH"}


def drawn_devices(params):
    """Each device as the strips draw it: {name: (total width, length, fingers, primitive)}."""
    placed = strips(params)
    gates = list(placed["nmos"][0].gates) + list(placed["trio"][0].gates)
    for gate in placed["pmos"][0].gates:
        gates += [gate, dataclasses.replace(gate, name=MIRRORED[gate.name])]
    found = {}
    for gate in gates:
        name = FINGERS.get(gate.name, gate.name)
        width, length, fingers, primitive = found.get(name, (0.0, gate.l, 0, gate.primitive))
        if (length, primitive) != (gate.l, gate.primitive):
            raise ValueError(f"{name}: fingers drawn with different lengths or by different primitives")
        found[name] = (round(width + gate.w, 6), length, fingers + 1, primitive)
    return found
