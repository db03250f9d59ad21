# ==============================================================================
# structure.py  Guard ring and matched-pair dummy check
# ==============================================================================

import argparse
import pathlib
import sys

import klayout.db as db

from ..tech import layers, rules as r

DBU = 0.001

# A break where the ring crosses the well edge needs NW_f from the substrate
# tie to the NWell and NW_e of NWell around the n-well tie, and no more.
BREAK = round((r.NW_f + r.NW_e) / DBU)

LAYERS = ["Activ", "GatPoly", "Cont", "Metal1", "pSD", "NWell", "prBoundary"]


class StructureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------

def load(path, name):
    """The layout of a GDS file and its top cell of the given name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise StructureError(f"{name}: no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise StructureError(f"{name}: {path} cannot be read as GDS ({str(error).splitlines()[0]})")
    if name not in [cell.name for cell in layout.top_cells()]:
        raise StructureError(f"{name}: {path} has no top cell {name}")
    return layout, layout.cell(name)


def shapes_of(layout, top):
    """Flattened, merged drawing regions in database units of 1 nm, and the Metal1 labels."""
    if abs(layout.dbu - DBU) > 1e-12:
        raise StructureError(f"{top.name}: database unit {layout.dbu} um, not {DBU} um")
    found = {}
    for name in LAYERS:
        index = layout.find_layer(*layers.DRAWING[name])
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        found[name] = region.merged()
    index = layout.find_layer(*layers.TEXT["Metal1"])
    found["labels"] = db.Texts()
    if index is not None:
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            if shapes.shape().is_text():
                found["labels"].insert(shapes.shape().text.transformed(shapes.trans()))
            shapes.next()
    return found


# ------------------------------------------------------------------------------
# Guard ring
# ------------------------------------------------------------------------------

def supply_of(tie, shapes):
    """Names of the Metal1 labels on the metal contacted to a tie."""
    metal = shapes["Metal1"].interacting(shapes["Cont"].interacting(tie))
    return sorted({text.string for text in shapes["labels"].interacting(metal).each()})


def enclosing(pieces, devices):
    """The piece with a hole that holds every device, or None."""
    for polygon in pieces.each():
        for hole in range(polygon.holes()):
            inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            if (devices - inside).is_empty():
                return db.Region(polygon)
    return None


def guard_ring(shapes):
    """Problems of the tie ring around the devices.

    The substrate tie is Activ under pSD outside NWell and the n-well tie is
    Activ inside NWell without pSD. A substrate tie and an n-well tie that face
    each other across the well edge, at most NW_f + NW_e apart, are bridged.
    The ties and these bridges must form one polygon with a hole that holds
    every device (GatPoly over Activ), so any other gap leaves the ring open.
    The contacted Metal1 of the substrate tie must carry the VSS label and
    that of the n-well tie the VDD label.
    """
    activ, nwell, psd = shapes["Activ"], shapes["NWell"], shapes["pSD"]
    substrate = (activ & psd) - nwell
    well = (activ & nwell) - psd
    ties = substrate + well
    devices = (shapes["GatPoly"] & activ).not_interacting(ties)
    if devices.is_empty():
        return ["guard ring: no device (GatPoly over Activ) found to enclose"]
    if ties.is_empty():
        return ["guard ring: no substrate or n-well tie found"]

    # well-edge breaks, bridged over the part where the two ties face each other
    facing = substrate.separation_check(well, BREAK + 1, False, db.Metrics.Projection)
    bridges = facing.polygons()
    pieces = (ties + bridges).merged()

    ring = enclosing(pieces, devices)
    if ring is None:
        return [f"guard ring: the ties do not close around the devices ({ties.count()} tie pieces, "
                f"bridged at {bridges.count()} well-edge breaks of up to {BREAK * DBU:.2f} um)"]

    problems = []
    for kind, tie, supply in (("substrate tie", substrate, "VSS"), ("n-well tie", well, "VDD")):
        part = tie.interacting(ring)
        if part.is_empty():
            continue
        names = supply_of(part, shapes)
        if names != [supply]:
            problems.append(f"guard ring: {kind} reaches {', '.join(names) or 'no label'} on Metal1, not {supply}")
    return problems


# ------------------------------------------------------------------------------
# Dummies
# ------------------------------------------------------------------------------

def gates_of(strip, poly):
    """(box, region) of each gate of a strip, from left to right."""
    found = [(polygon.bbox(), db.Region(polygon)) for polygon in (poly & strip).each()]
    return sorted(found, key=lambda gate: gate[0].left)


def size(box):
    return (box.height(), box.width())


def describe(box):
    width, length = size(box)
    return f"W {width * DBU:.3f} um, L {length * DBU:.3f} um at x = {box.center().x * DBU:.3f} um"


def between(diffusions, first, second):
    """Bounding box of the one diffusion that joins two gates, or None."""
    shared = diffusions.interacting(first[1]).interacting(second[1])
    return shared.bbox() if shared.count() == 1 else None


def dummies(shapes):
    """Problems of the dummies at the ends of the matched pair.

    The NMOS strips are Activ outside NWell and pSD, and their gates are the
    GatPoly crossings, ordered from left to right. The matched pair is the two
    neighbouring gates of equal W and L whose shared diffusion contains the
    centre line of the prBoundary. Each pair gate must have, as its outer
    neighbour with exactly one diffusion between, a gate of the same W and L.
    """
    if shapes["prBoundary"].is_empty():
        return ["dummy: no prBoundary, so the centre line of the matched pair is unknown"]
    frame = shapes["prBoundary"].bbox()
    twice_axis = frame.left + frame.right
    strips = shapes["Activ"] - shapes["NWell"] - shapes["pSD"]
    poly = shapes["GatPoly"]

    problems, pairs = [], 0
    for strip in strips.each():
        strip = db.Region(strip)
        diffusions = strip - poly
        gates = gates_of(strip, poly)
        for n in range(len(gates) - 1):
            left, right = gates[n], gates[n + 1]
            shared = between(diffusions, left, right)
            if shared is None or size(left[0]) != size(right[0]):
                continue
            if not 2 * shared.left < twice_axis < 2 * shared.right:
                continue
            pairs += 1
            for side, index, pair_gate in (("left", n - 1, left), ("right", n + 2, right)):
                if not 0 <= index < len(gates):
                    problems.append(f"dummy: missing {side} of the matched pair, no gate beyond ({describe(pair_gate[0])})")
                    continue
                dummy = gates[index]
                if size(dummy[0]) != size(pair_gate[0]):
                    problems.append(f"dummy: missing {side} of the matched pair, the next gate ({describe(dummy[0])}) "
                                    f"differs from the pair gate ({describe(pair_gate[0])})")
                elif between(diffusions, dummy, pair_gate) is None:
                    problems.append(f"dummy: missing {side} of the matched pair, no single diffusion joins the next gate")
    if not pairs:
        problems.append(f"dummy: no matched pair of equal gates shares a diffusion at the centre line "
                        f"x = {twice_axis * DBU / 2:.3f} um")
    return problems


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

def check(path, name=None):
    """Problems found in one cell, each naming the cell; an empty list is a pass."""
    name = name or pathlib.Path(path).stem
    try:
        layout, top = load(path, name)
        shapes = shapes_of(layout, top)
    except StructureError as error:
        return [str(error)]
    return [f"{name}: {problem}" for problem in guard_ring(shapes) + dummies(shapes)]


def cells(paths):
    """Every GDS named, with a folder standing for the GDS files inside it."""
    found = []
    for path in map(pathlib.Path, paths):
        if path.is_dir():
            inside = sorted(path.glob("*.gds"))
            if not inside:
                raise StructureError(f"no GDS in {path}")
            found += inside
        else:
            found.append(path)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gulrow.checks.structure",
                                     description="Check the guard ring and the dummies of built cells.")
    parser.add_argument("paths", nargs="+", help="GDS files, or folders of them; the top cell is named after the file")
    args = parser.parse_args(argv)
    try:
        paths = cells(args.paths)
    except StructureError as error:
        print(f"check-structure: {error}", file=sys.stderr)
        return 1

    failed = False
    for path in paths:
        problems = check(path)
        for problem in problems:
            print(f"check-structure: {problem}", file=sys.stderr)
        if problems:
            failed = True
        else:
            print(f"check-structure: {path.stem}: tie ring closed, matched pair flanked at both ends ({path})")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
