# ==============================================================================
# test_sizing_column.py  Column periphery sweeps, chooser and estimate
# ==============================================================================

import concurrent.futures
import math
import statistics

import pytest

from gulrow import column as column_bench, mc, spice
from gulrow.blocks import column_mux, precharge, write_driver
from gulrow.sizing import column, common, devices, offset_area
from gulrow.sizing.column import FAILED, NOT_DRAWN, UNDRAWN

from conftest import CASES, ROOT

BOUNDS = {"precharge": 1000.0, "resolve": 600.0, "write_level": 0.1, "split": 100, "errors": 0, "fight": 1,
          "share": column.SHARE_MAX}
PRECHARGE, EQUALISER, WRITE_MUX, NAND, READ_MUX = column.SWEEPS
NAMES = {entry.name: column.figures_of(entry) for entry in column.SWEEPS}


def point(value, area=NOT_DRAWN, label="MPP1, MPP2 W", **figures):
    row = {"label": label, "value": value, "toml": False, "area": area, "note": "", "precharge": 500.0,
           "write_level": 0.02, "split": 150.0, "errors": 0, "fight": 0.3, "resolve": 400.0,
           "share": 1.0}
    return row | figures


def in_both_orders(first, second, names=NAMES["precharge_pair_w"]):
    return column.choose([first, second], names, BOUNDS), column.choose([second, first], names, BOUNDS)


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

def test_limits_come_from_the_array_table_and_the_bench(tmp_path):
    bench = tmp_path / "column.sp"
    bench.write_text("Column bench\n.param t_pch=1n                               $ precharge\n.param t_sense=0.6n\n")
    assert column.limits(bench=bench) == BOUNDS
    assert column.limits(bench=tmp_path / "none.sp") == {name: BOUNDS[name] for name in BOUNDS
                                                         if name not in ("precharge", "resolve")}


def test_precharge_phase_of_the_project_bench():
    assert column.limits()["precharge"] == pytest.approx(column_bench.phase("t_pch") * 1e12)
    assert column.limits()["resolve"] == pytest.approx(column_bench.phase("t_sense") * 1e12)


@pytest.mark.parametrize("text, message", [(".param t_acc=0.6n\n", "sets no .param t_pch"),
                                           (".param t_pch=one\n", "unreadable time 'one'")])
def test_missing_or_garbled_phase_fails(tmp_path, text, message):
    bench = tmp_path / "column.sp"
    bench.write_text("Column bench\n" + text)
    with pytest.raises(common.SizingError, match=message):
        column.limits(bench=bench)


def test_share_limit_adds_half_a_millivolt_to_three_sigma():
    # 3 x (sqrt(11.15^2 + 1.935^2) - 11.15) = 3 x 0.1667 = 0.5 mV
    assert column.SHARE_MAX == pytest.approx(1.935, abs=0.001)
    assert 3 * (math.hypot(column.CELL_SIGMA, column.SHARE_MAX) - column.CELL_SIGMA) == pytest.approx(0.5)


# ------------------------------------------------------------------------------
# Chooser
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, inside, past", [
    ("precharge_pair_w", {"precharge": 800.0}, {"precharge": 800.01}),
    ("write_mux_w", {"write_level": 0.08}, {"write_level": 0.0801}),
    ("read_mux_w", {"split": 120.0}, {"split": 119.99}),
    ("read_mux_w", {"share": column.SHARE_MAX}, {"share": column.SHARE_MAX + 0.001}),
    ("write_nand_w", {"errors": 0}, {"errors": 1}),
    ("precharge_equaliser_w", {"fight": 0.8}, {"fight": 0.8001}),
    ("write_mux_w", {"resolve": 480.0}, {"resolve": 480.01}),
])
def test_point_just_past_each_line(name, inside, past):
    assert column.choose([point(0.3, **inside)], NAMES[name], BOUNDS)["value"] == 0.3
    assert column.choose([point(0.3, **past)], NAMES[name], BOUNDS) is None


