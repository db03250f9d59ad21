# ==============================================================================
# test_coupling.py  Bitline coupling balance, coupled charge and limits
# ==============================================================================

import math
import re

import pytest

from gulrow import coupling, mc, spice

from conftest import CASES, ROOT

SYMMETRIC = CASES / "coupling_symmetric.spice"
GARBLED   = CASES / "coupling_garbled.spice"
STILL     = {net: 0.0 for net in coupling.NETS}

# Swings of the firing edge, one value a net
FIRING = {"TAIL_N": -0.93, "TAIL_P": -0.07, "SAE": 1.19, "SAE_N": -1.20, "PRE_N": -0.004,
          "Q": -0.013, "Q_N": 0.61, "VDD": 0.002, "VSS": -0.003}

# Unequal couplings on both sides, the Q pair among them
LOPSIDED = ("Ca BLB tail_n 5e-17", "Cb BL SAE_N 2e-17", "Cc BL Q 1e-17", "Cd BLB Q 4e-17", "Ce BL Q_N 7e-18")


def netlist(*lines):
    """The symmetric case with capacitor lines added to its subcircuit."""
    return SYMMETRIC.read_text().replace(".ends", "\n".join(lines + (".ends",)), 1)


def rows_of(text):
    return {row["net"]: row for row in coupling.balance(coupling.couplings(text))}


def exchanged(text, first, second):
    """The text with two net names exchanged."""
    return re.sub(rf"\b({first}|{second})\b", lambda match: second if match[1] == first else first, text)


# ------------------------------------------------------------------------------
# Symmetry and mirrored pairing
# ------------------------------------------------------------------------------

def test_symmetric_netlist_gives_zero_on_every_line():
    rows = rows_of(SYMMETRIC.read_text())
    assert all(row["difference"] == 0.0 for row in rows.values())
    assert rows["Q"]["mirror"] == "Q_N" and rows["Q_N"]["mirror"] == "Q"
    assert rows["Q"]["blb"] - rows["Q"]["bl"] == pytest.approx(0.20092)


def test_mirrored_difference_of_the_q_pair():
    rows = rows_of(netlist("Cx BLB Q_N 1e-17"))
    assert rows["Q"]["difference"] == pytest.approx(0.01)
    assert rows["Q_N"]["difference"] == 0.0


def test_lower_case_nets_are_read():
    rows = rows_of(SYMMETRIC.read_text())
    assert rows["TAIL_N"]["bl"] == pytest.approx(0.4374)
    assert rows["TAIL_P"]["blb"] == pytest.approx(0.19643)


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("value, difference, met", [("1.99e-17", 0.0199, True), ("2.01e-17", 0.0201, False)])
def test_just_inside_and_just_past_the_coupling_limit(value, difference, met):
    rows = coupling.balance(coupling.couplings(netlist(f"Cx BLB SAE {value}")))
    worst = coupling.largest(rows)
    assert worst["net"] == "SAE" and worst["difference"] == pytest.approx(difference)
    assert coupling.verdict(rows, coupling.charges(rows, STILL)) == {"coupling": met, "charge": True}


@pytest.mark.parametrize("swing, charge, met", [(1.3267, 0.0199, True), (1.34, 0.0201, False)])
def test_just_inside_and_just_past_the_charge_limit(swing, charge, met):
    rows = coupling.balance(coupling.couplings(netlist("Cx BLB SAE 1.5e-17")))
    charge_rows = coupling.charges(rows, STILL | {"SAE": swing})
    assert coupling.summed(charge_rows) == pytest.approx(charge, abs=1e-6)
    assert coupling.verdict(rows, charge_rows) == {"coupling": True, "charge": met}


def test_last_line_names_each_limit():
    rows = coupling.balance(coupling.couplings(netlist("Cx BL tail_n 3e-17")))
    charge_rows = coupling.charges(rows, STILL | {"SAE": 1.2})
    assert coupling.report(rows, charge_rows, (450.0, 550.0))[-1] == \
        "coupling limit 0.02 fF missed, charge limit 0.02 fC met"


