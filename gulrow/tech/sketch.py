# ==============================================================================
# sketch.py  Shape collector on the 5 nm manufacturing grid
# ==============================================================================

import numpy as np
from laygo2.object.physical import Pin, Rect, Text, VirtualInstance

from . import layers
from .rules import GRID


def nm(value):
    """A length in um as whole nm on the 5 nm grid."""
    steps = round(value / GRID)
    return int(steps * round(GRID * 1000))


class Sketch:
    """Rectangles, pins and labels of one primitive, in um, kept as laygo2 objects in nm."""

    def __init__(self, name):
        self.name = name
        self.rects = []
        self.pins = []
        self.texts = []

    def box(self, layer, x0, y0, x1, y1, net=None):
        if layer not in layers.DRAWING:
            raise ValueError(f"unknown layer {layer}")
        xy = np.array([[nm(min(x0, x1)), nm(min(y0, y1))], [nm(max(x0, x1)), nm(max(y0, y1))]])
        if xy[1][0] <= xy[0][0] or xy[1][1] <= xy[0][1]:
            raise ValueError(f"{self.name}: empty {layer} box ({x0}, {y0}, {x1}, {y1})")
        rect = Rect(xy=xy, layer=[layer, "drawing"], netname=net)
        self.rects.append(rect)
        return rect

    def pin(self, layer, x0, y0, x1, y1, net):
        """A port: drawn metal, the pin purpose over it, and its net label."""
        self.box(layer, x0, y0, x1, y1, net)
        xy = np.array([[nm(min(x0, x1)), nm(min(y0, y1))], [nm(max(x0, x1)), nm(max(y0, y1))]])
        self.pins.append(Pin(xy=xy, layer=[layer, "pin"], netname=net, name=net))
        centre = xy.mean(axis=0).astype(int)
        self.texts.append(Text(xy=np.array([centre, centre]), layer=[layer, "text"], text=net))

    def label(self, layer, x, y, net):
        """A net label without a pin, for an inner net that benches probe."""
        point = np.array([nm(x), nm(y)])
        self.texts.append(Text(xy=np.array([point, point]), layer=[layer, "text"], text=net))

    def extend(self, other):
        self.rects += other.rects
        self.pins += other.pins
        self.texts += other.texts

    def mirrored(self, axis_x, rename=None):
        """A copy flipped about the vertical line x = axis_x (um), with nets renamed."""
        rename = rename or {}
        flipped = Sketch(self.name)
        axis = nm(axis_x)
        for rect in self.rects:
            (x0, y0), (x1, y1) = rect.xy
            xy = np.array([[2 * axis - x1, y0], [2 * axis - x0, y1]])
            flipped.rects.append(Rect(xy=xy, layer=list(rect.layer), netname=rename.get(rect.netname, rect.netname)))
        for pin in self.pins:
            (x0, y0), (x1, y1) = pin.xy
            net = rename.get(pin.netname, pin.netname)
            flipped.pins.append(Pin(xy=np.array([[2 * axis - x1, y0], [2 * axis - x0, y1]]), layer=list(pin.layer), netname=net, name=net))
        for text in self.texts:
            x, y = text.xy[0]
            flipped.texts.append(Text(xy=np.array([[2 * axis - x, y], [2 * axis - x, y]]), layer=list(text.layer), text=rename.get(text.text, text.text)))
        return flipped

    def flipped(self, axis_y):
        """A copy turned upside down about the horizontal line y = axis_y (um)."""
        turned = Sketch(self.name)
        twice = nm(2 * axis_y)
        for rect in self.rects:
            (x0, y0), (x1, y1) = rect.xy
            xy = np.array([[x0, twice - y1], [x1, twice - y0]])
            turned.rects.append(Rect(xy=xy, layer=list(rect.layer), netname=rect.netname))
        for pin in self.pins:
            (x0, y0), (x1, y1) = pin.xy
            turned.pins.append(Pin(xy=np.array([[x0, twice - y1], [x1, twice - y0]]), layer=list(pin.layer),
                                   netname=pin.netname, name=pin.name))
        for text in self.texts:
            x, y = text.xy[0]
            turned.texts.append(Text(xy=np.array([[x, twice - y], [x, twice - y]]), layer=list(text.layer), text=text.text))
        return turned

    def instance(self, libname="gulrow"):
        """The shapes as one laygo2 virtual instance at the origin."""
        elements = {f"r{n}": rect for n, rect in enumerate(self.rects)}
        elements |= {f"p{n}": pin for n, pin in enumerate(self.pins)}
        elements |= {f"t{n}": text for n, text in enumerate(self.texts)}
        return VirtualInstance(xy=np.array([0, 0]), libname=libname, cellname=self.name, native_elements=elements, name=self.name)
