# ==============================================================================
# test_margins.py  Bitcell margins from hand-made curve files
# ==============================================================================

import tomllib

import numpy as np
import pytest

from gulrow import margins, snm

from conftest import ROOT

VDD = 1.2
EDGE = 1e-6                         # V, half width of an ideal step's edge
GRID = np.round(np.linspace(0.0, VDD, 1201), 6)
SPEC = tomllib.loads((ROOT / "signoff" / "bitcell.limits.toml").read_text())["spec"]
LIMITS = {row["name"]: row["min"] for row in SPEC if "min" in row}
ROWS = {"hold": "hold_snm", "read": "read_snm", "write": "write_trip"}


def step(threshold, falling=False):
    """Sweep with a 2 uV edge at threshold and a node that is high on the start side of it."""
    sweep = np.concatenate([GRID[abs(GRID - threshold) > EDGE], [threshold - EDGE, threshold + EDGE]])
    sweep = np.sort(sweep)[::-1] if falling else np.sort(sweep)
    high = sweep > threshold if falling else sweep < threshold
    return sweep, np.where(high, VDD, 0.0)


def write_file(path, columns, sweep, *values):
    rows = [" ".join(f"{value:.9e}" for value in row) for row in zip(sweep, *values)]
    path.write_text("\n".join([" ".join(["v-sweep", *columns]), *rows]) + "\n")


def butterfly_files(folder, stored_1, stored_0):
    """Ideal step halves whose lobes are stored_1 (Q high) and stored_0 (Q low), in V.

    QB(Q) switches at a and Q(QB) at b. The lobe holding Q high spans Q from
    a to VDD and QB from 0 to b, so its square is min(VDD - a, b); the lobe
    holding Q low gives min(a, VDD - b). With a = VDD - stored_1 and
    b = VDD - stored_0 the squares are the two values while they add up to
    no more than VDD.
    """
    for (name, columns), threshold in zip(margins.BUTTERFLY.items(), (VDD - stored_1, VDD - stored_0)):
        write_file(folder / name, columns, *step(threshold))
    return folder


def write_files(folder, stored_1, stored_0):
    """Falling sweeps in which the node held high drops at the given bitline voltages, in V."""
    for (name, columns), threshold in zip(margins.WRITE_TRIP.items(), (stored_1, stored_0)):
        sweep, high = step(threshold, falling=True)
        write_file(folder / name, columns, sweep, high, VDD - high)
    return folder


def files(kind, folder, stored_1, stored_0):
    return (write_files if kind == "write" else butterfly_files)(folder, stored_1, stored_0)


# ------------------------------------------------------------------------------
# Figures by hand, just past each limit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["hold", "read", "write"])
@pytest.mark.parametrize("past", [-1.0, 1.0])
def test_lower_value_just_past_the_limit(tmp_path, kind, past):
    limit = LIMITS[ROWS[kind]]
    low, high = (limit + past) / 1000, (limit + 150) / 1000
    name, values = margins.figures(kind, files(kind, tmp_path, low, high), VDD)
    assert name == f"{ROWS[kind]}_mv"
    assert values[1] == pytest.approx(limit + past, abs=0.01)
    assert values[0] == pytest.approx(limit + 150, abs=0.01)
    assert (min(values.values()) >= limit) == (past > 0)


@pytest.mark.parametrize("kind", ["hold", "read", "write"])
@pytest.mark.parametrize("order", ["q_high_lower", "q_low_lower"])
def test_unequal_values_keep_their_stored_value(tmp_path, kind, order):
    one, other = 0.31, 0.52
    stored_1, stored_0 = (one, other) if order == "q_high_lower" else (other, one)
    name, values = margins.figures(kind, files(kind, tmp_path, stored_1, stored_0), VDD)
    assert values[1] == pytest.approx(stored_1 * 1000, abs=0.01)
    assert values[0] == pytest.approx(stored_0 * 1000, abs=0.01)
    assert margins.lines(name, values) == [f"{name} = {stored_1 * 1000:.2f}", f"{name} = {stored_0 * 1000:.2f}"]


def test_post_command_prints_one_line_for_each_stored_value(tmp_path, monkeypatch, capsys):
    butterfly_files(tmp_path, 0.2, 0.25)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert margins.main(["read"]) == 0
    assert capsys.readouterr().out.splitlines() == ["read_snm_mv = 200.00", "read_snm_mv = 250.00"]


# ------------------------------------------------------------------------------
# Missing and garbled curve files
# ------------------------------------------------------------------------------

def garble(path, change):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(change(lines)) + "\n")


def replace_row(index, text):
    return lambda lines: lines[:index] + [text] + lines[index + 1:]


