# ==============================================================================
# test_bitcell_mc.py  Read-margin Monte Carlo summary
# ==============================================================================

import pytest

from gulrow import bitcell_mc, margins, spice


def test_just_inside_and_just_past_the_limit():
    inside = bitcell_mc.summarise({1: 100.0, 2: 130.0})
    past = bitcell_mc.summarise({1: 99.99, 2: 130.0})
    assert inside["below"] == [] and inside["lowest"] == 100.0
    assert past["below"] == [1] and past["lowest"] == 99.99


def test_hand_figures():
    result = bitcell_mc.summarise({1: 210.0, 2: 230.0, 3: 250.0})
    assert result["mean"] == pytest.approx(230.0)
    assert result["sigma"] == pytest.approx(20.0)
    assert (result["lowest"], result["lowest_seed"]) == (210.0, 1)


def test_order_does_not_matter():
    forward = bitcell_mc.summarise({1: 205.0, 2: 240.0, 3: 221.0})
    backward = bitcell_mc.summarise({3: 221.0, 2: 240.0, 1: 205.0})
    assert forward == backward
    assert bitcell_mc.summarise({1: 240.0, 2: 205.0})["lowest_seed"] == 2
    assert bitcell_mc.summarise({1: 205.0, 2: 240.0})["lowest_seed"] == 1


def test_sample_takes_the_lower_stored_value():
    assert bitcell_mc.sample_margin([236.13, 223.58], "run") == 223.58
    assert bitcell_mc.sample_margin([223.58, 236.13], "run") == 223.58


@pytest.mark.parametrize("samples", [{}, {7: 210.0}])
def test_too_few_samples_fail(samples):
    with pytest.raises(bitcell_mc.BitcellMonteCarloError, match="2 or more"):
        bitcell_mc.summarise(samples)


@pytest.mark.parametrize("values", [[], [210.0], [210.0, 220.0, 230.0]])
def test_wrong_count_of_values_fails(values):
    with pytest.raises(bitcell_mc.BitcellMonteCarloError, match="not two"):
        bitcell_mc.sample_margin(values, "run")


def test_garbled_curve_fails(tmp_path):
    for name in margins.BUTTERFLY:
        (tmp_path / name).write_text("v-sweep v(xdut.q)\n0.000 1.2V\n")
    with pytest.raises(margins.MarginError):
        margins.figures("read", tmp_path, bitcell_mc.VDD)


def test_missing_curves_fail(tmp_path):
    with pytest.raises(margins.MarginError):
        margins.figures("read", tmp_path, bitcell_mc.VDD)


def test_seeds_follow_the_sign_off_draw():
    assert bitcell_mc.seeds(0, 3) == [1, 2, 3]
    assert bitcell_mc.seeds(2, 2) == [20001, 20002]
