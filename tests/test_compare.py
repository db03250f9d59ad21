# ==============================================================================
# test_compare.py  Comparison figures against hand values
# ==============================================================================

import pytest

from gulrow import compare, mc, spice
from gulrow.blocks import diff_sense_amp

from conftest import ROOT

VDD = 1.2

# sg13_lv_nmos at tt and 27 C from a lone W 0.3 um L 0.4 um device at Vds 50 mV:
# peak transconductance 13.7 uS at Vgs 0.66 V, so un Cox = 13.7 uS / (W/L x
# Vds) = 365 uA/V2, and the extrapolated threshold is 0.345 V.
THRESHOLD = 0.345                   # V
UN_COX = 365e-6                     # A/V2

TAIL_PROBE = """Tail current of diff_sense_amp
vdd  vdd  0 {vdd}
vbl  bl   0 {vdd}
vblb blb  0 {blb}
vsae sae  0 {vdd}
vpre pre  0 {vdd}
vsen saen 0 0
x1 bl blb pre sae saen q qn vdd 0 diff_sense_amp
.control
op
let tail = i(v.x1.vtail)
let node = v(x1.tail)
echo "tail_a = $&tail"
echo "tail_v = $&node"
.endc
"""


# ------------------------------------------------------------------------------
# Static current against the square law
# ------------------------------------------------------------------------------
# With SAE at VDD the tail switch MNT sees Vgs = 1.2 V and its drain sits at
# the tail node, below the overdrive, so it is in the linear region:
# I = un Cox W/L ((VDD - Vt) Vds - Vds^2 / 2). With W/L = 0.3 / 0.4, an
# overdrive of 0.855 V and Vds near 0.39 V this is about 71 uA, against about
# 58 uA simulated, because velocity saturation and mobility loss at high field
# are left out of the hand figure.

def test_tail_current_matches_square_law(tmp_path):
    params = diff_sense_amp.load()
    cells = diff_sense_amp.text(params).replace("XMNT TAIL SAE VSS VSS", "XMNT TAIL_M SAE VSS VSS")
    cells = cells.replace(".ends diff_sense_amp", "vtail TAIL TAIL_M 0\n.ends diff_sense_amp")
    deck = spice.deck(_probe(tmp_path), cells, "tt", temp=27)
    found = spice.run(deck, tmp_path / "run")
    current, drain = found["tail_a"][0], found["tail_v"][0]

    tail = params["devices"]["MNT"]
    overdrive = VDD - THRESHOLD
    hand = UN_COX * tail["w"] / tail["l"] * (overdrive * drain - drain ** 2 / 2)
    assert 0 < drain < overdrive
    assert 40e-6 < current < 90e-6
    assert current / hand == pytest.approx(1.0, abs=0.4)


def _probe(folder):
    path = folder / "tail_probe.sp"
    path.write_text(TAIL_PROBE.format(vdd=VDD, blb=VDD - 0.1))
    return path


def test_static_current_of_sense_bench_is_the_tail(tmp_path):
    cells = (ROOT / "netlist" / "diff_sense_amp.spice").read_text() + compare.WRAPPER + mc.read_mux(schematic=True)
    deck = spice.deck(ROOT / "benches" / "sense.sp", cells, "tt", params={"static_amp": 1})
    found = spice.run(deck, tmp_path)
    for value in found["static_na"]:
        assert 40e3 < value < 90e3


# ------------------------------------------------------------------------------
# Worst of the two data values
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[120.0, 180.0], [180.0, 120.0]])
def test_worst_is_the_greater_in_both_orders(values):
    assert compare.worst(values) == 180.0


@pytest.mark.parametrize("values", [[], [150.0], [1.0, 2.0, 3.0]])
def test_worst_of_a_missing_figure_fails(values):
    assert compare.worst(values) == compare.FAILED


@pytest.mark.parametrize("values", [[150.0, "150"], [float("nan"), 1.0], [1.0, float("inf")], [True, 1.0]])
def test_worst_of_a_garbled_figure_fails(values):
    assert compare.worst(values) == compare.FAILED


@pytest.mark.parametrize("values", [[999.0, 200.0], [200.0, 999.0]])
def test_failed_delay_fails_in_both_orders(values):
    assert compare.worst(values, compare.FAIL_PS) == compare.FAILED
    assert compare.worst([998.9, 200.0], compare.FAIL_PS) == 998.9


def test_sense_row_of_a_failed_run_fails():
    assert set(compare.sense_row("ngspice failed").values()) == {compare.FAILED}
    row = compare.sense_row({"delay_ps": [100.0, 300.0], "energy_fj": [60.0, 50.0]})
    assert row == {"delay_ps": 300.0, "energy_fj": 60.0, "static_na": compare.FAILED}


# ------------------------------------------------------------------------------
# Offset summary
# ------------------------------------------------------------------------------

def test_offset_of_hand_samples():
    samples = {1: 10.0, 2: -10.0, 3: 10.0, 4: -10.0}
    sigma = (4 * 100.0 / 3) ** 0.5
    assert compare.offset_figure(samples) == pytest.approx(3 * sigma)


def test_one_failed_sample_fails_the_offset():
    assert compare.offset_figure({1: 10.0, 2: -10.0, 3: mc.FAILED}) == compare.FAILED


def test_missing_offset_counts_as_failed():
    outcomes = {("diff", "offset", 1): {"offset_mv": [5.0]}, ("diff", "offset", 2): "ngspice failed",
                ("diff", "offset", 3): {"trials": [13.0]}}
    samples = compare.samples_of(outcomes, "diff", seeds=range(1, 4))
    assert samples == {1: 5.0, 2: mc.FAILED, 3: mc.FAILED}
    assert compare.offset_figure(samples) == compare.FAILED


# ------------------------------------------------------------------------------
# Generated netlist
# ------------------------------------------------------------------------------

def test_committed_netlist_is_generated():
    committed = (ROOT / "netlist" / "diff_sense_amp.spice").read_text()
    assert committed == diff_sense_amp.text(diff_sense_amp.load())
    assert " m=" not in committed
