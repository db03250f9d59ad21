# ==============================================================================
# test_bitcell_benches.py  Bitcell benches on the schematic copy
# ==============================================================================

import pytest

from gulrow import margins, spice

from conftest import CASES, ROOT

VDD = 1.2
CELL = (ROOT / "netlist" / "bitcell.spice").read_text()
NOISE = CASES / "bitcell_noise.sp"
RAMP = CASES / "write_ramp.sp"
BENCHES = {"hold": "butterfly", "read": "read_margin", "write": "write_trip"}
WORD_LINE = {"hold": 0.0, "read": VDD}
PLAN = {"hold": (479, 1), "read": (237, 1), "write": (400, 10)}     # mV and tolerance, plan's table at tt
SNM_AGREEMENT = 5.0                 # mV, noise loop against the largest square
TRIP_AGREEMENT = 10.0               # mV, slow ramp against the DC sweep
SENSES = {1: 1, 0: -1}              # noise sense that pushes each stored value


def bench(kind, folder, cells=CELL, seed=None, extra=""):
    """The figures of one bench run at tt on the given cells, {stored value: mV}."""
    deck = spice.deck(ROOT / "benches" / f"{BENCHES[kind]}.sp", cells, "tt", {"vdd": VDD}, seed=seed)
    spice.run(deck.replace("\n.end\n", f"\n{extra}\n.end\n"), folder)
    return margins.figures(kind, folder, VDD)[1]


def noisy(text):
    """The cell with the gates of each half on ports of their own: GQ where Q was, GQB where QB was."""
    gates = {"Q": "GQ", "QB": "GQB"}
    lines, moved = [], 0
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            line = " ".join([fields[0], "bitcell_noisy", *fields[2:], "GQ", "GQB"])
        elif fields and fields[0].lower() == ".ends":
            line = ".ends bitcell_noisy"
        elif fields and fields[0][0] in "xX" and fields[2].upper() in gates:
            fields[2] = gates[fields[2].upper()]
            line = " ".join(fields)
            moved += 1
        lines.append(line)
    assert moved == 4, f"{moved} gates moved onto the noise ports, not the 4 of the two halves"
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    return {kind: bench(kind, tmp_path_factory.mktemp(kind)) for kind in BENCHES}


# ------------------------------------------------------------------------------
# Plan figures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kind", list(BENCHES))
def test_schematic_gives_the_plan_figures(figures, kind):
    value, tolerance = PLAN[kind]
    for stored in margins.STORED:
        assert figures[kind][stored] == pytest.approx(value, abs=tolerance)


# ------------------------------------------------------------------------------
# Second methods
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kind", list(WORD_LINE))
@pytest.mark.parametrize("stored", margins.STORED)
def test_noise_loop_flips_at_the_square(figures, tmp_path, kind, stored):
    params = {"vdd": VDD, "wl": WORD_LINE[kind], "sense": SENSES[stored], "stop": VDD / 2}
    found = spice.run(spice.deck(NOISE, noisy(CELL), "tt", params), tmp_path, may_fail=("flip",))
    assert found["start_gap"][0] * SENSES[stored] > 0.8 * VDD
    assert "flipped" not in found
    assert found["flip_mv"][0] == pytest.approx(figures[kind][stored], abs=SNM_AGREEMENT)


def test_noise_loop_that_never_flips_fails(tmp_path):
    params = {"vdd": VDD, "wl": 0.0, "sense": 1, "stop": 0.2}
    found = spice.run(spice.deck(NOISE, noisy(CELL), "tt", params), tmp_path, may_fail=("flip",))
    assert found["flipped"] == [0] and "flip_mv" not in found


def test_noisy_copy_needs_both_halves():
    with pytest.raises(AssertionError, match="2 gates"):
        noisy("\n".join(line for line in CELL.splitlines() if not line.startswith("XMPD")))


def test_slow_ramp_flips_at_the_dc_write_trip(figures, tmp_path):
    found = spice.run(spice.deck(RAMP, CELL, "tt", {"vdd": VDD}), tmp_path)
    assert len(found["ramp_trip_mv"]) == 2
    for stored, value in zip(margins.STORED, found["ramp_trip_mv"]):
        assert value == pytest.approx(figures["write"][stored], abs=TRIP_AGREEMENT)


# ------------------------------------------------------------------------------
# One mismatch sample for every sweep of a run
# ------------------------------------------------------------------------------
# The first sweep is run again after the second, and its curve must be the
# same, so that the alter and alterparam between sweeps drew no new sample.

AGAIN = {
    "read": ("alter rforce_q = 1m\nalter rforce_qb = 1T\ndc vsweep 0 $top $step\nwrdata again.txt v(xdut.qb)",
             "butterfly_q.txt"),
    "write": ("alterparam held=1\nreset\ndc vbl $top 0 $step\nwrdata again.txt v(xdut.q) v(xdut.qb)",
              "write_q.txt"),
}


@pytest.mark.parametrize("kind", list(AGAIN))
def test_mismatch_sample_is_kept_across_the_sweeps(tmp_path, kind):
    commands, first = AGAIN[kind]
    values = bench(kind, tmp_path, seed=3, extra=f".control\n{commands}\n.endc")
    assert abs(values[1] - values[0]) > 1.0
    assert (tmp_path / "again.txt").read_text() == (tmp_path / first).read_text()
