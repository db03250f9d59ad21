# ==============================================================================
# test_snm.py  Butterfly lobes, latch threshold and the noise loop
# ==============================================================================

import math

import numpy as np
import pytest

from gulrow import snm, spice
from gulrow.sizing import common, latch

from conftest import CASES

VDD = 1.2
EDGE = 1e-6                         # V, half width of an ideal step's edge


def step(threshold, low=0.0, high=VDD):
    """Ideal step inverter: high below threshold, low above, with a 2 uV edge."""
    sweep = np.linspace(0.0, VDD, 13)
    sweep = np.sort(np.concatenate([sweep[abs(sweep - threshold) > EDGE], [threshold - EDGE, threshold + EDGE]]))
    return sweep, np.where(sweep < threshold, high, low)


def smooth(threshold, slope):
    """Logistic inverter sampled every 1 mV."""
    sweep = np.linspace(0.0, VDD, 1201)
    return sweep, VDD / (1.0 + np.exp((sweep - threshold) / slope))


def flip_noise(first, second, lobe):
    """Series noise that makes the latch leave a lobe's state, found by iterating the loop (second method)."""
    (x1, y1), (y2, x2) = first, second
    sense = 1 if lobe == "upper" else -1

    def flips(noise):
        x, y = (0.0, VDD) if sense > 0 else (VDD, 0.0)
        for _ in range(2000):
            y = np.interp(x + sense * noise, x1, y1)
            x = np.interp(y - sense * noise, y2, x2)
        return (y - x) * sense < 0

    low, high = 0.0, VDD
    for _ in range(20):
        middle = (low + high) / 2
        low, high = (low, middle) if flips(middle) else (middle, high)
    return (low + high) / 2


# ------------------------------------------------------------------------------
# Lobes of ideal step inverters
# ------------------------------------------------------------------------------
# Inverter 1 switches at a = 0.5 V (y = VDD for x < a, 0 above) and inverter 2
# at b = 0.7 V (x = VDD for y < b, 0 above). The upper lobe is bounded by x = 0
# and y = b from inverter 2 and by y = VDD and x = a from inverter 1, so it is
# the rectangle 0..0.5 by 0.7..1.2 and its square is min(a, VDD - b) = 0.5 V.
# The lower lobe is the rectangle 0.5..1.2 by 0..0.7, so its square is
# min(VDD - a, b) = 0.7 V. As noise: the state x = 0, y = VDD is lost once
# x + Vn passes a or VDD - Vn falls below b, at 0.5 V either way.

def test_ideal_steps_by_hand():
    found = snm.lobes(step(0.5), step(0.7))
    assert found.upper == pytest.approx(0.5, abs=1e-5)
    assert found.lower == pytest.approx(0.7, abs=1e-5)
    assert found.upper_corner == pytest.approx((0.0, 0.7), abs=1e-5)
    assert found.lower_corner == pytest.approx((0.5, 0.0), abs=1e-5)


def test_other_order_swaps_the_lobes():
    found = snm.lobes(step(0.7), step(0.5))
    assert found.upper == pytest.approx(0.7, abs=1e-5)
    assert found.lower == pytest.approx(0.5, abs=1e-5)


def test_alike_steps_give_half_the_supply():
    found = snm.lobes(step(0.6), step(0.6))
    assert found.upper == pytest.approx(0.6, abs=1e-5)
    assert found.lower == pytest.approx(0.6, abs=1e-5)


# Outputs that swing only from 0.2 V to 1.0 V, inverter 1 at a = 0.95 V and
# inverter 2 at b = 0.6 V. The lower lobe is 0.95..1.0 by 0.2..0.6, so its
# square is 0.05 V; the upper lobe is 0.2..0.95 by 0.6..1.0, so 0.4 V. Past the
# upper stable point (0.2, 1.0) the curves part again, inverter 1 along
# y = 1.0 to x = 0 and inverter 2 along x = 0.2 to y = 1.2, which a search not
# bounded by the metastable point would read as a lower square of 0.2 V.

def test_rails_short_of_the_supply_keep_each_lobe_to_its_side():
    first, second = step(0.95, low=0.2, high=1.0), step(0.6, low=0.2, high=1.0)
    found = snm.lobes(first, second)
    assert found.upper == pytest.approx(0.4, abs=1e-5)
    assert found.lower == pytest.approx(0.05, abs=1e-5)
    assert found.lower == pytest.approx(flip_noise(first, second, "lower"), abs=1e-3)


# ------------------------------------------------------------------------------
# Unequal smooth inverters against the iterated loop
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", ["forward", "backward"])
def test_unequal_lobes_match_the_iterated_loop(order):
    one, two = smooth(0.55, 0.04), smooth(0.68, 0.06)
    first, second = (one, two) if order == "forward" else (two, one)
    found = snm.lobes(first, second)
    assert abs(found.upper - found.lower) > 0.05
    assert (found.upper < found.lower) == (order == "forward")
    assert found.upper == pytest.approx(flip_noise(first, second, "upper"), abs=1e-3)
    assert found.lower == pytest.approx(flip_noise(first, second, "lower"), abs=1e-3)


