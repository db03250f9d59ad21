# ==============================================================================
# mos.py  MOS strip, tie and via templates for sg13_lv devices
# ==============================================================================

import dataclasses
import math

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin
from laygo2.object.template import UserDefinedTemplate

from . import rules as r
from .sketch import Sketch, nm

END = r.Cnt_c + r.Cnt_a + r.Cnt_f          # contacted diffusion end, 0.34 um
SHARED = 2 * r.Cnt_f + r.Cnt_a              # contacted diffusion between gates, 0.38 um
CONTACTED = r.Cnt_a + 2 * r.Cnt_c           # least Activ height under a contact, 0.30 um
NOTCH = (r.Act_b - r.Gat_a) / 2             # narrow section beyond a short gate, 0.04 um
HEAD = r.Cnt_a + 2 * r.Cnt_d                # gate contact head, 0.30 um
PITCH = r.Cnt_a + r.Cnt_b                   # contact pitch along a diffusion, 0.34 um


class SizeError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Size checks
# ------------------------------------------------------------------------------

def check_size(where, name, value, least):
    if value < least - 1e-9:
        raise SizeError(f"{where}: {name} = {value:g} um is under the kit minimum of {least:g} um")
    if not r.on_grid(value):
        raise SizeError(f"{where}: {name} = {value:g} um is off the {r.GRID:g} um grid")


@dataclasses.dataclass(frozen=True)
class Accepted:
    w: tuple                  # least and greatest total width, um
    l: tuple                  # least and greatest length, um
    nf: int


def check_accepted(primitive, devices, ranges):
    """Refuse a device size outside the range that its primitive draws clean."""
    for name, accepted in ranges.items():
        size = devices[name]
        for key in ("w", "l"):
            low, high = getattr(accepted, key)
            if not low - 1e-9 <= size[key] <= high + 1e-9:
                span = f"exactly {low:g} um" if low == high else f"{low:g} to {high:g} um"
                raise SizeError(f"{primitive}: {name} {key} = {size[key]:g} um is outside the accepted range, "
                                f"which is {span}")
        if size["nf"] != accepted.nf:
            raise SizeError(f"{primitive}: {name} nf = {size['nf']} is outside the accepted range, which is exactly {accepted.nf}")


@dataclasses.dataclass
class Gate:
    name: str
    net: str
    w: float
    l: float
    head: str = "none"        # "up", "down" or "none"
    reach: float = 0.0        # head distance beyond the Activ edge, um
    shift: float = 0.0        # head offset along the strip, um
    primitive: str = ""       # the primitive that placed the device

    def __post_init__(self):
        check_size(f"gate {self.name}", "w", self.w, r.W_MIN)
        check_size(f"gate {self.name}", "l", self.l, r.L_MIN)


@dataclasses.dataclass
class Strip:
    kind: str                 # "nmos" or "pmos"
    nets: list                # diffusion nets, one more than gates
    gates: list
    spread: list = None       # extra width of each diffusion, um
    skip: dict = None         # diffusion index: contact rows left out at the top
    square: object = True     # square Metal1 pad on a lone contact (True, False or diffusion indices)
    contacts: dict = None     # diffusion index: contact column x from the strip start, um
    side_caps: tuple = ()     # diffusion indices whose Metal1 caps the contacts along x, not y


# ------------------------------------------------------------------------------
# Strip geometry
# ------------------------------------------------------------------------------

def clearance(gate, height):
    """Contact distance from a gate: wider where the diffusion stands taller than the gate."""
    if gate is None:
        return None
    return r.Cnt_f if gate.w >= height - 1e-9 else r.Gat_d + r.Cnt_c


def layout_strip(strip):
    """Gate and diffusion positions of a strip whose Activ starts at x = 0, y = 0."""
    if len(strip.nets) != len(strip.gates) + 1:
        raise ValueError("a strip needs one diffusion more than gates")
    spread = strip.spread or [0.0] * len(strip.nets)
    x, gates, diffusions = 0.0, [], []
    for index, net in enumerate(strip.nets):
        left = strip.gates[index - 1] if index else None
        right = strip.gates[index] if index < len(strip.gates) else None
        height = max([gate.w for gate in (left, right) if gate] + [CONTACTED])
        before = clearance(left, height) if left else r.Cnt_c
        after = clearance(right, height) if right else r.Cnt_c
        width = before + r.Cnt_a + after + spread[index]
        diffusions.append({"net": net, "x0": x, "x1": x + width, "h": height,
                           "contact": x + before + spread[index] / 2 + r.Cnt_a / 2})
        x += width
        if right:
            gates.append({"gate": right, "x0": x, "x1": x + right.l})
            x += right.l
    return gates, diffusions, x