def test_margins_are_a_fifth_of_each_limit():
    assert column.line("precharge", BOUNDS) == pytest.approx(800.0)
    assert column.line("write_level", BOUNDS) == pytest.approx(0.08)
    assert column.line("split", BOUNDS) == pytest.approx(120.0)
    assert column.line("errors", BOUNDS) == 0
    assert column.line("fight", BOUNDS) == pytest.approx(0.8)
    assert column.line("resolve", BOUNDS) == pytest.approx(480.0)
    assert column.line("share", BOUNDS) == column.SHARE_MAX


def test_least_area_wins_in_either_order():
    small, large = point(0.4, area=6.5, precharge=700.0), point(0.3, area=6.7, precharge=600.0)
    assert in_both_orders(small, large) == (small, small)


def test_narrowest_wins_where_no_cell_is_drawn_in_either_order():
    narrow, wide = point(0.2, precharge=790.0), point(0.3, precharge=500.0)
    assert in_both_orders(narrow, wide) == (narrow, narrow)


def test_equal_areas_go_to_the_narrower_in_either_order():
    narrow, wide = point(0.2, area=6.72), point(0.3, area=6.72 + 1e-9)
    assert in_both_orders(narrow, wide) == (narrow, narrow)


def test_point_that_misses_loses_to_a_wider_one_in_either_order():
    narrow, wide = point(0.2, split=119.0, label="read mux"), point(0.75, split=140.0, label="read mux")
    assert in_both_orders(narrow, wide, NAMES["read_mux_w"]) == (wide, wide)


def test_undrawable_and_failed_points_are_never_chosen():
    undrawn, drawn = point(0.2, area=UNDRAWN), point(0.3, area=6.72)
    assert in_both_orders(undrawn, drawn) == (drawn, drawn)
    failed = point(0.5, share=FAILED)
    assert column.choose([failed], NAMES["read_mux_w"], BOUNDS) is None


def test_empty_set_and_no_meeting_point_choose_nothing():
    assert column.choose([], NAMES["precharge_pair_w"], BOUNDS) is None
    assert column.choose([point(0.2, precharge=999.0), point(0.3, errors=2)], NAMES["precharge_pair_w"], BOUNDS) is None


@pytest.mark.parametrize("name, value", [
    ("precharge", "garbled"), ("precharge", None), ("write_level", math.nan), ("split", math.inf), ("errors", True),
    ("share", "1.0"), ("fight", None), ("value", None), ("value", FAILED), ("area", None), ("area", "0"), ("area", math.nan),
])
def test_garbled_figure_fails(name, value):
    good, bad = point(0.3), point(0.2) | {name: value}
    names = next(names for names in NAMES.values() if name in names + ("value", "area"))
    for rows in ([good, bad], [bad, good]):
        with pytest.raises(common.SizingError, match=f"{name} = .* is not a number"):
            column.choose(rows, names, BOUNDS)


@pytest.mark.parametrize("name", ["precharge", "errors", "area"])
def test_missing_figure_fails(name):
    row = point(0.2)
    del row[name]
    with pytest.raises(common.SizingError, match=f"MPP1, MPP2 W 0.2 um: {name} = None"):
        column.choose([row], NAMES["precharge_pair_w"], BOUNDS)


# ------------------------------------------------------------------------------
# Figures of the benches
# ------------------------------------------------------------------------------

