# ==============================================================================
# test_sizing_bitcell.py  Bitcell sweeps, chooser and drawn area
# ==============================================================================

import copy
import math

import pytest

from gulrow.blocks import bitcell as block, bitcell_circuit
from gulrow.sizing import bitcell, common, devices
from gulrow.sizing.bitcell import UNDRAWN

from test_margins import butterfly_files, write_files

BOUNDS = {"read": 150, "write": 300, "area": 6}
PULL_DOWN, PULL_UP = bitcell.SWEEPS
DRAWN_AREA = 3.36 * 3.035                       # um2, the drawn cell


def point(value, read, write, area, label="MPD1, MPD2 W", read_hot=None):
    return {"label": label, "value": value, "toml": False, "read": read, "read_hot": read if read_hot is None else read_hot,
            "write": write, "area": area, "note": ""}


def in_both_orders(first, second):
    return bitcell.choose([first, second], BOUNDS, 0), bitcell.choose([second, first], BOUNDS, 0)


@pytest.fixture
def cell():
    return block.load()


# ------------------------------------------------------------------------------
# Rows and corners
# ------------------------------------------------------------------------------

def test_bounds_are_the_specification_rows():
    assert bitcell.limits() == BOUNDS


def test_corners_come_from_the_bitcell_table():
    table = common.corners(bitcell.LIMITS)
    assert table["fs"] == ("fs", 1.2, 27, "typ")
    assert table["sf"] == ("sf", 1.2, 27, "typ")


# ------------------------------------------------------------------------------
# Chooser
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("read, meets", [(149.99, False), (150.0, True)])
def test_read_snm_at_the_row(read, meets):
    row = point(0.3, read, 350.0, 9.7)
    assert (bitcell.choose([row], BOUNDS, 0) is row) == meets


@pytest.mark.parametrize("read_hot, meets", [(159.69, False), (159.70, True)])
def test_read_snm_at_the_fs_crossing_clears_the_row_by_the_guard(read_hot, meets):
    row = point(0.3, 200.0, 350.0, 9.7, read_hot=read_hot)
    assert bitcell.GUARD == 9.70
    assert (bitcell.choose([row], BOUNDS) is row) == meets


def test_crossing_short_of_the_guard_moves_the_choice_in_either_order():
    narrow, wide = point(0.375, 198.5, 357.6, 9.946, read_hot=154.6), point(0.45, 211.1, 346.6, 10.198, read_hot=164.9)
    assert bitcell.choose([narrow, wide], BOUNDS) is wide
    assert bitcell.choose([wide, narrow], BOUNDS) is wide


@pytest.mark.parametrize("write, meets", [(299.99, False), (300.0, True)])
def test_write_trip_at_the_stretch_line(write, meets):
    row = point(0.3, 200.0, write, 9.7)
    assert (bitcell.choose([row], BOUNDS, 0) is row) == meets


def test_least_area_wins_in_either_order():
    small, large = point(0.3, 160.0, 310.0, 9.694), point(0.45, 220.0, 350.0, 10.198)
    assert in_both_orders(small, large) == (small, small)


def test_equal_areas_go_to_the_greater_read_snm_in_either_order():
    weaker, stronger = point(0.2, 180.0, 360.0, 10.198), point(0.25, 190.0, 310.0, 10.198)
    assert in_both_orders(weaker, stronger) == (stronger, stronger)


def test_equal_area_and_read_snm_go_to_the_narrower_in_either_order():
    narrow, wide = point(0.2, 190.0, 360.0, 10.198), point(0.25, 190.0, 310.0, 10.198 + 1e-9)
    assert in_both_orders(narrow, wide) == (narrow, narrow)


def test_undrawable_point_is_never_chosen():
    undrawn, drawn = point(0.3, 250.0, 400.0, UNDRAWN), point(0.45, 160.0, 310.0, 10.198)
    assert in_both_orders(undrawn, drawn) == (drawn, drawn)
    assert bitcell.choose([undrawn], BOUNDS, 0) is None


def test_empty_set_and_no_meeting_point_choose_nothing():
    assert bitcell.choose([], BOUNDS) is None
    assert bitcell.choose([point(0.3, 149.0, 350.0, 9.7), point(0.45, 200.0, 299.0, 10.198)], BOUNDS, 0) is None


@pytest.mark.parametrize("name, value", [
    ("read", "garbled"), ("read", None), ("read", math.nan), ("read_hot", None), ("write", math.inf), ("write", True),
    ("area", None), ("area", "0"), ("area", math.nan), ("value", None),
])
def test_garbled_figure_fails(name, value):
    good = point(0.45, 211.0, 346.0, 10.198)
    bad = point(0.3, 184.0, 369.0, 9.694) | {name: value}
    for rows in ([good, bad], [bad, good]):
        with pytest.raises(common.SizingError, match=f"{name} = .* is not a number"):
            bitcell.choose(rows, BOUNDS)