def contact_rows(height, skip=0):
    """Centre heights of the contacts across a diffusion of the given height."""
    count = int((height - 2 * r.Cnt_c - r.Cnt_a) / PITCH + 1e-9) + 1
    span = (count - 1) * PITCH

    # The first row is moved down onto the 5 nm grid. A diffusion an odd
    # number of grid steps tall would centre it half a step off, and the
    # rounded contact is then a 0.155 um bar (CntB.h1).
    first = math.floor((height / 2 - span / 2) / r.GRID + 1e-6) * r.GRID
    rows = [first + n * PITCH for n in range(count)]
    return rows[:len(rows) - skip] if skip < len(rows) else rows[:1]


def draw_strip(strip, name, origin=(0.0, 0.0)):
    """Activ, gate poly with heads, contacts and Metal1 straps of one strip placed at origin (um)."""
    sketch = Sketch(name)
    ox, oy = origin
    gates, diffusions, length = layout_strip(strip)
    skip = strip.skip or {}
    contact_at = strip.contacts or {}

    tallest = max(diffusion["h"] for diffusion in diffusions)
    for index, diffusion in enumerate(diffusions):
        left, right = diffusion["x0"], diffusion["x1"]
        for placed in gates[max(index - 1, 0):index + 1]:
            step = placed["gate"].w < diffusion["h"] - 1e-9
            if placed["x1"] == diffusion["x0"] and step:
                left += r.Gat_d
                sketch.box("Activ", ox + diffusion["x0"], oy, ox + left, oy + placed["gate"].w)
            elif placed["x0"] == diffusion["x1"] and step:
                right -= r.Gat_d
                sketch.box("Activ", ox + right, oy, ox + diffusion["x1"], oy + placed["gate"].w)
        sketch.box("Activ", ox + left, oy, ox + right, oy + diffusion["h"], diffusion["net"])
        centre = contact_at.get(index, diffusion["contact"])
        rows = contact_rows(diffusion["h"], skip.get(index, 0))
        for y in rows:
            sketch.box("Cont", ox + centre - r.Cnt_a / 2, oy + y - r.Cnt_a / 2, ox + centre + r.Cnt_a / 2, oy + y + r.Cnt_a / 2)
        bottom = rows[0] - r.Cnt_a / 2 - r.M1_c1
        top = rows[-1] + r.Cnt_a / 2 + r.M1_c1
        half = r.M1_a / 2
        square = strip.square if isinstance(strip.square, bool) else index in strip.square
        if len(rows) == 1 and square:
            # one contact: a square pad, since a bare strap is under the Metal1 area rule
            half, bottom, top = HEAD / 2, rows[0] - HEAD / 2, rows[0] + HEAD / 2
        if index in strip.side_caps:
            half, bottom, top = r.Cnt_a / 2 + r.M1_c1, rows[0] - r.Cnt_a / 2, rows[-1] + r.Cnt_a / 2
        sketch.box("Metal1", ox + centre - half, oy + bottom, ox + centre + half, oy + top, diffusion["net"])
        diffusion.update(x=ox + centre, strap=(oy + bottom, oy + top), top=oy + diffusion["h"], bottom=oy,
                         left=ox + diffusion["x0"], right=ox + diffusion["x1"])

    for placed in gates:
        gate, x0, x1 = placed["gate"], placed["x0"], placed["x1"]
        sketch.box("Activ", ox + x0, oy, ox + x1, oy + gate.w)
        low, high = -r.Gat_c, gate.w + r.Gat_c
        centre = (x0 + x1) / 2
        if gate.head == "up":
            head = tallest + gate.reach
            high = max(high, head + HEAD)
        elif gate.head == "down":
            head = -gate.reach - HEAD
            low = min(low, head)
        sketch.box("GatPoly", ox + x0, oy + low, ox + x1, oy + high, gate.net)
        if gate.head in ("up", "down"):
            middle = centre + gate.shift
            half = max(HEAD, gate.l) / 2
            sketch.box("GatPoly", ox + middle - half, oy + head, ox + middle + half, oy + head + HEAD, gate.net)
            sketch.box("Cont", ox + middle - r.Cnt_a / 2, oy + head + r.Cnt_d, ox + middle + r.Cnt_a / 2, oy + head + r.Cnt_d + r.Cnt_a)
            sketch.box("Metal1", ox + middle - HEAD / 2, oy + head, ox + middle + HEAD / 2, oy + head + HEAD, gate.net)
            placed["head"] = (oy + head, oy + head + HEAD)
            placed["head_x"] = ox + middle
        placed.update(x=ox + centre, left=ox + x0, right=ox + x1, bottom=oy, top=oy + gate.w, low=oy + low, high=oy + high)
    if strip.kind == "pmos":
        widest = max(gate.w for gate in strip.gates)
        top = max(widest + r.pSD_i, tallest + r.pSD_c)
        sketch.box("pSD", ox - r.pSD_c, oy - r.pSD_i, ox + length + r.pSD_c, oy + top)
    return sketch, {"gates": gates, "diffusions": diffusions, "length": length}


