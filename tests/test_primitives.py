# ==============================================================================
# test_primitives.py  Primitives refuse sizes the kit cannot draw
# ==============================================================================

import pytest

from gulrow.primitives import column_strip, diff_pair, guard_ring, latch, precharge, tail_switch
from gulrow.tech.mos import SizeError

PRIMITIVES = {
    "diff_pair":    (["MN1", "MN2"], lambda d, p: diff_pair.segment(d, p)),
    "tail_switch":  (["MNT"], lambda d, p: tail_switch.fingers(d, p)),
    "latch":        (["MP1", "MP2"], lambda d, p: latch.pmos_half(d, p)),
    "precharge":    (["MPP1", "MPP2"], lambda d, p: precharge.island(d, p)),
    "column_strip": (["MNQ"], lambda d, p: column_strip.output(d, "MNQ", "BLB", p)),
}


@pytest.mark.parametrize("primitive", PRIMITIVES)
@pytest.mark.parametrize("key, value, words", [
    ("w", 0.1, ["under the kit minimum"]),
    ("w", 2.0025, ["off the 0.005 um grid"]),
    ("l", 0.12, ["under the kit minimum"]),
    ("l", 0.1325, ["off the 0.005 um grid"]),
])
def test_refuses_size(fresh, primitive, key, value, words):
    names, make = PRIMITIVES[primitive]
    for name in names:
        fresh["devices"][name][key] = value
    with pytest.raises(SizeError) as error:
        make(fresh["devices"], fresh["floorplan"])
    assert f"{key} = " in str(error.value)
    for word in words:
        assert word in str(error.value)


def test_sizes_just_inside_pass(fresh):
    fresh["devices"]["MNQ"]["w"] = 0.15
    fresh["devices"]["MNQ"]["l"] = 0.13
    gate = column_strip.output(fresh["devices"], "MNQ", "BLB", fresh["floorplan"])
    assert (gate.w, gate.l) == (0.15, 0.13)


def test_pair_halves_must_match(fresh):
    fresh["devices"]["MN2"]["l"] = 0.2
    with pytest.raises(ValueError, match="MN1 and MN2 must be drawn alike"):
        diff_pair.segment(fresh["devices"], fresh["floorplan"])


def test_finger_counts(fresh):
    fresh["devices"]["MNT"]["nf"] = 3
    with pytest.raises(ValueError, match="nf must be 2"):
        tail_switch.fingers(fresh["devices"], fresh["floorplan"])
    fresh["devices"]["MPH"]["nf"] = 1
    with pytest.raises(ValueError, match="MPH must have nf = 2"):
        latch.pmos_half(fresh["devices"], fresh["floorplan"])


def test_frame(fresh):
    assert column_strip.frame(fresh["cell"]) == (6.72, 5.95)
    with pytest.raises(ValueError, match="placement tracks"):
        column_strip.frame({**fresh["cell"], "column_pitch": 3.35})
    with pytest.raises(ValueError, match="off the 0.005 um grid"):
        column_strip.frame({**fresh["cell"], "height": 5.9525})


def test_ring_needs_room_for_side_ties():
    with pytest.raises(ValueError, match="no room"):
        guard_ring.draw(6.72, 5.95, 0.6)
    with pytest.raises(ValueError, match="no room"):
        guard_ring.draw(6.72, 5.95, 5.5)


@pytest.mark.parametrize("primitive, names, key, value, accepted", [
    (diff_pair,    ["MN1", "MN2"],   "w", 1.49,  "1.5 to 1.65 um"),
    (diff_pair,    ["MN1", "MN2"],   "l", 0.17,  "exactly 0.18 um"),
    (tail_switch,  ["MNT"],          "w", 0.30,  "0.6 to 2.68 um"),
    (latch,        ["MP1", "MP2"],   "w", 0.40,  "0.45 to 1.115 um"),
    (latch,        ["MPH"],          "w", 0.90,  "0.3 to 0.88 um"),
    (precharge,    ["MPE"],          "w", 0.30,  "0.15 to 0.265 um"),
    (column_strip, ["MPQ", "MPQN"],  "w", 0.50,  "0.765 to 1.115 um"),
    (column_strip, ["MNQ", "MNQN"],  "l", 0.18,  "exactly 0.13 um"),
])
def test_refuses_size_outside_its_range(fresh, primitive, names, key, value, accepted):
    primitive.check(fresh["devices"])
    for name in names:
        fresh["devices"][name][key] = value
    with pytest.raises(SizeError, match=f"{names[0]} {key} = {value:g} um is outside the accepted range, which is {accepted}"):
        primitive.check(fresh["devices"])


def test_refuses_finger_count_outside_its_range(fresh):
    fresh["devices"]["MNT"]["nf"] = 4
    with pytest.raises(SizeError, match="MNT nf = 4 is outside the accepted range, which is exactly 2"):
        tail_switch.check(fresh["devices"])


def test_tie_rows_flip():
    rows = guard_ring.draw(6.72, 4.305, 2.46, sides=False, flip=True)
    assert (rows["vdd"], rows["vss"]) == pytest.approx((0.54, 3.9))
    boxes = {rect.layer[0]: rect.xy for rect in rows["sketch"].rects if rect.layer[0] in ("NWell", "pSD")}
    assert boxes["NWell"].tolist() == [[0, 0], [6720, 2460]]
    assert boxes["pSD"].tolist() == [[0, 3870], [6720, 4305]]
    with pytest.raises(ValueError, match="only the tie rows"):
        guard_ring.draw(6.72, 4.305, 2.46, flip=True)


def test_pass_row_refuses_other_primitives_devices(fresh):
    table = [("MNQ", "nmos", "Q", "BLB", "VSS", "MNQ", "latch")]
    with pytest.raises(ValueError, match="MNQ is placed by latch"):
        column_strip.pass_row(fresh["devices"], table, ["MNQ"], "up")