def test_both_orders_are_mirror_images():
    one, two = smooth(0.55, 0.04), smooth(0.68, 0.06)
    forward, backward = snm.lobes(one, two), snm.lobes(two, one)
    assert forward.upper == pytest.approx(backward.lower, abs=1e-9)
    assert forward.lower == pytest.approx(backward.upper, abs=1e-9)


def test_descending_sweep_reads_as_ascending():
    sweep, output = smooth(0.55, 0.04)
    assert snm.lobes((sweep[::-1], output[::-1]), smooth(0.68, 0.06)) == snm.lobes((sweep, output), smooth(0.68, 0.06))


# ------------------------------------------------------------------------------
# Missing and garbled curves
# ------------------------------------------------------------------------------

GOOD = smooth(0.6, 0.04)


@pytest.mark.parametrize("first, message", [
    (None, "no curve"),
    ((), "not an .input, output. pair"),
    ((np.array([]), np.array([])), "0 points"),
    ((GOOD[0],), "not an .input, output. pair"),
    ((GOOD[0], None), "no curve"),
    ((GOOD[0], GOOD[1][:-1]), "1201 inputs against 1200 outputs"),
])
def test_missing_curve_fails(first, message):
    with pytest.raises(snm.SnmError, match=message):
        snm.lobes(first, GOOD)
    with pytest.raises(snm.SnmError, match=message):
        snm.lobes(GOOD, first)


def with_value(array, index, value):
    array = np.array(array, dtype=float)
    array[index] = value
    return array


@pytest.mark.parametrize("first, message", [
    ((GOOD[0], with_value(GOOD[1], 600, math.nan)), "not finite"),
    ((with_value(GOOD[0], 600, 0.3), GOOD[1]), "not monotonic"),
    ((with_value(GOOD[0], 600, GOOD[0][599]), GOOD[1]), "not monotonic"),
    ((GOOD[0][:3], GOOD[1][:3]), "3 points, fewer than 5"),
    ((GOOD[0], GOOD[1][::-1]), "no inverter"),
    ((GOOD[0], with_value(GOOD[1], 300, 0.0)), "folds back"),
])
def test_garbled_curve_fails(first, message):
    with pytest.raises(snm.SnmError, match=message):
        snm.lobes(first, GOOD)


def test_monostable_loop_fails():
    weak = (np.linspace(0, VDD, 13), 0.9 - 0.5 * np.linspace(0, VDD, 13))
    with pytest.raises(snm.SnmError, match="0 times"):
        snm.lobes(weak, weak)


# ------------------------------------------------------------------------------
# Threshold and choice of width
# ------------------------------------------------------------------------------

def test_threshold_by_hand():
    # y = 1 - 2x meets y = x at x = 1/3, between the samples 0.3 and 0.4
    sweep = np.linspace(0, VDD, 13)
    assert latch.threshold(sweep, np.clip(1.0 - 2 * sweep, 0, None)) == pytest.approx(1 / 3, abs=1e-12)


def test_threshold_of_a_garbled_curve_fails():
    sweep = np.linspace(0, VDD, 13)
    with pytest.raises(snm.SnmError, match="not finite"):
        latch.threshold(sweep, with_value(VDD - sweep, 4, math.nan))
    with pytest.raises(latch.SizingError, match="2 times|3 times"):
        latch.threshold(sweep, np.array([1.2, 1.2, 0.0, 0.0, 0.6, 1.0, 1.1, 1.1, 0.9, 0.0, 0.0, 0.0, 0.0]))


@pytest.mark.parametrize("points", [[(1.0, 0.55), (2.0, 0.62)], [(2.0, 0.62), (1.0, 0.55)]])
def test_nearest_threshold_in_both_orders(points):
    assert latch.nearest(points, 0.6) == (2.0, 0.62)


@pytest.mark.parametrize("points", [[(1.0, 0.58), (2.0, 0.62)], [(2.0, 0.62), (1.0, 0.58)]])
def test_tie_goes_to_the_narrower_width(points):
    assert latch.nearest(points, 0.6) == (1.0, 0.58)


@pytest.mark.parametrize("points, message", [([], "no swept point"), ([(1.0, math.nan), (2.0, 0.6)], "not finite")])
def test_nearest_of_missing_or_garbled_points_fails(points, message):
    with pytest.raises(latch.SizingError, match=message):
        latch.nearest(points, 0.6)


def test_sweep_widths_span_half_to_four_times_and_hold_the_drawn_one():
    found = latch.widths(1.5, 0.7)
    assert len(found) >= 8 and 0.7 in found
    assert min(w for w in found if w != 0.7) == 0.75 and max(found) == 6.0
    assert all(abs(w / 0.005 - round(w / 0.005)) < 1e-9 for w in found)


