# ==============================================================================
# grids.py  laygo2 placement grid for SG13G2
# ==============================================================================

import numpy as np
from laygo2.object.grid import OneDimGrid, PlacementGrid

from . import rules as r
from .sketch import nm

PLACEMENT_PITCH = r.contacted_pitch(0.18)   # 0.56 um, contacted gate pitch at L = 0.18 um


def placement():
    """Column-strip placement grid: 0.56 um across, the 5 nm grid upward."""
    return PlacementGrid(
        name="sg13_placement",
        vgrid=OneDimGrid(name="x", scope=np.array([0, nm(PLACEMENT_PITCH)]), elements=np.array([0])),
        hgrid=OneDimGrid(name="y", scope=np.array([0, nm(r.GRID)]), elements=np.array([0])),
    )


def tracks(width):
    """Whole placement tracks across a width in um; a width off the track grid is refused."""
    count = width / PLACEMENT_PITCH
    if abs(count - round(count)) > 1e-6:
        raise ValueError(f"width {width:g} um is not a whole number of {PLACEMENT_PITCH:g} um placement tracks")
    return round(count)
