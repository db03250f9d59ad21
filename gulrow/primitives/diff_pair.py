# ==============================================================================
# diff_pair.py  Matched differential pair with end dummies
# ==============================================================================

from ..tech import rules as r
from ..tech.mos import Accepted, Gate, check_accepted
from ..tech.route import PAD, path, stack, wire

# Under 1.50 um the lowest contact row of the tail diffusions comes closer
# than M1.b to the dummy and tail heads below the strip, and at 1.66 um a
# fifth row starts as low again. A length other than 0.18 um moves the heads
# below the strip closer than Gat.b (shorter) or the PMOS row into the n-well
# tie of the ring (longer).
PAIR = Accepted(w=(1.50, 1.65), l=(0.18, 0.18), nf=1)
RANGES = {"MN1": PAIR, "MN2": PAIR}


def check(devices):
    check_accepted("diff_pair", devices, RANGES)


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
        Gate("MND1", "VSS", w, l, "down", down, dummy, "diff_pair"),
        Gate("MN1", "BLB", w, l, "up", up, shift, "diff_pair"),
        Gate("MN2", "BL", w, l, "up", up, -shift, "diff_pair"),
        Gate("MND2", "VSS", w, l, "down", down, -dummy, "diff_pair"),
    ]
    return nets, gates


def route_dummies(half, nmos, ring):
    """Each dummy gate straight down to the substrate rail."""
    for placed in nmos["gates"]:
        if placed["gate"].name in ("MND1",):
            low, high = placed["head"]
            wire(half, "Metal1", placed["head_x"], (low + high) / 2, placed["head_x"], ring["vss"] - r.Cnt_c - r.Cnt_a / 2, "VSS")


def route_tail(sketch, nmos, y, layer="Metal3"):
    """The three tail diffusions tied by a bar across the pair."""
    taps = [d for d in nmos["diffusions"] if d["net"] == "TAIL_N"]
    for diffusion in taps:
        stack(sketch, diffusion["x"], y, "Metal1", layer, "TAIL_N", pad="wide")
    wire(sketch, layer, taps[0]["x"], y, taps[-1]["x"], y, "TAIL_N")


def route_cross(sketch, nmos, track):
    """Each latch gate head to the drain of the other side, on the output track.

    Both heads drop on Metal2 alike. The two connections then cross, so the
    last drop and the run to the far drain are on Metal2 for BL and on Metal3
    for BLB, as mirror images.
    """
    heads = {p["gate"].name: p for p in nmos["gates"]}
    drains = {d["net"]: d for d in nmos["diffusions"] if d["net"] in ("BL", "BLB")}
    left, right = heads["MN1"], heads["MN2"]
    y_head = sum(left["head"]) / 2
    turn = track + PAD / 2 + r.Mn_b + PAD / 2

    for head, net in ((right, "BL"), (left, "BLB")):
        stack(sketch, head["head_x"], y_head, "Metal1", "Metal2", net)
        wire(sketch, "Metal2", head["head_x"], y_head, head["head_x"], turn, net, width=PAD)

    wire(sketch, "Metal2", right["head_x"], turn, right["head_x"], track, "BL")
    wire(sketch, "Metal2", right["head_x"], track, drains["BL"]["x"], track, "BL")

    stack(sketch, left["head_x"], turn, "Metal2", "Metal3", "BLB", pad="none")
    path(sketch, "Metal3", [(left["head_x"], turn), (left["head_x"], track), (drains["BLB"]["x"], track)], "BLB")
    stack(sketch, drains["BLB"]["x"], track, "Metal2", "Metal3", "BLB", pad="none")
