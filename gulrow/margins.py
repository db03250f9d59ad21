# ==============================================================================
# margins.py  Bitcell noise margins and write trip from bench curves
# ==============================================================================

import argparse
import os
import pathlib
import sys

import numpy as np

from . import curves, snm

STEP = curves.STEP                  # V, sweep step of the bitcell benches
SCALE = "v-sweep"                   # first column of every curve file
STORED = (1, 0)                     # order of the printed figures, Q high first

# Curve files of each bench, {name: columns after the sweep}
BUTTERFLY = {"butterfly_q.txt": ["v(xdut.qb)"], "butterfly_qb.txt": ["v(xdut.q)"]}
WRITE_TRIP = {"write_q.txt": ["v(xdut.q)", "v(xdut.qb)"], "write_qb.txt": ["v(xdut.qb)", "v(xdut.q)"]}
KINDS = {
    "hold":  "hold_snm_mv",
    "read":  "read_snm_mv",
    "write": "write_trip_mv",
}


class MarginError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Curve files
# ------------------------------------------------------------------------------

def read_table(path, columns, vdd, falling=False, step=STEP):
    """(sweep, *columns) arrays of one bench curve file; a missing, unreadable or short file is an error."""
    try:
        data = curves.read(path, [SCALE, *columns], vdd, falling=falling, step=step)
    except curves.CurveError as error:
        raise MarginError(f"{error}") from None
    return [data[:, k] for k in range(1 + len(columns))]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def noise_margins(forced_q, forced_qb):
    """{stored value: largest square in mV} of the butterfly with Q across and QB up.

    forced_q is (Q, QB) of the sweep that forces Q and forced_qb is (QB, Q) of
    the sweep that forces QB. The upper lobe holds Q low and the lower lobe
    Q high.
    """
    lobes = snm.lobes(forced_q, forced_qb)
    return {1: lobes.lower * 1000, 0: lobes.upper * 1000}


def trip(sweep, high, low, vdd, name):
    """Bitline voltage (mV) at which the node that starts high falls below its partner."""
    gap = high - low
    if gap[0] < vdd / 2:
        raise MarginError(f"{name}: the cell starts with a gap of {gap[0]:.3f} V, not in its stored state")
    below = np.flatnonzero(gap < 0)
    if not len(below):
        raise MarginError(f"{name}: the cell never flipped down to {sweep[-1]:.3f} V")
    k = below[0]
    if np.any(gap[k:] >= 0):
        raise MarginError(f"{name}: the cell flipped at {sweep[k]:.3f} V and flipped back")
    share = gap[k - 1] / (gap[k - 1] - gap[k])
    return float(sweep[k - 1] + share * (sweep[k] - sweep[k - 1])) * 1000


def figures(kind, folder, vdd):
    """(figure name, {stored value: mV}) of one bench run folder."""
    if kind not in KINDS:
        raise MarginError(f"no bench kind {kind}")
    folder = pathlib.Path(folder)
    if kind == "write":
        q_high, qb_high = (read_table(folder / name, columns, vdd, falling=True) for name, columns in WRITE_TRIP.items())
        return KINDS[kind], {1: trip(*q_high, vdd, "Q high, BL swept"), 0: trip(*qb_high, vdd, "QB high, BLB swept")}
    forced_q, forced_qb = (read_table(folder / name, columns, vdd) for name, columns in BUTTERFLY.items())
    return KINDS[kind], noise_margins(forced_q, forced_qb)


def lines(name, values):
    """One 'name = number' line a stored value, Q high first."""
    return [f"{name} = {values[stored]:.2f}" for stored in STORED]


# ------------------------------------------------------------------------------
# Post-processing of a signoff run
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gulrow.margins",
                                     description="Bitcell margins from the curves of one bench run.")
    parser.add_argument("kind", choices=sorted(KINDS))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    args = parser.parse_args(argv)
    if not args.folder or args.vdd is None:
        parser.error("the run folder and VDD come from --folder and --vdd or SIGNOFF_DIR and SIGNOFF_VDD")

    try:
        name, values = figures(args.kind, args.folder, args.vdd)
    except (MarginError, snm.SnmError) as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines(name, values)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
