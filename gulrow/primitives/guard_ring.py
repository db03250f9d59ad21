# ==============================================================================
# guard_ring.py  Substrate and n-well tie ring inside the cell frame
# ==============================================================================

from ..tech import rules as r
from ..tech.mos import CONTACTED, PITCH
from ..tech.sketch import Sketch

EDGE = r.pSD_c1                      # P+ tie Activ inset from the frame
WELL_EDGE = r.NW_e                   # N+ tie Activ inset from the frame
CORNER = CONTACTED + r.Cnt_b - r.Cnt_c + 0.05   # side contacts start clear of the corner row


def contacts(sketch, x0, y0, x1, y1):
    """A row or column of contacts centred in a tie strip."""
    horizontal = (x1 - x0) > (y1 - y0)
    length = (x1 - x0) if horizontal else (y1 - y0)
    count = int((length - 2 * r.Cnt_c - r.Cnt_a) / PITCH + 1e-9) + 1
    span = (count - 1) * PITCH
    for n in range(count):
        offset = length / 2 - span / 2 + n * PITCH
        x, y = (x0 + offset, (y0 + y1) / 2) if horizontal else ((x0 + x1) / 2, y0 + offset)
        sketch.box("Cont", x - r.Cnt_a / 2, y - r.Cnt_a / 2, x + r.Cnt_a / 2, y + r.Cnt_a / 2)
    return count


def draw(width, height, well_y):
    """One ring: P+ in PWell to VSS below well_y, N+ in NWell to VDD above, broken at the well edge."""
    sketch = Sketch("guard_ring")
    tie = CONTACTED
    p_top = well_y - r.NW_f
    n_bottom = well_y + r.NW_e
    if p_top - EDGE < 2 * tie or height - WELL_EDGE - n_bottom < 2 * tie:
        raise ValueError("guard_ring: the well edge leaves no room for the side ties")

    # substrate tie
    pieces = [(EDGE, EDGE, width - EDGE, EDGE + tie),
              (EDGE, EDGE, EDGE + tie, p_top),
              (width - EDGE - tie, EDGE, width - EDGE, p_top)]
    for n, (x0, y0, x1, y1) in enumerate(pieces):
        sketch.box("Activ", x0, y0, x1, y1, "VSS")
        sketch.box("pSD", x0 - EDGE, y0 - EDGE, x1 + EDGE, y1 + EDGE)
        contacts(sketch, x0, y0 + CORNER * (n > 0), x1, y1)
        sketch.box("Metal1", x0 + r.Cnt_c - r.M1_c1 * (x1 - x0 > tie), y0 + r.Cnt_c - r.M1_c1 * (y1 - y0 > tie),
                   x1 - r.Cnt_c + r.M1_c1 * (x1 - x0 > tie), y1 - r.Cnt_c + r.M1_c1 * (y1 - y0 > tie), "VSS")

    # n-well tie
    top = height - WELL_EDGE
    pieces = [(WELL_EDGE, top - tie, width - WELL_EDGE, top),
              (WELL_EDGE, n_bottom, WELL_EDGE + tie, top),
              (width - WELL_EDGE - tie, n_bottom, width - WELL_EDGE, top)]
    for n, (x0, y0, x1, y1) in enumerate(pieces):
        sketch.box("Activ", x0, y0, x1, y1, "VDD")
        contacts(sketch, x0, y0, x1, y1 - CORNER * (n > 0))
        sketch.box("Metal1", x0 + r.Cnt_c - r.M1_c1 * (x1 - x0 > tie), y0 + r.Cnt_c - r.M1_c1 * (y1 - y0 > tie),
                   x1 - r.Cnt_c + r.M1_c1 * (x1 - x0 > tie), y1 - r.Cnt_c + r.M1_c1 * (y1 - y0 > tie), "VDD")
    sketch.box("NWell", 0, well_y, width, height)

    # supply labels on the rails
    rail = EDGE + tie / 2
    sketch.pin("Metal1", width / 2 - 0.2, rail - r.Cnt_a / 2, width / 2 + 0.2, rail + r.Cnt_a / 2, "VSS")
    rail = top - tie / 2
    sketch.pin("Metal1", width / 2 - 0.2, rail - r.Cnt_a / 2, width / 2 + 0.2, rail + r.Cnt_a / 2, "VDD")
    return {"sketch": sketch, "vss": EDGE + tie, "vdd": top - tie, "p_top": p_top, "n_bottom": n_bottom}
