# ==============================================================================
# diff_pair.py  Matched differential pair with end dummies
# ==============================================================================

from ..tech import rules as r
from ..tech.mos import Accepted, Gate, check_accepted
from ..tech.route import LONG, PAD, path, stack, wire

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


def route_tail(sketch, nmos, y, layer, upper, reach):
    """The three tail diffusions tied by a bar across the pair.

    The bar runs on layer, except from the centre tap to reach (um right of
    the centre tap), where it runs on upper. The BLB link of route_cross
    runs on Metal3 on that side of the axis and the BL link on Metal2 on the
    other, so with layer Metal2 and upper Metal3 each link has the bar
    beside it on its own layer, and the two couple alike to TAIL_N.
    """
    taps = [d for d in nmos["diffusions"] if d["net"] == "TAIL_N"]
    if len(taps) != 3:
        raise ValueError(f"diff_pair: the tail bar needs three tail diffusions, not {len(taps)}")
    left, centre, right = (tap["x"] for tap in taps)
    end = centre + reach
    if end - PAD - r.Mn_a / 2 < centre + LONG / 2 + r.Mn_b - 1e-9:
        raise ValueError(f"diff_pair: tail_reach {reach:g} um leaves the bar's drop to {layer} closer than "
                         f"Mn_b to the centre tap pad")
    # where the drop back to layer would come within Mn_b of the right tap pad,
    # the upper part runs on to the right tap instead
    through = end + r.Mn_b > right - LONG / 2 - 1e-9
    stack(sketch, left, y, "Metal1", layer, "TAIL_N", pad="wide")
    stack(sketch, right, y, "Metal1", upper if through else layer, "TAIL_N", pad="wide")
    stack(sketch, centre, y, "Metal1", upper, "TAIL_N", pad="wide")
    wire(sketch, layer, left, y, centre, y, "TAIL_N")
    if through:
        wire(sketch, upper, centre, y, right, y, "TAIL_N")
        return
    wire(sketch, upper, centre, y, end, y, "TAIL_N")
    stack(sketch, end - PAD / 2, y, layer, upper, "TAIL_N", pad="none")
    wire(sketch, layer, end - PAD, y, right, y, "TAIL_N")


def route_cross(sketch, nmos, track):
    """Each latch gate head to the drain of the other side, on the output track.

    Both heads drop on Metal2 alike, pad-wide, to a turn one wire and one
    space above the track. The two connections then cross, so the last drop
    and the run to the far drain are on Metal2 for BL and on Metal3 for BLB,
    as mirror images. The BLB via at the turn has its end caps along x, so
    its Metal3 ends one wire width above the turn, as low as Mn_b allows.
    """
    heads = {p["gate"].name: p for p in nmos["gates"]}
    drains = {d["net"]: d for d in nmos["diffusions"] if d["net"] in ("BL", "BLB")}
    left, right = heads["MN1"], heads["MN2"]
    y_head = sum(left["head"]) / 2
    turn = track + r.Mn_a / 2 + r.Mn_b + r.Mn_a / 2

    for head, net in ((right, "BL"), (left, "BLB")):
        stack(sketch, head["head_x"], y_head, "Metal1", "Metal2", net)
        sketch.box("Metal2", head["head_x"] - PAD / 2, turn - r.Mn_a / 2, head["head_x"] + PAD / 2, y_head, net)

    wire(sketch, "Metal2", right["head_x"], turn, right["head_x"], track, "BL")
    wire(sketch, "Metal2", right["head_x"], track, drains["BL"]["x"], track, "BL")

    x = left["head_x"]
    sketch.box("Via2", x - r.Vn_a / 2, turn - r.Vn_a / 2, x + r.Vn_a / 2, turn + r.Vn_a / 2)
    sketch.box("Metal3", x - PAD / 2, turn - r.Mn_a / 2, x + PAD / 2, turn + r.Mn_a / 2, "BLB")
    path(sketch, "Metal3", [(x, turn), (x, track), (drains["BLB"]["x"], track)], "BLB")
    stack(sketch, drains["BLB"]["x"], track, "Metal2", "Metal3", "BLB", pad="none")
