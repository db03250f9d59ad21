# ==============================================================================
# write_driver.py  Write driver layout and netlist generator
# ==============================================================================

import math
import pathlib

from .. import netlist, params as parameter_file
from ..primitives import column_strip, guard_ring
from ..tech import check_kit, rules as r
from ..tech.mos import HEAD, NMOS, PMOS, Strip, assemble, draw_strip, layout_strip, via
from ..tech.route import PAD, WIDTH, control_line, path, stack, wire
from ..tech.sketch import Sketch
from . import write_driver_circuit as circuit

PARAMETERS = pathlib.Path(__file__).resolve().parent / "write_driver.toml"
COMMAND = "make netlist"

# Devices of each strip from left to right, after the net of its first
# diffusion. The NAND gate of WD stands left of the cell's axis, and the data
# inverter shares its supply diffusions with the NAND gate of WDB right of it.
ORDER = {
    "left_n":  ("WD",    ["MNA1", "MNA2"]),
    "left_p":  ("VDD",   ["MPA1", "MPA2"]),
    "right_n": ("DIN_N", ["MNI", "MNB2", "MNB1"]),
    "right_p": ("DIN_N", ["MPI", "MPB2", "MPB1"]),
}
HEADS = ("MNA1", "MNA2", "MNB1")      # gates with a contact head in the gap between the rows
VIA_HALF = r.V1_a / 2 + r.Mn_c1       # half side of a via landing pad, 0.145 um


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

def make_strip(devices, key, reach=0.0):
    kind = "nmos" if key.endswith("_n") else "pmos"
    first, names = ORDER[key]
    heads = {name: ("up", reach, 0.0) for name in names if name in HEADS}
    return Strip(kind, *column_strip.chain(circuit.TABLE, devices, names, first, heads))


def align(lower, upper):
    """Spread the narrower diffusion of each NMOS and PMOS pair until every gate and both ends are in line."""
    lower.spread = [0.0] * len(lower.nets)
    upper.spread = [0.0] * len(upper.nets)
    for index in range(len(lower.nets)):
        ngates, ndiffs, _ = layout_strip(lower)
        pgates, pdiffs, _ = layout_strip(upper)
        if index < len(lower.gates):
            offset = ngates[index]["x0"] - pgates[index]["x0"]
        else:
            offset = ndiffs[-1]["x1"] - pdiffs[-1]["x1"]
        if offset > 0:
            upper.spread[index] += offset
        else:
            lower.spread[index] -= offset
    return layout_strip(lower)[2]


