# ==============================================================================
# test_offset_area.py  Offset against area: estimate, fit and sample checks
# ==============================================================================

import math

import klayout.db as db
import pytest

from gulrow import mc, spice
from gulrow.sizing import common, offset_area as oa

from conftest import CASES

WL_MISS = ("the current-factor reading of the 4 nm and 2 nm spread at 0.8 V overdrive gives "
           "0.4 V x sqrt 2 x hypot(4 nm / 1.5 um, 2 nm / 0.18 um) = 6.5 mV, not 2.5 mV, and no reading of the "
           "stated model gives 2.5 mV")
TOTAL_MISS = "follows the width and length row, which gives 6.5 mV in place of 2.5 mV"
THREE_MISS = ("follows the width and length row, and the table's 39 mV is 3 x 12.9 = 38.7 mV rounded to whole "
              "mV, so 3 sigma of any total that rounds to 12.9 mV lies 0.15 to 0.45 mV under 39 mV")


@pytest.fixture(scope="module")
def model():
    return oa.mismatch()


# ------------------------------------------------------------------------------
# Pelgrom estimate
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, table", [
    ("nmos_vt", 10.6),
    ("nmos_beta", 5.4),
    ("pmos_vt", 4.3),
    pytest.param("nmos_wl", 2.5, marks=pytest.mark.xfail(strict=True, reason=WL_MISS)),
    pytest.param("total", 12.9, marks=pytest.mark.xfail(strict=True, reason=TOTAL_MISS)),
    pytest.param("three_sigma", 39.0, marks=pytest.mark.xfail(strict=True, reason=THREE_MISS)),
])
def test_budget_table_point(model, name, table):
    assert oa.pelgrom(1.5, 0.18, 1.0, 0.13, model)[name] == pytest.approx(table, abs=0.1)


def test_table_rows_sum_in_quadrature():
    found = oa.total({"nmos_vt": 10.6, "nmos_beta": 5.4, "pmos_vt": 4.3, "nmos_wl": 2.5})
    assert found["total"] == pytest.approx(12.9, abs=0.1)
    assert found["three_sigma"] == pytest.approx(3 * 12.9, abs=0.1)


def test_hand_calculation_at_the_cell_pmos(model):
    # 2.2 mV um / sqrt(0.7 x 0.13) = 7.293 mV a device, 10.314 mV a pair, half weight 5.157 mV
    assert oa.pelgrom(1.5, 0.18, 0.7, 0.13, model)["pmos_vt"] == pytest.approx(5.157, abs=0.005)
    # 0.4 V x sqrt 2 x hypot(0.004 / 1.0, 0.002 / 0.13) = 0.4 x 1.41421 x 0.015896 = 8.992 mV
    assert oa.pelgrom(1.0, 0.13, 0.7, 0.13, model)["nmos_wl"] == pytest.approx(8.992, abs=0.005)


def test_estimate_falls_as_gate_area_grows(model):
    figure = lambda w, l: oa.pelgrom(w, l, 0.7, 0.13, model)["three_sigma"]
    for l in oa.LENGTHS:
        values = [figure(w, l) for w in oa.WIDTHS]
        assert values == sorted(values, reverse=True) and len(set(values)) == len(values)
    for w in oa.WIDTHS:
        values = [figure(w, l) for l in oa.LENGTHS]
        assert values == sorted(values, reverse=True) and len(set(values)) == len(values)
    assert figure(1.75, 0.28) < figure(1.0, 0.13)


def test_smaller_area_picked_in_either_order():
    small = {"w": 1.5, "l": 0.23, "wl": 0.345, "figure": 35.0}
    large = {"w": 1.75, "l": 0.23, "wl": 0.4025, "figure": 30.0}
    assert oa.smallest_meeting([small, large], "figure") is small
    assert oa.smallest_meeting([large, small], "figure") is small


def test_target_edge_and_missing_figure():
    inside = {"w": 1.5, "l": 0.23, "wl": 0.345, "figure": 36.0}
    past = {"w": 1.5, "l": 0.23, "wl": 0.345, "figure": 36.01}
    large = {"w": 1.75, "l": 0.23, "wl": 0.4025, "figure": 30.0}
    failed = {"w": 1.0, "l": 0.13, "wl": 0.13, "figure": None}
    assert oa.smallest_meeting([inside, large], "figure") is inside
    assert oa.smallest_meeting([past, large, failed], "figure") is large
    assert oa.smallest_meeting([past, failed], "figure") is None


@pytest.mark.parametrize("size", [(0.0, 0.18, 1.0, 0.13), (1.5, -0.18, 1.0, 0.13), (1.5, 0.18, float("nan"), 0.13)])
def test_estimate_refuses_a_bad_size(model, size):
    with pytest.raises(common.SizingError, match="not a positive size"):
        oa.pelgrom(*size, model)


def test_model_read_from_the_kit(model):
    assert model == pytest.approx({"nmos_vt": 3.9, "nmos_beta": 0.005, "pmos_vt": 2.2, "nmos_dw": 0.004, "nmos_dl": 0.002})