@pytest.mark.parametrize("lines, code", [((), 0), (("Cx BLB SAE_N 3e-17",), 1)])
def test_exit_code_follows_the_limits(monkeypatch, capsys, lines, code, tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(netlist(*lines))
    monkeypatch.setattr(coupling, "swings", lambda cells, folder: (STILL, (450.0, 550.0)))
    assert coupling.main(["--netlist", str(path)]) == code
    assert capsys.readouterr().out.splitlines()[-1].startswith("coupling limit")


# ------------------------------------------------------------------------------
# Largest difference and exchanged bitlines
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("lines, net, difference", [
    (("Cx BLB tail_n 5e-17", "Cy BL VSS 3e-17"), "TAIL_N", 0.05),
    (("Cx BLB tail_n 3e-17", "Cy BL VSS 5e-17"), "VSS", -0.05),
    (("Cx BL tail_n 5e-17", "Cy BLB VSS 3e-17"), "TAIL_N", -0.05),
    (("Cx BL tail_n 3e-17", "Cy BLB VSS 5e-17"), "VSS", 0.05),
])
def test_largest_difference_whichever_net_holds_it(lines, net, difference):
    worst = coupling.largest(coupling.balance(coupling.couplings(netlist(*lines))))
    assert worst["net"] == net and worst["difference"] == pytest.approx(difference)


def test_exchanged_bitlines_turn_every_sign():
    text = netlist(*LOPSIDED)
    before = rows_of(text)
    after = rows_of(exchanged(text, "BL", "BLB"))
    for net in coupling.NETS:
        assert after[net]["difference"] == pytest.approx(-before[coupling.MIRROR.get(net, net)]["difference"])
    assert before["Q"]["difference"] != pytest.approx(before["Q_N"]["difference"])
    mirrored = rows_of(exchanged(exchanged(text, "BL", "BLB"), "Q", "Q_N"))
    assert all(mirrored[net]["difference"] == pytest.approx(-before[net]["difference"]) for net in coupling.NETS)


def test_exchanged_bitlines_turn_the_summed_charge():
    text = netlist(*LOPSIDED)
    before = coupling.charges(coupling.balance(coupling.couplings(text)), FIRING)
    after = coupling.charges(coupling.balance(coupling.couplings(exchanged(text, "BL", "BLB"))), FIRING)
    assert coupling.summed(before) != pytest.approx(0.0)
    assert coupling.summed(after) == pytest.approx(-coupling.summed(before))


# ------------------------------------------------------------------------------
# Coupled charge
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("swing, into_bl, difference", [(0.8, 0.08, -0.08), (-0.8, -0.08, 0.08)])
def test_charge_against_hand(swing, into_bl, difference):
    rows = coupling.balance(coupling.couplings("C1 BL SAE 1e-16\nC2 BLB VDD 1e-16\n"))
    charge_rows = coupling.charges(rows, STILL | {"SAE": swing})
    sae = next(row for row in charge_rows if row["net"] == "SAE")
    assert sae["bl"] == pytest.approx(into_bl, rel=1e-9)
    assert sae["blb"] == 0.0
    assert sae["difference"] == pytest.approx(difference, rel=1e-9)
    assert coupling.summed(charge_rows) == pytest.approx(difference, rel=1e-9)


def test_capacitors_on_one_pair_are_summed_and_node_0_is_vss():
    pairs = coupling.couplings("C1 BL SAE 1e-16\nc2 sae bl 2e-16\nC3 BLB 0 4e-16\nC4 vss BLB 1e-16\nC5 BL PRE_N 0.25f\n")
    assert pairs[("BL", "SAE")] == pytest.approx(3e-16)
    assert pairs[("BLB", "VSS")] == pytest.approx(5e-16)
    rows = coupling.balance(pairs)
    assert [row["blb"] for row in rows if row["net"] == "VSS"] == [pytest.approx(0.5)]
    assert [row["bl"] for row in rows if row["net"] == "PRE_N"] == [pytest.approx(0.25)]


# ------------------------------------------------------------------------------
# Checks that cannot run
# ------------------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path, capsys):
    assert coupling.main(["--netlist", str(tmp_path / "none.spice")]) == 2
    assert "no netlist at" in capsys.readouterr().err


def test_garbled_netlist_fails(capsys):
    assert coupling.main(["--netlist", str(GARBLED)]) == 2
    assert "line 21: capacitor value '2.0,38e-16' does not parse" in capsys.readouterr().err


@pytest.mark.parametrize("line", ["C1 BL SAE abc", "C1 BL SAE 1..2e-16", "C1 BL SAE 1e-16ff", "C1 BL SAE", "C1 BL SAE 1e999"])
def test_garbled_capacitor_fails(line):
    with pytest.raises(coupling.CouplingError, match="line 1"):
        coupling.couplings(line)


@pytest.mark.parametrize("text", ["X1 tail_n BLB BL VSS sg13_lv_nmos w=1.5u l=0.18u\n",
                                  "C1 BL BLB 9e-16\n", "C1 BL SAE 1e-16\n", "C1 BLB SAE 1e-16\n"])
def test_netlist_without_bitline_coupling_fails(text):
    with pytest.raises(coupling.CouplingError, match="no coupling of BLB? "):
        coupling.balance(coupling.couplings(text))


@pytest.mark.parametrize("swings", [{net: value for net, value in FIRING.items() if net != "VSS"},
                                    FIRING | {"Q": math.nan}])
def test_missing_swing_fails(swings):
    rows = coupling.balance(coupling.couplings(SYMMETRIC.read_text()))
    with pytest.raises(coupling.CouplingError, match="no swing of"):
        coupling.charges(rows, swings)


def test_missing_level_fails():
    printed = "window_start_ps = 450\nwindow_end_ps = 550\n" + "".join(
        f"start_{net.lower()} = 0.1\nend_{net.lower()} = 0.2\n" for net in coupling.NETS if net != "Q_N")
    with pytest.raises(coupling.CouplingError, match="no swing of Q_N"):
        coupling.levels(spice.parse(printed + "start_q_n = 0.1\n"))


# ------------------------------------------------------------------------------
# Swings of the sense bench
# ------------------------------------------------------------------------------

def test_nodes_of_the_read_path():
    nodes = coupling.probes((ROOT / "netlist" / "sense_amp.spice").read_text())
    assert nodes["TAIL_N"] == "x1.xdut.tail_n"
    assert nodes["VDD"] == "x1.vdd_cell" and nodes["VSS"] == "x1.vss_cell"
    assert nodes["Q_N"] == "x1.q_n"


def test_swings_of_the_schematic_cell(tmp_path):
    cells = (ROOT / "netlist" / "sense_amp.spice").read_text()
    swings, window = coupling.swings(cells, tmp_path, mc.read_mux(schematic=True))
    assert window == pytest.approx((450.0, 550.0))
    assert swings["SAE"] > 1.0 and swings["SAE_N"] < -1.0 and swings["TAIL_N"] < -0.5
    assert swings["VDD"] == 0.0 and swings["VSS"] == 0.0


def test_missing_read_path_fails_as_unrunnable(monkeypatch, capsys, tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(netlist())
    monkeypatch.setattr(coupling, "READPATH", tmp_path / "no_readpath.inc")
    assert coupling.main(["--netlist", str(path)]) == 2
    assert "no_readpath.inc" in capsys.readouterr().err
