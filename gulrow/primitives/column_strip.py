# ==============================================================================
# column_strip.py  Pitch-matched column strip and its single devices
# ==============================================================================

import math

import numpy as np

from ..tech import grids, rules as r
from ..tech.sketch import nm
from ..tech.mos import CONTACTED, HEAD, Accepted, Gate, Strip, check_accepted, contact_rows, via
from ..tech.route import LONG, PAD, control_line, stack, wire

# An output NMOS over 1.50 um would be taller than the latch pair. The pSD of
# an output PMOS under 0.765 um ends closer than pSD.b to the trio's pSD, and
# over 1.115 um the trio has no room.
OUTPUT_N = Accepted(w=(0.15, 1.50), l=(0.13, 0.13), nf=1)
OUTPUT_P = Accepted(w=(0.765, 1.115), l=(0.13, 0.13), nf=1)
RANGES = {"MNQ": OUTPUT_N, "MNQN": OUTPUT_N, "MPQ": OUTPUT_P, "MPQN": OUTPUT_P}


def check(devices):
    check_accepted("column_strip", devices, RANGES)


def frame(cell):
    """Width and height of a strip that is a whole number of columns wide."""
    if cell["columns"] < 1:
        raise ValueError("column_strip: columns must be at least 1")
    width = cell["columns"] * cell["column_pitch"]
    if not r.on_grid(width) or not r.on_grid(cell["height"]):
        raise ValueError(f"column_strip: frame {width:g} x {cell['height']:g} um is off the {r.GRID:g} um grid")
    grid = grids.placement()
    columns = grids.tracks(width)
    edge = grid.phy2abs(np.array([nm(width), 0]))[0]
    if edge != columns:
        raise ValueError(f"column_strip: frame edge falls on placement track {edge}, not {columns}")
    return width, cell["height"]


def output(devices, name, net, plan, head="none", shift=0.0):
    size = devices[name]
    if size["nf"] != 1:
        raise ValueError(f"column_strip: {name} must have nf = 1")
    return Gate(name, net, size["w"], size["l"], head, plan["head_reach"], shift, "column_strip")


def nmos_row(devices, plan, pair, tail):
    """[Q_N] MNQN [VSS] tail [pair] tail [VSS] MNQ [Q] on one NMOS strip."""
    pair_nets, pair_gates = pair
    left, right = tail
    shift = plan["head_shift"]
    nets = ["Q_N", "VSS"] + pair_nets + ["VSS", "Q"]
    gates = [output(devices, "MNQN", "BL", plan, "up", shift), left] + pair_gates + \
            [right, output(devices, "MNQ", "BLB", plan, "up", -shift)]
    return nets, gates


def route_outputs(half, nmos, pmos, track):
    """Left half: Q_N port on Metal2 from the bottom edge, the output gate line and its head to BL."""
    n_out, p_out = nmos["diffusions"][0], pmos["diffusions"][0]
    x = (n_out["x"] + p_out["x"]) / 2
    top = sum(p_out["strap"]) / 2
    stack(half, n_out["x"], sum(n_out["strap"]) / 2, "Metal1", "Metal2", "Q_N")
    stack(half, p_out["x"], top, "Metal1", "Metal2", "Q_N")
    wire(half, "Metal2", x, 0.1, x, top, "Q_N")
    half.pin("Metal2", x - 0.1, 0.0, x + 0.1, 0.4, "Q_N")

    gate, line = nmos["gates"][0], pmos["gates"][0]
    half.box("GatPoly", line["left"], gate["head"][0], line["right"], line["bottom"], "BL")
    y = sum(gate["head"]) / 2
    drain = nmos["diffusions"][3]
    stack(half, gate["head_x"], y, "Metal1", "Metal2", "BL")
    wire(half, "Metal2", gate["head_x"], y, gate["head_x"], track, "BL")
    wire(half, "Metal2", gate["head_x"], track, drain["x"], track, "BL")
    stack(half, drain["x"], track, "Metal1", "Metal2", "BL")


