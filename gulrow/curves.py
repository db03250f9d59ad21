# ==============================================================================
# curves.py  Reader of the sweep files that the benches write
# ==============================================================================

import pathlib

import numpy as np

STEP = 1e-3                         # V, sweep step of the DC benches


class CurveError(ValueError):
    pass


def read(path, header, vdd, sweep=0, falling=False, step=STEP, what="curve file"):
    """The columns of one wrdata file as a 2-D array; a missing, unreadable or short file is an error.

    header names every column. Column sweep must run from 0 V to vdd (from
    vdd to 0 V when falling) at every step in the same direction.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise CurveError(f"no {what} {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != list(header):
        raise CurveError(f"{path}: the header does not name {', '.join(header)}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise CurveError(f"{path}, line {number}: unreadable row '{line.strip()}'") from None
        if len(row) != len(header):
            raise CurveError(f"{path}, line {number}: {len(row)} columns, not {len(header)}")
        rows.append(row)
    data = np.array(rows).reshape(-1, len(header))
    if not np.all(np.isfinite(data)):
        raise CurveError(f"{path}: a value is not finite")

    expected = int(round(vdd / step)) + 1
    if len(data) < expected:
        raise CurveError(f"{path}: {len(data)} points, fewer than the {expected} of a sweep across {vdd} V")
    swept = data[:, sweep]
    start, end = (vdd, 0.0) if falling else (0.0, vdd)
    if np.any(np.diff(swept) * (-1 if falling else 1) <= 0):
        raise CurveError(f"{path}: the sweep does not {'fall' if falling else 'rise'} at every step")
    if abs(swept[0] - start) > step / 2 or abs(swept[-1] - end) > step / 2:
        raise CurveError(f"{path}: the sweep runs from {swept[0]} V to {swept[-1]} V, not {start} V to {end} V")
    return data
