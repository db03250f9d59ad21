# ==============================================================================
# tail_switch.py  NMOS tail switch, one finger on each side of the pair
# ==============================================================================

from ..tech.mos import Accepted, Gate, check_accepted
from ..tech.route import control_line

# A finger under 0.30 um lengthens the strip until the PMOS row reaches the
# n-well tie of the ring. At 1.34 um its end cap stands Gat.b below the output
# gate head above the strip, and a 1.49 um finger fails Gat.b there.
RANGES = {"MNT": Accepted(w=(0.60, 2.68), l=(0.13, 0.13), nf=2)}


def check(devices):
    check_accepted("tail_switch", devices, RANGES)


def fingers(devices, plan):
    """The two tail fingers (SAE), each between VSS and TAIL_N, heads below the strip."""
    tail = devices["MNT"]
    if tail["nf"] != 2:
        raise ValueError("tail_switch: nf must be 2, one finger on each side of the pair")
    w, reach, shift = tail["w"] / 2, plan["down_reach"], plan["tail_shift"]
    return Gate("MNTa", "SAE", w, tail["l"], "down", reach, shift, "tail_switch"), Gate("MNTb", "SAE", w, tail["l"], "down", reach, -shift, "tail_switch")


def route(sketch, nmos, width, layer="Metal3"):
    """Both finger heads up to the SAE line across the cell."""
    heads = [p for p in nmos["gates"] if p["gate"].net == "SAE"]
    y = sum(heads[0]["head"]) / 2
    control_line(sketch, [placed["head_x"] for placed in heads], y, "SAE", width, layer, pad="wide")