def route_balance(sketch, nmos, track, y):
    """A Metal3 plate on BL on the drop from the left output gate head to the track, at height y.

    The BLB link of the cross-couple runs on Metal3 (diff_pair.route_cross)
    and so couples more to the Metal3 SAE_N line above it and to the
    substrate than the Metal2 BL link. This plate, the smallest that meets
    the Metal3 area rule, gives BL the same share, away from BLB and SAE.
    """
    gate = nmos["gates"][0]
    if not track - 1e-9 <= y <= sum(gate["head"]) / 2 + 1e-9:
        raise ValueError(f"column_strip: balance_y puts the plate at {y:.3f} um, off the output gate drop")
    x = gate["head_x"]
    via(sketch, "Metal2", x, y, "BL", across=r.Mn_a)
    sketch.box("Metal3", x - PAD / 2, y - PAD / 2, x - PAD / 2 + LONG, y + PAD / 2, "BL")


def route_supplies(half, nmos, pmos, ring, jog):
    """Left half: source straps to the rails, the NMOS one moved out by jog to clear the tail head."""
    vss = nmos["diffusions"][1]
    wire(half, "Metal1", vss["x"] - jog, vss["strap"][1], vss["x"] - jog, ring["vss"] - r.Cnt_c - r.Cnt_a / 2, "VSS")
    vdd = pmos["diffusions"][1]
    wire(half, "Metal1", vdd["x"], vdd["strap"][0], vdd["x"], ring["vdd"] + r.Cnt_c + r.Cnt_a / 2, "VDD")


# ------------------------------------------------------------------------------
# Bitcell column
# ------------------------------------------------------------------------------

def access_row(devices, plan, pair):
    """[BL] MPG1 [Q] pair [QB] MPG2 [BLB] on one NMOS strip, access heads up and outward."""
    pair_nets, pair_gates = pair
    shift = plan["access_shift"]
    nets = ["BL"] + pair_nets + ["BLB"]
    gates = [output(devices, "MPG1", "WL", plan, "up", -shift)] + pair_gates + \
            [output(devices, "MPG2", "WL", plan, "up", shift)]
    return nets, gates


def bitlines(width, inset):
    """x of the BL and BLB column tracks, inset from the column edges."""
    least = (r.Mn_a + r.Mn_b) / 2
    if inset < least - 1e-9:
        raise ValueError(f"column_strip: bitline_inset {inset:g} um puts the tracks of neighbouring columns closer "
                         f"than Mn_b; it must be at least {least:g} um")
    return inset, width - inset


def route_bitlines(sketch, nmos, width, height, inset):
    """BL and BLB on Metal2 from edge to edge, each fed from its end diffusion on Metal1."""
    ends = {d["net"]: d for d in nmos["diffusions"] if d["net"] in ("BL", "BLB")}
    cap = r.V1_a / 2 + r.V1_c
    for net, x in zip(("BL", "BLB"), bitlines(width, inset)):
        end = ends[net]
        y = sum(end["strap"]) / 2
        via(sketch, "Metal1", x, y, net, across=2 * cap)
        reach = r.V1_a / 2 + r.V1_c1
        sketch.box("Metal1", min(x - cap, end["x"]), y - reach, max(x + cap, end["x"]), y + reach, net)
        sketch.box("Metal2", x - r.Mn_a / 2, 0, x + r.Mn_a / 2, height, net)
        sketch.pin("Metal2", x - r.Mn_a / 2, height - 0.4, x + r.Mn_a / 2, height, net)


def route_word_line(sketch, nmos, width):
    """Both access heads up to the WL line on Metal3 across the cell."""
    heads = [p for p in nmos["gates"] if p["gate"].net == "WL"]
    y = sum(heads[0]["head"]) / 2
    for placed in heads:
        stack(sketch, placed["head_x"], y, "Metal1", "Metal3", "WL", pad="narrow")
    sketch.box("Metal3", 0, y - r.Mn_a / 2, width, y + r.Mn_a / 2, "WL")
    sketch.pin("Metal3", width / 2 - 0.2, y - r.Mn_a / 2, width / 2 + 0.2, y + r.Mn_a / 2, "WL")


