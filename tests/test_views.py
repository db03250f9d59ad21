# ==============================================================================
# test_views.py  Layout view of a built cell
# ==============================================================================

import pytest

from gulrow.blocks import sense_amp
from gulrow.tech import gds
from gulrow.views import layout


def test_view_of_the_built_cell(params, tmp_path):
    path = gds.write(sense_amp.build_design(params), tmp_path / "sense_amp.gds")
    png = layout.render(path, tmp_path / "cell.png", 120, 100)
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_missing_gds_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        layout.render(tmp_path / "none.gds", tmp_path / "cell.png")
