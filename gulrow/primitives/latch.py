# ==============================================================================
# latch.py  Cross-coupled latch, sense amplifier half and 6T pair
# ==============================================================================

from ..tech import rules as r
from ..tech.mos import HEAD, Accepted, Gate, check_accepted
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


# ------------------------------------------------------------------------------
# 6T pair
# ------------------------------------------------------------------------------

def cross_pair(devices):
    """NMOS [Q] MPD1 [VSS] MPD2 [QB] and PMOS [Q] MPU1 [VDD] MPU2 [QB], gates in line across the rows."""
    for left, right in (("MPD1", "MPD2"), ("MPU1", "MPU2")):
        if (devices[left]["w"], devices[left]["l"]) != (devices[right]["w"], devices[right]["l"]):
            raise ValueError(f"latch: {left} and {right} must be drawn alike")
        for name in (left, right):
            if devices[name]["nf"] != 1:
                raise ValueError(f"latch: {name} must have nf = 1")
    if devices["MPD1"]["l"] != devices["MPU1"]["l"]:
        raise ValueError("latch: MPD1 and MPU1 share one gate line, so their lengths must be equal")
    gate = lambda name, net: Gate(name, net, devices[name]["w"], devices[name]["l"], primitive="latch")
    nmos = (["Q", "VSS", "QB"], [gate("MPD1", "QB"), gate("MPD2", "Q")])
    pmos = (["Q", "VDD", "QB"], [gate("MPU1", "QB"), gate("MPU2", "Q")])
    return nmos, pmos


def gate_contact(sketch, x0, y0, net):
    """A square poly head with its contact, and Metal1 one contact wide with end caps along y."""
    sketch.box("GatPoly", x0, y0, x0 + HEAD, y0 + HEAD, net)
    x, y = x0 + HEAD / 2, y0 + HEAD / 2
    sketch.box("Cont", x - r.Cnt_a / 2, y - r.Cnt_a / 2, x + r.Cnt_a / 2, y + r.Cnt_a / 2)
    cap = r.Cnt_a / 2 + r.M1_c1
    sketch.box("Metal1", x - r.Cnt_a / 2, y - cap, x + r.Cnt_a / 2, y + cap, net)
    return x, y - cap, y + cap


def pair_reach(rise):
    """Tops of the QB head's Metal1, poly and contact above the NMOS row, which the PMOS row must clear."""
    centre = rise + HEAD / 2
    return {"metal": centre + r.Cnt_a / 2 + r.M1_c1, "poly": rise + HEAD, "contact": centre + r.Cnt_a / 2}


def route_pair(sketch, nmos, pmos, reach, rise):
    """Gate lines across the gap, the drains of each side joined, and each side to the far gate line.

    The Q head sits low on the MPD2 line and the QB head high on the MPD1
    line, so the Q wire runs under the QB head and the QB wire over the Q head
    on the same Metal1.
    """
    lower = {placed["gate"].name: placed for placed in nmos["gates"]}
    upper = {placed["gate"].name: placed for placed in pmos["gates"]}
    for low, high in (("MPD1", "MPU1"), ("MPD2", "MPU2")):
        n, p = lower[low], upper[high]
        if abs(n["left"] - p["left"]) > 1e-9:
            raise ValueError(f"latch: the {low} and {high} gates are not in line")
        sketch.box("GatPoly", n["left"], n["top"], n["right"], p["bottom"], n["gate"].net)

    top = max(d["top"] for d in nmos["diffusions"])
    bottom = min(d["bottom"] for d in pmos["diffusions"])
    q_x, q_low, q_high = gate_contact(sketch, lower["MPD2"]["right"] - HEAD, top + reach, "Q")
    qb_x, qb_low, qb_high = gate_contact(sketch, lower["MPD1"]["left"], top + rise, "QB")
    q_y, qb_y = q_low + r.M1_a / 2, qb_high - r.M1_a / 2
    if qb_low - (q_y + r.M1_a / 2) < r.M1_b - 1e-9 or (qb_y - r.M1_a / 2) - q_high < r.M1_b - 1e-9:
        raise ValueError(f"floorplan: cross_rise {rise:.3f} um leaves the Q and QB wires closer than M1_b")
    if lower["MPD2"]["right"] - HEAD - (lower["MPD1"]["left"] + HEAD) < r.Gat_b - 1e-9:
        raise ValueError("floorplan: the Q and QB heads are closer than Gat_b; widen pair_spread")
    crossed = [d["strap"][0] for d in pmos["diffusions"] if d["net"] != "QB" and qb_x <= d["x"] <= q_x]
    if min(crossed) - (qb_y + r.M1_a / 2) < r.M1_b - 1e-9:
        raise ValueError(f"floorplan: the PMOS row at {bottom:.3f} um is closer than M1_b to the QB wire")

    for net, head_x, y in (("Q", q_x, q_y), ("QB", qb_x, qb_y)):
        n_drain = next(d for d in nmos["diffusions"] if d["net"] == net)
        p_drain = next(d for d in pmos["diffusions"] if d["net"] == net)
        if abs(n_drain["x"] - p_drain["x"]) > 1e-9:
            raise ValueError(f"latch: the {net} drain contacts are not in line")
        wire(sketch, "Metal1", n_drain["x"], sum(n_drain["strap"]) / 2, p_drain["x"], sum(p_drain["strap"]) / 2, net)
        wire(sketch, "Metal1", n_drain["x"], y, head_x, y, net)
        sketch.label("Metal1", n_drain["x"], y, net)
