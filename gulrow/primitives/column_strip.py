# ==============================================================================
# column_strip.py  Pitch-matched column strip and its single devices
# ==============================================================================

import numpy as np

from ..tech import grids, rules as r
from ..tech.sketch import nm
from ..tech.mos import HEAD, Accepted, Gate, check_accepted, via
from ..tech.route import stack, wire

# An output NMOS over 1.50 um would be taller than the latch pair. The pSD of
# an output PMOS under 0.765 um ends closer than pSD.b to the trio's pSD, and
# over 1.115 um the trio has no room.
OUTPUT_N = Accepted(w=(0.15, 1.50), l=(0.13, 0.13), nf=1)
OUTPUT_P = Accepted(w=(0.765, 1.115), l=(0.13, 0.13), nf=1)
RANGES = {"MNQ": OUTPUT_N, "MNQN": OUTPUT_N, "MPQ": OUTPUT_P, "MPQN": OUTPUT_P}


def check(devices):
    check_accepted("column_strip", devices, RANGES)


def frame(cell):
    """Width and height of a strip that is a whole number of columns wide."""
    if cell["columns"] < 1:
        raise ValueError("column_strip: columns must be at least 1")
    width = cell["columns"] * cell["column_pitch"]
    if not r.on_grid(width) or not r.on_grid(cell["height"]):
        raise ValueError(f"column_strip: frame {width:g} x {cell['height']:g} um is off the {r.GRID:g} um grid")
    grid = grids.placement()
    columns = grids.tracks(width)
    edge = grid.phy2abs(np.array([nm(width), 0]))[0]
    if edge != columns:
        raise ValueError(f"column_strip: frame edge falls on placement track {edge}, not {columns}")
    return width, cell["height"]


def output(devices, name, net, plan, head="none", shift=0.0):
    size = devices[name]
    if size["nf"] != 1:
        raise ValueError(f"column_strip: {name} must have nf = 1")
    return Gate(name, net, size["w"], size["l"], head, plan["head_reach"], shift, "column_strip")


def nmos_row(devices, plan, pair, tail):
    """[Q_N] MNQN [VSS] tail [pair] tail [VSS] MNQ [Q] on one NMOS strip."""
    pair_nets, pair_gates = pair
    left, right = tail
    shift = plan["head_shift"]
    nets = ["Q_N", "VSS"] + pair_nets + ["VSS", "Q"]
    gates = [output(devices, "MNQN", "BL", plan, "up", shift), left] + pair_gates + \
            [right, output(devices, "MNQ", "BLB", plan, "up", -shift)]
    return nets, gates


def route_outputs(half, nmos, pmos, track):
    """Left half: Q_N port on Metal2 from the bottom edge, the output gate line and its head to BL."""
    n_out, p_out = nmos["diffusions"][0], pmos["diffusions"][0]
    x = (n_out["x"] + p_out["x"]) / 2
    top = sum(p_out["strap"]) / 2
    stack(half, n_out["x"], sum(n_out["strap"]) / 2, "Metal1", "Metal2", "Q_N")
    stack(half, p_out["x"], top, "Metal1", "Metal2", "Q_N")
    wire(half, "Metal2", x, 0.1, x, top, "Q_N")
    half.pin("Metal2", x - 0.1, 0.0, x + 0.1, 0.4, "Q_N")

    gate, line = nmos["gates"][0], pmos["gates"][0]
    half.box("GatPoly", line["left"], gate["head"][0], line["right"], line["bottom"], "BL")
    y = sum(gate["head"]) / 2
    drain = nmos["diffusions"][3]
    stack(half, gate["head_x"], y, "Metal1", "Metal2", "BL")
    wire(half, "Metal2", gate["head_x"], y, gate["head_x"], track, "BL")
    wire(half, "Metal2", gate["head_x"], track, drain["x"], track, "BL")
    stack(half, drain["x"], track, "Metal1", "Metal2", "BL")