def column_text(reads=(-131.5, 128.25), precharge=(412.0, 455.5), levels=(0.012, 0.031)):
    """Printed figures of a column run: 8 reads and 12 writes, the given values first and the rest milder."""
    lines = []
    for index, data in enumerate(column_bench.EXPECTED):
        split = reads[index] if index < len(reads) else (150.0 if data else -150.0)
        lines += [f"read_value = {data}", "read_match = 1", f"split_mv = {split}", "develop_ps = 270",
                  f"resolve_ps = {440.0 + index}",
                  f"precharge_ps = {precharge[index] if index < len(precharge) else 300.0}", "sel_guard_ps = 120"]
    for index in range(column_bench.WRITES):
        lines += [f"write_level_v = {levels[index] if index < len(levels) else 0.0}", "write_guard_ps = 150"]
    return "\n".join(lines + ["errors = 0", "mux_fight_ua = 0.35", "mux_port_ua = 2.0", "mux_port_fc = 0.4", "steps = 41000"]) + "\n"


@pytest.mark.parametrize("reads, precharge, levels", [
    ((-131.5, 128.25), (412.0, 455.5), (0.012, 0.031)),
    ((-128.25, 131.5), (455.5, 412.0), (0.031, 0.012)),
])
def test_column_figures_are_the_worst_of_the_run(reads, precharge, levels):
    found = column.column_figures(spice.parse(column_text(reads, precharge, levels)), "run")
    assert found == {"precharge": 455.5, "split": 128.25, "write_level": 0.031, "errors": 0, "fight": 0.35,
                     "resolve": 447.0, "sel_guard": 120, "write_guard": 150}


@pytest.mark.parametrize("edit, error, message", [
    (("split_mv = 128.25\n", ""), common.SizingError, "7 values of split_mv, not 8"),
    (("write_level_v = 0.031\n", ""), common.SizingError, "11 values of write_level_v, not 12"),
    (("errors = 0\n", ""), common.SizingError, "0 values of errors, not 1"),
    (("errors = 0\n", "errors = 1\n"), common.SizingError, "the bench counts 1 errors"),
    (("precharge_ps = 455.5", "precharge_ps = 455,5"), spice.SpiceError, "unreadable"),
    (("mux_fight_ua = 0.35", "mux_fight_ua = nan"), spice.SpiceError, "unreadable"),
])
def test_missing_or_garbled_column_figure_fails(edit, error, message):
    with pytest.raises(error, match=message):
        column.column_figures(spice.parse(column_text().replace(*edit)), "run")


def test_share_by_hand():
    # shifts 1.0, -1.0, 3.0: mean 1.0, sigma sqrt((0 + 4 + 4) / 2) = 2.0
    found = column.share({1: (-10.0, -9.0), 2: (5.0, 4.0), 3: (0.5, 3.5)}, seeds=(1, 2, 3))
    assert found == {"share": pytest.approx(2.0), "shift": pytest.approx(1.0), "failed": []}


def test_failed_search_gives_no_share():
    found = column.share({1: (-10.0, mc.FAILED), 2: (5.0, 4.0), 3: (mc.FAILED, 3.5)}, seeds=(1, 2, 3))
    assert found == {"share": FAILED, "shift": FAILED, "failed": [1, 3]}


@pytest.mark.parametrize("samples, message", [
    ({1: (-10.0, -9.0), 3: (0.5, 3.5)}, r"missing \[2\]"),
    ({1: (-10.0, -9.0), 2: (5.0, None), 3: (0.5, 3.5)}, r"seed 2: offsets \(5.0, None\) are not two numbers"),
    ({1: (-10.0, -9.0), 2: (5.0,), 3: (0.5, 3.5)}, "seed 2: offsets .* are not two numbers"),
    ({1: (-10.0, -9.0), 2: (5.0, math.inf), 3: (0.5, 3.5)}, "seed 2: offsets .* are not two numbers"),
])
def test_missing_or_garbled_offset_fails(samples, message):
    with pytest.raises(common.SizingError, match=message):
        column.share(samples, seeds=(1, 2, 3))


# ------------------------------------------------------------------------------
# Pelgrom estimate of the read mux's share
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def model():
    return offset_area.mismatch(names=column.PMOS_NAMES)


