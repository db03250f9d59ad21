# ==============================================================================
# test_crossings.py  Worst data value and verdicts at the crossings
# ==============================================================================

import pytest

from gulrow import crossings


def test_worst_in_both_orders():
    assert crossings.worst({"delay_ps": [120.0, 130.0]}, "delay_ps", "here") == 130.0
    assert crossings.worst({"delay_ps": [130.0, 120.0]}, "delay_ps", "here") == 130.0


@pytest.mark.parametrize("figures", [{}, {"delay_ps": [120.0]}, {"delay_ps": [1.0, 2.0, 3.0]}])
def test_missing_or_extra_values_fail(figures):
    with pytest.raises(crossings.CrossingError):
        crossings.worst(figures, "delay_ps", "here")


def test_limits_just_inside_and_just_past():
    inside = crossings.verdict({"delay_ps": 299.99, "energy_fj": 79.99})
    past = crossings.verdict({"delay_ps": 300.01, "energy_fj": 80.01})
    assert all(met for _, met in inside.values())
    assert not any(met for _, met in past.values())


def test_failed_delay_is_missed():
    assert crossings.verdict({"delay_ps": 999.0, "energy_fj": 1.0})["delay_ps"] == (999.0, False)


def test_crossings_are_the_operating_range_corners():
    names = {(process, vdd, temp, passives) for _, process, vdd, temp, passives in crossings.CROSSINGS}
    assert names == {("ss", 1.08, -40, "wcs"), ("ff", 1.08, 125, "bcs"), ("ff", 1.32, -40, "wcs"), ("ss", 1.08, 125, "bcs")}


# ------------------------------------------------------------------------------
# Bitcell
# ------------------------------------------------------------------------------

def test_bitcell_lower_in_both_orders():
    assert crossings.lower([391.7, 402.0], "here") == 391.7
    assert crossings.lower([402.0, 391.7], "here") == 391.7


@pytest.mark.parametrize("values", [[], [391.7], [1.0, 2.0, 3.0]])
def test_bitcell_wrong_count_fails(values):
    with pytest.raises(crossings.CrossingError, match="not two"):
        crossings.lower(values, "here")


def test_bitcell_limits_just_inside_and_just_past():
    inside = crossings.bitcell_verdict({"hold_snm": 400.0, "read_snm": 150.0, "write_trip": 300.0})
    past = crossings.bitcell_verdict({"hold_snm": 399.99, "read_snm": 149.99, "write_trip": 299.99})
    assert all(met for _, met in inside.values())
    assert not any(met for _, met in past.values())


def test_bitcell_misses_are_counted_by_kind():
    outcomes = [("fs_hot_low", "hold_snm", 391.7), ("fs_hot_low", "read_snm", 164.9), ("fs_hot_low", "write_trip", 424.6),
                ("sf_cold_low", "hold_snm", 463.5), ("sf_cold_low", "read_snm", 149.0), ("sf_cold_low", "write_trip", 256.6)]
    lines, missed = crossings.bitcell_lines(outcomes)
    assert missed == {"binding": 1, "stretch": 2}
    assert "read_snm 149.00 missed" in lines[1]


def test_bitcell_missing_row_fails():
    with pytest.raises(KeyError):
        crossings.bitcell_lines([("fs_hot_low", "hold_snm", 391.7)])


def test_bitcell_crossings_are_those_of_the_architecture():
    names = {(process, vdd, temp) for _, process, vdd, temp, _ in crossings.BITCELL_CROSSINGS}
    assert names == {("fs", 1.08, 125), ("sf", 1.08, -40)}