# ------------------------------------------------------------------------------
# laygo2 templates
# ------------------------------------------------------------------------------

def strip_template(kind):
    """A laygo2 template of a sg13_lv strip; params hold a Strip."""
    def bbox(params):
        _, diffusions, length = layout_strip(params["strip"])
        height = max(d["h"] for d in diffusions)
        return np.array([[0, 0], [nm(length), nm(height)]])

    def pins(params):
        _, geometry = draw_strip(params["strip"], "pins")
        found = {}
        for index, diffusion in enumerate(geometry["diffusions"]):
            x = diffusion["x"]
            bottom, top = diffusion["strap"]
            found[f"d{index}"] = Pin(xy=np.array([[nm(x - r.M1_a / 2), nm(bottom)], [nm(x + r.M1_a / 2), nm(top)]]),
                                     layer=["Metal1", "pin"], netname=diffusion["net"])
        return found

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        strip = params["strip"]
        if strip.kind != kind:
            raise ValueError(f"a {kind} template was given a {strip.kind} strip")
        sketch, _ = draw_strip(strip, name or f"{kind}_strip")
        instance = sketch.instance()
        instance.transform = transform
        return instance

    return UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate, name=f"sg13_lv_{kind}_strip")


NMOS = strip_template("nmos")
PMOS = strip_template("pmos")


# ------------------------------------------------------------------------------
# Vias
# ------------------------------------------------------------------------------

def via(sketch, lower, x, y, net=None, upper_pad=None, across=None):
    """A single cut from Metal1, Metal2 or Metal3 to the metal above, centred at (x, y), with end-cap pads.

    across narrows both pads to that width in x, keeping the end caps along y.
    """
    half = r.V1_a / 2
    cuts = {"Metal1": ("Via1", "Metal2"), "Metal2": ("Via2", "Metal3"), "Metal3": ("Via3", "Metal4")}
    if lower not in cuts:
        raise ValueError(f"no via above {lower}")
    cut, upper = cuts[lower]
    sketch.box(cut, x - half, y - half, x + half, y + half)
    pad = half + r.Mn_c1
    side = across / 2 if across else pad
    sketch.box(lower, x - side, y - pad, x + side, y + pad, net)
    sketch.box(upper, x - side, y - pad, x + side, y + pad, net)


# ------------------------------------------------------------------------------
# Cell assembly
# ------------------------------------------------------------------------------

def assemble(name, sketch, instances):
    """A cell as a laygo2 design: strip template instances and one instance of routing."""
    design = Design(name=name, libname="gulrow")
    for template, label, strip, (x, y), transform in instances:
        instance = template.generate(name=label, transform=transform, params={"strip": strip})
        instance.xy = np.array([nm(x), nm(y)])
        design.append(instance)
    design.append(sketch.instance())
    return design
