# ==============================================================================
# column_strip.py  Pitch-matched column strip and its single devices
# ==============================================================================

import numpy as np

from ..tech import grids, rules as r
from ..tech.sketch import nm
from ..tech.mos import Accepted, Gate, check_accepted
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
