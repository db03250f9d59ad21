# ==============================================================================
# snm.py  Static noise margin of a latch from its butterfly
# ==============================================================================

import math
from typing import NamedTuple

import numpy as np

MIN_POINTS = 5                      # samples a curve needs at least
TOLERANCE = 1e-5                    # V, gap between the curves read as touching
ROOT2 = math.sqrt(2.0)


class SnmError(ValueError):
    pass


class Lobes(NamedTuple):
    """Largest square of each lobe of a butterfly, in volts.

    The butterfly is drawn with node x across and node y up, inverter 1 as
    y = f1(x) and inverter 2 as x = f2(y). The upper lobe lies above the
    diagonal y = x and holds the state x low, y high; its square is the
    margin of that state. The lower lobe lies below the diagonal and holds
    the state x high, y low. Each corner is the lower left corner (x, y) of
    the lobe's square.
    """
    upper: float
    lower: float
    upper_corner: tuple
    lower_corner: tuple


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def curve(samples, name):
    """(input, output) arrays of one inverter, in ascending input, or an error."""
    if samples is None:
        raise SnmError(f"{name}: no curve")
    try:
        sweep, output = samples
    except (TypeError, ValueError):
        raise SnmError(f"{name}: not an (input, output) pair") from None
    if sweep is None or output is None:
        raise SnmError(f"{name}: no curve")
    sweep, output = np.asarray(sweep, dtype=float), np.asarray(output, dtype=float)
    if sweep.ndim != 1 or output.ndim != 1:
        raise SnmError(f"{name}: input and output must be flat arrays")
    if len(sweep) != len(output):
        raise SnmError(f"{name}: {len(sweep)} inputs against {len(output)} outputs")
    if len(sweep) < MIN_POINTS:
        raise SnmError(f"{name}: {len(sweep)} points, fewer than {MIN_POINTS}")
    if not (np.all(np.isfinite(sweep)) and np.all(np.isfinite(output))):
        raise SnmError(f"{name}: a point is not finite")

    steps = np.diff(sweep)
    if np.all(steps < 0):
        sweep, output = sweep[::-1], output[::-1]
    elif not np.all(steps > 0):
        raise SnmError(f"{name}: the input sweep is not monotonic")
    if output[0] <= output[-1]:
        raise SnmError(f"{name}: the output does not fall across the sweep, so it is no inverter")
    return sweep, output


def rotated(x, y, name):
    """The curve as u(v) in 45 degree coordinates, v ascending."""
    u, v = (x + y) / ROOT2, (y - x) / ROOT2
    steps = np.diff(v)
    if np.all(steps < 0):
        return u[::-1], v[::-1]
    if np.all(steps > 0):
        return u, v
    raise SnmError(f"{name}: the curve folds back across a 45 degree line (output rises faster than its input)")


# ------------------------------------------------------------------------------
# Lobes
# ------------------------------------------------------------------------------

def lobes(first, second):
    """Largest square of each lobe of the butterfly of two inverters.

    first is (x, y) of inverter 1, y = f1(x), and second is (y, x) of
    inverter 2, x = f2(y), each as (input, output) arrays. The curves are
    turned by 45 degrees (Seevinck): along every line y = x + c the gap
    between the two curves is the diagonal of a square whose corners sit on
    them, so the largest gap of a lobe divided by sqrt 2 is its square's
    side. Both curves are polylines, so the gap is exact at the union of
    their breakpoints.
    """
    x1, y1 = curve(first, "inverter 1")
    y2, x2 = curve(second, "inverter 2")
    u1, v1 = rotated(x1, y1, "inverter 1")
    u2, v2 = rotated(x2, y2, "inverter 2")

    low, high = max(v1[0], v2[0]), min(v1[-1], v2[-1])
    if low >= high:
        raise SnmError("the two curves share no 45 degree line")
    v = np.unique(np.concatenate([v1, v2, [low, high]]))
    v = v[(v >= low) & (v <= high)]
    gap = np.interp(v, v1, u1) - np.interp(v, v2, u2)

    # Metastable points
    # Inverter 1 lies beyond inverter 2 in the upper lobe and short of it in
    # the lower, so the gap turns from negative to positive where the curves
    # cross between the lobes. Gaps under TOLERANCE are read as touching, so
    # that noise at the stable points makes no crossing. A weak cell can hold
    # a third stable point between the lobes, with a crossing on each side of
    # it; each stored state then keeps only the lobe up to its nearest
    # crossing, so the lower lobe ends at the first rise and the upper lobe
    # starts at the last.
    sign = np.where(gap > TOLERANCE, 1, np.where(gap < -TOLERANCE, -1, 0))
    marked = np.flatnonzero(sign)
    rises = [(marked[k], marked[k + 1]) for k in range(len(marked) - 1)
             if sign[marked[k]] < 0 and sign[marked[k + 1]] > 0]
    if not rises:
        raise SnmError("the curves cross 0 times between the lobes: no bistable butterfly")
    before, after = rises[0][0], rises[-1][1]

    upper_index = after + int(np.argmax(gap[after:]))
    lower_index = int(np.argmin(gap[:before + 1]))

    def corner(index, lower_curve):
        """Lower left corner of the square on the line v[index]."""
        u = np.interp(v[index], *((v1, u1) if lower_curve == 1 else (v2, u2)))
        return ((u - v[index]) / ROOT2, (u + v[index]) / ROOT2)

    return Lobes(upper=float(gap[upper_index] / ROOT2), lower=float(-gap[lower_index] / ROOT2),
                 upper_corner=corner(upper_index, 2), lower_corner=corner(lower_index, 1))
