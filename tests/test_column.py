# ==============================================================================
# test_column.py  Column bench figures, limits, contract and hand check
# ==============================================================================

import numpy as np
import pytest

from gulrow import column, spice
from gulrow.sizing import common

from conftest import CASES, ROOT

PHASE = 290e-12                     # s, precharge phase of the bench
SENSE = 670e-12                     # s, sense phase of the bench
TT = ("tt", common.corners(column.LIMITS)["tt"])


def printed(**changes):
    """Bench output of a healthy run, with any figure's values replaced."""
    values = {
        "read_value":     list(column.EXPECTED),
        "read_match":     [1] * 8,
        "split_mv":       [-300, 310, 305, -320, -300, 310, 305, -320],
        "develop_ps":     [280] * 8,
        "resolve_ps":     [440] * 8,
        "precharge_ps":   [190, 160, 190, 160, 190, 160, 190, 160],
        "sel_guard_ps":   [130, 160, 130, 160, 130, 160, 130, 160],
        "write_level_v":  [0.02] * 12,
        "write_guard_ps": [380] + [3600] * 11,
        "errors":         [0],
        "mux_fight_ua":   [0.35],
        "mux_fight_fc":   [0.03],
        "steps":          [8904],
    } | changes
    return "\n".join(f"{name} = {value}" for name, found in values.items() for value in found) + "\n"


def summary(**changes):
    return column.summary(spice.parse(printed(**changes)), "here")


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

def test_healthy_output_meets_every_row():
    assert all(column.verdict(summary(), PHASE, SENSE).values())


@pytest.mark.parametrize("name, inside, past, row", [
    ("split_mv",      [100.01] + [300] * 7,   [99.99] + [300] * 7,    "split_mv"),
    ("precharge_ps",  [289.99] + [190] * 7,   [290.01] + [190] * 7,   "precharge"),
    ("write_level_v", [0.0999] + [0.02] * 11, [0.1001] + [0.02] * 11, "write_v"),
    ("mux_fight_ua",  [0.999],                [1.001],                "mux_ua"),
    ("resolve_ps",    [669.99] + [440] * 7,   [670.01] + [440] * 7,   "resolve"),
])
def test_just_inside_and_just_past_each_limit(name, inside, past, row):
    assert column.verdict(summary(**{name: inside}), PHASE, SENSE)[row]
    assert not column.verdict(summary(**{name: past}), PHASE, SENSE)[row]


def test_precharge_or_output_never_done_is_missed():
    assert not column.verdict(summary(precharge_ps=[999] + [190] * 7), PHASE, SENSE)["precharge"]
    assert not column.verdict(summary(resolve_ps=[999] + [440] * 7), PHASE, SENSE)["resolve"]


def test_negative_split_counts_by_its_size():
    assert column.verdict(summary(split_mv=[-100.01] + [300] * 7), PHASE, SENSE)["split_mv"]
    assert not column.verdict(summary(split_mv=[-99.99] + [300] * 7), PHASE, SENSE)["split_mv"]


def test_misread_is_counted_and_missed():
    result = summary(read_value=[1] + list(column.EXPECTED[1:]), read_match=[0] + [1] * 7, errors=[1])
    assert result["errors"] == 1
    assert not column.verdict(result, PHASE, SENSE)["errors"]


def test_broken_guard_is_missed():
    assert not column.verdict(summary(write_guard_ps=[-441] + [3600] * 11), PHASE, SENSE)["we_guard"]
    assert not column.verdict(summary(sel_guard_ps=[-999] + [160] * 7), PHASE, SENSE)["sel_guard"]


# ------------------------------------------------------------------------------
# Worst-of picks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[-150.0, 120.0], [120.0, -150.0]])
def test_least_split_in_both_orders(values):
    assert column.least_split(values) == 120.0


@pytest.mark.parametrize("values", [[150.0, -110.0], [-110.0, 150.0]])
def test_least_split_takes_the_size_of_a_negative_split(values):
    assert column.least_split(values) == 110.0


@pytest.mark.parametrize("values", [[160.0, 193.5], [193.5, 160.0]])
def test_worst_precharge_in_both_orders(values):
    assert column.worst_precharge(values) == 193.5


