# ==============================================================================
# stage.py  Output stage and precharge trio sweeps
# ==============================================================================

import sys
import time

from . import common
from .devices import Sweep, main, sweep

# ------------------------------------------------------------------------------
# Swept devices
# ------------------------------------------------------------------------------

SWEEPS = (
    Sweep("output_p_w", "MPQ, MPQN W",       ("MPQ", "MPQN"),         "w", (0.50, 0.60, 0.70, 0.80, 1.20, 1.40, 1.60)),
    Sweep("output_n_w", "MNQ, MNQN W",       ("MNQ", "MNQN"),         "w", (0.20, 0.25, 0.30, 0.35, 0.40, 0.50, 0.60)),
    Sweep("precharge_w", "MPP1, MPP2 W",     ("MPP1", "MPP2"),        "w", (0.15, 0.20, 0.30, 0.35, 0.40, 0.50, 0.60)),
    Sweep("equaliser_w", "MPE W",            ("MPE",),                "w", (0.20, 0.25, 0.30, 0.35, 0.40, 0.50, 0.60)),
)


def run(out=common.OUT, workers=None):
    """Output stage and trio width sweeps; report lines."""
    start = time.monotonic()
    lines, _ = sweep("stage", SWEEPS, out, workers)
    return lines + [f"stage.seconds = {time.monotonic() - start:.0f}"]


if __name__ == "__main__":
    sys.exit(main(run, "stage", "Output stage and precharge trio widths against delay at ss and energy at ff."))
