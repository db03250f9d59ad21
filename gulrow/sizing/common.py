# ==============================================================================
# common.py  Schematic variants, corners and parallel runs
# ==============================================================================

import concurrent.futures
import copy
import csv
import functools
import os
import pathlib
import tomllib

from .. import netlist, spice
from ..blocks import sense_amp
from ..blocks import sense_amp_circuit as circuit

ROOT = pathlib.Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
LIMITS = ROOT / "signoff" / "sense_amp.limits.toml"
OUT = ROOT / "build" / "sizing"
PAIRS = {"MN1": "MN2", "MP1": "MP2", "MPP1": "MPP2", "MPQ": "MPQN", "MNQ": "MNQN"}


class SizingError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Corners and sizes
# ------------------------------------------------------------------------------

def corners(limits=LIMITS):
    """{name: (process, vdd, temp, passives)} of the corners of a specification table."""
    table = tomllib.loads(pathlib.Path(limits).read_text()).get("corner", [])
    found = {row["name"]: (row["process"], row["vdd"], row["temp"], row.get("cap", "typ")) for row in table}
    if not found:
        raise SizingError(f"{limits} names no corner")
    return found


def params(changes=None, base=None, pairs=PAIRS):
    """The block parameters with {device: {key: value}} changed, each pair kept alike."""
    result = copy.deepcopy(base or sense_amp.load())
    for name, change in (changes or {}).items():
        twins = [name] + [other for first, second in pairs.items() for other in (first, second)
                          if name in (first, second) and other != name]
        for device in twins:
            if device not in result["devices"]:
                raise SizingError(f"no device {device} in {result['cell']['name']}")
            result["devices"][device].update(change)
    return result


def schematic(changes=None, base=None, block=circuit, pairs=PAIRS):
    """The subcircuit text of a block (the sense amplifier unless named) with the changed sizes."""
    values = params(changes, base, pairs)
    return netlist.subckt(values["cell"]["name"], block.PORTS, block.devices(values), "make sizing")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(job, limits=LIMITS):
    """One ngspice run: (key, bench, cells, corner, params, folder, may_fail) to (key, figures).

    The corner is a name of the table or a (process, vdd, temp, passives)
    crossing.
    """
    key, bench, cells, corner, overrides, folder, may_fail = job
    process, vdd, temp, passives = corner if isinstance(corner, tuple) else corners(limits)[corner]
    values = {"vdd": vdd} | (overrides or {})
    text = spice.deck(bench, cells, process, values, temp, passives=passives)
    return key, spice.run(text, folder, may_fail=may_fail)


def run_all(jobs, workers=None, limits=LIMITS):
    """Every job on its own core, corners from the given table; {key: figures}."""
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers or os.cpu_count()) as pool:
        return dict(pool.map(functools.partial(simulate, limits=limits), jobs))


def single(figures, name, where):
    """The one value printed under a name."""
    found = figures.get(name, [])
    if len(found) != 1:
        raise SizingError(f"{where}: {len(found)} values of {name}, not one")
    return found[0]


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def write_csv(path, header, rows):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(header)
        writer.writerows(rows)
    return path


def figure():
    """A fresh matplotlib figure on the file backend."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt.subplots(figsize=(5.0, 3.4), dpi=100)
