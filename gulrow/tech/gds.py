# ==============================================================================
# gds.py  GDS writer for laygo2 designs through klayout.db
# ==============================================================================

import pathlib

import klayout.db as db
import numpy as np
from laygo2.object.physical import Pin, Rect, Text, VirtualInstance

from . import layers

TRANSFORMS = {"R0": (1, 1), "MX": (1, -1), "MY": (-1, 1), "R180": (-1, -1)}


def layer_of(layer):
    name, purpose = layer
    table = {"drawing": layers.DRAWING, "pin": layers.PIN, "text": layers.TEXT}.get(purpose)
    if table is None or name not in table:
        raise ValueError(f"no GDS layer for {name} {purpose}")
    return table[name]


def placed(xy, origin, transform):
    if transform not in TRANSFORMS:
        raise ValueError(f"unsupported transform {transform}")
    sx, sy = TRANSFORMS[transform]
    points = np.asarray(xy) * np.array([sx, sy]) + np.asarray(origin)
    return points.min(axis=0), points.max(axis=0)


def flatten(objects, origin=(0, 0), transform="R0"):
    """(layer, box or text) items of laygo2 rects, pins, texts and virtual instances."""
    for item in objects:
        if isinstance(item, VirtualInstance):
            if transform != "R0":
                raise ValueError("a virtual instance inside a transformed one is not supported")
            yield from flatten(item.native_elements.values(), np.asarray(origin) + item.xy, item.transform)
        elif isinstance(item, (Rect, Pin)):
            low, high = placed(item.xy, origin, transform)
            yield layer_of(item.layer), db.Box(int(low[0]), int(low[1]), int(high[0]), int(high[1]))
        elif isinstance(item, Text):
            low, _ = placed(item.xy, origin, transform)
            yield layer_of(item.layer), db.Text(item.text, db.Trans(db.Point(int(low[0]), int(low[1]))))
        else:
            raise TypeError(f"cannot write {type(item).__name__} to GDS")


def write(design, path):
    """Write a laygo2 design as one flat top cell named after it."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(design.cellname)
    objects = list(design.rects.values()) + list(design.pins.values()) + list(design.texts.values())
    objects += list(design.virtual_instances.values())
    for layer, shape in flatten(objects):
        top.shapes(layout.layer(*layer)).insert(shape)
    for index in [layout.layer(*layer) for layer in {*layers.DRAWING.values()}]:
        region = db.Region(top.shapes(index))
        if index != layout.layer(*layers.DRAWING["prBoundary"]):
            top.shapes(index).clear()
            top.shapes(index).insert(region.merged())
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path
