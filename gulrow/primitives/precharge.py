# ==============================================================================
# precharge.py  PMOS precharge and equaliser trio
# ==============================================================================

from ..tech import rules as r
from ..tech.mos import CONTACTED, Accepted, Gate, check_accepted, via
from ..tech.route import PAD, control_line, stack, wire

COMB = r.Gat_a                        # poly bar joining the three gates above the island

# Over 0.265 um the island moves down into the PMOS row.
TRIO = Accepted(w=(0.15, 0.265), l=(0.13, 0.13), nf=1)
RANGES = {"MPP1": TRIO, "MPP2": TRIO, "MPE": TRIO}

# The column cell grows taller with the widths, so its ranges are wider than the sense amplifier's.
PULL_UP = Accepted(w=(0.15, 0.60), l=(0.13, 0.13), nf=1)
EQUALISER = Accepted(w=(0.15, 0.40), l=(0.13, 0.13), nf=1)
COLUMN_RANGES = {"MPP1": PULL_UP, "MPP2": PULL_UP, "MPE": EQUALISER}


def check(devices):
    check_accepted("precharge", devices, RANGES)


def check_column(devices):
    check_accepted("precharge", devices, COLUMN_RANGES)


def island(devices, plan, net="PRE_N", head="none", reach=0.0):
    """[VDD] MPP1 [BL] MPE [BLB] MPP2 [VDD], all gates on one net."""
    for name in ("MPP1", "MPE", "MPP2"):
        if devices[name]["nf"] != 1:
            raise ValueError(f"precharge: {name} must have nf = 1")
    if (devices["MPP1"]["w"], devices["MPP1"]["l"]) != (devices["MPP2"]["w"], devices["MPP2"]["l"]):
        raise ValueError("precharge: MPP1 and MPP2 must be drawn alike")
    nets = ["VDD", "BL", "BLB", "VDD"]
    gates = [Gate(name, net, devices[name]["w"], devices[name]["l"], head, reach, primitive="precharge")
             for name in ("MPP1", "MPE", "MPP2")]
    spread = plan["trio_spread"]
    return nets, gates, [0.0, spread, spread, 0.0]


def route(sketch, half, trio, pmos, ring, width, height, layer="Metal3"):
    """Comb and heads on PRE_N, supply straps up, BL down to the latch drain and out to the top edge."""
    left, right = trio["diffusions"][0]["left"], trio["diffusions"][-1]["right"]
    bottom = trio["gates"][0]["bottom"]
    top = bottom + max(d["h"] for d in trio["diffusions"])
    comb = top + r.Gat_d

    # PRE_N comb above the island and a head beside each end
    for placed in trio["gates"]:
        sketch.box("GatPoly", placed["left"], placed["top"], placed["right"], comb + COMB, "PRE_N")
    reach = r.M1_b - r.Cnt_c                 # head pad clear of the end strap of the island
    head_right = left - reach
    head_left = head_right - CONTACTED
    sketch.box("GatPoly", head_left, comb, width - head_left, comb + COMB, "PRE_N")
    y = bottom + CONTACTED / 2
    for x0 in (head_left, width - head_right):
        sketch.box("GatPoly", x0, bottom, x0 + CONTACTED, comb + COMB, "PRE_N")
        x = x0 + CONTACTED / 2
        sketch.box("Cont", x - r.Cnt_a / 2, y - r.Cnt_a / 2, x + r.Cnt_a / 2, y + r.Cnt_a / 2)
        sketch.box("Metal1", x0, bottom, x0 + CONTACTED, bottom + CONTACTED, "PRE_N")
    control_line(sketch, [x0 + CONTACTED / 2 for x0 in (head_left, width - head_right)], y, "PRE_N", width, layer)

    # left half: supply strap up, BL to the latch drain below and to the top edge
    vdd, bl = trio["diffusions"][0], trio["diffusions"][1]
    wire(half, "Metal1", vdd["x"], vdd["strap"][0], vdd["x"], ring["vdd"] + r.Cnt_c + r.Cnt_a / 2, "VDD")
    drain = pmos["diffusions"][3]
    jog = bottom - r.Gat_d - r.M1_a
    wire(half, "Metal1", drain["x"], drain["strap"][1], drain["x"], jog, "BL")
    half.box("Metal1", min(bl["x"], drain["x"]) - r.M1_a / 2, jog - r.M1_a / 2,
             max(bl["x"], drain["x"]) + r.M1_a / 2, bl["strap"][0], "BL")
    y = sum(bl["strap"]) / 2
    stack(half, bl["x"], y, "Metal1", "Metal2", "BL")
    wire(half, "Metal2", bl["x"], y, bl["x"], height - 0.1, "BL")
    half.pin("Metal2", bl["x"] - 0.1, height - 0.4, bl["x"] + 0.1, height, "BL")


# ------------------------------------------------------------------------------
# Column cell
# ------------------------------------------------------------------------------

def column_via(rail):
    """Height of the bitline vias, as high under the n-well tie at rail as Metal1 allows."""
    return rail + r.Cnt_c - r.M1_c1 - r.M1_b - PAD / 2


def route_column(sketch, trio, ties, width, height, tracks, net="PCH_N"):
    """Gate heads joined on Metal1 and up to the control line, supply straps up, bitlines on their tracks."""
    heads = trio["gates"]
    y = sum(heads[0]["head"]) / 2
    wire(sketch, "Metal1", heads[0]["head_x"], y, heads[-1]["head_x"], y, net)
    control_line(sketch, [heads[1]["head_x"]], y, net, width, "Metal3", pad="wide")

    rail = ties["vdd"] + r.Cnt_c + r.Cnt_a / 2
    for vdd in (trio["diffusions"][0], trio["diffusions"][-1]):
        wire(sketch, "Metal1", vdd["x"], vdd["strap"][1] - r.M1_a / 2, vdd["x"], rail, "VDD")

    # each bitline strap up to its via and out on Metal2 to its track, which runs edge to edge
    top = column_via(ties["vdd"])
    for diffusion, x in zip(trio["diffusions"][1:3], tracks):
        line = diffusion["net"]
        wire(sketch, "Metal1", diffusion["x"], sum(diffusion["strap"]) / 2, diffusion["x"], top, line)
        via(sketch, "Metal1", diffusion["x"], top, line)
        wire(sketch, "Metal2", diffusion["x"], top, x, top, line)
        sketch.box("Metal2", x - r.Mn_a / 2, 0, x + r.Mn_a / 2, height, line)
        sketch.pin("Metal2", x - r.Mn_a / 2, height - 0.4, x + r.Mn_a / 2, height, line)
