# ==============================================================================
# test_mc.py  Offset Monte Carlo summary
# ==============================================================================

import math

import pytest

from gulrow import mc, spice


def pair(figure):
    """Two samples whose abs(mean) + 3 sigma is the given figure."""
    spread = figure / (3 * math.sqrt(2))
    return {1: spread, 2: -spread}


def test_just_inside_and_just_past_the_limit():
    assert mc.summarise(pair(49.99))["figure"] == pytest.approx(49.99)
    assert mc.summarise(pair(50.01))["figure"] == pytest.approx(50.01)
    assert mc.summarise(pair(49.99))["figure"] <= mc.LIMIT < mc.summarise(pair(50.01))["figure"]


def test_hand_figures():
    result = mc.summarise({1: -2.0, 2: -4.0, 3: -9.0})
    assert result["mean"] == pytest.approx(-5.0)
    assert result["sigma"] == pytest.approx(math.sqrt(13.0))
    assert result["figure"] == pytest.approx(5.0 + 3 * math.sqrt(13.0))
    assert result["low"] == pytest.approx(-5.0 - 3 * math.sqrt(13.0))


def test_order_does_not_matter():
    forward = mc.summarise({1: 1.0, 2: 5.0, 3: 12.0})
    backward = mc.summarise({1: 12.0, 2: 5.0, 3: 1.0})
    assert forward == backward
    mirrored = mc.summarise({1: -1.0, 2: -5.0, 3: -12.0})
    assert mirrored["figure"] == pytest.approx(forward["figure"])


@pytest.mark.parametrize("samples", [{}, {7: 3.0}])
def test_too_few_samples_fail(samples):
    with pytest.raises(mc.MonteCarloError, match="2 or more"):
        mc.summarise(samples)


def test_failed_search_fails_the_summary():
    with pytest.raises(mc.MonteCarloError, match="seeds 3"):
        mc.summarise({1: 2.0, 2: -1.0, 3: 999.0})


def test_printed_offset_is_read_once():
    assert mc.offset_of(spice.parse("trials = 13\noffset_mv = -4.5\n"), "run") == -4.5
    with pytest.raises(mc.MonteCarloError, match="0 offset_mv"):
        mc.offset_of(spice.parse("trials = 13\n"), "run")
    with pytest.raises(mc.MonteCarloError, match="2 offset_mv"):
        mc.offset_of(spice.parse("offset_mv = 1\noffset_mv = 2\n"), "run")
    with pytest.raises(spice.SpiceError, match="unreadable"):
        mc.offset_of(spice.parse("offset_mv = -4.5mV\n"), "run")


# ------------------------------------------------------------------------------
# Latch pair in a netlist
# ------------------------------------------------------------------------------

EXTRACTED = """X1 tail_n BLB BL VSS sg13_lv_nmos w=1.5u l=0.18u
X4 BL VSS tail_n VSS sg13_lv_nmos w=1.5u l=0.18u
X15 BLB BL tail_n VSS sg13_lv_nmos w=1.5u l=0.18u
X2 VSS BL Q_N VSS sg13_lv_nmos w=0.15u l=0.13u
"""


def test_latch_pair_of_the_schematic():
    cells = (mc.ROOT / "netlist" / "sense_amp.spice").read_text()
    assert mc.latch_pair(cells) == ("xmn1", "xmn2")


def test_latch_pair_with_drain_and_source_exchanged():
    assert mc.latch_pair(EXTRACTED) == ("x1", "x15")


@pytest.mark.parametrize("cells", ["", EXTRACTED.replace("X15 BLB BL", "X15 BLB VSS"),
                                   EXTRACTED + "X16 BL BLB tail_n VSS sg13_lv_nmos w=1.5u l=0.18u\n"])
def test_latch_pair_missing_or_doubled_fails(cells):
    with pytest.raises(mc.MonteCarloError):
        mc.latch_pair(cells)


def test_extraction_of_an_unknown_cell_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="signoff extract of nocell"):
        spice.extract(tmp_path, "signoff/none.toml", "nocell")


# ------------------------------------------------------------------------------
# Nominal offset (make mc NOMINAL=1)
# ------------------------------------------------------------------------------

def schematic_with(line):
    """The schematic sense amplifier with one extra element inside its subcircuit."""
    text = (mc.ROOT / "netlist" / "sense_amp.spice").read_text()
    head, tail = text.rsplit(".ends", 1)
    return f"{head}{line}\n.ends{tail}"


def test_nominal_deck_draws_no_mismatch(monkeypatch, tmp_path):
    seen = {}
    monkeypatch.setattr(spice, "run", lambda text, folder, **kw: seen.setdefault("text", text) and {"offset_mv": [0.1]})
    assert mc.nominal("* no cell\n", tmp_path) == 0.1
    assert "mos_tt_mismatch" not in seen["text"] and "mos_tt\n" in seen["text"]


def test_nominal_load_on_either_bitline_turns_the_sign(tmp_path):
    """1 fF from BL to TAIL_N and then from BLB to TAIL_N: offsets of equal size and opposite sign."""
    on_bl = mc.nominal(schematic_with("cbal_test BL TAIL_N 1f"), tmp_path / "bl")
    on_blb = mc.nominal(schematic_with("cbal_test BLB TAIL_N 1f"), tmp_path / "blb")
    assert abs(on_bl) > 2.0 and on_bl * on_blb < 0
    assert abs(on_bl + on_blb) < 0.4


def test_failed_nominal_search_fails(tmp_path):
    folder = tmp_path / "benches"
    folder.mkdir()
    for name in ("offset.sp", "readpath.inc", "standin_mux.inc", "search.ctl"):
        (folder / name).write_text((mc.ROOT / "benches" / name).read_text())
    path = folder / "readpath.inc"
    path.write_text(path.read_text().replace("vsae_in  sae_in  0 pwl(", "vsae_in  sae_in  0 {vdd}\n* held low, not pwl(", 1))
    cells = (mc.ROOT / "netlist" / "sense_amp.spice").read_text()
    with pytest.raises(mc.MonteCarloError, match="nominal"):
        mc.nominal(cells, tmp_path / "run", bench=folder / "offset.sp")
