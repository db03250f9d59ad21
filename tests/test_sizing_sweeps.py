# ==============================================================================
# test_sizing_sweeps.py  Device sweeps, failed figures and energy budget
# ==============================================================================

import pytest

from gulrow import mc, spice
from gulrow.sizing import common, devices, stage
from gulrow.sizing.devices import FAILED, Sweep
from gulrow.tech.mos import SizeError

from conftest import CASES

LOAD_FJ = 20e-15 * 1.32 * 1.32 * 1e15          # 20 fF x 1.32 V x 1.32 V = 34.85 fJ


def bench_figures(**values):
    """Sense bench figures of both data values, {name: [data 1, data 0]}."""
    return {name: list(pair) for name, pair in values.items()}


def outcomes(sense_ss=None, sense_ff=None, regenerate=None):
    return {("sense", "ss"): sense_ss if sense_ss is not None else bench_figures(delay_ps=(250.0, 260.0), glitch_v=(0.01, 0.02)),
            ("sense", "ff"): sense_ff if sense_ff is not None else bench_figures(energy_fj=(73.0, 74.0)),
            ("regenerate", "ss"): regenerate if regenerate is not None else {"tau_ps": [150.0], "window_uv": [147.0]}}


def terms(energy, cell, load, pre, sae, saen, mux):
    return bench_figures(energy_fj=energy, cell_fj=cell, load_fj=load, pre_fj=pre, sae_fj=sae, saen_fj=saen, mux_fj=mux)


# ------------------------------------------------------------------------------
# Worse of the two data values
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values", [(250.0, 260.0), (260.0, 250.0)])
def test_worse_is_the_greater_in_either_order(values):
    assert devices.worse(values, "delay_ps", devices.FAIL_PS) == 260.0
    assert values[devices.worse_index(values, "delay_ps")] == 260.0


@pytest.mark.parametrize("values", [(999.0, 250.0), (250.0, 999.0)])
def test_one_failed_delay_fails_the_point(values):
    assert devices.worse(values, "delay_ps", devices.FAIL_PS) == FAILED


def test_delay_just_under_the_failure_mark_is_a_number():
    assert devices.worse((998.9, 250.0), "delay_ps", devices.FAIL_PS) == 998.9


@pytest.mark.parametrize("values", [(), (250.0,)])
def test_missing_delay_fails_the_point(values):
    assert devices.worse(values, "delay_ps", devices.FAIL_PS) == FAILED


def test_more_values_than_data_values_fail():
    with pytest.raises(common.SizingError, match="3 values"):
        devices.worse((250.0, 251.0, 252.0), "delay_ps")
    with pytest.raises(common.SizingError, match="2 values, not one"):
        devices.one([1.0, 2.0], "window_uv")


# ------------------------------------------------------------------------------
# Failed figures of a point
# ------------------------------------------------------------------------------

def test_record_of_a_good_point():
    found = devices.record(outcomes())
    assert (found["delay"], found["energy"], found["glitch"], found["window"], found["note"]) == (260.0, 74.0, 0.02, 147.0, "")


def test_failed_run_prints_as_failed():
    found = devices.record(outcomes(sense_ss="ngspice failed in run: Timestep too small"))
    assert found["delay"] == FAILED and found["glitch"] == FAILED
    assert found["energy"] == 74.0
    assert "sense ss: ngspice failed" in found["note"]
    row = devices.csv_row(Sweep("tail_l", "MNT L", ("MNT",), "l", ()), 0.2, 0.13, found)
    assert row[3] == "failed"
    assert "failed" in devices.combined_lines([row])[1]


def test_missing_delay_in_a_run_prints_as_failed():
    found = devices.record(outcomes(sense_ss=bench_figures(delay_ps=(250.0,), glitch_v=(0.01, 0.02))))
    assert found["delay"] == FAILED
    assert devices.number(found["delay"], 1) == "failed"


def test_missing_window_and_bad_time_constant_fail():
    assert devices.record(outcomes(regenerate={"tau_ps": [150.0]}))["window"] == FAILED
    assert devices.record(outcomes(regenerate={"tau_ps": [0.0], "window_uv": [3.0]}))["window"] == FAILED
    assert devices.record(outcomes(regenerate={"tau_ps": [0.1], "window_uv": [3.0]}))["window"] == 3.0


def test_garbled_bench_output_fails(tmp_path):
    job = ("garbled", CASES / "sweep_garbled.sp", "", "ss", {}, tmp_path / "garbled", ())
    key, outcome = devices.attempt(job)
    assert key == "garbled" and "unreadable figure" in outcome
    found = devices.record(outcomes(sense_ss=outcome))
    assert found["delay"] == FAILED and "unreadable figure" in found["note"]
    with pytest.raises(common.SizingError, match="3 values"):
        devices.record(outcomes(sense_ss=spice.parse("delay_ps = 250\ndelay_ps = 251\ndelay_ps = 252\n")))


# ------------------------------------------------------------------------------
# Swept sizes
# ------------------------------------------------------------------------------

ACCESS = Sweep("access_w", "MPH W", ("MPH",), "w", ())
OUTPUT_N = Sweep("output_n_w", "MNQ, MNQN W", ("MNQ", "MNQN"), "w", ())
TAIL = Sweep("tail_l", "MNT L", ("MNT",), "l", ())