@pytest.mark.parametrize("values", [[0.02, 0.05], [0.05, 0.02]])
def test_highest_write_level_in_both_orders(values):
    assert column.highest(values) == 0.05


# ------------------------------------------------------------------------------
# Missing and garbled figures
# ------------------------------------------------------------------------------

def test_missing_line_fails():
    text = printed().replace("split_mv = -300\n", "", 1)
    with pytest.raises(column.ColumnError, match="7 values of split_mv, not 8"):
        column.summary(spice.parse(text), "here")


def test_missing_figure_fails():
    text = "".join(line + "\n" for line in printed().splitlines() if not line.startswith("mux_fight_ua"))
    with pytest.raises(column.ColumnError, match="mux_fight_ua"):
        column.summary(spice.parse(text), "here")


def test_garbled_line_fails():
    with pytest.raises(spice.SpiceError, match="unreadable"):
        spice.parse(printed().replace("split_mv = 310", "split_mv = 3l0", 1))


def test_bench_count_of_errors_must_agree():
    with pytest.raises(column.ColumnError, match="counts"):
        summary(read_value=[1] + list(column.EXPECTED[1:]))


@pytest.mark.parametrize("log", ["", "Transient analysis time = 1.2\nTransient analysis time = 1.3\n",
                                 "Transient analysis time = 1.2s\n"])
def test_missing_or_garbled_cpu_time_fails(log):
    with pytest.raises(column.ColumnError):
        column.cpu_seconds(log, "here")


def test_phase_from_bench_and_override():
    assert column.phase("t_pch") == pytest.approx(PHASE, SENSE)
    assert column.phase("t_pch", {"t_pch": "1n"}) == pytest.approx(1e-9)
    with pytest.raises(column.ColumnError):
        column.seconds("0.29x")


# ------------------------------------------------------------------------------
# Runs on the schematic at tt
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def healthy_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("column")
    name, result, cpu = column.one((TT, column.schematic(), {}, folder, column.BENCH))
    return result, cpu, folder / name


@pytest.fixture(scope="module")
def broken_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("broken")
    return column.one((TT, column.schematic(), {}, folder, CASES / "column_broken_order.sp"))[1]


def test_schematic_at_tt_meets_every_row(healthy_run):
    result, cpu, _ = healthy_run
    assert all(column.verdict(result, PHASE, SENSE).values()), result
    assert result["errors"] == 0 and cpu > 0


def test_write_contract_holds_and_broken_order_fights(healthy_run, broken_run):
    result, _, _ = healthy_run
    assert result["mux_ua"] < 1.0 and result["we_guard"] > 0 and result["sel_guard"] > 0
    assert broken_run["mux_ua"] > 1.0 and broken_run["we_guard"] < 0
    assert broken_run["mux_fc"] > 100 * result["mux_fc"]


def test_precharge_time_against_charge_through_the_pull_up(healthy_run, tmp_path):
    """The worst precharge time of the bench against the time that the pull-up's
    own current needs to charge the bitline capacitance from 0 V to 50 mV below
    VDD, t = integral of C dV / I(V), with C and I(V) from two small decks."""
    result, _, _ = healthy_run
    process, vdd, temp, passives = TT[1]
    cells = column.schematic()
    charge = spice.run(spice.deck(CASES / "column_charge.sp", cells, process, {"vdd": vdd}, temp, passives=passives),
                       tmp_path / "charge")
    line = charge["line_ff"][0] * 1e-15
    spice.run(spice.deck(CASES / "precharge_iv.sp", cells, process, {"vdd": vdd}, temp, passives=passives),
              tmp_path / "iv")
    curve = np.loadtxt(tmp_path / "iv" / "precharge_iv.txt")
    volts, amps = curve[:, 0], curve[:, 1]
    inside = volts <= vdd - 0.05
    hand = np.trapezoid(line / amps[inside], volts[inside]) * 1e12
    assert 2e-15 < line < 8e-15
    assert 0.8 < result["precharge"] / hand < 1.25, (result["precharge"], hand)
