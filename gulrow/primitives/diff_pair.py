# ==============================================================================
# diff_pair.py  Matched differential pair with end dummies
# ==============================================================================

from ..tech import rules as r
from ..tech.mos import Gate
from ..tech.route import PAD, stack, wire


def segment(devices, plan):
    """[TAIL_N] dummy [BL] MN1 [TAIL_N] MN2 [BLB] dummy [TAIL_N], mirror-symmetric."""
    left, right = devices["MN1"], devices["MN2"]
    if (left["w"], left["l"], left["nf"]) != (right["w"], right["l"], right["nf"]):
        raise ValueError("diff_pair: MN1 and MN2 must be drawn alike")
    if left["nf"] != 1:
        raise ValueError("diff_pair: nf must be 1 for the one-strip pair")
    w, l = left["w"], left["l"]
    up, down = plan["head_reach"], plan["down_reach"]
    shift, dummy = plan["head_shift"], plan["dummy_shift"]
    nets = ["TAIL_N", "BL", "TAIL_N", "BLB", "TAIL_N"]
    gates = [
        Gate("MND1", "VSS", w, l, "down", down, dummy),
        Gate("MN1", "BLB", w, l, "up", up, shift),
        Gate("MN2", "BL", w, l, "up", up, -shift),
        Gate("MND2", "VSS", w, l, "down", down, -dummy),
    ]
    return nets, gates


def route_dummies(half, nmos, ring):
    """Each dummy gate straight down to the substrate rail."""
    for placed in nmos["gates"]:
        if placed["gate"].name in ("MND1",):
            low, high = placed["head"]
            wire(half, "Metal1", placed["head_x"], (low + high) / 2, placed["head_x"], ring["vss"] - r.Cnt_c - r.Cnt_a / 2, "VSS")


def route_tail(sketch, nmos, y):
    """The three tail diffusions tied by a Metal2 bar across the pair."""
    taps = [d for d in nmos["diffusions"] if d["net"] == "TAIL_N"]
    for diffusion in taps:
        stack(sketch, diffusion["x"], y, "Metal1", "Metal2", "TAIL_N")
    wire(sketch, "Metal2", taps[0]["x"], y, taps[-1]["x"], y, "TAIL_N")


def route_cross(sketch, nmos, low, high):
    """Each latch gate head to the drain of the other side.

    The two connections must cross, so BLB runs on Metal2 at the lower track
    and BL on Metal3 at the upper one, both over the NMOS strip.
    """
    heads = {p["gate"].name: p for p in nmos["gates"]}
    drains = {d["net"]: d for d in nmos["diffusions"] if d["net"] in ("BL", "BLB")}
    left, right = heads["MN1"], heads["MN2"]
    y_left, y_right = sum(left["head"]) / 2, sum(right["head"]) / 2

    stack(sketch, left["head_x"], y_left, "Metal1", "Metal2", "BLB")
    wire(sketch, "Metal2", left["head_x"], y_left, left["head_x"], low, "BLB")
    wire(sketch, "Metal2", left["head_x"], low, drains["BLB"]["x"], low, "BLB")
    stack(sketch, drains["BLB"]["x"], low, "Metal1", "Metal2", "BLB")

    stack(sketch, right["head_x"], y_right, "Metal1", "Metal2", "BL")
    wire(sketch, "Metal2", right["head_x"], y_right, right["head_x"], high, "BL")
    stack(sketch, right["head_x"], high, "Metal2", "Metal3", "BL")
    wire(sketch, "Metal3", right["head_x"], high, drains["BL"]["x"], high, "BL")
    stack(sketch, drains["BL"]["x"], high, "Metal2", "Metal3", "BL", pad="none")
    wire(sketch, "Metal2", drains["BL"]["x"], low, drains["BL"]["x"], high, "BL", PAD)