def route_rails(sketch, nmos, pmos, ties):
    """Every VSS diffusion down to the substrate rail and every VDD diffusion up to the n-well rail."""
    vss = ties["vss"] - r.Cnt_c - r.Cnt_a / 2
    for diffusion in (d for d in nmos["diffusions"] if d["net"] == "VSS"):
        wire(sketch, "Metal1", diffusion["x"], diffusion["strap"][0] + r.M1_a / 2, diffusion["x"], vss, "VSS")
    vdd = ties["vdd"] + r.Cnt_c + r.Cnt_a / 2
    for diffusion in (d for d in pmos["diffusions"] if d["net"] == "VDD"):
        wire(sketch, "Metal1", diffusion["x"], diffusion["strap"][1] - r.M1_a / 2, diffusion["x"], vdd, "VDD")


# ------------------------------------------------------------------------------
# Write driver
# ------------------------------------------------------------------------------

# The rows of the write driver grow with its tallest device, so its least
# frame rises from 3.175 um at the low ends of these ranges to 4.725 um at the
# high ends.
NAND_N = Accepted(w=(0.50, 1.50), l=(0.13, 0.13), nf=1)
NAND_P = Accepted(w=(0.30, 1.00), l=(0.13, 0.13), nf=1)
DRIVER_RANGES = {
    "MPI":  Accepted(w=(0.45, 0.90), l=(0.13, 0.13), nf=1),
    "MNI":  Accepted(w=(0.30, 0.60), l=(0.13, 0.13), nf=1),
    "MNA1": NAND_N, "MNA2": NAND_N, "MNB1": NAND_N, "MNB2": NAND_N,
    "MPA1": NAND_P, "MPA2": NAND_P, "MPB1": NAND_P, "MPB2": NAND_P,
}


def check_driver(devices):
    check_accepted("column_strip", devices, DRIVER_RANGES)


def chain(table, devices, names, first, heads=None):
    """Diffusion nets and gates of devices from a device table, in order, each sharing a diffusion with the next.

    first is the net of the outer diffusion of the first device, and heads
    maps a device name to its gate head (direction, reach, shift).
    """
    rows = {row[0]: row for row in table}
    heads = heads or {}
    nets, gates, net = [first], [], first
    for name in names:
        _, _, drain, gate, source, sized, *_ = rows[name]
        if net not in (drain, source):
            raise ValueError(f"column_strip: {name} has no terminal on {net}, so it cannot share that diffusion")
        size = devices[sized]
        if size["nf"] != 1:
            raise ValueError(f"column_strip: {name} must have nf = 1")
        head, reach, shift = heads.get(name, ("none", 0.0, 0.0))
        gates.append(Gate(name, gate, size["w"], size["l"], head, reach, shift, "column_strip"))
        net = source if net == drain else drain
        nets.append(net)
    return nets, gates


def join_gates(sketch, lower, upper):
    """Gate poly straight across the gap from each NMOS gate to the PMOS gate in line with it."""
    if len(lower["gates"]) != len(upper["gates"]):
        raise ValueError("column_strip: the NMOS and PMOS strips have different numbers of gates")
    for n, p in zip(lower["gates"], upper["gates"]):
        if n["gate"].net != p["gate"].net or abs(n["left"] - p["left"]) > 1e-9 or abs(n["right"] - p["right"]) > 1e-9:
            raise ValueError(f"column_strip: the {n['gate'].name} and {p['gate'].name} gates are not in line")
        sketch.box("GatPoly", n["left"], n["top"], n["right"], p["bottom"], n["gate"].net)


def bridge(sketch, left, right, y, net):
    """A poly bar at height y joining two gate lines, with one contact head between them."""
    sketch.box("GatPoly", left["left"], y, right["right"], y + HEAD, net)
    x = (left["right"] + right["left"]) / 2
    centre = y + HEAD / 2
    sketch.box("Cont", x - r.Cnt_a / 2, centre - r.Cnt_a / 2, x + r.Cnt_a / 2, centre + r.Cnt_a / 2)
    sketch.box("Metal1", x - HEAD / 2, y, x + HEAD / 2, y + HEAD, net)
    return x, centre


