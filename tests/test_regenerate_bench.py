# ==============================================================================
# test_regenerate_bench.py  Metastable window against single decisions
# ==============================================================================

import math

import pytest

from gulrow import spice

from conftest import CASES, ROOT

SS = {"vdd": 1.08}


def schematic():
    return (ROOT / "netlist" / "sense_amp.spice").read_text()


def window_at_ss(tmp_path, params=None):
    text = spice.deck(ROOT / "benches" / "regenerate.sp", schematic(), "ss", SS | (params or {}), 125, passives="wcs")
    return spice.run(text, tmp_path / "regenerate")


def decisions_at_ss(tmp_path, probes):
    """Counted decision (+1, -1, or 0 for a trial that does not count) at each split (V)."""
    text = spice.deck(CASES / "offset_probe.sp", schematic(), "ss", SS, 125, passives="wcs")
    text = text.replace("\n.control\nop\n", f"\n.control\nset probes = ( {' '.join(map(str, probes))} )\nop\n", 1)
    return spice.run(text, tmp_path / "probe")["decision"]


# ------------------------------------------------------------------------------
# Extrapolation by hand
# ------------------------------------------------------------------------------

def test_window_follows_from_the_printed_times(tmp_path):
    found = window_at_ss(tmp_path)
    far, near, tau = found["far_ps"][0], found["near_ps"][0], found["tau_ps"][0]
    assert tau == pytest.approx((near - far) / math.log(10), rel=1e-4)
    assert found["window_uv"][0] == pytest.approx(10 * math.exp(-(1000 - near) / tau), rel=1e-3)
    assert near > far


# ------------------------------------------------------------------------------
# Second simulation
# ------------------------------------------------------------------------------

def test_window_against_single_decisions(tmp_path):
    """A trial at a third of the window does not count; one at three times it does, in both signs."""
    window = window_at_ss(tmp_path)["window_uv"][0] * 1e-6
    assert 1e-6 < window < 1e-3
    inside, outside = window / 3, window * 3
    assert decisions_at_ss(tmp_path, [inside, -inside, outside, -outside]) == [0, 0, 1, -1]


def test_missing_crossing_fails(tmp_path):
    """With both splits 50 mV on the data-0 side, Q never rises and the run fails."""
    with pytest.raises(spice.SpiceError):
        window_at_ss(tmp_path, {"centre": -0.05})