def test_pmos_model_read_from_the_kit(model):
    assert model == pytest.approx({"pmos_vt": 2.2, "pmos_dw": 4.0, "pmos_dl": 2.0})


def test_hand_calculation_at_one_micron(model):
    # swing 1.2 - 0.44 = 0.76 V
    # length    1 um x 0.0139 fF/um/nm x 2 nm x 0.76 V = 21.128 aC
    # threshold 0.583 fF x 2.2 mV um / sqrt(0.13 um2)  =  3.557 aC
    # width     0.583 fF/um x 0.76 V x 4 nm            =  1.772 aC
    # node      11 fF + 1 um x (0.528 + 0.385) fF/um   = 11.913 fF
    # pair      sqrt 2 / 2 x sqrt(21.128^2 + 3.557^2 + 1.772^2) / 11.913 = 0.70711 x 21.498 / 11.913 = 1.276 mV
    found = column.pelgrom(1.0, model, 1.2)
    assert found["node_ff"] == pytest.approx(11.913)
    assert found["length"] == pytest.approx(0.70711 * 21.128 / 11.913, abs=0.001)
    assert found["total"] == pytest.approx(1.276, abs=0.001)


def test_estimate_grows_with_the_width(model):
    values = [column.pelgrom(width, model, 1.2)["total"] for width in column.MUX_WIDTHS]
    assert values == sorted(values) and len(set(values)) == len(values)


@pytest.mark.parametrize("w, vdd", [(0.0, 1.2), (-1.0, 1.2), (math.nan, 1.2), (1.0, None), (True, 1.2)])
def test_estimate_refuses_a_bad_input(model, w, vdd):
    with pytest.raises(common.SizingError, match="is not a positive number"):
        column.pelgrom(w, model, vdd)


def node_split(job):
    seed, mismatch, folder = job
    cells = (ROOT / "netlist" / "sense_amp.spice").read_text()
    text = spice.deck(CASES / "mux_probe.sp", cells, params={"mux_mm": mismatch}, seed=seed)
    found = spice.run(text, folder / f"seed_{seed}_mm{mismatch}")
    return common.single(found, "node_mv", f"seed {seed}")