def clear_of_tracks(sketch, layer, tracks, width):
    """Refuse a shape on layer within Mn_b of a track of the given width that a neighbouring cell runs at x."""
    for rect in sketch.rects:
        if rect.layer[0] != layer:
            continue
        (x0, _), (x1, _) = rect.xy / 1000
        for x in tracks:
            if x0 - r.Mn_b < x + width / 2 - 1e-9 and x1 + r.Mn_b > x - width / 2 + 1e-9:
                raise ValueError(f"column_strip: {rect.netname} on {layer} from x = {x0:.3f} to {x1:.3f} um "
                                 f"comes closer than Mn_b to the track at x = {x:g} um")


# ------------------------------------------------------------------------------
# Pass devices
# ------------------------------------------------------------------------------

# Under 0.3 um a pass device is narrower than its contacted diffusion, so its
# strip grows longer and the read and write strips no longer line up. The
# upper ends are the widest sizes checked, and wider devices only make the
# rows taller.
READ = Accepted(w=(0.3, 1.5), l=(0.13, 0.13), nf=1)
WRITE = Accepted(w=(0.3, 1.2), l=(0.13, 0.13), nf=1)
PASS_RANGES = {"MPR0": READ, "MPRB0": READ, "MPR1": READ, "MPRB1": READ,
               "MNW0": WRITE, "MNWB0": WRITE, "MNW1": WRITE, "MNWB1": WRITE}


def check_pass(devices):
    check_accepted("column_strip", devices, PASS_RANGES)


def head_reach(width, head):
    """Least head distance from the Activ edge that keeps the head pad clear of the straps beside its gate."""
    height = max(width, CONTACTED)
    rows = contact_rows(height)
    if head == "down":
        strap = rows[0] - r.Cnt_a / 2 - r.M1_c1
    else:
        strap = height - (rows[-1] + r.Cnt_a / 2 + r.M1_c1)
    return max(r.Cnt_e - r.Cnt_d, round((r.M1_b - strap) / r.GRID + 0.5 - 1e-6) * r.GRID)


def pass_row(devices, table, names, head):
    """Single pass devices of one row in the order given, each sharing a diffusion with the one before where a net allows.

    Returns one strip for every run of devices that share diffusions, all
    gate heads on the same side at the least reach.
    """
    rows = {row[0]: row for row in table}
    kinds = {rows[name][1] for name in names}
    if len(kinds) != 1:
        raise ValueError("column_strip: a pass row holds devices of one kind")
    sizes = {(devices[rows[name][5]]["w"], devices[rows[name][5]]["l"]) for name in names}
    if len(sizes) != 1:
        raise ValueError(f"column_strip: the devices of a pass row must be drawn alike ({', '.join(names)})")
    kind = kinds.pop()
    width, _ = sizes.pop()
    reach = head_reach(width, head)

    runs = []
    for index, name in enumerate(names):
        _, _, drain, net, source, sized, primitive = rows[name]
        if primitive != "column_strip":
            raise ValueError(f"column_strip: {name} is placed by {primitive}")
        if devices[sized]["nf"] != 1:
            raise ValueError(f"column_strip: {name} must have nf = 1")
        gate = Gate(name, net, devices[sized]["w"], devices[sized]["l"], head, reach, 0.0, "column_strip")
        if runs and runs[-1][0][-1] in (drain, source):
            nets, gates = runs[-1]
            nets.append(source if nets[-1] == drain else drain)
            gates.append(gate)
            continue

        # a new run, turned so that the net shared with the next device ends it
        after = rows[names[index + 1]] if index + 1 < len(names) else None
        shared = after and drain in (after[2], after[4])
        runs.append(([source, drain] if shared else [drain, source], [gate]))
    return [Strip(kind, nets, gates, square=False) for nets, gates in runs]


# ------------------------------------------------------------------------------
# Column mux routing
# ------------------------------------------------------------------------------

