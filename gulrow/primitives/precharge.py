# ==============================================================================
# precharge.py  PMOS precharge and equaliser trio
# ==============================================================================

from ..tech import rules as r
from ..tech.mos import CONTACTED, Accepted, Gate, check_accepted
from ..tech.route import control_line, stack, wire

COMB = r.Gat_a                        # poly bar joining the three gates above the island

# Over 0.265 um the island moves down into the PMOS row.
TRIO = Accepted(w=(0.15, 0.265), l=(0.13, 0.13), nf=1)
RANGES = {"MPP1": TRIO, "MPP2": TRIO, "MPE": TRIO}


def check(devices):
    check_accepted("precharge", devices, RANGES)


def island(devices, plan):
    """[VDD] MPP1 [BL] MPE [BLB] MPP2 [VDD], all gates on PRE_N."""
    for name in ("MPP1", "MPE", "MPP2"):
        if devices[name]["nf"] != 1:
            raise ValueError(f"precharge: {name} must have nf = 1")
    if (devices["MPP1"]["w"], devices["MPP1"]["l"]) != (devices["MPP2"]["w"], devices["MPP2"]["l"]):
        raise ValueError("precharge: MPP1 and MPP2 must be drawn alike")
    nets = ["VDD", "BL", "BLB", "VDD"]
    gates = [Gate(name, "PRE_N", devices[name]["w"], devices[name]["l"], primitive="precharge") for name in ("MPP1", "MPE", "MPP2")]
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