@pytest.mark.parametrize("name, message", [
    ("offset_area_mismatch_missing.lib", "no parameter sg13g2_lv_nmos_dl_mm"),
    ("offset_area_mismatch_garbled.lib", "0,0039 is not a number"),
    ("offset_area_no_such.lib", "no mismatch library"),
])
def test_bad_mismatch_library_fails(name, message):
    with pytest.raises(common.SizingError, match=message):
        oa.mismatch(CASES / name)


# ------------------------------------------------------------------------------
# Fit in the frame
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("w, l", [(0.15, 0.13), (1.505, 0.185)])
def test_size_just_inside_the_kit_limits(w, l):
    oa.check_latch(w, l)


@pytest.mark.parametrize("w, l, message", [
    (0.145, 0.18, r"w = 0.145 um is under the kit minimum"),
    (1.5, 0.125, r"l = 0.125 um is under the kit minimum"),
    (1.502, 0.18, r"w = 1.502 um is off the 0.005 um grid"),
    (1.5, 0.182, r"l = 0.182 um is off the 0.005 um grid"),
])
def test_fit_rejects_a_size_off_the_kit_limits(params, tmp_path, w, l, message):
    fits, reason = oa.fit(w, l, params, tmp_path)
    assert not fits
    assert reason.startswith("latch NMOS MN1/MN2: ") and message.replace("\\", "") in reason
    assert not list(tmp_path.iterdir())


def test_fit_of_the_cell_size(params, tmp_path):
    size = params["devices"]["MN1"]
    assert oa.fit(size["w"], size["l"], params, tmp_path) == (True, "")
    assert (tmp_path / f"{oa.tag(size['w'], size['l'])}.gds").is_file()


@pytest.mark.parametrize("box, message", [
    (db.DBox(0, 0, 6.72, 5.95), None),
    (db.DBox(0, 0, 6.72, 5.90), None),
    (db.DBox(0, 0, 6.72, 5.955), "drawn height 5.955 um is over"),
    (db.DBox(0, 0, 6.725, 5.95), "drawn width 6.725 um"),
    (db.DBox(0, 0, 6.715, 5.95), "drawn width 6.715 um"),
    (db.DBox(-0.005, 0, 6.715, 5.95), "not at the origin"),
    (db.DBox(0, -0.005, 6.72, 5.9), "not at the origin"),
])
def test_extent_against_the_frame(box, message):
    fault = oa.extent_fault(box, (6.72, 5.95))
    assert fault is None if message is None else message in fault


# ------------------------------------------------------------------------------
# Monte Carlo figures
# ------------------------------------------------------------------------------

def test_printed_offset_is_read():
    assert oa.offset(spice.parse("trials = 13\noffset_mv = -12.25\n"), "run") == -12.25
    assert oa.offset(spice.parse("offset_mv = 999\n"), "run") == mc.FAILED


@pytest.mark.parametrize("text, error, message", [
    ("trials = 13\n", mc.MonteCarloError, "0 offset_mv"),
    ("offset_mv = 1.5\noffset_mv = 2.5\n", mc.MonteCarloError, "2 offset_mv"),
    ("offset_mv = -12.25mV\n", spice.SpiceError, "unreadable"),
    ("offset_mv = nan\n", spice.SpiceError, "unreadable"),
    ("offset_mv = 1e999\n", spice.SpiceError, "not finite"),
    ("offset_mv = 450\n", common.SizingError, "outside the 200 mV search bracket"),
    ("offset_mv = -200.5\n", common.SizingError, "outside the 200 mV search bracket"),
])
def test_garbled_or_missing_offset_fails(text, error, message):
    with pytest.raises(error, match=message):
        oa.offset(spice.parse(text), "run")


def test_summary_by_hand():
    result = oa.summary({1: -2.0, 2: -4.0, 3: -9.0}, seeds=(1, 2, 3))
    assert result["mean"] == pytest.approx(-5.0)
    assert result["sigma"] == pytest.approx(math.sqrt(13.0))
    assert result["figure"] == pytest.approx(5.0 + 3 * math.sqrt(13.0))
    assert result["failed"] == 0 and result["failed_seeds"] == [] and result["runs"] == 3


def test_failed_search_is_counted_not_dropped():
    result = oa.summary({1: -2.0, 2: 999.0, 3: -9.0, 4: 999.0}, seeds=(1, 2, 3, 4))
    assert result == {"runs": 4, "failed": 2, "failed_seeds": [2, 4]}
    assert "figure" not in result


@pytest.mark.parametrize("samples, message", [
    ({1: -2.0, 3: -9.0}, r"missing \[2\]"),
    ({1: -2.0, 2: None, 3: -9.0}, "seed 2: offset None is not a number"),
    ({1: -2.0, 2: "4.1", 3: -9.0}, "seed 2: offset '4.1' is not a number"),
    ({1: -2.0, 2: float("inf"), 3: -9.0}, "seed 2: offset inf is not a number"),
])
def test_missing_or_garbled_sample_fails(samples, message):
    with pytest.raises(common.SizingError, match=message):
        oa.summary(samples, seeds=(1, 2, 3))