LINE = r.Mn_a + r.Mn_b                        # pitch of lines on Metal2 to Metal4, 0.41 um
CAP = r.V1_a / 2 + r.Mn_c1                    # via pad half length along its wire, 0.145 um
SIDE = {"Metal1": r.V1_a / 2 + r.V1_c, "Metal2": r.Mn_a / 2, "Metal3": r.Mn_a / 2, "Metal4": r.Mn_a / 2}
LANDING = round(r.Mn_d / r.Mn_a / r.GRID + 0.5) * r.GRID   # length of a lone landing one wire wide, 0.72 um
PATCH = 2 * math.ceil(r.M1_d / PAD / 2 / r.GRID - 1e-6) * r.GRID   # Metal1 pad length for the area rule, 0.32 um
FOOT = 2 * math.ceil(r.M1_d / (2 * SIDE["Metal1"]) / 2 / r.GRID - 1e-6) * r.GRID   # the same one via wide, 0.43 um
UPPER = {"Metal1": ("Via1", "Metal2"), "Metal2": ("Via2", "Metal3"), "Metal3": ("Via3", "Metal4")}


def cut(sketch, lower, x, y, net, lower_along="y", upper_along="y"):
    """One via from lower to the metal above, each pad one wire wide with its end caps along its wire's axis."""
    name, upper = UPPER[lower]
    half = r.V1_a / 2
    sketch.box(name, x - half, y - half, x + half, y + half)
    for layer, along in ((lower, lower_along), (upper, upper_along)):
        dx, dy = (CAP, SIDE[layer]) if along == "x" else (SIDE[layer], CAP)
        sketch.box(layer, x - dx, y - dy, x + dx, y + dy, net)


def route_selects(sketch, rows, first, second, levels, width):
    """Gate heads of one row to two lines across the cell on Metal3, the first at the heads, the second one pitch away."""
    toward = 1 if levels[second] > levels[first] else -1
    for geometry in rows:
        for placed in geometry["gates"]:
            net, x = placed["gate"].net, placed["head_x"]
            y = sum(placed["head"]) / 2
            if abs(y - levels[first]) > 1e-9:
                raise ValueError(f"column_strip: the {placed['gate'].name} head is off the {first} line")
            cut(sketch, "Metal1", x, y, net)

            # Every Metal2 landing runs towards the second line, at least
            # long enough for the area rule, because the other side is kept
            # for the sense-node and write-line stacks.
            edge = y - toward * CAP
            sketch.box("Metal2", x - SIDE["Metal2"], edge, x + SIDE["Metal2"], edge + toward * LANDING, net)
            cut(sketch, "Metal2", x, levels[net], net, "y", "x")
    for net in (first, second):
        control_line(sketch, [], levels[net], net, width)


def route_sense(sketch, read, tracks, level):
    """SBL and SBLB from the bottom edge on Metal2, jogged on Metal3 to the shared read diffusions."""
    for geometry, net in zip(read, ("SBL", "SBLB")):
        x, column = tracks[net], geometry["diffusions"][1]["x"]
        wire(sketch, "Metal2", x, r.Mn_a / 2, x, level, net)
        cut(sketch, "Metal2", x, level, net, "y", "x")
        wire(sketch, "Metal3", x, level, column, level, net)
        sketch.box("Metal1", column - PAD / 2, level - PATCH / 2, column + PAD / 2, level + PATCH / 2, net)
        cut(sketch, "Metal1", column, level, net)
        sketch.box("Metal2", column - PAD / 2, level - LONG / 2, column + PAD / 2, level + LONG / 2, net)
        cut(sketch, "Metal2", column, level, net, "y", "x")
        sketch.pin("Metal2", x - r.Mn_a / 2, 0.0, x + r.Mn_a / 2, 0.4, net)