def strips(params):
    """The NMOS and PMOS strips of both sides, each with its origin (um), and the heights of the rows."""
    devices, plan = params["devices"], params["floorplan"]
    column_strip.check_driver(devices)
    width, height = column_strip.frame(params["cell"])
    centre = width / 2

    # strips without heads, to find how far the heads stand above the NMOS row
    probe = {key: make_strip(devices, key) for key in ORDER}
    rise = {key: max(d["h"] for d in layout_strip(probe[key])[1]) for key in ORDER}
    nmos_top = max(rise["left_n"], rise["right_n"])
    strap_top = max(d["strap"][1] for key in ("left_n", "right_n") for d in draw_strip(probe[key], "probe")[1]["diffusions"])
    head = snap(max(strap_top + r.M1_b, nmos_top + r.Cnt_e - r.Cnt_d))

    # strips with heads at one height, gates in line across the rows
    found = {}
    for side in ("left", "right"):
        lower = make_strip(devices, f"{side}_n", head - rise[f"{side}_n"])
        upper = make_strip(devices, f"{side}_p")
        length = align(lower, upper)
        found[side] = (lower, upper, length)

    # both sides centre_gap apart about the axis
    gap = plan["centre_gap"]
    if gap < r.Act_b - 1e-9:
        raise ValueError(f"floorplan: centre_gap {gap:g} um is under Act_b")
    origin = {"left": centre - gap / 2 - found["left"][2], "right": centre + gap / 2}

    # rows as close as the ties, the well edges and the heads allow
    edges = guard_ring.row_edges(height)
    nmos_y = snap(max(edges["psd_top"] + r.pSD_j, edges["vss"] + r.Act_b, edges["vss"] + r.Gat_c + r.Gat_d))
    head_y = nmos_y + head
    upper_strips = [found[side][1] for side in found]
    geometry = [draw_strip(strip, "probe")[1] for strip in upper_strips]
    strap_bottom = min(d["strap"][0] for g in geometry for d in g["diffusions"])
    line = head_y + HEAD / 2 + WIDTH["Metal3"] / 2
    pmos_y = snap(max(nmos_y + nmos_top + r.NW_d + r.NW_c, head_y + HEAD + r.Gat_d,
                      head_y + r.Cnt_d + r.Cnt_a + r.Cnt_e, head_y + HEAD + r.M1_b - strap_bottom,
                      line + r.Mn_b - strap_bottom))
    well_y = snap((nmos_y + nmos_top + r.NW_d + pmos_y - r.NW_c) / 2)

    # n-well tie clear of the PMOS row, its pSD and its gate ends
    widest = max(g.w for strip in upper_strips for g in strip.gates)
    tallest = max(rise["left_p"], rise["right_p"])
    tie_y = snap(max(pmos_y + max(widest + r.pSD_i, tallest + r.pSD_c) + r.pSD_d1,
                     pmos_y + tallest + r.Act_b, pmos_y + widest + r.Gat_c + r.Gat_d))
    least = tie_y + (height - edges["vdd"])
    if height < least - 1e-9:
        raise ValueError(f"floorplan: the rows need a cell {least:.3f} um high, more than the frame's {height:.3f} um")
    ties = guard_ring.draw(width, height, well_y, sides=False)
    return {
        **{f"{side}_n": (found[side][0], (origin[side], nmos_y)) for side in found},
        **{f"{side}_p": (found[side][1], (origin[side], pmos_y)) for side in found},
        "ties": ties, "least": least, "head_y": head_y,
        "width": width, "height": height, "centre": centre,
    }


def by_net(geometry, net):
    return [d for d in geometry["diffusions"] if d["net"] == net]


def by_name(geometry, name):
    return next(g for g in geometry["gates"] if g["gate"].name == name)


def write_line_ends(lower, upper, net, low):
    """Via points of a write line on its NMOS drain, at the low or the high end of the strap, and on its PMOS drain."""
    drain, shared = by_net(lower, net)[0], by_net(upper, net)[0]
    n_y = drain["strap"][0] + VIA_HALF if low else drain["strap"][1] - VIA_HALF
    p_y = shared["strap"][0] + VIA_HALF
    return drain["x"], n_y, shared["x"], p_y


