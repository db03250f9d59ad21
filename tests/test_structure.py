# ==============================================================================
# test_structure.py  Guard ring and dummy check on drawn and built cells
# ==============================================================================

import klayout.db as db
import pytest

from gulrow.blocks import sense_amp
from gulrow.checks import structure
from gulrow.tech import gds, layers

# ------------------------------------------------------------------------------
# Constructed cell
# ------------------------------------------------------------------------------
# A 6.72 um by 5.95 um frame with the NWell from 2.89 um, the ring drawn as
# the guard ring primitive draws it, and one NMOS strip of 0.18 um gates
# mirrored about x = 3.36 um (nm throughout).

WIDTH, HEIGHT, WELL = 6720, 5950, 2890
SUBSTRATE = {"bottom": (30, 30, 6690, 330), "left": (30, 30, 330, 2650), "right": (6390, 30, 6690, 2650)}
NWELL_TIE = {"top": (240, 5410, 6480, 5710), "left": (240, 3130, 540, 5710), "right": (6180, 3130, 6480, 5710)}
GATES = {"MND1": 2175, "MN1": 2735, "MN2": 3805, "MND2": 4365}
STRIP = (1000, 810, 5720)


def draw(path, substrate=None, well_tie=None, gates=None, supplies=("VSS", "VDD"), name="sense_amp"):
    """Write a constructed cell; gates maps a name to (x, W, L) in nm."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)

    def box(layer, x0, y0, x1, y1):
        top.shapes(layout.layer(*layers.DRAWING[layer])).insert(db.Box(x0, y0, x1, y1))

    def label(text, x, y):
        top.shapes(layout.layer(*layers.TEXT["Metal1"])).insert(db.Text(text, db.Trans(db.Point(x, y))))

    box("prBoundary", 0, 0, WIDTH, HEIGHT)
    box("NWell", 0, WELL, WIDTH, HEIGHT)

    # ring pieces, each contacted and strapped
    for pieces, supply, implant in ((substrate, supplies[0], True), (well_tie, supplies[1], False)):
        for x0, y0, x1, y1 in pieces.values():
            box("Activ", x0, y0, x1, y1)
            box("Metal1", x0 + 20, y0 + 20, x1 - 20, y1 - 20)
            box("Cont", (x0 + x1) // 2 - 80, (y0 + y1) // 2 - 80, (x0 + x1) // 2 + 80, (y0 + y1) // 2 + 80)
            if implant:
                box("pSD", x0 - 30, y0 - 30, x1 + 30, y1 + 30)
        if pieces:
            x0, y0, x1, y1 = list(pieces.values())[0]
            label(supply, (x0 + x1) // 2, (y0 + y1) // 2)

    # NMOS strip and its gates
    left, bottom, right = STRIP
    box("Activ", left, bottom, right, bottom + 1500)
    for x, w, l in gates.values():
        box("GatPoly", x, bottom - 180, x + l, bottom + w + 180)
    box("Activ", 1000, 3465, 2000, 4465)
    box("pSD", 820, 3165, 2180, 4765)
    box("GatPoly", 1435, 3285, 1565, 4645)

    layout.write(str(path))
    return path


def pair(**changed):
    gates = {name: (x, 1500, 180) for name, x in GATES.items()}
    for name, value in changed.items():
        if value is None:
            del gates[name]
        else:
            gates[name] = value
    return gates


def problems(tmp_path, substrate=SUBSTRATE, well_tie=NWELL_TIE, gates=None, **options):
    path = draw(tmp_path / "sense_amp.gds", dict(substrate), dict(well_tie), gates or pair(), **options)
    return structure.check(path)


def moved(pieces, name, *edges):
    x0, y0, x1, y1 = pieces[name]
    dx0, dy0, dx1, dy1 = edges
    return {**pieces, name: (x0 + dx0, y0 + dy0, x1 + dx1, y1 + dy1)}


def split(pieces, name, start, gap):
    """A piece cut by a gap along its length, at start nm from its lower left end."""
    x0, y0, x1, y1 = pieces.pop(name)
    if x1 - x0 > y1 - y0:
        return {**pieces, name: (x0, y0, x0 + start, y1), name + "_rest": (x0 + start + gap, y0, x1, y1)}
    return {**pieces, name: (x0, y0, x1, y0 + start), name + "_rest": (x0, y0 + start + gap, x1, y1)}


# ------------------------------------------------------------------------------
# Guard ring
# ------------------------------------------------------------------------------

def test_ring_broken_only_at_the_well_edge_passes(tmp_path):
    assert problems(tmp_path) == []


@pytest.mark.parametrize("side", ["left", "right"])
def test_well_edge_break_one_step_too_wide_fails(tmp_path, side):
    found = problems(tmp_path, substrate=moved(SUBSTRATE, side, 0, 0, 0, -5))
    assert len(found) == 1 and "sense_amp: guard ring" in found[0]


@pytest.mark.parametrize("ring, name", [("substrate", "bottom"), ("substrate", "left"), ("well", "top"), ("well", "right")])
def test_break_away_from_the_well_edge_fails(tmp_path, ring, name):
    if ring == "substrate":
        found = problems(tmp_path, substrate=split(dict(SUBSTRATE), name, 1000, 300))
    else:
        found = problems(tmp_path, well_tie=split(dict(NWELL_TIE), name, 1000, 300))
    assert len(found) == 1 and "guard ring" in found[0]


@pytest.mark.parametrize("short", [560, 5])
@pytest.mark.parametrize("end", ["left", "right"])
def test_ring_short_of_closing_fails(tmp_path, short, end):
    x0, y0, x1, y1 = SUBSTRATE["bottom"]
    if end == "left":
        bottom = (330 + short, y0, x1, y1)
    else:
        bottom = (x0, y0, 6390 - short, y1)
    found = problems(tmp_path, substrate={**SUBSTRATE, "bottom": bottom})
    assert len(found) == 1 and "guard ring" in found[0]


def test_ring_left_out_fails(tmp_path):
    found = problems(tmp_path, substrate={}, well_tie={})
    assert found == ["sense_amp: guard ring: no substrate or n-well tie found"]


def test_ties_on_the_wrong_supplies_fail(tmp_path):
    found = problems(tmp_path, supplies=("VDD", "VSS"))
    assert len(found) == 2 and all("guard ring" in problem for problem in found)


# ------------------------------------------------------------------------------
# Dummies
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("dummy, side", [("MND1", "left"), ("MND2", "right")])
def test_one_dummy_left_out_fails(tmp_path, dummy, side):
    found = problems(tmp_path, gates=pair(**{dummy: None}))
    assert len(found) == 1 and f"dummy: missing {side}" in found[0]


def test_both_dummies_left_out_fail(tmp_path):
    found = problems(tmp_path, gates=pair(MND1=None, MND2=None))
    assert len(found) == 2 and all("dummy" in problem for problem in found)


@pytest.mark.parametrize("dummy, side", [("MND1", "left"), ("MND2", "right")])
@pytest.mark.parametrize("size", [(1200, 180), (1500, 130)])
def test_dummy_of_another_size_fails(tmp_path, dummy, side, size):
    found = problems(tmp_path, gates=pair(**{dummy: (GATES[dummy], *size)}))
    assert len(found) == 1 and f"dummy: missing {side}" in found[0]


@pytest.mark.parametrize("device", ["MN1", "MN2"])
def test_unequal_pair_has_no_matched_pair(tmp_path, device):
    found = problems(tmp_path, gates=pair(**{device: (GATES[device], 1500, 130)}))
    assert len(found) == 1 and "dummy: no matched pair" in found[0]


def test_dummy_two_diffusions_away_fails(tmp_path):
    found = problems(tmp_path, gates=pair(MND1=(1615, 1500, 180), spare=(2175, 1200, 130)))
    assert len(found) == 1 and "dummy: missing left" in found[0]


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path):
    found = structure.check(tmp_path / "sense_amp.gds")
    assert found == [f"sense_amp: no GDS at {tmp_path / 'sense_amp.gds'}"]


def test_gds_without_the_top_cell_fails(tmp_path):
    path = draw(tmp_path / "other.gds", SUBSTRATE, NWELL_TIE, pair(), name="other")
    found = structure.check(path, "sense_amp")
    assert len(found) == 1 and "has no top cell sense_amp" in found[0]


@pytest.mark.parametrize("text", [b"", b"HEADER 600\nnot a stream file\n"])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "sense_amp.gds"
    path.write_bytes(text)
    found = structure.check(path)
    assert len(found) == 1 and "cannot be read as GDS" in found[0]


def test_folder_without_gds_fails(tmp_path, capsys):
    assert structure.main([str(tmp_path)]) == 1
    assert "no GDS in" in capsys.readouterr().err


def test_command_prints_one_line_per_cell(tmp_path, capsys):
    draw(tmp_path / "sense_amp.gds", SUBSTRATE, NWELL_TIE, pair())
    draw(tmp_path / "bad.gds", SUBSTRATE, NWELL_TIE, pair(MND2=None), name="bad")
    assert structure.main([str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert out.splitlines() == [f"check-structure: sense_amp: tie ring closed, matched pair flanked at both ends "
                                f"({tmp_path / 'sense_amp.gds'})"]
    assert err.startswith("check-structure: bad: dummy")


# ------------------------------------------------------------------------------
# Built cell
# ------------------------------------------------------------------------------

def test_built_cell_passes(params, tmp_path):
    path = gds.write(sense_amp.build_design(params), tmp_path / "sense_amp.gds")
    assert structure.check(path) == []