GARBLED = [
    (lambda lines: [], "header"),
    (lambda lines: [lines[0].replace("v(xdut.", "v(x1.")] + lines[1:], "header"),
    (replace_row(3, " 2.0e-03 1.1999e+00x"), "line 4: unreadable row"),
    (replace_row(3, " 2.0e-03"), "line 4: 1 columns"),
    (replace_row(3, " 2.0e-03 nan"), "not finite"),
    (lambda lines: lines[:600], "599 points, fewer than the 1201"),
    (lambda lines: lines[:3] + lines[4:5] + lines[3:4] + lines[5:], "does not rise"),
    (lambda lines: lines[:-1], "not 0.0 V to 1.2 V"),
]


@pytest.mark.parametrize("kind", ["hold", "read", "write"])
@pytest.mark.parametrize("name_index", [0, 1])
def test_missing_curve_file_fails(tmp_path, kind, name_index, capsys):
    files(kind, tmp_path, 0.3, 0.4)
    name = list(margins.WRITE_TRIP if kind == "write" else margins.BUTTERFLY)[name_index]
    (tmp_path / name).unlink()
    with pytest.raises(margins.MarginError, match=f"no curve file .*{name}"):
        margins.figures(kind, tmp_path, VDD)
    assert margins.main([kind, "--folder", str(tmp_path), "--vdd", str(VDD)]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("change, message", GARBLED)
@pytest.mark.parametrize("name", list(margins.BUTTERFLY))
def test_garbled_butterfly_file_fails(tmp_path, change, message, name, capsys):
    butterfly_files(tmp_path, 0.3, 0.4)
    garble(tmp_path / name, change)
    with pytest.raises(margins.MarginError, match=message):
        margins.figures("read", tmp_path, VDD)
    assert margins.main(["read", "--folder", str(tmp_path), "--vdd", str(VDD)]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("name", list(margins.WRITE_TRIP))
def test_garbled_write_file_fails(tmp_path, name):
    write_files(tmp_path, 0.3, 0.4)
    garble(tmp_path / name, replace_row(5, " 1.195e+00 1.2e+00 oops"))
    with pytest.raises(margins.MarginError, match="line 6: unreadable row"):
        margins.figures("write", tmp_path, VDD)


def test_rising_write_sweep_fails(tmp_path):
    sweep, high = step(0.3)
    write_files(tmp_path, 0.3, 0.4)
    write_file(tmp_path / "write_q.txt", margins.WRITE_TRIP["write_q.txt"], sweep, high, VDD - high)
    with pytest.raises(margins.MarginError, match="does not fall"):
        margins.figures("write", tmp_path, VDD)


def test_half_whose_output_rises_fails(tmp_path):
    butterfly_files(tmp_path, 0.3, 0.4)
    name_qb = list(margins.BUTTERFLY)[1]
    sweep, low = step(0.8)
    write_file(tmp_path / name_qb, margins.BUTTERFLY[name_qb], sweep, VDD - low)
    with pytest.raises(snm.SnmError, match="no inverter"):
        margins.figures("hold", tmp_path, VDD)


# ------------------------------------------------------------------------------
# Write sweeps that never flip or start wrong
# ------------------------------------------------------------------------------

def test_cell_that_never_flips_fails(tmp_path):
    write_files(tmp_path, 0.3, 0.4)
    sweep, _ = step(0.4, falling=True)
    write_file(tmp_path / "write_qb.txt", margins.WRITE_TRIP["write_qb.txt"], sweep,
               np.full(len(sweep), VDD), np.zeros(len(sweep)))
    with pytest.raises(margins.MarginError, match="QB high, BLB swept: the cell never flipped"):
        margins.figures("write", tmp_path, VDD)


def test_cell_that_starts_in_the_other_state_fails(tmp_path):
    write_files(tmp_path, 0.3, 0.4)
    sweep, high = step(0.3, falling=True)
    write_file(tmp_path / "write_q.txt", margins.WRITE_TRIP["write_q.txt"], sweep, VDD - high, high)
    with pytest.raises(margins.MarginError, match="Q high, BL swept: the cell starts"):
        margins.figures("write", tmp_path, VDD)


def test_cell_that_flips_back_fails(tmp_path):
    write_files(tmp_path, 0.3, 0.4)
    sweep, high = step(0.3, falling=True)
    high[-10:] = VDD
    write_file(tmp_path / "write_q.txt", margins.WRITE_TRIP["write_q.txt"], sweep, high, VDD - high)
    with pytest.raises(margins.MarginError, match="flipped back"):
        margins.figures("write", tmp_path, VDD)


def test_run_folder_must_be_given(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(SystemExit):
        margins.main(["hold"])
