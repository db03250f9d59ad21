# ==============================================================================
# test_offset_bench.py  Offset search: kept sample, bracket ends and guards
# ==============================================================================

import shutil

import pytest

from gulrow import spice
from gulrow.sizing.common import corners

from conftest import CASES, ROOT

BENCHES = ROOT / "benches"
SEED = 7
FIRST_MIDDLE = (-0.2 + 0.19993) / 2 * 1000     # mV, first bisection trial of the bracket
LAST_STEP = 0.39993 / 2 ** 11 * 1000            # mV, final bisection step


def schematic():
    return (ROOT / "netlist" / "sense_amp.spice").read_text()


def bench_copy(tmp_path, edit=None):
    """The four offset files in a folder of their own, with one file edited."""
    folder = tmp_path / "benches"
    folder.mkdir()
    for name in ("offset.sp", "readpath.inc", "standin_mux.inc", "search.ctl"):
        shutil.copy(BENCHES / name, folder / name)
    if edit:
        name, old, new = edit
        text = (folder / name).read_text()
        assert old in text
        (folder / name).write_text(text.replace(old, new))
    return folder / "offset.sp"


def test_sample_is_kept_across_trials(tmp_path):
    found = spice.run(spice.deck(BENCHES / "offset.sp", schematic(), seed=SEED), tmp_path / "search")
    offset = found["offset_mv"][0]
    assert abs(offset) < 60 and found["trials"] == [13]
    probes = " ".join(f"{(offset + step) / 1000:.6f}" for step in range(-4, 5))
    text = spice.deck(CASES / "offset_probe.sp", schematic(), seed=SEED)
    text = text.replace("\n.control\nop\n", f"\n.control\nset probes = ( {probes} )\nop\n")
    probed = spice.run(text, tmp_path / "probe")
    decisions = probed["decision"]
    assert len(decisions) == 9 and set(decisions) <= {-1.0, 1.0}
    assert sum(a != b for a, b in zip(decisions, decisions[1:])) == 1
    assert decisions[0] == -1.0 and decisions[-1] == 1.0
    assert probed["delvto_first"] == probed["delvto_last"]
    assert probed["delvto_first"][0] != 0.0


def test_mux_mismatch_keeps_the_cell_sample(tmp_path):
    """mux_mm=1 draws the mux's mismatch after the cell's, so the latch pair keeps its draw."""
    drawn = []
    for mux in (0, 1):
        text = spice.deck(CASES / "offset_probe.sp", schematic(), params={"mux_mm": mux}, seed=SEED)
        text = text.replace("\n.control\nop\n", "\n.control\nset probes = ( 0.01 )\nop\n")
        found = spice.run(text, tmp_path / f"mux_{mux}")
        drawn.append((found["delvto_first"], found["delvto_other"]))
    assert drawn[0] == drawn[1] and drawn[0][0] != drawn[0][1]


def test_nominal_offset_is_small(tmp_path):
    found = spice.run(spice.deck(BENCHES / "offset.sp", schematic()), tmp_path)
    assert abs(found["offset_mv"][0]) < 0.5


def test_swapped_decision_prints_999(tmp_path):
    deck = bench_copy(tmp_path, ("search.ctl", "meas tran q find v(x1.q) at=$&decide_at\n    meas tran qn find v(x1.q_n) at=$&decide_at",
                                 "meas tran q find v(x1.q_n) at=$&decide_at\n    meas tran qn find v(x1.q) at=$&decide_at"))
    found = spice.run(spice.deck(deck, schematic()), tmp_path / "run")
    assert found["offset_mv"] == [999]


def test_sae_held_low_prints_999(tmp_path):
    deck = bench_copy(tmp_path, ("readpath.inc", "vsae_in  sae_in  0 pwl(", "vsae_in  sae_in  0 {vdd}\n* held low, not pwl("))
    found = spice.run(spice.deck(deck, schematic()), tmp_path / "run", may_fail=("sae_at",))
    assert found["offset_mv"] == [999]


def test_failed_measure_not_allowed_fails(tmp_path):
    deck = bench_copy(tmp_path, ("readpath.inc", "vsae_in  sae_in  0 pwl(", "vsae_in  sae_in  0 {vdd}\n* held low, not pwl("))
    with pytest.raises(spice.SpiceError, match="sae_at"):
        spice.run(spice.deck(deck, schematic()), tmp_path / "run")


# ------------------------------------------------------------------------------
# Metastable window and weak cell
# ------------------------------------------------------------------------------

def test_weak_cell_prints_999(tmp_path):
    """A cell that decides only beyond 50 mV either way passes both ends and must still fail."""
    cells = (CASES / "weak_cell.spice").read_text()
    found = spice.run(spice.deck(BENCHES / "offset.sp", cells), tmp_path, may_fail=("sae_at",))
    assert found["offset_mv"] == [999]
    assert found["retries"] == [1]


def _trimmed(tmp_path):
    """An offset bench whose bitlines see split + trim, so that trim moves the crossing."""
    return bench_copy(tmp_path, ("offset.sp", "x1 readpath bl_drop={max(-split, 0)} blb_drop={max(split, 0)}",
                                 ".param trim=0\nx1 readpath bl_drop={max(-split-trim, 0)} blb_drop={max(split+trim, 0)}"))


def test_crossing_inside_the_window_is_found(tmp_path):
    """The crossing is put on the first bisection trial, inside the window of a 1 ns decision.

    A second search decided 5 ns after SAE, with SAE held high that long and 20
    halvings, gives the reference crossing of the nominal cell at tt.
    """
    process, vdd, temp, passives = corners()["tt"]
    reference = {"vdd": vdd, "t_decide": "5n", "t_hold": "6n", "bisections": 20}
    text = spice.deck(BENCHES / "offset.sp", schematic(), process, reference, temp, passives=passives)
    crossing = spice.run(text, tmp_path / "reference")["offset_mv"][0]
    assert abs(crossing) < 1

    trim = (crossing - FIRST_MIDDLE) / 1000
    bench = _trimmed(tmp_path)
    for decide, retried in (("1n", [1]), ("2n", None)):
        text = spice.deck(bench, schematic(), process, {"vdd": vdd, "t_decide": decide, "trim": f"{trim:.9f}"}, temp,
                          passives=passives)
        found = spice.run(text, tmp_path / f"decide_{decide}")
        assert abs(found["offset_mv"][0] - FIRST_MIDDLE) <= LAST_STEP
        if retried:
            assert found["retries"] == retried
