# ==============================================================================
# column_mux.py  2:1 column mux layout and netlist generator
# ==============================================================================

import math
import pathlib

from .. import netlist, params as parameter_file
from ..primitives import column_strip, guard_ring
from ..tech import check_kit, rules as r
from ..tech.mos import HEAD, NMOS, PMOS, assemble, draw_strip, layout_strip
from ..tech.route import LONG
from ..tech.sketch import Sketch
from . import column_mux_circuit as circuit

PARAMETERS = pathlib.Path(__file__).resolve().parent / "column_mux.toml"
COMMAND = "make netlist"

READ_ROW = ["MPR0", "MPR1", "MPRB1", "MPRB0"]
WRITE_ROW = ["MNW0", "MNW1", "MNWB1", "MNWB0"]
LINE, CAP, LANDING = column_strip.LINE, column_strip.CAP, column_strip.LANDING
PATCH, FOOT = column_strip.PATCH, column_strip.FOOT


def snap(value):
    """A length rounded up to the manufacturing grid."""
    return math.ceil(value / r.GRID - 1e-6) * r.GRID


def snap_down(value):
    return math.floor(value / r.GRID + 1e-6) * r.GRID


def load(path=PARAMETERS):
    return parameter_file.load(path, circuit.SIZED)


def write_netlist(params, path):
    text = netlist.subckt(params["cell"]["name"], circuit.PORTS, circuit.devices(params), COMMAND)
    return netlist.write(path, text)


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

def tracks(params):
    """x of every Metal2 track that leaves the cell: bitlines at the top edge, sense nodes at the bottom."""
    width, _ = column_strip.frame(params["cell"])
    pitch, plan = params["cell"]["column_pitch"], params["floorplan"]
    left, right = column_strip.bitlines(pitch, plan["bitline_inset"])
    centre = width / 2
    return {"BL0": left, "BLB0": right, "BL1": pitch + left, "BLB1": pitch + right,
            "SBL": centre - plan["sense_offset"], "SBLB": centre + plan["sense_offset"]}


