# ==============================================================================
# peer_bitcell.py  Bitcell against a peer of kit sizes
# ==============================================================================

import argparse
import concurrent.futures
import copy
import math
import os
import pathlib
import shutil
import sys
import time
import tomllib

from . import compare, margins, netlist, snm, spice
from .blocks import bitcell
from .blocks import bitcell_circuit as circuit

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CELL = ROOT / "netlist" / "bitcell.spice"
LIMITS = ROOT / "signoff" / "bitcell.limits.toml"
OUT = ROOT / "build" / "peer_bitcell"
COMMAND = "make compare-bitcell"
FAILED = "failed"

# ------------------------------------------------------------------------------
# Peer sizes
# ------------------------------------------------------------------------------
# Sizes of the kit's own bitcell (um), on the project's 6T circuit

# role          devices             w      l
KIT_SIZES = (
    ("pull-down",  ("MPD1", "MPD2"),   0.30,  0.13),
    ("access",     ("MPG1", "MPG2"),   0.30,  0.13),
    ("pull-up",    ("MPU1", "MPU2"),   0.15,  0.13),
)

# name       printed as
CELLS = (
    ("cell",  "project cell"),
    ("peer",  "kit sizes"),
)

# kind       bench
BENCH = {
    "hold":  "butterfly.sp",
    "read":  "read_margin.sp",
    "write": "write_trip.sp",
}

# name       process  vdd    temp  passives
CROSSINGS = (
    ("fs_hot",  "fs",    1.08,  125,  "typ"),
    ("sf_cold", "sf",    1.08,  -40,  "typ"),
)


class PeerError(RuntimeError):
    pass


def peer_params(base=None):
    """The bitcell parameters with every device at the kit cell's size."""
    values = copy.deepcopy(base or bitcell.load())
    for _, names, width, length in KIT_SIZES:
        for name in names:
            values["devices"][name].update(w=width, l=length)
    return values


def peer_netlist(base=None):
    """The peer's subcircuit text.

    It keeps the name bitcell, because the benches instantiate the cell by
    that name.
    """
    values = peer_params(base)
    return netlist.subckt(values["cell"]["name"], circuit.PORTS, circuit.devices(values), COMMAND)


def cells():
    return {"cell": CELL.read_text(), "peer": peer_netlist()}


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

def corners():
    """[(name, process, vdd, temp, passives)] of the specification's corners, then the crossings."""
    table = tomllib.loads(LIMITS.read_text()).get("corner", [])
    if not table:
        raise PeerError(f"{LIMITS} names no corner")
    found = [(row["name"], row["process"], row["vdd"], row["temp"], row.get("cap", "typ")) for row in table]
    return found + list(CROSSINGS)


def label(corner):
    _, process, vdd, temp, _ = corner
    return f"{process} {vdd:g} V {temp} C"


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def lower(values, where):
    """The lower of the figures of the two stored values; a missing, extra or unreadable one is an error."""
    if not isinstance(values, dict) or sorted(values) != sorted(margins.STORED):
        raise PeerError(f"{where}: figures for stored values {sorted(values) if isinstance(values, dict) else values}, "
                        f"not {sorted(margins.STORED)}")
    for value in values.values():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PeerError(f"{where}: figure {value!r} is not a number")
    return min(values.values())


def simulate(job):
    """One ngspice run and its lower figure: (key, cells, corner, folder) to (key, mV or error text).

    The folder is emptied first, so that a run that writes no curves cannot
    pass on the curves of an earlier one.
    """
    key, text, corner, folder = job
    _, kind, _ = key
    _, process, vdd, temp, passives = corner
    shutil.rmtree(folder, ignore_errors=True)
    try:
        deck = spice.deck(BENCHES / BENCH[kind], text, process, {"vdd": vdd}, temp, passives=passives)
        spice.run(deck, folder)
        return key, lower(margins.figures(kind, folder, vdd)[1], " ".join(map(str, key)))
    except (spice.SpiceError, margins.MarginError, snm.SnmError, PeerError) as error:
        return key, f"{error}"


def jobs(texts, out=OUT):
    return [((name, kind, corner[0]), texts[name], corner, out / name / f"{kind}_{corner[0]}")
            for name, _ in CELLS for corner in corners() for kind in BENCH]


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def report(outcomes):
    """(text lines, failures) of all outcomes; a missing or failed figure is marked and listed."""
    rows = [["corner"] + [f"{kind} {name}" for name, _ in CELLS for kind in BENCH]]
    failures = []
    for corner in corners():
        row = [label(corner)]
        for name, _ in CELLS:
            for kind in BENCH:
                key = (name, kind, corner[0])
                value = outcomes.get(key, "no run")
                if isinstance(value, str):
                    failures.append(f"{name} {kind} {label(corner)}: {value}")
                    value = FAILED
                row.append(compare.number(value, 2))
        rows.append(row)

    sizes = ", ".join(f"{role} {width:.2f}/{length:.2f} um" for role, _, width, length in KIT_SIZES)
    text = [f"Hold SNM, read SNM and write trip (mV) of the schematic, lower of the two stored values, "
            f"of the project cell (cell) and of the same circuit at the kit cell's sizes (peer, {sizes}):"]
    return text + compare.table(rows), failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gulrow.peer_bitcell",
                                     description="Bitcell margins of the project cell and a peer of kit sizes.")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    args = parser.parse_args(argv)

    start = time.monotonic()
    with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as pool:
        outcomes = dict(pool.map(simulate, jobs(cells())))
    text, failures = report(outcomes)
    print(f"command = {COMMAND}")
    print("\n".join(text))
    print(f"seconds = {time.monotonic() - start:.0f}")
    for failure in failures:
        print(f"failed run {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
