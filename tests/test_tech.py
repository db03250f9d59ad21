# ==============================================================================
# test_tech.py  Layer map, rule arithmetic, kit name and GDS writer
# ==============================================================================

import xml.etree.ElementTree as ElementTree

import klayout.db as db
import numpy as np
import pytest
from laygo2.object.database import Design
from laygo2.object.physical import Rect

from gulrow.tech import KitError, check_kit, gds, grids, layers, rules
from gulrow.tech.sketch import Sketch, nm

from conftest import KIT


def kit_layers():
    """{name.purpose: (layer, datatype)} from the kit's layer properties file."""
    found = {}
    for entry in ElementTree.parse(KIT / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp").getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and "/" in source:
            number, datatype = source.split("@")[0].split("/")
            found[name] = (int(number), int(datatype))
    return found


def test_layer_map_matches_kit():
    table = kit_layers()
    assert len(table) > 100
    for name, layer in layers.DRAWING.items():
        purpose = "boundary" if name == "prBoundary" else "drawing"
        assert table[f"{name}.{purpose}"] == layer, name
    for name, layer in layers.PIN.items():
        assert table[f"{name}.pin"] == layer, name
    for name, layer in layers.TEXT.items():
        assert table[f"{name}.text"] == layer, name


def test_well_layers_are_the_kits():
    assert layers.DRAWING["PWell"] == (46, 0)
    assert layers.DRAWING["TopMetal1"] == (126, 0)


def test_contacted_pitch():
    assert rules.contacted_pitch(0.13) == pytest.approx(0.51)
    assert rules.contacted_pitch(0.18) == pytest.approx(0.56)
    assert grids.tracks(6.72) == 12


def test_width_off_the_track_grid():
    with pytest.raises(ValueError, match="placement tracks"):
        grids.tracks(6.70)


def test_grid_steps():
    assert rules.on_grid(0.125) and not rules.on_grid(0.1225)
    assert nm(0.1226) == 125 and nm(0.1276) == 130


def test_kit_name():
    assert check_kit("ihp-sg13g2") == "ihp-sg13g2"
    with pytest.raises(KitError, match="nokit"):
        check_kit("nokit")


# ------------------------------------------------------------------------------
# GDS writer
# ------------------------------------------------------------------------------

def read(path, name):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell(name)


def test_writer_places_shapes_and_labels(tmp_path):
    sketch = Sketch("piece")
    sketch.box("Metal1", 0.0, 0.0, 1.0, 0.2, "A")
    sketch.pin("Metal2", 0.0, 0.0, 0.2, 0.4, "B")
    design = Design(name="top", libname="gulrow")
    instance = sketch.instance()
    instance.xy = np.array([1000, 500])
    design.append(instance)
    design.append(Rect(xy=np.array([[0, 0], [100, 300]]), layer=["Metal3", "drawing"]))
    layout, top = read(gds.write(design, tmp_path / "top.gds"), "top")

    metal1 = db.Region(top.shapes(layout.layer(8, 0)))
    assert metal1.bbox() == db.Box(1000, 500, 2000, 700)
    assert db.Region(top.shapes(layout.layer(10, 2))).bbox() == db.Box(1000, 500, 1200, 900)
    assert db.Region(top.shapes(layout.layer(30, 0))).bbox() == db.Box(0, 0, 100, 300)
    texts = [shape.text for shape in top.shapes(layout.layer(10, 25)).each()]
    assert [(t.string, t.x, t.y) for t in texts] == [("B", 1100, 700)]


@pytest.mark.parametrize("transform, box", [("MY", db.Box(-1000, 0, 0, 200)), ("MX", db.Box(0, -200, 1000, 0)),
                                            ("R180", db.Box(-1000, -200, 0, 0))])
def test_writer_transforms(tmp_path, transform, box):
    sketch = Sketch("piece")
    sketch.box("Metal1", 0.0, 0.0, 1.0, 0.2, "A")
    instance = sketch.instance()
    instance.transform = transform
    design = Design(name="top", libname="gulrow")
    design.append(instance)
    layout, top = read(gds.write(design, tmp_path / "top.gds"), "top")
    assert db.Region(top.shapes(layout.layer(8, 0))).bbox() == box


def test_writer_refuses_unknown_layer(tmp_path):
    design = Design(name="top", libname="gulrow")
    design.append(Rect(xy=np.array([[0, 0], [100, 300]]), layer=["Metal9", "drawing"]))
    with pytest.raises(ValueError, match="Metal9"):
        gds.write(design, tmp_path / "top.gds")


def test_sketch_refuses_empty_box():
    with pytest.raises(ValueError, match="empty"):
        Sketch("piece").box("Metal1", 0.0, 0.0, 0.0, 1.0)
