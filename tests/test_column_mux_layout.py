# ==============================================================================
# test_column_mux_layout.py  Column mux generator: frame, tracks, devices, netlist
# ==============================================================================

import copy
import re

import klayout.db as db
import pytest

from gulrow import netlist
from gulrow.blocks import column_mux, column_mux_circuit as circuit, sense_amp
from gulrow.primitives import column_strip
from gulrow.tech import KitError, gds, layers, rules as r
from gulrow.tech.mos import SizeError

from conftest import ROOT

WIDTH = 6720
LABELS = {"BL0": "Metal2", "BLB0": "Metal2", "BL1": "Metal2", "BLB1": "Metal2", "SBL": "Metal2", "SBLB": "Metal2",
          "SEL_N0": "Metal3", "SEL_N1": "Metal3", "WSEL0": "Metal3", "WSEL1": "Metal3",
          "WD": "Metal4", "WDB": "Metal4", "VDD": "Metal1", "VSS": "Metal1"}
BITLINES = ["BL0", "BLB0", "BL1", "BLB1"]
SENSE = ["SBL", "SBLB"]
CONDUCTORS = {"Metal1": "Cont", "Metal2": "Via1", "Metal3": "Via2", "Metal4": "Via3"}


@pytest.fixture(scope="module")
def cell_params():
    return column_mux.load()


@pytest.fixture
def fresh_cell(cell_params):
    return copy.deepcopy(cell_params)


def read_gds(path, name):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell(name)


@pytest.fixture(scope="module")
def cell(cell_params, tmp_path_factory):
    path = gds.write(column_mux.build_design(cell_params), tmp_path_factory.mktemp("gds") / "column_mux.gds")
    return read_gds(path, "column_mux")


def region(cell, name, table=layers.DRAWING):
    layout, top = cell
    return db.Region(top.shapes(layout.layer(*table[name]))).merged()


def labels(cell):
    layout, top = cell
    found = {}
    for metal, layer in layers.TEXT.items():
        for shape in top.shapes(layout.layer(*layer)).each():
            found.setdefault(shape.text.string, []).append((metal, db.Point(shape.text.x, shape.text.y)))
    return found


def shape_at(cell, metal, point):
    return region(cell, metal).interacting(db.Region(db.Box(point, point).enlarged(1, 1)))