def route_pass_bitlines(sketch, read, write, tracks, jogs, riser, height):
    """Each bitline's read and write diffusions joined, jogged to its track, and on Metal2 to the top edge.

    jogs maps a bitline to the layer and height of its jog. A bitline that
    jogs on Metal1 joins its diffusions on Metal1. One that jogs on Metal3
    joins them with a Metal2 riser between the heights in riser, each end
    reached from its strap on Metal1, so that a Metal1 jog of another
    bitline can pass under it.
    """
    for p_strip, n_strip in zip(read, write):
        for index in (0, -1):
            p_end, n_end = p_strip["diffusions"][index], n_strip["diffusions"][index]
            net, column = p_end["net"], p_end["x"]
            if n_end["net"] != net or abs(n_end["x"] - column) > 1e-9:
                raise ValueError(f"column_strip: the {net} diffusions are not in line")
            layer, y = jogs[net]
            x = tracks[net]
            if layer == "Metal1":
                if not p_end["strap"][0] - 1e-9 <= y <= n_end["strap"][1] + 1e-9:
                    raise ValueError(f"column_strip: the {net} jog at {y:.3f} um misses its Metal1")
                wire(sketch, "Metal1", column, sum(p_end["strap"]) / 2, column, sum(n_end["strap"]) / 2, net)
                wire(sketch, "Metal1", column, y, x, y, net)
                cut(sketch, "Metal1", x, y, net)
            else:
                bottom, top = riser
                if not bottom <= y <= top:
                    raise ValueError(f"column_strip: the {net} jog at {y:.3f} um is off its riser")
                for centre, level in ((sum(p_end["strap"]) / 2, bottom), (sum(n_end["strap"]) / 2, top)):
                    if abs(centre - level) > 1e-9:
                        wire(sketch, "Metal1", column, centre, column, level, net)
                side = SIDE["Metal1"]
                sketch.box("Metal1", column - side, bottom - FOOT / 2, column + side, bottom + FOOT / 2, net)
                sketch.box("Metal1", column - PAD / 2, top - PATCH / 2, column + PAD / 2, top + PATCH / 2, net)
                for level in (bottom, top):
                    cut(sketch, "Metal1", column, level, net)
                wire(sketch, "Metal2", column, bottom, column, top, net)
                cut(sketch, "Metal2", column, y, net, "y", "x")
                wire(sketch, "Metal3", column, y, x, y, net)
                cut(sketch, "Metal2", x, y, net, "y", "x")
            sketch.box("Metal2", x - r.Mn_a / 2, y - CAP, x + r.Mn_a / 2, height, net)
            sketch.pin("Metal2", x - r.Mn_a / 2, height - 0.4, x + r.Mn_a / 2, height, net)


def route_write_lines(sketch, write, levels, width):
    """WD and WDB from the shared write diffusions to two lines across the cell on Metal4, one pitch apart.

    The higher line is stacked straight up from its diffusion, with its
    landings reaching down, and the lower one drops one pitch on Metal2.
    """
    nets = [geometry["diffusions"][1]["net"] for geometry in write]
    top = max(levels[net] for net in nets)
    for geometry, net in zip(write, nets):
        diffusion = geometry["diffusions"][1]
        column, centre = diffusion["x"], sum(diffusion["strap"]) / 2
        if abs(centre - top) > 1e-9:
            wire(sketch, "Metal1", column, top, column, centre, net)
        sketch.box("Metal1", column - PAD / 2, top - PATCH / 2, column + PAD / 2, top + PATCH / 2, net)
        cut(sketch, "Metal1", column, top, net)
        y = levels[net]
        if y < top - 1e-9:
            sketch.box("Metal2", column - SIDE["Metal2"], top + CAP - LANDING, column + SIDE["Metal2"], top + CAP, net)
            cut(sketch, "Metal2", column, y, net)
            sketch.box("Metal3", column - LONG / 2, y - PAD / 2, column + LONG / 2, y + PAD / 2, net)
        else:
            for layer in ("Metal2", "Metal3"):
                sketch.box(layer, column - PAD / 2, y + CAP - LONG, column + PAD / 2, y + CAP, net)
            cut(sketch, "Metal2", column, y, net)
        cut(sketch, "Metal3", column, y, net, "y", "x")
        control_line(sketch, [], y, net, width, layer="Metal4")
