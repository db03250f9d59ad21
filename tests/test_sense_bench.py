# ==============================================================================
# test_sense_bench.py  Sense bench against stand-in cells and hand figures
# ==============================================================================

import pytest

from gulrow import mc, spice

from conftest import CASES, ROOT

BENCH = ROOT / "benches" / "sense.sp"
VDD = 1.2
CYCLE = 5.0e-9                      # PRE_N rise to the next PRE_N rise with the deck's defaults
RESISTOR, PIN = 1e6, 10e-15


def hand(pins):
    """Energy of one cycle in fJ: the supply resistor, and pins times C VDD squared."""
    supply = VDD ** 2 / RESISTOR * CYCLE
    return (supply + pins * PIN * VDD ** 2) * 1e15


def figures(tmp_path, cells, corner="tt"):
    return spice.run(spice.deck(BENCH, cells + mc.read_mux(schematic=True), corner), tmp_path)


@pytest.mark.parametrize("case, pins", [("standin_pre.spice", 1), ("standin_pre_sae.spice", 2), ("standin_sae_saen.spice", 2)])
def test_energy_of_known_capacitors(tmp_path, case, pins):
    found = figures(tmp_path, (CASES / case).read_text())
    assert len(found["energy_fj"]) == 2
    for value in found["energy_fj"]:
        assert value == pytest.approx(hand(pins), abs=0.05)


def test_static_current_of_known_resistor(tmp_path):
    found = figures(tmp_path, (CASES / "standin_pre.spice").read_text())
    for value in found["static_na"]:
        assert value == pytest.approx(VDD / RESISTOR * 1e9, rel=1e-3)


def test_both_outputs_high_read_as_failed(tmp_path):
    found = figures(tmp_path, (CASES / "standin_pre.spice").read_text())
    assert found["delay_ps"] == [999, 999]


def test_bench_without_the_column_mux_fails(tmp_path):
    cells = (ROOT / "netlist" / "sense_amp.spice").read_text()
    with pytest.raises(spice.SpiceError, match="unknown subckt.*column_mux"):
        spice.run(spice.deck(BENCH, cells), tmp_path)


def test_load_term_matches_hand(tmp_path):
    found = figures(tmp_path, (ROOT / "netlist" / "sense_amp.spice").read_text())
    for value in found["load_fj"]:
        assert value == pytest.approx(20e-15 * VDD ** 2 * 1e15, rel=0.01)
    assert min(found["delay_ps"]) > 50 and max(found["delay_ps"]) < 300


@pytest.mark.xfail(strict=True, reason="listed miss: with MP1 removed BL only droops once MN1's gate falls, "
                   "so Q_N glitches far below 0.5 VDD and the delay stays valid (doc/sense_amp_bench.rst, section 4)")
def test_winning_node_without_pull_up_fails(tmp_path):
    cells = (ROOT / "netlist" / "sense_amp.spice").read_text()
    cells = "\n".join(line for line in cells.splitlines() if not line.startswith("XMP1 "))
    found = figures(tmp_path, cells, corner="ss")
    assert 999 in found["delay_ps"]


def test_glitch_stays_low_at_ss(tmp_path):
    found = figures(tmp_path, (ROOT / "netlist" / "sense_amp.spice").read_text(), corner="ss")
    assert max(found["glitch_v"]) < VDD / 2
    assert 999 not in found["delay_ps"]


def test_garbled_figure_fails():
    with pytest.raises(spice.SpiceError, match="unreadable"):
        spice.parse("delay_ps = 1.2x3\n")
    with pytest.raises(spice.SpiceError, match="unreadable"):
        spice.parse("energy_fj = nan\n")
    with pytest.raises(spice.SpiceError, match="not finite"):
        spice.parse("energy_fj = 1e999\n")


def test_broken_deck_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.run("broken\nv1 a 0 dc\n.tran 1n 2n\n.end\n", tmp_path)