def route_supplies(half, nmos, pmos, ring, jog):
    """Left half: source straps to the rails, the NMOS one moved out by jog to clear the tail head."""
    vss = nmos["diffusions"][1]
    wire(half, "Metal1", vss["x"] - jog, vss["strap"][1], vss["x"] - jog, ring["vss"] - r.Cnt_c - r.Cnt_a / 2, "VSS")
    vdd = pmos["diffusions"][1]
    wire(half, "Metal1", vdd["x"], vdd["strap"][0], vdd["x"], ring["vdd"] + r.Cnt_c + r.Cnt_a / 2, "VDD")


# ------------------------------------------------------------------------------
# Bitcell column
# ------------------------------------------------------------------------------

def access_row(devices, plan, pair):
    """[BL] MPG1 [Q] pair [QB] MPG2 [BLB] on one NMOS strip, access heads up and outward."""
    pair_nets, pair_gates = pair
    shift = plan["access_shift"]
    nets = ["BL"] + pair_nets + ["BLB"]
    gates = [output(devices, "MPG1", "WL", plan, "up", -shift)] + pair_gates + \
            [output(devices, "MPG2", "WL", plan, "up", shift)]
    return nets, gates


def bitlines(width, inset):
    """x of the BL and BLB column tracks, inset from the column edges."""
    least = (r.Mn_a + r.Mn_b) / 2
    if inset < least - 1e-9:
        raise ValueError(f"column_strip: bitline_inset {inset:g} um puts the tracks of neighbouring columns closer "
                         f"than Mn_b; it must be at least {least:g} um")
    return inset, width - inset


def route_bitlines(sketch, nmos, width, height, inset):
    """BL and BLB on Metal2 from edge to edge, each fed from its end diffusion on Metal1."""
    ends = {d["net"]: d for d in nmos["diffusions"] if d["net"] in ("BL", "BLB")}
    cap = r.V1_a / 2 + r.V1_c
    for net, x in zip(("BL", "BLB"), bitlines(width, inset)):
        end = ends[net]
        y = sum(end["strap"]) / 2
        via(sketch, "Metal1", x, y, net, across=2 * cap)
        reach = r.V1_a / 2 + r.V1_c1
        sketch.box("Metal1", min(x - cap, end["x"]), y - reach, max(x + cap, end["x"]), y + reach, net)
        sketch.box("Metal2", x - r.Mn_a / 2, 0, x + r.Mn_a / 2, height, net)
        sketch.pin("Metal2", x - r.Mn_a / 2, height - 0.4, x + r.Mn_a / 2, height, net)


def route_word_line(sketch, nmos, width):
    """Both access heads up to the WL line on Metal3 across the cell."""
    heads = [p for p in nmos["gates"] if p["gate"].net == "WL"]
    y = sum(heads[0]["head"]) / 2
    for placed in heads:
        stack(sketch, placed["head_x"], y, "Metal1", "Metal3", "WL", pad="narrow")
    sketch.box("Metal3", 0, y - r.Mn_a / 2, width, y + r.Mn_a / 2, "WL")
    sketch.pin("Metal3", width / 2 - 0.2, y - r.Mn_a / 2, width / 2 + 0.2, y + r.Mn_a / 2, "WL")


def route_rails(sketch, nmos, pmos, ties):
    """Every VSS diffusion down to the substrate rail and every VDD diffusion up to the n-well rail."""
    vss = ties["vss"] - r.Cnt_c - r.Cnt_a / 2
    for diffusion in (d for d in nmos["diffusions"] if d["net"] == "VSS"):
        wire(sketch, "Metal1", diffusion["x"], diffusion["strap"][0] + r.M1_a / 2, diffusion["x"], vss, "VSS")
    vdd = ties["vdd"] + r.Cnt_c + r.Cnt_a / 2
    for diffusion in (d for d in pmos["diffusions"] if d["net"] == "VDD"):
        wire(sketch, "Metal1", diffusion["x"], diffusion["strap"][1] - r.M1_a / 2, diffusion["x"], vdd, "VDD")


