# ==============================================================================
# latch.py  Cross-coupled latch PMOS half with its access device
# ==============================================================================

from ..tech.mos import Accepted, Gate, check_accepted
from ..tech.route import control_line, stack, wire
from .column_strip import output

# Under 0.45 um the TAIL_P pad ends below the via stack of the TAIL_P bar
# (M1.b, M1.d and an open TAIL_P). Over 1.115 um the trio has no room. An
# access finger as wide as the latch PMOS moves its head within M1.b of the
# BL link.
LATCH = Accepted(w=(0.45, 1.115), l=(0.13, 0.13), nf=1)
RANGES = {"MP1": LATCH, "MP2": LATCH, "MPH": Accepted(w=(0.30, 0.88), l=(0.13, 0.13), nf=2)}


def check(devices):
    check_accepted("latch", devices, RANGES)


def pmos_half(devices, plan):
    """[Q_N] MPQN [VDD] MPH finger [TAIL_P] MP1 [BL]; the BLB half is its mirror."""
    access, latch = devices["MPH"], devices["MP1"]
    if access["nf"] != 2:
        raise ValueError("latch: MPH must have nf = 2, one finger in each half")
    if (devices["MP1"]["w"], devices["MP1"]["l"]) != (devices["MP2"]["w"], devices["MP2"]["l"]):
        raise ValueError("latch: MP1 and MP2 must be drawn alike")
    nets = ["Q_N", "VDD", "TAIL_P", "BL"]
    gates = [
        output(devices, "MPQN", "BL", plan),
        Gate("MPHa", "SAE_N", access["w"] / 2, access["l"], "down", plan["head_reach"], -plan["head_shift"], "latch"),
        Gate("MP1", "BLB", latch["w"], latch["l"], primitive="latch"),
    ]
    return nets, gates


def route_half(half, nmos, pmos, link):
    """Left half: latch gate line, and the BL drains of both strips joined on Metal1."""
    gate, line = nmos["gates"][3], pmos["gates"][2]
    half.box("GatPoly", line["left"], gate["head"][0], line["right"], line["bottom"], "BLB")
    n_drain, p_drain = nmos["diffusions"][3], pmos["diffusions"][3]
    wire(half, "Metal1", n_drain["x"], n_drain["strap"][1], n_drain["x"], link, "BL")
    wire(half, "Metal1", n_drain["x"], link, p_drain["x"], link, "BL")
    wire(half, "Metal1", p_drain["x"], link, p_drain["x"], p_drain["strap"][0], "BL")


def route_access(sketch, pmos_halves, width, layer="Metal3"):
    """Both access heads up to the SAE_N line across the cell."""
    heads = [p for half in pmos_halves for p in half["gates"] if p["gate"].net == "SAE_N"]
    y = sum(heads[0]["head"]) / 2
    control_line(sketch, [placed["head_x"] for placed in heads], y, "SAE_N", width, layer)


def route_source(sketch, pmos_halves, y):
    """The two latch PMOS sources tied by a Metal2 bar."""
    taps = [d for half in pmos_halves for d in half["diffusions"] if d["net"] == "TAIL_P"]
    for diffusion in taps:
        stack(sketch, diffusion["x"], y, "Metal1", "Metal2", "TAIL_P")
    wire(sketch, "Metal2", taps[0]["x"], y, taps[-1]["x"], y, "TAIL_P")
