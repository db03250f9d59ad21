# ==============================================================================
# test_write_driver_layout.py  Write driver generator: frame, ports, devices, netlist
# ==============================================================================

import copy
import re

import klayout.db as db
import pytest

from gulrow import netlist
from gulrow.blocks import write_driver, write_driver_circuit as circuit
from gulrow.primitives import column_strip
from gulrow.tech import KitError, gds, layers, rules as r
from gulrow.tech.mos import SizeError

from conftest import ROOT

WIDTH = 6720
LABELS = {"DIN": "Metal2", "WE": "Metal3", "WD": "Metal4", "WDB": "Metal4", "VDD": "Metal1", "VSS": "Metal1"}
TRACKS = [0.22, 3.14, 3.58, 6.50, 2.95, 3.77]
ENDS = {"low": 3.175, "high": 4.725}


@pytest.fixture(scope="module")
def cell_params():
    return write_driver.load()


@pytest.fixture
def fresh_cell(cell_params):
    return copy.deepcopy(cell_params)


@pytest.fixture(scope="module")
def cell(cell_params, tmp_path_factory):
    path = gds.write(write_driver.build_design(cell_params), tmp_path_factory.mktemp("gds") / "write_driver.gds")
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell("write_driver")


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


def line_at(cell, name):
    metal, point = labels(cell)[name][0]
    return region(cell, metal).interacting(db.Region(db.Box(point, point).enlarged(1, 1))).bbox()


def at_range_end(params, end):
    for name, accepted in column_strip.DRIVER_RANGES.items():
        params["devices"][name]["w"] = accepted.w[0 if end == "low" else 1]
    params["cell"]["height"] = ENDS[end]
    return params


# ------------------------------------------------------------------------------
# Frame
# ------------------------------------------------------------------------------

def test_extent(cell, cell_params):
    layout, top = cell
    box = top.bbox()
    assert (box.left, box.bottom) == (0, 0)
    assert box.width() == WIDTH == round(2 * 3.36 * 1000)
    assert box.height() == round(cell_params["cell"]["height"] * 1000)
    frame = region(cell, "prBoundary").bbox()
    assert frame == box
    for name in layers.DRAWING:
        shapes = region(cell, name)
        assert shapes.is_empty() or frame.contains(shapes.bbox().p1) and frame.contains(shapes.bbox().p2), name


def test_frame_is_the_least_height(cell_params):
    assert write_driver.strips(cell_params)["least"] == pytest.approx(cell_params["cell"]["height"], abs=1e-9)


def test_short_frame_refused(fresh_cell):
    fresh_cell["cell"]["height"] = 3.7
    with pytest.raises(ValueError, match="need a cell 3.725 um high"):
        write_driver.strips(fresh_cell)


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
# Ports and tracks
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
    for name in ("WE", "WD", "WDB", "VDD", "VSS"):
        line = line_at(cell, name)
        assert (line.left, line.right) == (frame.left, frame.right), name
    assert line_at(cell, "WD").center().y != line_at(cell, "WDB").center().y


def test_data_input_reaches_the_bottom_edge(cell):
    line = line_at(cell, "DIN")
    _, point = labels(cell)["DIN"][0]
    assert line.bottom == 0 and line.center().x == point.x and line.height() > 5 * line.width()


def test_metal2_clear_of_the_column_tracks(cell):
    metal2 = region(cell, "Metal2")
    height = region(cell, "prBoundary").bbox().height()
    for x in TRACKS:
        track = db.Region(db.Box(round(x * 1000) - 100, 0, round(x * 1000) + 100, height))
        assert metal2.separation_check(track, round(r.Mn_b * 1000)).is_empty(), x
        assert (metal2 & track).is_empty(), x


def test_floorplan_onto_a_track_refused(fresh_cell):
    fresh_cell["floorplan"]["centre_gap"] = 0.3
    with pytest.raises(ValueError, match="DIN on Metal2 .* closer than Mn_b to the track at x = 3.77 um"):
        write_driver.build_sketch(fresh_cell)


# ------------------------------------------------------------------------------
# Devices and netlist
# ------------------------------------------------------------------------------

def test_every_device_placed_by_its_primitive(cell_params):
    drawn = write_driver.drawn_devices(cell_params)
    listed = {device["name"]: device for device in circuit.devices(cell_params)}
    assert sorted(drawn) == sorted(listed)
    for name, (width, length, fingers, primitive) in drawn.items():
        device = listed[name]
        assert (width, length, fingers, primitive) == (device["w"], device["l"], device["nf"], device["primitive"]), name


def test_netlist_sizes_equal_parameter_file(cell_params):
    text = netlist.subckt("write_driver", circuit.PORTS, circuit.devices(cell_params), write_driver.COMMAND)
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
    committed = (ROOT / "netlist" / "write_driver.spice").read_text()
    assert committed.splitlines()[0] == "* write_driver.spice  generated by 'make netlist', do not edit"
    assert committed == netlist.subckt("write_driver", circuit.PORTS, circuit.devices(cell_params), write_driver.COMMAND)


def test_series_devices_share_their_middle_diffusion(cell_params):
    placed = write_driver.strips(cell_params)
    assert placed["left_n"][0].nets == ["WD", "WD_X", "VSS"]
    assert placed["right_n"][0].nets == ["DIN_N", "VSS", "WDB_X", "WDB"]
    with pytest.raises(ValueError, match="MNA2 has no terminal on WD"):
        column_strip.chain(circuit.TABLE, cell_params["devices"], ["MNA2", "MNA1"], "WD")


@pytest.mark.parametrize("name, value, accepted", [
    ("MNA1", 0.45, "0.5 to 1.5 um"),
    ("MPB2", 1.05, "0.3 to 1 um"),
    ("MPI",  0.95, "0.45 to 0.9 um"),
    ("MNI",  0.25, "0.3 to 0.6 um"),
])
def test_size_outside_its_range_refused(fresh_cell, name, value, accepted):
    fresh_cell["devices"][name]["w"] = value
    with pytest.raises(SizeError, match=f"{name} w = {value:g} um is outside the accepted range, which is {accepted}"):
        write_driver.strips(fresh_cell)


@pytest.mark.parametrize("end", ENDS)
def test_range_ends_build_in_their_least_frame(fresh_cell, end):
    params = at_range_end(fresh_cell, end)
    assert write_driver.strips(params)["least"] == pytest.approx(ENDS[end], abs=1e-9)
    design = write_driver.build_design(params)
    assert len(design.virtual_instances) == 5


def test_kit_name_refused(cell_params):
    with pytest.raises(KitError):
        write_driver.build_design(cell_params, kit="nokit")