def nets(cell):
    """Connectivity of the diffusions and metals, with each gate cutting its diffusion."""
    layout, top = cell
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    named = {name: extractor.make_layer(layout.layer(*layers.DRAWING[name]), name)
             for name in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4")}
    named["Activ"] = named["Activ"] - named["GatPoly"]
    extractor.register(named["Activ"], "diffusion")
    for shapes in named.values():
        extractor.connect(shapes)
    for lower, upper in (("Activ", "Cont"), ("GatPoly", "Cont"), ("Cont", "Metal1"), ("Metal1", "Via1"), ("Via1", "Metal2"),
                         ("Metal2", "Via2"), ("Via2", "Metal3"), ("Metal3", "Via3"), ("Via3", "Metal4")):
        extractor.connect(named[lower], named[upper])
    extractor.extract_netlist()
    return extractor, named


# ------------------------------------------------------------------------------
# Frame
# ------------------------------------------------------------------------------

def test_extent(cell, cell_params):
    layout, top = cell
    box = top.bbox()
    assert (box.left, box.bottom) == (0, 0)
    assert box.width() == WIDTH == round(column_strip.frame(cell_params["cell"])[0] * 1000)
    assert box.height() == round(cell_params["cell"]["height"] * 1000)
    frame = region(cell, "prBoundary").bbox()
    assert frame == box
    for name in layers.DRAWING:
        shapes = region(cell, name)
        assert shapes.is_empty() or frame.contains(shapes.bbox().p1) and frame.contains(shapes.bbox().p2), name


def test_frame_is_the_least_height(cell_params):
    assert column_mux.strips(cell_params)["least"] == pytest.approx(cell_params["cell"]["height"], abs=1e-9)


def test_short_frame_refused(fresh_cell):
    fresh_cell["cell"]["height"] = 4.3
    with pytest.raises(ValueError, match="need a cell 4.305 um high"):
        column_mux.strips(fresh_cell)


def test_ties_at_the_edges(cell):
    activ, psd, nwell = region(cell, "Activ"), region(cell, "pSD"), region(cell, "NWell")
    substrate = (activ & psd) - nwell
    well = (activ & nwell) - psd
    height = region(cell, "prBoundary").bbox().height()
    assert substrate.count() == 1 and well.count() == 1
    assert well.bbox().bottom == round(r.NW_e * 1000) and nwell.bbox().bottom == 0
    assert substrate.bbox().top == height - round(r.Act_b / 2 * 1000) and psd.bbox().top == height
    devices = region(cell, "GatPoly") & activ
    assert well.bbox().top < devices.bbox().bottom and devices.bbox().top < substrate.bbox().bottom
    assert (devices & nwell).count() == 4 and (devices - nwell).count() == 4


# ------------------------------------------------------------------------------
# Ports and tracks
# ------------------------------------------------------------------------------

def test_every_port_labelled_on_its_metal(cell):
    found = labels(cell)
    assert sorted(found) == sorted(circuit.PORTS)
    for name, places in found.items():
        assert [metal for metal, _ in places] == [LABELS[name]], name
        metal, point = places[0]
        assert shape_at(cell, metal, point).count() == 1, name


def test_lines_cross_the_cell(cell):
    frame = region(cell, "prBoundary").bbox()
    for name, metal in LABELS.items():
        if metal == "Metal2":
            continue
        _, point = labels(cell)[name][0]
        line = shape_at(cell, metal, point).bbox()
        assert (line.left, line.right) == (frame.left, frame.right), name


def test_bitlines_end_at_their_devices(cell, cell_params):
    frame = region(cell, "prBoundary").bbox()
    found = labels(cell)
    left, right = column_strip.bitlines(3.36, cell_params["floorplan"]["bitline_inset"])
    assert [found[name][0][1].x for name in BITLINES] == [round(x * 1000) for x in (left, right, 3.36 + left, 3.36 + right)]
    for name in BITLINES:
        track = shape_at(cell, "Metal2", found[name][0][1]).bbox()
        assert track.top == frame.top and track.bottom > frame.height() / 3, name


def test_sense_nodes_start_at_their_devices(cell, cell_params, tmp_path):
    path = gds.write(sense_amp.build_design(sense_amp.load()), tmp_path / "sense_amp.gds")
    amplifier = labels(read_gds(path, "sense_amp"))
    frame = region(cell, "prBoundary").bbox()
    found = labels(cell)
    for name, partner in zip(SENSE, ("BL", "BLB")):
        assert found[name][0][1].x == amplifier[partner][0][1].x, name
        track = shape_at(cell, "Metal2", found[name][0][1]).bbox()
        assert track.bottom == frame.bottom and track.top < frame.height() / 2, name


def test_tracks_never_short(cell):
    extractor, named = nets(cell)
    seen = set()
    for name, places in labels(cell).items():
        metal, point = places[0]
        net = extractor.probe_net(named[metal], db.DPoint(point.x / 1000, point.y / 1000))
        assert net is not None and net.cluster_id not in seen, name
        seen.add(net.cluster_id)


def test_sense_nodes_see_mirror_wiring(cell):
    """SBLB is drawn as the mirror of SBL up to the bitline jogs, so the two sense nodes load the latch alike."""
    extractor, named = nets(cell)
    found = labels(cell)
    mirror = db.Trans(db.Trans.M90, WIDTH, 0)
    shapes = {}
    for name in SENSE:
        point = found[name][0][1]
        net = extractor.probe_net(named["Metal2"], db.DPoint(point.x / 1000, point.y / 1000))
        shapes[name] = {metal: extractor.shapes_of_net(net, named[metal], True) for metal in ("Metal1", "Metal2", "Metal3")}
    for metal in ("Metal1", "Metal2", "Metal3"):
        assert (shapes["SBL"][metal].transformed(mirror) ^ shapes["SBLB"][metal]).is_empty(), metal


# ------------------------------------------------------------------------------
# Devices and netlist
# ------------------------------------------------------------------------------

def test_pass_rows_share_the_sense_and_write_nodes(cell_params):
    placed = column_mux.strips(cell_params)
    assert [strip.nets for strip, _ in placed["read"]] == [["BL0", "SBL", "BL1"], ["BLB1", "SBLB", "BLB0"]]
    assert [strip.nets for strip, _ in placed["write"]] == [["BL0", "WD", "BL1"], ["BLB1", "WDB", "BLB0"]]
    unshared = column_strip.pass_row(cell_params["devices"], circuit.TABLE, ["MPR0", "MPRB0", "MPR1", "MPRB1"], "down")
    assert len(unshared) == 4


def test_every_device_placed_by_its_primitive(cell_params):
    drawn = column_mux.drawn_devices(cell_params)
    listed = {device["name"]: device for device in circuit.devices(cell_params)}
    assert sorted(drawn) == sorted(listed)
    for name, (width, length, fingers, primitive) in drawn.items():
        device = listed[name]
        assert (width, length, fingers, primitive) == (device["w"], device["l"], device["nf"], device["primitive"]), name


def test_drawn_gates_equal_the_netlist(cell, cell_params):
    gates = region(cell, "GatPoly") & region(cell, "Activ")
    widths = sorted((box.width(), box.height()) for box in (polygon.bbox() for polygon in gates.each()))
    listed = sorted((round(device["l"] * 1000), round(device["w"] * 1000)) for device in circuit.devices(cell_params))
    assert widths == listed


def test_netlist_sizes_equal_parameter_file(cell_params):
    text = netlist.subckt("column_mux", circuit.PORTS, circuit.devices(cell_params), column_mux.COMMAND)
    sizes = {}
    for line in text.splitlines():
        found = re.match(r"X(\w+) (\S+ ){4}sg13_lv_[np]mos w=([\d.]+)u l=([\d.]+)u ng=(\d+)$", line)
        if found:
            sizes[found[1]] = (float(found[3]), float(found[4]), int(found[5]))
    assert sorted(sizes) == sorted(row[0] for row in circuit.TABLE)
    for name, _, _, _, _, sized, _ in circuit.TABLE:
        size = cell_params["devices"][sized]
        assert sizes[name] == (size["w"], size["l"], size["nf"]), name


def test_committed_netlist_is_generated(cell_params):
    committed = (ROOT / "netlist" / "column_mux.spice").read_text()
    assert committed == netlist.subckt("column_mux", circuit.PORTS, circuit.devices(cell_params), column_mux.COMMAND)


@pytest.mark.parametrize("read, write, least", [(0.3, 0.3, 4.065), (1.5, 1.2, 5.325)])
def test_range_ends_build_in_their_least_frame(fresh_cell, read, write, least):
    for name in ("MPR0", "MPRB0", "MPR1", "MPRB1"):
        fresh_cell["devices"][name]["w"] = read
    for name in ("MNW0", "MNWB0", "MNW1", "MNWB1"):
        fresh_cell["devices"][name]["w"] = write
    fresh_cell["cell"]["height"] = 4.0
    with pytest.raises(ValueError, match=f"need a cell {least:.3f} um high"):
        column_mux.strips(fresh_cell)
    fresh_cell["cell"]["height"] = least
    design = column_mux.build_design(fresh_cell)
    assert len(design.virtual_instances) == 5


@pytest.mark.parametrize("name, value, accepted", [
    ("MPR0",  0.25, "0.3 to 1.5 um"),
    ("MPRB1", 1.55, "0.3 to 1.5 um"),
    ("MNW0",  0.25, "0.3 to 1.2 um"),
    ("MNWB1", 1.25, "0.3 to 1.2 um"),
])
def test_out_of_range_size_refused(fresh_cell, name, value, accepted):
    fresh_cell["devices"][name]["w"] = value
    with pytest.raises(SizeError, match=f"{name} w = {value:g} um is outside the accepted range, which is {accepted}"):
        column_mux.strips(fresh_cell)


def test_row_devices_must_match(fresh_cell):
    fresh_cell["devices"]["MPR1"]["w"] = 0.8
    with pytest.raises(ValueError, match="must be drawn alike"):
        column_mux.strips(fresh_cell)


def test_kit_name_refused(cell_params):
    with pytest.raises(KitError):
        column_mux.build_design(cell_params, kit="nokit")