# ------------------------------------------------------------------------------
# Write driver
# ------------------------------------------------------------------------------

# The rows of the write driver grow with its tallest device, so its least
# frame rises from 3.175 um at the low ends of these ranges to 4.725 um at the
# high ends.
NAND_N = Accepted(w=(0.50, 1.50), l=(0.13, 0.13), nf=1)
NAND_P = Accepted(w=(0.30, 1.00), l=(0.13, 0.13), nf=1)
DRIVER_RANGES = {
    "MPI":  Accepted(w=(0.45, 0.90), l=(0.13, 0.13), nf=1),
    "MNI":  Accepted(w=(0.30, 0.60), l=(0.13, 0.13), nf=1),
    "MNA1": NAND_N, "MNA2": NAND_N, "MNB1": NAND_N, "MNB2": NAND_N,
    "MPA1": NAND_P, "MPA2": NAND_P, "MPB1": NAND_P, "MPB2": NAND_P,
}


def check_driver(devices):
    check_accepted("column_strip", devices, DRIVER_RANGES)


def chain(table, devices, names, first, heads=None):
    """Diffusion nets and gates of devices from a device table, in order, each sharing a diffusion with the next.

    first is the net of the outer diffusion of the first device, and heads
    maps a device name to its gate head (direction, reach, shift).
    """
    rows = {row[0]: row for row in table}
    heads = heads or {}
    nets, gates, net = [first], [], first
    for name in names:
        _, _, drain, gate, source, sized, *_ = rows[name]
        if net not in (drain, source):
            raise ValueError(f"column_strip: {name} has no terminal on {net}, so it cannot share that diffusion")
        size = devices[sized]
        if size["nf"] != 1:
            raise ValueError(f"column_strip: {name} must have nf = 1")
        head, reach, shift = heads.get(name, ("none", 0.0, 0.0))
        gates.append(Gate(name, gate, size["w"], size["l"], head, reach, shift, "column_strip"))
        net = source if net == drain else drain
        nets.append(net)
    return nets, gates


def join_gates(sketch, lower, upper):
    """Gate poly straight across the gap from each NMOS gate to the PMOS gate in line with it."""
    if len(lower["gates"]) != len(upper["gates"]):
        raise ValueError("column_strip: the NMOS and PMOS strips have different numbers of gates")
    for n, p in zip(lower["gates"], upper["gates"]):
        if n["gate"].net != p["gate"].net or abs(n["left"] - p["left"]) > 1e-9 or abs(n["right"] - p["right"]) > 1e-9:
            raise ValueError(f"column_strip: the {n['gate'].name} and {p['gate'].name} gates are not in line")
        sketch.box("GatPoly", n["left"], n["top"], n["right"], p["bottom"], n["gate"].net)


def bridge(sketch, left, right, y, net):
    """A poly bar at height y joining two gate lines, with one contact head between them."""
    sketch.box("GatPoly", left["left"], y, right["right"], y + HEAD, net)
    x = (left["right"] + right["left"]) / 2
    centre = y + HEAD / 2
    sketch.box("Cont", x - r.Cnt_a / 2, centre - r.Cnt_a / 2, x + r.Cnt_a / 2, centre + r.Cnt_a / 2)
    sketch.box("Metal1", x - HEAD / 2, y, x + HEAD / 2, y + HEAD, net)
    return x, centre


def clear_of_tracks(sketch, layer, tracks, width):
    """Refuse a shape on layer within Mn_b of a track of the given width that a neighbouring cell runs at x."""
    for rect in sketch.rects:
        if rect.layer[0] != layer:
            continue
        (x0, _), (x1, _) = rect.xy / 1000
        for x in tracks:
            if x0 - r.Mn_b < x + width / 2 - 1e-9 and x1 + r.Mn_b > x - width / 2 + 1e-9:
                raise ValueError(f"column_strip: {rect.netname} on {layer} from x = {x0:.3f} to {x1:.3f} um "
                                 f"comes closer than Mn_b to the track at x = {x:g} um")