@pytest.mark.parametrize("entry, value, message", [
    (ACCESS,   0.29,  r"sweep of MPH: w per finger \(nf = 2\) = 0.145 um is under the kit minimum"),
    (ACCESS,   0.305, r"sweep of MPH: w per finger \(nf = 2\) = 0.1525 um is off the 0.005 um grid"),
    (OUTPUT_N, 0.145, r"sweep of MNQ: w = 0.145 um is under the kit minimum of 0.15 um"),
    (OUTPUT_N, 0.152, r"sweep of MNQ: w = 0.152 um is off the 0.005 um grid"),
    (TAIL,     0.125, r"sweep of MNT: l = 0.125 um is under the kit minimum of 0.13 um"),
    (TAIL,     0.133, r"sweep of MNT: l = 0.133 um is off the 0.005 um grid"),
])
def test_size_off_grid_or_under_the_minimum_fails(params, entry, value, message):
    with pytest.raises(SizeError, match=message):
        devices.check(entry, value, params)


@pytest.mark.parametrize("entry, value", [(ACCESS, 0.30), (OUTPUT_N, 0.15), (TAIL, 0.13)])
def test_size_at_the_minimum_passes(params, entry, value):
    devices.check(entry, value, params)


def test_sweep_with_a_bad_size_fails_before_any_run(params):
    with pytest.raises(SizeError, match="MPH"):
        devices.points(Sweep("access_w", "MPH W", ("MPH",), "w", (0.25, 0.6)), params)


@pytest.mark.parametrize("entry", devices.SWEEPS + stage.SWEEPS, ids=lambda entry: entry.name)
def test_every_sweep_holds_the_toml_point(params, entry):
    values = devices.points(entry, params)
    assert devices.base_value(entry, params) in values
    assert 2 <= len(values) <= 8


def test_toml_sizes_that_differ_within_a_sweep_fail(fresh):
    fresh["devices"]["MPP2"]["w"] = 0.3
    with pytest.raises(common.SizingError, match="MPP1, MPP2 differ in w"):
        devices.base_value(stage.SWEEPS[2], fresh)


# ------------------------------------------------------------------------------
# Energy budget beside the bench
# ------------------------------------------------------------------------------

def test_hand_total_is_the_architecture_figure():
    total = sum(entry[2] for entry in devices.BUDGET)
    assert total == pytest.approx(80.9)
    assert round(total) == devices.BUDGET_TOTAL
    assert devices.BUDGET[0][2] == pytest.approx(LOAD_FJ, abs=0.1)


@pytest.mark.parametrize("first, second, index", [((73.0, 75.0), (30.0, 31.0), 1), ((75.0, 73.0), (31.0, 30.0), 0)])
def test_budget_takes_every_term_from_the_worse_data_value(first, second, index):
    cell = (first[0] - 7.0, first[1] - 7.0)
    figures = terms(first, cell, second, (2.0, 2.0), (3.5, 3.5), (1.0, 1.0), (0.5, 0.5))
    picked, rows = devices.budget(figures)
    assert picked == devices.DATA[index]
    bench = {row[0]: row[4] for row in rows}
    assert bench["Total"] == 75.0
    assert bench["Output that rises"] == 31.0
    assert bench["Other cell terms"] == pytest.approx(68.0 - 31.0)
    assert bench["SAE, SAE_N and PRE_N gates"] == pytest.approx(6.5)
    assert bench["Read mux after it turns on"] == 0.5
    assert {row[0]: row[2] for row in rows}["Total"] == pytest.approx(80.9)
    assert any("Other cell terms" in line and "37.3" in line for line in devices.budget_lines(picked, rows))


def test_budget_terms_that_do_not_add_up_fail():
    figures = terms((73.0, 73.0), (66.0, 66.0), (34.8, 34.8), (2.0, 2.0), (3.5, 3.5), (1.0, 1.0), (0.6, 0.6))
    with pytest.raises(common.SizingError, match="add up"):
        devices.budget(figures)


def test_budget_missing_term_fails():
    figures = terms((73.0, 73.0), (66.0, 66.0), (34.8, 34.8), (2.0, 2.0), (3.5, 3.5), (1.0, 1.0), (0.5, 0.5))
    del figures["saen_fj"]
    with pytest.raises(common.SizingError, match="saen_fj: 0 values"):
        devices.budget(figures)


def test_load_energy_at_ff_against_hand(tmp_path):
    assert common.corners()["ff"][1] == 1.32
    job = ("ff", common.BENCHES / "sense.sp", common.schematic() + mc.read_mux(schematic=True), "ff", devices.limits()["at"],
           tmp_path / "ff", ())
    _, figures = common.simulate(job)
    assert len(figures["load_fj"]) == 2
    for value in figures["load_fj"]:
        assert value == pytest.approx(LOAD_FJ, abs=0.5)
    _, rows = devices.budget(figures)
    assert rows[-1][4] == max(figures["energy_fj"])


def test_plot_with_failed_points(tmp_path):
    good = devices.record(outcomes())
    failed = devices.record(outcomes(sense_ss="no run", sense_ff="no run", regenerate="no run"))
    found = {0.13: failed, 0.2: good, 0.3: failed}
    devices.plot(TAIL, list(found), found, 0.13, devices.limits(), tmp_path)
    assert (tmp_path / "tail_l.png").stat().st_size > 0
    assert (tmp_path / "tail_l_window.png").stat().st_size > 0