# ------------------------------------------------------------------------------
# Curve files and printed figures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("snm_curve_short.txt", "4 points, fewer than the 1201"),
    ("snm_curve_garbled.txt", "line 3: unreadable row"),
    ("snm_curve_absent.txt", "no transfer curve"),
])
def test_short_unreadable_or_missing_curve_fails(case, message):
    with pytest.raises(latch.SizingError, match=message):
        latch.read_curve(CASES / case, VDD)


def test_curve_with_wrong_columns_fails(tmp_path):
    path = tmp_path / "vtc.txt"
    path.write_text((CASES / "snm_curve_short.txt").read_text().replace("v(blb)", "v(q)"))
    with pytest.raises(latch.SizingError, match="header"):
        latch.read_curve(path, VDD)


@pytest.mark.parametrize("text, message", [
    ("start_gap = 1.2\nflipped = 0\n", "never left"),
    ("start_gap = 1.2\n", "never left"),
    ("start_gap = -1.2\nflip_mv = 440\n", "started"),
    ("flip_mv = 440\n", "0 values of start_gap"),
    ("start_gap = 1.2\nflip_mv = 440\nflip_mv = 441\n", "2 values of flip_mv"),
    ("start_gap = 1.2\nflip_mv = 1300\n", "outside"),
])
def test_garbled_noise_loop_output_fails(text, message):
    with pytest.raises(latch.SizingError, match=message):
        latch.flip_of(spice.parse(text), "upper", VDD, "run")


def test_noise_loop_output_read_for_each_lobe():
    assert latch.flip_of(spice.parse("start_gap = 1.2\nflip_mv = 440.5\n"), "upper", VDD, "run") == 440.5
    assert latch.flip_of(spice.parse("start_gap = -1.2\nflip_mv = 438\n"), "lower", VDD, "run") == 438


@pytest.mark.parametrize("lower", [2.99, -2.99])
def test_flip_just_inside_the_agreement_passes(lower):
    assert latch.agreement({"upper": (440.0, 440.5, -0.5), "lower": (440.0, 440.0 - lower, lower)}) == 2.99


@pytest.mark.parametrize("noise", [
    {"upper": (440.0, 440.5, -0.5), "lower": (443.01, 440.0, 3.01)},
    {"upper": (436.99, 440.0, -3.01), "lower": (440.0, 440.5, -0.5)},
    {"upper": (440.0, 440.0, math.nan), "lower": (440.0, 440.0, 0.0)},
    {"upper": (440.0, 440.0, 0.0), "lower": (440.0, 440.0, math.nan)},
    {},
])
def test_flip_past_the_agreement_or_missing_fails(noise):
    with pytest.raises(latch.SizingError, match="more than 3 mV|no noise loop|not finite"):
        latch.agreement(noise)


# ------------------------------------------------------------------------------
# Noise loop against the butterfly (ngspice)
# ------------------------------------------------------------------------------

def test_noise_loop_flips_at_the_square_of_its_lobe(tmp_path):
    base = common.params()
    width = base["devices"]["MP1"]["w"]
    vtc = latch.vtc_job(tmp_path, "tt", base, width)
    key, figures = common.simulate(vtc)
    found = latch.butterfly(*latch.curves_of(vtc, {key: figures}))

    _, figures = common.simulate(latch.noise_job(tmp_path, "tt", base, "upper"))
    flip = latch.flip_of(figures, "upper", VDD, "noise loop")
    assert flip == pytest.approx(found.upper * 1000, abs=latch.AGREEMENT)
    assert found.upper > 0.3


def test_noise_loop_that_never_flips_fails(tmp_path):
    job = list(latch.noise_job(tmp_path, "tt", common.params(), "upper"))
    job[4] = job[4] | {"stop": 0.2}
    _, figures = common.simulate(tuple(job))
    with pytest.raises(latch.SizingError, match="never left the state BL high"):
        latch.flip_of(figures, "upper", VDD, "noise loop")


def test_third_stable_point_keeps_the_outer_lobes():
    """A shallow middle section gives a third stable point; each state keeps the lobe up to its nearest crossing."""
    sweep = np.linspace(0, VDD, 1201)
    weak = np.interp(sweep, [0.0, 0.40, 0.45, 0.70, 0.75, VDD], [VDD, VDD, 0.70, 0.50, 0.0, 0.0])
    whole = snm.lobes((sweep, np.interp(sweep, [0.0, 0.40, 0.75, VDD], [VDD, VDD, 0.0, 0.0])),
                      (sweep, np.interp(sweep, [0.0, 0.40, 0.75, VDD], [VDD, VDD, 0.0, 0.0])))
    found = snm.lobes((sweep, weak), (sweep, weak))
    assert found.upper == pytest.approx(found.lower, abs=1e-6)
    assert 0.05 < found.lower < whole.lower