@pytest.mark.parametrize("name", ["read", "read_hot", "write", "area"])
def test_missing_figure_fails(name):
    row = point(0.3, 184.0, 369.0, 9.694)
    del row[name]
    with pytest.raises(common.SizingError, match=f"MPD1, MPD2 W 0.3 um: {name} = None"):
        bitcell.choose([row], BOUNDS)


# ------------------------------------------------------------------------------
# Figures of a run folder
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("pair", [(0.20, 0.25), (0.25, 0.20)])
def test_read_figure_is_the_lower_stored_value(tmp_path, pair):
    assert bitcell.margin("read", butterfly_files(tmp_path, *pair), 1.2) == pytest.approx(200.0, abs=0.01)


@pytest.mark.parametrize("pair", [(0.33, 0.31), (0.31, 0.33)])
def test_write_figure_is_the_lower_stored_value(tmp_path, pair):
    assert bitcell.margin("write", write_files(tmp_path, *pair), 1.2) == pytest.approx(310.0, abs=0.01)


def test_missing_and_garbled_curves_fail_naming_the_folder(tmp_path):
    with pytest.raises(common.SizingError, match=f"{tmp_path}: no curve file"):
        bitcell.margin("read", tmp_path, 1.2)
    butterfly_files(tmp_path, 0.2, 0.25)
    curve = tmp_path / "butterfly_q.txt"
    lines = curve.read_text().splitlines()
    lines[7] = lines[7].replace("e", "#", 1)
    curve.write_text("\n".join(lines) + "\n")
    with pytest.raises(common.SizingError, match=f"{tmp_path}: .*line 8: unreadable row"):
        bitcell.margin("read", tmp_path, 1.2)


# ------------------------------------------------------------------------------
# Sizes and area
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("entry", bitcell.SWEEPS, ids=lambda entry: entry.name)
def test_every_sweep_holds_the_toml_point(cell, entry):
    values = devices.points(entry, cell)
    assert devices.base_value(entry, cell) in values
    assert 5 <= len(values) <= 7


def test_schematic_keeps_each_pair_alike(cell):
    text = common.schematic({"MPD1": {"w": 0.3}}, cell, bitcell_circuit, bitcell.PAIRS)
    widths = {line.split()[0]: line.split()[6] for line in text.splitlines() if line.startswith("XMP")}
    assert widths == {"XMPG1": "w=0.3u", "XMPD1": "w=0.3u", "XMPD2": "w=0.3u", "XMPG2": "w=0.3u",
                      "XMPU1": "w=0.15u", "XMPU2": "w=0.15u"}


def test_area_of_the_toml_sizes_is_the_drawn_cell(cell):
    assert bitcell.area(cell) == (pytest.approx(DRAWN_AREA), "")
    assert cell["cell"]["height"] == 3.035


def test_area_follows_the_pull_down(cell):
    wider = common.params({"MPD1": {"w": 0.55}}, cell, bitcell.PAIRS)
    found, _ = bitcell.area(wider)
    assert found == pytest.approx(3.36 * 3.135)


def test_refused_size_is_not_drawable(cell):
    refused = common.params({"MPU1": {"w": 0.3}}, cell, bitcell.PAIRS)
    assert bitcell.area(refused) == (UNDRAWN, "floorplan: the Q and QB heads are closer than Gat_b; widen pair_spread")
    row = point(0.3, 217.3, 313.6, UNDRAWN, "MPU1, MPU2 W") | {"note": "refused"}
    assert bitcell.csv_row(row, None)[7] == UNDRAWN
    assert UNDRAWN in bitcell.point_lines([row], {"MPU1, MPU2 W": None})[1]


def test_chosen_line_says_whether_the_size_moves():
    row = point(0.45, 211.05, 346.63, 10.198)
    assert bitcell.chosen_line(PULL_DOWN, row, 0.45).endswith("equals the toml size")
    assert bitcell.chosen_line(PULL_DOWN, row, 0.3).endswith("moves the toml size of 0.3 um")
    assert "none" in bitcell.chosen_line(PULL_UP, None, 0.15)


def test_plot_with_an_undrawable_point_and_no_choice(tmp_path):
    rows = [point(0.15, 211.0, 346.0, 10.198, "MPU1, MPU2 W") | {"toml": True},
            point(0.30, 217.0, 313.0, UNDRAWN, "MPU1, MPU2 W")]
    assert bitcell.plot(PULL_UP, rows, None, BOUNDS, tmp_path).stat().st_size > 0


# ------------------------------------------------------------------------------
# One point on the schematic
# ------------------------------------------------------------------------------

def test_toml_read_snm_at_fs(cell, tmp_path):
    cells = common.schematic(base=copy.deepcopy(cell), block=bitcell_circuit, pairs=bitcell.PAIRS)
    job = ("fs", common.BENCHES / "read_margin.sp", cells, "fs", None, tmp_path, ())
    common.simulate(job, bitcell.LIMITS)
    assert bitcell.margin("read", tmp_path, 1.2) == pytest.approx(211.05, abs=0.1)
