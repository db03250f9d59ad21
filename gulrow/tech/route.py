# ==============================================================================
# route.py  Wires and via stacks on Metal1 to Metal4
# ==============================================================================

from . import rules as r
from .mos import via

WIDTH = {"Metal1": r.M1_a, "Metal2": r.Mn_a, "Metal3": r.Mn_a, "Metal4": r.Mn_a}
ORDER = ["Metal1", "Metal2", "Metal3", "Metal4"]


def wire(sketch, layer, x0, y0, x1, y1, net, width=None):
    """A straight wire between two points, horizontal or vertical, with square ends."""
    half = (width or WIDTH[layer]) / 2
    if abs(x0 - x1) > 1e-9 and abs(y0 - y1) > 1e-9:
        raise ValueError(f"{net}: a wire must be horizontal or vertical")
    sketch.box(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half, net)


def path(sketch, layer, points, net, width=None):
    """Wires through a list of points."""
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        wire(sketch, layer, x0, y0, x1, y1, net, width)


PAD = r.V1_a + 2 * r.Mn_c1                       # via landing pad, 0.29 um
LONG = round(r.Mn_d / PAD / r.GRID + 0.5) * r.GRID  # pad length that meets the area rule
NARROW = round(r.Mn_d / r.Mn_a / r.GRID + 0.5) * r.GRID  # length of a landing pad one wire wide


def stack(sketch, x, y, low, high, net, pad="tall"):
    """Vias from layer low up to layer high at one point.

    A landing layer between them that no wire reaches gets a pad long enough
    for the area rule, along y ("tall") or x ("wide"); "narrow" keeps every
    pad one Metal2 wire wide in x; "none" leaves it to a wire.
    """
    layers = ORDER[ORDER.index(low):ORDER.index(high) + 1]
    for layer in layers[:-1]:
        via(sketch, layer, x, y, net, across=r.Mn_a if pad == "narrow" else None)
    if pad == "none":
        return
    across, along = {"tall": (PAD / 2, LONG / 2), "wide": (LONG / 2, PAD / 2), "narrow": (r.Mn_a / 2, NARROW / 2)}[pad]
    for layer in layers[1:-1]:
        sketch.box(layer, x - across, y - along, x + across, y + along, net)


def control_line(sketch, taps, y, net, width, layer="Metal3", pad="tall"):
    """A control line across the whole cell at y, fed from Metal1 taps at (x, y), labelled at the axis."""
    for x in taps:
        stack(sketch, x, y, "Metal1", layer, net, pad=pad)
    wire(sketch, layer, 0.1, y, width - 0.1, y, net)
    sketch.pin(layer, width / 2 - 0.2, y - WIDTH[layer] / 2, width / 2 + 0.2, y + WIDTH[layer] / 2, net)
