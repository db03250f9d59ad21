# ==============================================================================
# test_bitcell_layout.py  Bitcell generator: frame, ports, devices, netlist
# ==============================================================================

import copy
import re

import klayout.db as db
import pytest

from gulrow import netlist
from gulrow.blocks import bitcell, bitcell_circuit as circuit
from gulrow.primitives import column_strip
from gulrow.tech import KitError, gds, layers, rules as r

from conftest import ROOT

WIDTH = 3360
MIRRORED = ["Activ", "pSD", "NWell", "Via1", "Via2", "Metal2", "Metal3"]
LABELS = {"BL": "Metal2", "BLB": "Metal2", "WL": "Metal3", "VDD": "Metal1", "VSS": "Metal1", "Q": "Metal1", "QB": "Metal1"}


@pytest.fixture(scope="module")
def cell_params():
    return bitcell.load()


@pytest.fixture
def fresh_cell(cell_params):
    return copy.deepcopy(cell_params)


@pytest.fixture(scope="module")
def cell(cell_params, tmp_path_factory):
    path = gds.write(bitcell.build_design(cell_params), tmp_path_factory.mktemp("gds") / "bitcell.gds")
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell("bitcell")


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


# ------------------------------------------------------------------------------
# Frame
# ------------------------------------------------------------------------------

def test_extent(cell, cell_params):
    layout, top = cell
    box = top.bbox()
    assert (box.left, box.bottom) == (0, 0)
    assert box.width() == WIDTH
    assert box.height() == round(cell_params["cell"]["height"] * 1000)
    frame = region(cell, "prBoundary").bbox()
    assert frame == box
    for name in layers.DRAWING:
        shapes = region(cell, name)
        assert shapes.is_empty() or frame.contains(shapes.bbox().p1) and frame.contains(shapes.bbox().p2), name


def test_frame_is_the_least_height(cell_params):
    assert bitcell.strips(cell_params)["least"] == pytest.approx(cell_params["cell"]["height"], abs=1e-9)


def test_short_frame_refused(fresh_cell):
    fresh_cell["cell"]["height"] = 3.0
    with pytest.raises(ValueError, match="need a cell 3.035 um high"):
        bitcell.strips(fresh_cell)


def test_ties_at_the_edges(cell):
    activ, psd, nwell = region(cell, "Activ"), region(cell, "pSD"), region(cell, "NWell")
    substrate = (activ & psd) - nwell
    well = (activ & nwell) - psd
    height = region(cell, "prBoundary").bbox().height()
    assert substrate.count() == 1 and well.count() == 1
    assert substrate.bbox().bottom == round(r.Act_b / 2 * 1000) and psd.bbox().bottom == 0
    assert well.bbox().top == height - round(r.NW_e * 1000) and nwell.bbox().top == height
    devices = region(cell, "GatPoly") & activ
    assert substrate.bbox().top < devices.bbox().bottom and devices.bbox().top < well.bbox().bottom


# ------------------------------------------------------------------------------
# Ports and inner nets
# ------------------------------------------------------------------------------

def test_ports_and_inner_nets_labelled_on_metal(cell):
    found = labels(cell)
    assert sorted(found) == sorted(circuit.PORTS + ["Q", "QB"])
    for name, places in found.items():
        assert [metal for metal, _ in places] == [LABELS[name]], name
        metal, point = places[0]
        assert region(cell, metal).interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() == 1, name


def test_lines_cross_the_cell(cell):
    frame = region(cell, "prBoundary").bbox()
    found = labels(cell)
    for name, metal in (("BL", "Metal2"), ("BLB", "Metal2"), ("WL", "Metal3"), ("VDD", "Metal1"), ("VSS", "Metal1")):
        _, point = found[name][0]
        line = region(cell, metal).interacting(db.Region(db.Box(point, point).enlarged(1, 1))).bbox()
        if metal == "Metal2":
            assert (line.bottom, line.top) == (frame.bottom, frame.top), name
        else:
            assert (line.left, line.right) == (frame.left, frame.right), name


def test_bitlines_on_the_column_tracks(cell, cell_params):
    found = labels(cell)
    tracks = column_strip.bitlines(WIDTH / 1000, cell_params["floorplan"]["bitline_inset"])
    assert [found[name][0][1].x for name in ("BL", "BLB")] == [round(x * 1000) for x in tracks]
    with pytest.raises(ValueError, match="Mn_b"):
        column_strip.bitlines(3.36, 0.2)


def test_rows_mirror(cell):
    mirror = db.Trans(db.Trans.M90, WIDTH, 0)
    for name in MIRRORED:
        shapes = region(cell, name)
        assert (shapes ^ shapes.transformed(mirror)).is_empty(), name


# ------------------------------------------------------------------------------
# Devices and netlist
# ------------------------------------------------------------------------------

def test_every_device_placed_by_its_primitive(cell_params):
    drawn = bitcell.drawn_devices(cell_params)
    listed = {device["name"]: device for device in circuit.devices(cell_params)}
    assert sorted(drawn) == sorted(listed)
    for name, (width, length, fingers, primitive) in drawn.items():
        device = listed[name]
        assert (width, length, fingers, primitive) == (device["w"], device["l"], device["nf"], device["primitive"]), name


def test_netlist_sizes_equal_parameter_file(cell_params):
    text = netlist.subckt("bitcell", circuit.PORTS, circuit.devices(cell_params), bitcell.COMMAND)
    sizes = {}
    for line in text.splitlines():
        found = re.match(r"X(\w+) (\S+ ){4}sg13_lv_[np]mos w=([\d.]+)u l=([\d.]+)u ng=(\d+)$", line)
        if found:
            sizes[found[1]] = (float(found[3]), float(found[4]), int(found[5]))
    assert sorted(sizes) == sorted(row[0] for row in circuit.TABLE)
    for name, kind, _, _, _, sized, _ in circuit.TABLE:
        size = cell_params["devices"][sized]
        assert sizes[name] == (size["w"], size["l"], size["nf"]), name


def test_committed_netlist_is_generated(cell_params):
    committed = (ROOT / "netlist" / "bitcell.spice").read_text()
    assert committed.splitlines()[0] == "* bitcell.spice  generated by 'make netlist', do not edit"
    assert committed == netlist.subckt("bitcell", circuit.PORTS, circuit.devices(cell_params), bitcell.COMMAND)


def test_wide_access_devices_build_in_a_taller_frame(fresh_cell):
    for name in ("MPG1", "MPG2"):
        fresh_cell["devices"][name]["w"] = 0.9
    with pytest.raises(ValueError, match="need a cell 3.485 um high"):
        bitcell.strips(fresh_cell)
    fresh_cell["cell"]["height"] = 3.485
    design = bitcell.build_design(fresh_cell)
    assert len(design.virtual_instances) == 3


def test_pair_halves_must_match(fresh_cell):
    fresh_cell["devices"]["MPD2"]["w"] = 0.5
    with pytest.raises(ValueError, match="MPD1 and MPD2 must be drawn alike"):
        bitcell.strips(fresh_cell)


def test_kit_name_refused(cell_params):
    with pytest.raises(KitError):
        bitcell.build_design(cell_params, kit="nokit")
