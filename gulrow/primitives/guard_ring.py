# ==============================================================================
# guard_ring.py  Substrate and n-well tie ring or tie rows
# ==============================================================================

from ..tech import rules as r
from ..tech.mos import CONTACTED, PITCH
from ..tech.sketch import Sketch

EDGE = r.pSD_c1                      # P+ tie Activ inset from the frame
WELL_EDGE = r.NW_e                   # N+ tie Activ inset from the frame
CORNER = CONTACTED + r.Cnt_b - r.Cnt_c + 0.05   # side contacts start clear of the corner row
ABUT = r.Act_b / 2                   # substrate tie Activ inset where the neighbour repeats it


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


def draw(width, height, well_y, sides=True, flip=False):
    """One ring: P+ in PWell to VSS below well_y, N+ in NWell to VDD above, broken at the well edge.

    Without sides, only the bottom and top tie rows are drawn, as rails that
    abut with the neighbours of a mirrored column and of a row. With flip,
    the tie rows are turned upside down: the n-well tie along the bottom
    edge and the substrate tie along the top edge.
    """
    if flip and sides:
        raise ValueError("guard_ring: only the tie rows can be flipped")
    if flip:
        return flipped_rows(width, height, well_y)
    if not sides:
        return rows(width, height, well_y)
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


def row_edges(height):
    """Top of the substrate tie and of its pSD, and bottom of the n-well tie, of the tie rows."""
    return {"vss": ABUT + CONTACTED, "psd_top": ABUT + CONTACTED + r.pSD_c1, "vdd": height - WELL_EDGE - CONTACTED}


def rows(width, height, well_y):
    """Substrate tie along the bottom edge and n-well tie along the top edge, with full-width rails."""
    sketch = Sketch("tie_rows")
    tie = CONTACTED
    edges = row_edges(height)
    p_top, n_bottom = edges["vss"], edges["vdd"]
    if well_y - r.NW_f < p_top - 1e-9 or n_bottom - r.NW_e < well_y - 1e-9:
        raise ValueError(f"guard_ring: the well edge at {well_y:.3f} um leaves no room for the tie rows")

    # substrate tie, its pSD out to the frame so that mirrored neighbours merge
    sketch.box("Activ", ABUT, ABUT, width - ABUT, p_top, "VSS")
    sketch.box("pSD", 0, 0, width, p_top + r.pSD_c1)
    contacts(sketch, ABUT, ABUT, width - ABUT, p_top)
    sketch.box("Metal1", 0, ABUT + r.Cnt_c - r.M1_c1, width, p_top - r.Cnt_c + r.M1_c1, "VSS")

    # n-well tie
    well_tie(sketch, width, height, well_y)

    # supply labels on the rails
    rail = p_top - tie / 2
    sketch.pin("Metal1", width / 2 - 0.2, rail - r.Cnt_a / 2, width / 2 + 0.2, rail + r.Cnt_a / 2, "VSS")
    rail = height - WELL_EDGE - tie / 2
    sketch.pin("Metal1", width / 2 - 0.2, rail - r.Cnt_a / 2, width / 2 + 0.2, rail + r.Cnt_a / 2, "VDD")
    return {"sketch": sketch, **edges}


def well_tie(sketch, width, height, well_y):
    """N+ tie along the top edge with a full-width VDD rail, in an n-well from well_y up."""
    top = height - WELL_EDGE
    bottom = row_edges(height)["vdd"]
    sketch.box("Activ", WELL_EDGE, bottom, width - WELL_EDGE, top, "VDD")
    contacts(sketch, WELL_EDGE, bottom, width - WELL_EDGE, top)
    sketch.box("Metal1", 0, bottom + r.Cnt_c - r.M1_c1, width, top - r.Cnt_c + r.M1_c1, "VDD")
    sketch.box("NWell", 0, well_y, width, height)


def well_row(width, height):
    """N-well tie row along the top edge of a cell that is n-well throughout and has no substrate tie."""
    sketch = Sketch("well_row")
    well_tie(sketch, width, height, 0.0)
    rail = height - WELL_EDGE - CONTACTED / 2
    sketch.pin("Metal1", width / 2 - 0.2, rail - r.Cnt_a / 2, width / 2 + 0.2, rail + r.Cnt_a / 2, "VDD")
    return {"sketch": sketch, "vdd": row_edges(height)["vdd"]}


def flipped_edges(height):
    """Inner edges of the flipped tie rows: the n-well tie Activ and its rail, the substrate tie Activ, its pSD and its rail."""
    edges = row_edges(height)
    step = r.Cnt_c - r.M1_c1
    return {"vdd": height - edges["vdd"], "vdd_rail": height - edges["vdd"] - step,
            "vss": height - edges["vss"], "psd_bottom": height - edges["psd_top"], "vss_rail": height - edges["vss"] + step}


def flipped_rows(width, height, well_y):
    """N-well tie along the bottom edge and substrate tie along the top edge, NWell below well_y."""
    drawn = rows(width, height, height - well_y)
    return {"sketch": drawn["sketch"].flipped(height / 2), **flipped_edges(height)}
