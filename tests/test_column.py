# ==============================================================================
# test_column.py  Column bench figures, limits, contract and hand check
# ==============================================================================

import numpy as np
import pytest

from gulrow import column, spice
from gulrow.sizing import common

from conftest import CASES, ROOT

PHASE = 570e-12                     # s, precharge phase of the bench
SENSE = 720e-12                     # s, sense phase of the bench
TT = ("tt", common.corners(column.LIMITS)["tt"])

# Extracted-style netlist: numbered devices, terminals in any order, and a
# decoy read-mux device in another subcircuit
NUMBERED = """* other, a subcircuit ahead of the mux
.subckt other SBL SEL_N0 BL0 VDD
X0 SBL SEL_N0 BL0 VDD sg13_lv_pmos w=1u l=0.13u pre_layout=0
.ends
* column_mux, extracted by Magic
.subckt column_mux BL0 BLB0 BL1 BLB1 SEL_N0 SEL_N1 WSEL0 WSEL1 SBL SBLB WD WDB VDD VSS
X0 SBL SEL_N0 BL0 VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X1 BL1 SEL_N1 SBL VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X2 WDB WSEL1 BLB1 VSS sg13_lv_nmos ad=0.114p pd=0.98u as=0.204p ps=1.88u w=0.6u l=0.13u pre_layout=0
X4 SBLB SEL_N1 BLB1 VDD sg13_lv_pmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X5 BLB0 SEL_N0 SBLB VDD sg13_lv_pmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X6 WD WSEL0 BL0 VSS sg13_lv_nmos ad=0.114p pd=0.98u as=0.204p ps=1.88u w=0.6u l=0.13u pre_layout=0
Cw2 BL0 SBL 1.0999e-16
.ends
"""

# Peak channel current of XMPR0 in a write, and its terminal voltages there
PROBE = """let probe = wsel_on * abs(@n.xmux.xmpr0.nsg13_lv_pmos[ids])
let probe_ua = vecmax(probe) * 1e6
let at_peak = probe ge vecmax(probe)
let probe_gate = mean(at_peak * v(sel_n0)) / mean(at_peak)
let probe_sense = mean(at_peak * v(sbl)) / mean(at_peak)
let probe_line = mean(at_peak * v(bl0)) / mean(at_peak)
echo "probe_ua = $&probe_ua"
echo "probe_gate = $&probe_gate"
echo "probe_sense = $&probe_sense"
echo "probe_line = $&probe_line"
"""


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
        "mux_fight_ua":   [0.04],
        "mux_port_ua":    [0.92],
        "mux_port_fc":    [0.05],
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
    ("precharge_ps",  [569.99] + [190] * 7,   [570.01] + [190] * 7,   "precharge"),
    ("write_level_v", [0.0999] + [0.02] * 11, [0.1001] + [0.02] * 11, "write_v"),
    ("mux_fight_ua",  [0.999],                [1.001],                "mux_ua"),
    ("resolve_ps",    [719.99] + [440] * 7,   [720.01] + [440] * 7,   "resolve"),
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


def test_port_current_is_judged_by_nothing():
    result = summary(mux_port_ua=[6.5], mux_port_fc=[0.6])
    assert all(column.verdict(result, PHASE, SENSE).values())
    assert result["port_ua"] == 6.5 and result["port_fc"] == 0.6


def test_phase_from_bench_and_override():
    assert column.phase("t_pch") == pytest.approx(PHASE)
    assert column.phase("t_sense") == pytest.approx(SENSE)
    assert column.phase("t_pch", {"t_pch": "1n"}) == pytest.approx(1e-9)
    with pytest.raises(column.ColumnError):
        column.seconds("0.29x")


# ------------------------------------------------------------------------------
# Read-mux devices
# ------------------------------------------------------------------------------

def test_read_mux_devices_of_the_schematic():
    assert column.mux_devices(column.schematic()) == ["xmpr0", "xmprb0", "xmpr1", "xmprb1"]


def test_read_mux_devices_of_a_numbered_netlist():
    assert column.mux_devices(NUMBERED) == ["x0", "x1", "x4", "x5"]


@pytest.mark.parametrize("change, count", [
    (lambda text: text.replace("X5 BLB0 SEL_N0 SBLB", "X5 BLB0 SEL_N0 WDB"), 3),
    (lambda text: text.replace("Cw2", "X9 SBLB SEL_N1 BLB1 VDD sg13_lv_pmos w=1u l=0.13u\nCw2"), 5),
    (lambda text: text.replace("X4 SBLB SEL_N1 BLB1 VDD sg13_lv_pmos", "X4 SBLB SEL_N1 BLB1 VSS sg13_lv_nmos"), 3),
])
def test_read_mux_device_count_other_than_four_fails(change, count):
    with pytest.raises(column.ColumnError, match=f"{count} read-mux devices, not 4"):
        column.mux_devices(change(NUMBERED))


def test_netlist_without_column_mux_fails():
    with pytest.raises(column.ColumnError, match="no column_mux"):
        column.mux_devices(NUMBERED.replace("column_mux", "mux"))


def test_deck_names_the_devices_ahead_of_the_bench_control():
    text = column.deck(TT, NUMBERED, {}, column.BENCH)
    named = text.index("set mux_devices = ( x0 x1 x4 x5 )")
    assert named < text.index("foreach device $mux_devices")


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
    """Summary and printed figures of the broken order, with XMPR0 probed at its peak."""
    folder = tmp_path_factory.mktemp("broken")
    text = column.deck(TT, column.schematic(), {}, CASES / "column_broken_order.sp")
    assert text.count("\nrusage trantime\n") == 1
    text = text.replace("\nrusage trantime\n", "\n" + PROBE + "rusage trantime\n")
    figures = spice.run(text, folder)
    return column.summary(figures, "broken"), figures


def test_schematic_at_tt_meets_every_row(healthy_run):
    result, cpu, _ = healthy_run
    assert all(column.verdict(result, PHASE, SENSE).values()), result
    assert result["errors"] == 0 and cpu > 0


def test_write_contract_holds_and_broken_order_fights(healthy_run, broken_run):
    result, _, _ = healthy_run
    broken, _ = broken_run
    assert result["mux_ua"] < 1.0 and result["we_guard"] > 0 and result["sel_guard"] > 0
    assert broken["mux_ua"] > 1.0 and broken["we_guard"] < 0
    assert broken["port_fc"] > 100 * result["port_fc"]


def test_fight_current_against_one_device_at_the_same_bias(broken_run, tmp_path):
    """The peak channel current of XMPR0 in the broken order against the DC
    current of one 1 um PMOS at the gate, sense-node and bitline voltages of
    that peak."""
    broken, figures = broken_run
    process, vdd, temp, passives = TT[1]
    bias = {"v_gate": figures["probe_gate"][0], "v_sense": figures["probe_sense"][0],
            "v_line": figures["probe_line"][0]}
    found = spice.run(spice.deck(CASES / "read_mux_dc.sp", "", process, {"vdd": vdd} | bias, temp,
                                 passives=passives), tmp_path / "dc")
    peak = figures["probe_ua"][0]
    assert 1.0 < peak <= broken["mux_ua"]
    assert 0.9 < peak / found["device_ua"][0] < 1.1, (peak, found["device_ua"][0], bias)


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