def build_sketch(params, kit="ihp-sg13g2"):
    """The routing, ties and well of the cell, in um, and the strips to place as template instances."""
    check_kit(kit)
    plan = params["floorplan"]
    placed = strips(params)
    width, height = placed["width"], placed["height"]
    sketch = Sketch(params["cell"]["name"])
    drawn = {key: draw_strip(placed[key][0], key, placed[key][1])[1] for key in ORDER}
    left_n, left_p, right_n, right_p = (drawn[key] for key in ORDER)
    ties = placed["ties"]
    sketch.extend(ties["sketch"])
    y = placed["head_y"] + HEAD / 2

    # supplies, gate lines and one pSD over both PMOS strips
    lower = {"diffusions": left_n["diffusions"] + right_n["diffusions"]}
    upper = {"diffusions": left_p["diffusions"] + right_p["diffusions"]}
    column_strip.route_rails(sketch, lower, upper, ties)
    column_strip.join_gates(sketch, left_n, left_p)
    column_strip.join_gates(sketch, right_n, right_p)
    left, right = placed["left_p"][1], placed["right_p"][1]
    top = max(max(g["top"] for g in left_p["gates"] + right_p["gates"]) + r.pSD_i,
              max(d["top"] for d in upper["diffusions"]) + r.pSD_c)
    sketch.box("pSD", left[0] - r.pSD_c, left[1] - r.pSD_i, right[0] + right_p["length"] + r.pSD_c, top)

    # WE heads out to a tap beyond each end, one Metal2 pad clear of the write line
    outer = PAD + r.Mn_b
    taps = []
    for name, geometry, drain, sign in (("MNA1", left_n, "WD", -1), ("MNB1", right_n, "WDB", 1)):
        x = by_net(geometry, drain)[0]["x"] + sign * outer
        wire(sketch, "Metal1", by_name(geometry, name)["head_x"], y, x, y, "WE")
        taps.append(x)
    control_line(sketch, taps, y, "WE", width)

    # DIN_N from the inverter drains to the head of MNA2
    n_out, p_out = by_net(right_n, "DIN_N")[0], by_net(right_p, "DIN_N")[0]
    path(sketch, "Metal1", [(n_out["x"], sum(n_out["strap"]) / 2), (n_out["x"], y), (p_out["x"], y),
                            (p_out["x"], sum(p_out["strap"]) / 2)], "DIN_N")
    wire(sketch, "Metal1", by_name(left_n, "MNA2")["head_x"], y, n_out["x"], y, "DIN_N")

    # DIN from the bottom edge to a poly bridge over the two DIN gate lines
    x, _ = column_strip.bridge(sketch, by_name(right_n, "MNI"), by_name(right_n, "MNB2"), placed["head_y"], "DIN")
    via(sketch, "Metal1", x, y, "DIN")
    wire(sketch, "Metal2", x, WIDTH["Metal2"] / 2, x, y, "DIN")
    sketch.pin("Metal2", x - WIDTH["Metal2"] / 2, 0, x + WIDTH["Metal2"] / 2, 0.4, "DIN")

    # WD and WDB over Metal2 from the NMOS drain to the PMOS drain, each up to Metal4 at its own height
    for net, n_strip, p_strip, low in (("WD", left_n, left_p, False), ("WDB", right_n, right_p, True)):
        n_x, n_y, p_x, p_y = write_line_ends(n_strip, p_strip, net, low)
        via(sketch, "Metal1", n_x, n_y, net)
        via(sketch, "Metal1", p_x, p_y, net)
        path(sketch, "Metal2", [(n_x, n_y), (n_x, y), (p_x, y), (p_x, p_y)], net)
        x, line = (n_x, n_y) if low else (p_x, p_y)
        stack(sketch, x, line, "Metal2", "Metal4", net, pad="wide")
        wire(sketch, "Metal4", WIDTH["Metal4"] / 2, line, width - WIDTH["Metal4"] / 2, line, net)
        sketch.pin("Metal4", width / 2 - 0.2, line - WIDTH["Metal4"] / 2, width / 2 + 0.2, line + WIDTH["Metal4"] / 2, net)
    sketch.box("prBoundary", 0, 0, width, height)

    # Metal2 clear of the bitlines and of the sense amplifier's inputs
    tracks = [x + column * params["cell"]["column_pitch"] for column in range(params["cell"]["columns"])
              for x in column_strip.bitlines(params["cell"]["column_pitch"], plan["bitline_inset"])]
    column_strip.clear_of_tracks(sketch, "Metal2", tracks + list(plan["sense_tracks"]), WIDTH["Metal2"])

    instances = [
        (NMOS, "left_n", *placed["left_n"], "R0"),
        (PMOS, "left_p", *placed["left_p"], "R0"),
        (NMOS, "right_n", *placed["right_n"], "R0"),
        (PMOS, "right_p", *placed["right_p"], "R0"),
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
    for key in ORDER:
        for gate in placed[key][0].gates:
            if gate.name in found:
                raise ValueError(f"{gate.name}: drawn twice")
            found[gate.name] = (gate.w, gate.l, 1, gate.primitive)
    return found