def test_estimate_against_the_sense_nodes_at_one_micron(model, tmp_path):
    """The split that the mux's own draws leave on the nodes, 10 seeds, within a factor 1.5 of the estimate."""
    jobs = [(seed, mismatch, tmp_path) for seed in column.SEEDS for mismatch in (0, 1)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        found = dict(zip(jobs, pool.map(node_split, jobs)))
    shifts = [found[(seed, 1, tmp_path)] - found[(seed, 0, tmp_path)] for seed in column.SEEDS]
    ratio = statistics.stdev(shifts) / column.pelgrom(1.0, model, 1.2)["total"]
    assert 1 / 1.5 < ratio < 1.5


# ------------------------------------------------------------------------------
# Sizes, cells and area
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("entry", column.SWEEPS, ids=lambda entry: entry.name)
def test_every_sweep_holds_the_toml_point(entry):
    base = column.BLOCKS[entry.block][0].load()
    values = devices.points(entry, base)
    assert devices.base_value(entry, base) in values
    assert 4 <= len(values) <= 7


def test_read_mux_sweep_matches_the_offset_widths():
    assert tuple(devices.points(READ_MUX, column_mux.load())) == column.MUX_WIDTHS


def test_cells_change_only_the_named_block():
    text = column.cells({"column_mux": {"MNW0": {"w": 0.45}, "MNWB0": {"w": 0.45}}})
    widths = {line.split()[0]: line.split()[6] for line in text.splitlines() if line.startswith("XMNW")}
    assert widths == {"XMNW0": "w=0.45u", "XMNWB0": "w=0.45u", "XMNW1": "w=0.6u", "XMNWB1": "w=0.6u"}
    for name in column.BLOCKS:
        assert text.count(f".subckt {name} ") == 1
    assert column.cells() == column.cells({"precharge": {}})
    assert column.changes_of(WRITE_MUX, 0.3) == {"column_mux": {name: {"w": 0.3} for name in WRITE_MUX.devices}}


@pytest.mark.parametrize("block", [precharge, column_mux, write_driver], ids=lambda block: block.__name__)
def test_area_is_never_zero(block):
    found, note = column.area(block, block.load())
    if hasattr(block, "build_design"):
        assert found == UNDRAWN or found > 0
    else:
        assert (found, note) == (NOT_DRAWN, f"no layout generator of {block.load()['cell']['name']} yet")
        assert column.area_text(found) == NOT_DRAWN


def test_area_of_a_drawn_cell_is_its_least_frame():
    assert column.area(precharge, precharge.load()) == (pytest.approx(3.36 * 1.63), "")
    assert column.area(write_driver, write_driver.load()) == (pytest.approx(6.72 * 3.725), "")


def test_refused_width_is_not_drawable():
    refused = common.params({device: {"w": 0.3} for device in NAND.devices}, write_driver.load(), {})
    found, note = column.area(write_driver, refused)
    assert found == UNDRAWN and "MNA1 w = 0.3 um is outside the accepted range" in note


def test_chosen_line_says_whether_the_size_moves():
    row = point(0.3)
    assert column.chosen_line(PRECHARGE, row, 0.3).endswith("equals the toml size")
    assert column.chosen_line(PRECHARGE, row, 0.4).endswith("moves the toml size of 0.4 um")
    assert "area not drawn yet" in column.chosen_line(PRECHARGE, row, 0.3)
    assert "none" in column.chosen_line(EQUALISER, None, 0.2)


def test_together_line_names_each_missed_line():
    found = point(0.3, precharge=800.5, split=130.0, write_level=0.05)
    assert column.together_line(found, BOUNDS).endswith("misses the line of precharge time at ss (ps)")
    assert column.together_line(point(0.3), BOUNDS).endswith("meets every line")
    line = column.together_line(point(0.3), BOUNDS, "write_mux_w", {"write_mux_w": 0.6})
    assert line.startswith("column.together_but_write_mux_w = the chosen sizes with write_mux_w kept at 0.6 um")


def test_pair_area_is_two_precharges_a_mux_and_a_driver():
    found = column.pair_area({})
    assert found == pytest.approx(2 * 3.36 * 1.63 + 6.72 * 4.305 + 6.72 * 3.725)
    refused = column.pair_area({"write_driver": {device: {"w": 0.3} for device in NAND.devices}})
    assert refused.startswith("not drawable (column_strip: MNA1 w = 0.3 um")
    line = column.together_line(point(0.3) | {"area": found}, BOUNDS)
    assert f"pair area {found:.3f} um2; meets every line" in line


def test_together_sizes_keep_the_toml_where_asked_or_where_nothing_was_chosen():
    tomls = {entry.name: 1.0 for entry in column.SWEEPS}
    chosen = {entry.label: point(0.5) for entry in column.SWEEPS} | {EQUALISER.label: None}
    assert column.together_sizes(chosen, tomls) == {entry.name: 1.0 if entry is EQUALISER else 0.5
                                                    for entry in column.SWEEPS}
    assert column.together_sizes(chosen, tomls, "write_mux_w")["write_mux_w"] == 1.0


def test_plots_without_area_or_choice(tmp_path):
    rows = [point(0.15, precharge=999.0, errors=1) | {"toml": False}, point(0.3) | {"toml": True}]
    assert column.plot(PRECHARGE, rows, None, BOUNDS, tmp_path).stat().st_size > 0
    estimates = {width: {"total": width} for width in column.MUX_WIDTHS}
    shares = {width: {"share": FAILED if width == 0.5 else width} for width in column.MUX_WIDTHS}
    assert column.plot_share(shares, estimates, [], None, BOUNDS, tmp_path).stat().st_size > 0
