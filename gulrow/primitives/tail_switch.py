# ==============================================================================
# tail_switch.py  NMOS tail switch, one finger on each side of the pair
# ==============================================================================

from ..tech.mos import Gate
from ..tech.route import stack, wire


def fingers(devices, plan):
    """The two tail fingers (SAE), each between VSS and TAIL_N, heads below the strip."""
    tail = devices["MNT"]
    if tail["nf"] != 2:
        raise ValueError("tail_switch: nf must be 2, one finger on each side of the pair")
    w, reach, shift = tail["w"] / 2, plan["down_reach"], plan["tail_shift"]
    return Gate("MNTa", "SAE", w, tail["l"], "down", reach, shift, "tail_switch"), Gate("MNTb", "SAE", w, tail["l"], "down", reach, -shift, "tail_switch")


def route(sketch, nmos, width):
    """Both finger heads up to the SAE line on Metal3 across the cell."""
    heads = [p for p in nmos["gates"] if p["gate"].net == "SAE"]
    y = sum(heads[0]["head"]) / 2
    for placed in heads:
        stack(sketch, placed["head_x"], y, "Metal1", "Metal3", "SAE", pad="wide")
    wire(sketch, "Metal3", 0.1, y, width - 0.1, y, "SAE")
    sketch.pin("Metal3", width / 2 - 0.2, y - 0.1, width / 2 + 0.2, y + 0.1, "SAE")
