# ==============================================================================
# test_precharge_layout.py  Precharge generator: frame, ports, devices, netlist
# ==============================================================================

import copy
import re

import klayout.db as db
import pytest

from gulrow import netlist
from gulrow.blocks import precharge, precharge_circuit as circuit
from gulrow.primitives import column_strip, precharge as trio
from gulrow.tech import KitError, gds, layers, rules as r
from gulrow.tech.mos import SizeError

from conftest import ROOT

WIDTH = 3360
LABELS = {"BL": "Metal2", "BLB": "Metal2", "PCH_N": "Metal3", "VDD": "Metal1"}


@pytest.fixture(scope="module")
def cell_params():
    return precharge.load()


@pytest.fixture
def fresh_cell(cell_params):
    return copy.deepcopy(cell_params)


@pytest.fixture(scope="module")
def cell(cell_params, tmp_path_factory):
    path = gds.write(precharge.build_design(cell_params), tmp_path_factory.mktemp("gds") / "precharge.gds")
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell("precharge")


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


def sized(params, pull_up, equaliser):
    for name in ("MPP1", "MPP2"):
        params["devices"][name]["w"] = pull_up
    params["devices"]["MPE"]["w"] = equaliser
    return params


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
    assert precharge.strips(cell_params)["least"] == pytest.approx(cell_params["cell"]["height"], abs=1e-9)


def test_short_frame_refused(fresh_cell):
    fresh_cell["cell"]["height"] = 1.6
    with pytest.raises(ValueError, match="need a cell 1.630 um high"):
        precharge.strips(fresh_cell)


def test_well_tie_at_the_top_edge(cell):
    activ, psd, nwell = region(cell, "Activ"), region(cell, "pSD"), region(cell, "NWell")
    frame = region(cell, "prBoundary")
    well = (activ & nwell) - psd
    assert well.count() == 1
    assert well.bbox().top == frame.bbox().top - round(r.NW_e * 1000)
    assert (frame - nwell).is_empty() and (activ - nwell).is_empty()
    devices = region(cell, "GatPoly") & activ
    assert devices.count() == 3 and (devices - psd).is_empty()
    assert devices.bbox().top < well.bbox().bottom


# ------------------------------------------------------------------------------
# Ports and lines
# ------------------------------------------------------------------------------

def test_ports_labelled_on_metal(cell):
    found = labels(cell)
    assert sorted(found) == sorted(circuit.PORTS)
    for name, places in found.items():
        assert [metal for metal, _ in places] == [LABELS[name]], name
        metal, point = places[0]
        assert region(cell, metal).interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() == 1, name


def test_lines_cross_the_cell(cell):
    frame = region(cell, "prBoundary").bbox()
    found = labels(cell)
    for name, metal in LABELS.items():
        _, point = found[name][0]
        line = region(cell, metal).interacting(db.Region(db.Box(point, point).enlarged(1, 1))).bbox()
        if metal == "Metal2":
            assert (line.bottom, line.top) == (frame.bottom, frame.top), name
        else:
            assert (line.left, line.right) == (frame.left, frame.right), name


def test_bitlines_on_the_column_tracks(cell, cell_params):
    found = labels(cell)
    tracks = column_strip.bitlines(WIDTH / 1000, cell_params["floorplan"]["bitline_inset"])
    assert [found[name][0][1].x for name in ("BL", "BLB")] == [round(x * 1000) for x in tracks] == [220, 3140]


# ------------------------------------------------------------------------------
# Devices and netlist
# ------------------------------------------------------------------------------

def test_every_device_placed_by_its_primitive(cell_params):
    drawn = precharge.drawn_devices(cell_params)
    listed = {device["name"]: device for device in circuit.devices(cell_params)}
    assert sorted(drawn) == sorted(listed)
    for name, (width, length, fingers, primitive) in drawn.items():
        device = listed[name]
        assert (width, length, fingers, primitive) == (device["w"], device["l"], device["nf"], device["primitive"]), name


def test_gates_on_the_control_line(cell_params):
    assert {gate.net for gate in precharge.strips(cell_params)["trio"][0].gates} == {"PCH_N"}


def test_netlist_sizes_equal_parameter_file(cell_params):
    text = netlist.subckt("precharge", circuit.PORTS, circuit.devices(cell_params), precharge.COMMAND)
    sizes = {}
    for line in text.splitlines():
        found = re.match(r"X(\w+) (\S+ ){4}sg13_lv_[np]mos w=([\d.]+)u l=([\d.]+)u ng=(\d+)$", line)
        if found:
            sizes[found[1]] = (float(found[3]), float(found[4]), int(found[5]))
    assert sorted(sizes) == sorted(row[0] for row in circuit.TABLE)
    for name, kind, _, _, _, size_from, _ in circuit.TABLE:
        size = cell_params["devices"][size_from]
        assert sizes[name] == (size["w"], size["l"], size["nf"]), name


def test_committed_netlist_is_generated(cell_params):
    committed = (ROOT / "netlist" / "precharge.spice").read_text()
    assert committed.splitlines()[0] == "* precharge.spice  generated by 'make netlist', do not edit"
    assert committed == netlist.subckt("precharge", circuit.PORTS, circuit.devices(cell_params), precharge.COMMAND)


@pytest.mark.parametrize("pull_up, equaliser, least", [
    (0.15, 0.15, 1.51),
    (0.15, 0.40, 1.73),
    (0.60, 0.15, 1.84),
    (0.60, 0.40, 1.84),
])
def test_ends_of_the_ranges_build_in_their_least_frame(fresh_cell, pull_up, equaliser, least):
    sized(fresh_cell, pull_up, equaliser)
    fresh_cell["cell"]["height"] = round(least - r.GRID, 3)
    with pytest.raises(ValueError, match=f"need a cell {least:.3f} um high"):
        precharge.strips(fresh_cell)
    fresh_cell["cell"]["height"] = least
    assert precharge.strips(fresh_cell)["least"] == pytest.approx(least, abs=1e-9)
    design = precharge.build_design(fresh_cell)
    assert len(design.virtual_instances) == 2


@pytest.mark.parametrize("pull_up, equaliser, name, accepted", [
    (0.65, 0.2, "MPP1", "0.15 to 0.6 um"),
    (0.3, 0.45, "MPE", "0.15 to 0.4 um"),
])
def test_size_outside_its_range_refused(fresh_cell, pull_up, equaliser, name, accepted):
    sized(fresh_cell, pull_up, equaliser)
    fresh_cell["cell"]["height"] = 2.5
    with pytest.raises(SizeError, match=f"{name} w = .* um is outside the accepted range, which is {accepted}"):
        precharge.build_design(fresh_cell)


def test_pull_ups_must_match(fresh_cell):
    fresh_cell["devices"]["MPP2"]["w"] = 0.35
    with pytest.raises(ValueError, match="MPP1 and MPP2 must be drawn alike"):
        precharge.strips(fresh_cell)


def test_sense_amplifier_range_unchanged():
    assert trio.RANGES["MPE"].w == (0.15, 0.265)
    assert trio.COLUMN_RANGES["MPP1"].w == (0.15, 0.60) and trio.COLUMN_RANGES["MPE"].w == (0.15, 0.40)


def test_kit_name_refused(cell_params):
    with pytest.raises(KitError):
        precharge.build_design(cell_params, kit="nokit")
