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