def strips(params):
    """The two read strips and the two write strips with their origins (um), and the levels of the routing."""
    devices = params["devices"]
    column_strip.check_pass(devices)
    width, height = column_strip.frame(params["cell"])
    x = tracks(params)

    read = column_strip.pass_row(devices, circuit.TABLE, READ_ROW, "down")
    write = column_strip.pass_row(devices, circuit.TABLE, WRITE_ROW, "up")
    if [s.nets for s in read] != [["BL0", "SBL", "BL1"], ["BLB1", "SBLB", "BLB0"]] or \
       [s.nets for s in write] != [["BL0", "WD", "BL1"], ["BLB1", "WDB", "BLB0"]]:
        raise ValueError("floorplan: the pass rows do not share the sense and write nodes")

    # The right strips mirror the left ones with SBLB for SBL, so that each
    # sense node sees the same select heads. Their inner bitlines run on
    # Metal1 just clear of the vias of the two middle tracks.
    inset = column_strip.SIDE["Metal1"] + r.M1_b + r.M1_a / 2
    origins = []
    for row in (read, write):
        _, diffusions, length = layout_strip(row[0])
        left = x["BLB0"] - inset - diffusions[-1]["contact"]
        origins.append((left, width - left - length))
    if origins[0] != origins[1]:
        raise ValueError("floorplan: the read and write strips do not line up")
    if origins[0][0] < r.pSD_c - 1e-9:
        raise ValueError("floorplan: the read strips reach beyond the cell edge")

    # The tie rows are flipped against the bitcell's, so that the substrate
    # tie abuts the bitcell's above and the n-well tie the sense amplifier's
    # ring below. PMOS row above the n-well tie, its heads down and clear of
    # the VDD rail.
    edges = guard_ring.flipped_edges(height)
    p_width, p_reach = read[0].gates[0].w, read[0].gates[0].reach
    _, p_diffusions, _ = layout_strip(read[0])
    p_height = max(d["h"] for d in p_diffusions)
    pmos_y = snap(max(edges["vdd_rail"] + r.M1_b + HEAD + p_reach, edges["vdd"] + r.Gat_d + HEAD + p_reach,
                      edges["vdd"] + r.pSD_d1 + r.pSD_i, edges["vdd"] + r.Act_b))
    select = pmos_y - p_reach - HEAD / 2
    if min(select - LINE - CAP, select + CAP - LANDING) < -1e-9:
        raise ValueError("floorplan: the select stacks fall below the cell")

    # sense-node jog clear of the select pads
    _, probe = draw_strip(read[0], "probe", (0.0, pmos_y))
    p_strap = probe["diffusions"][1]["strap"]
    sense = select + CAP + r.Mn_b + LONG / 2
    if sense - PATCH / 2 > p_strap[1] + 1e-9:
        raise ValueError("floorplan: the sense-node jog misses the SBL strap")

    # BL0 and BL1 jog out on Metal1 where their tracks clear the sense
    # tracks. BLB1 crosses under the Metal2 riser of BLB0 on Metal1, and BLB0
    # crosses back on Metal3 well above the SBLB jog, so that SBLB sees about
    # the same wiring as SBL. The riser is not BLB1's, because its foot would
    # stand exactly V1_b from the BL1 via, and the extractor merges two cuts
    # at that spacing into one contact and shorts BL1 to BLB1.
    lower = sense + 2 * CAP + r.Mn_b
    crossing = max(p_strap[1], lower + FOOT / 2) + r.M1_b + r.M1_a / 2

    # NMOS row past the well edge, the crossing jog and the write-line stacks
    p_top = pmos_y + p_height
    psd_top = pmos_y + max(p_width + r.pSD_i, p_height + r.pSD_c)
    n_width, n_reach = write[0].gates[0].w, write[0].gates[0].reach
    _, n_diffusions, _ = layout_strip(write[0])
    n_height = max(d["h"] for d in n_diffusions)
    _, probe = draw_strip(write[0], "probe")
    n_strap = probe["diffusions"][1]["strap"]
    head_rise = n_height + n_reach + HEAD / 2
    clear = 2 * CAP + r.Mn_b                                       # write stacks below the WSEL head pads
    under = LONG - CAP + r.Mn_b + r.Mn_a / 2                       # BLB0 jog under the WDB landings
    lowest = max(sense + LONG / 2 + r.Mn_b + LANDING - CAP,        # WD landing above the SBL stack
                 lower + under,                                    # BLB0 jog above its riser foot
                 p_strap[1] + r.M1_b + PATCH / 2,                  # write pads above the sense straps
                 crossing + r.M1_a / 2 + r.M1_b + PATCH / 2)       # write pads above the BLB1 jog
    nmos_y = snap(max(p_top + r.NW_c + r.NW_d, psd_top + r.pSD_j, psd_top + r.pSD_d,
                      p_top + 2 * r.Gat_c + r.Gat_b,
                      crossing + r.M1_a / 2 + r.M1_b - n_strap[0],
                      lowest + clear - head_rise))
    well_y = snap_down((p_top + r.NW_c + nmos_y - r.NW_d) / 2)
    write_select = nmos_y + head_rise
    drive = max(snap_down(min(nmos_y + sum(n_strap) / 2, write_select - clear)), snap(lowest))

    # substrate tie clear of the NMOS heads and of the WSEL stacks
    n_top = nmos_y + n_height
    head_top = write_select + HEAD / 2
    least = snap(max(head_top + r.M1_b + (height - edges["vss_rail"]),
                     head_top + r.Gat_d + (height - edges["vss"]),
                     n_top + r.pSD_j + (height - edges["psd_bottom"]),
                     n_top + r.Act_b + (height - edges["vss"]),
                     write_select + LINE + CAP,
                     write_select - CAP + LANDING))
    if height < least - 1e-9:
        raise ValueError(f"floorplan: the rows need a cell {least:.3f} um high, more than the frame's {height:.3f} um")
    return {
        "read": [(read[0], (origins[0][0], pmos_y)), (read[1], (origins[0][1], pmos_y))],
        "write": [(write[0], (origins[1][0], nmos_y)), (write[1], (origins[1][1], nmos_y))],
        "ties": guard_ring.draw(width, height, well_y, sides=False, flip=True),
        "levels": {"SEL_N0": select, "SEL_N1": select - LINE, "sense": sense,
                   "WDB": drive, "WD": drive - LINE, "WSEL0": write_select, "WSEL1": write_select + LINE},
        "jogs": {"BL0": ("Metal1", lower), "BL1": ("Metal1", lower), "BLB1": ("Metal1", crossing),
                 "BLB0": ("Metal3", drive - under)},
        "riser": (lower, drive),
        "tracks": x, "least": least, "well_y": well_y, "width": width, "height": height,
    }


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def build_sketch(params, kit="ihp-sg13g2"):
    """The routing, ties and well of the cell, in um, and the strips to place as template instances."""
    check_kit(kit)
    placed = strips(params)
    width, height, levels, x = placed["width"], placed["height"], placed["levels"], placed["tracks"]
    sketch = Sketch(params["cell"]["name"])

    read = [draw_strip(strip, f"read{n}", origin)[1] for n, (strip, origin) in enumerate(placed["read"])]
    write = [draw_strip(strip, f"write{n}", origin)[1] for n, (strip, origin) in enumerate(placed["write"])]
    sketch.extend(placed["ties"]["sketch"])

    column_strip.route_selects(sketch, read, "SEL_N0", "SEL_N1", levels, width)
    column_strip.route_selects(sketch, write, "WSEL0", "WSEL1", levels, width)
    column_strip.route_sense(sketch, read, x, levels["sense"])
    column_strip.route_pass_bitlines(sketch, read, write, x, placed["jogs"], placed["riser"], height)
    column_strip.route_write_lines(sketch, write, levels, width)
    sketch.box("prBoundary", 0, 0, width, height)

    instances = [(PMOS, f"read_strip{n}", strip, origin, "R0") for n, (strip, origin) in enumerate(placed["read"])]
    instances += [(NMOS, f"write_strip{n}", strip, origin, "R0") for n, (strip, origin) in enumerate(placed["write"])]
    return sketch, instances


def build_design(params, kit="ihp-sg13g2"):
    """The cell as a laygo2 design: strip template instances and one instance of routing."""
    return assemble(params["cell"]["name"], *build_sketch(params, kit))


# ------------------------------------------------------------------------------
# Devices as drawn
# ------------------------------------------------------------------------------

def drawn_devices(params):
    """Each device as the strips draw it: {name: (total width, length, fingers, primitive)}."""
    placed = strips(params)
    found = {}
    for strip, _ in placed["read"] + placed["write"]:
        for gate in strip.gates:
            if gate.name in found:
                raise ValueError(f"{gate.name}: drawn twice")
            found[gate.name] = (gate.w, gate.l, 1, gate.primitive)
    return found
