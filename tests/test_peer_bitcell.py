# ==============================================================================
# test_peer_bitcell.py  Peer of kit sizes and its comparison table
# ==============================================================================

import math

import pytest

from gulrow import peer_bitcell

from conftest import ROOT

CELL_READ = (236.87, 0.1)           # mV and tolerance, datasheet's tt figure
KIT_READ = (213.0, 2.0)             # mV and tolerance, kit cell at tt in the plan's table


def subckt(text):
    """(ports, {device: (w, l)}) of a one-cell netlist."""
    ports, sizes = None, {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            ports = fields[2:]
        elif fields and fields[0][0] in "xX":
            values = dict(field.split("=") for field in fields[6:])
            sizes[fields[0][1:]] = (values["w"], values["l"])
    return ports, sizes


# ------------------------------------------------------------------------------
# Peer netlist
# ------------------------------------------------------------------------------

def test_peer_has_the_kit_sizes_and_the_cell_ports():
    ports, sizes = subckt(peer_bitcell.peer_netlist())
    cell_ports, cell_sizes = subckt((ROOT / "netlist" / "bitcell.spice").read_text())
    assert ports == cell_ports == ["BL", "BLB", "WL", "VDD", "VSS"]
    assert sorted(sizes) == sorted(cell_sizes)
    assert sizes == {"MPD1": ("0.3u", "0.13u"), "MPD2": ("0.3u", "0.13u"), "MPG1": ("0.3u", "0.13u"),
                     "MPG2": ("0.3u", "0.13u"), "MPU1": ("0.15u", "0.13u"), "MPU2": ("0.15u", "0.13u")}


# ------------------------------------------------------------------------------
# Picker and failures
# ------------------------------------------------------------------------------

def test_lower_in_both_orders():
    assert peer_bitcell.lower({1: 230.5, 0: 241.0}, "here") == 230.5
    assert peer_bitcell.lower({1: 241.0, 0: 230.5}, "here") == 230.5


@pytest.mark.parametrize("values", [{}, {1: 230.5}, {0: 230.5, 2: 240.0}, {1: 230.5, 0: math.nan},
                                    {1: 230.5, 0: None}, "margins: no curve file"])
def test_missing_figure_raises(values):
    with pytest.raises(peer_bitcell.PeerError):
        peer_bitcell.lower(values, "here")


def test_failed_or_missing_run_is_marked_and_listed():
    outcomes = {key: 100.0 for key, *_ in peer_bitcell.jobs({"cell": "", "peer": ""})}
    outcomes[("peer", "read", "tt")] = "ngspice failed"
    del outcomes[("cell", "write", "fs_hot")]
    text, failures = peer_bitcell.report(outcomes)
    values = [cell for line in text[2:] for cell in line.split()[-6:]]
    assert len(failures) == 2 and len(text) == 2 + len(peer_bitcell.corners())
    assert sorted(set(values)) == ["100.00", "failed"] and values.count("failed") == 2


# ------------------------------------------------------------------------------
# Read bench at tt
# ------------------------------------------------------------------------------

def test_read_margin_at_tt(tmp_path):
    tt = next(corner for corner in peer_bitcell.corners() if corner[0] == "tt")
    texts = peer_bitcell.cells()
    found = {}
    for name, _ in peer_bitcell.CELLS:
        _, value = peer_bitcell.simulate(((name, "read", "tt"), texts[name], tt, tmp_path / name))
        assert not isinstance(value, str), value
        found[name] = value
    assert found["cell"] == pytest.approx(CELL_READ[0], abs=CELL_READ[1])
    assert found["peer"] < found["cell"]
    assert found["peer"] == pytest.approx(KIT_READ[0], abs=KIT_READ[1])
