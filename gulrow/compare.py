# ==============================================================================
# compare.py  Latch against current-mirror differential sense amplifier
# ==============================================================================

import argparse
import concurrent.futures
import math
import os
import pathlib
import sys
import time

from . import mc, spice
from .sizing.common import corners

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
OUT = ROOT / "build" / "compare"
SEEDS = range(1, 41)                # as make mc SEED=0 RUNS=40
OFFSET_CORNER = "tt"
FAILED = "failed"
FAIL_PS = 999.0                     # what the sense bench prints for a failed data value
DATA = 2                            # data values the sense bench prints, 1 then 0

# The benches instantiate sense_amp by name, so the differential amplifier is
# wrapped in a cell of that name with the same ports.
WRAPPER = """.subckt sense_amp BL BLB PRE_N SAE SAE_N Q Q_N VDD VSS
xamp BL BLB PRE_N SAE SAE_N Q Q_N VDD VSS diff_sense_amp
.ends sense_amp
"""

# ------------------------------------------------------------------------------
# Amplifiers
# ------------------------------------------------------------------------------
# name, printed as, bench parameters

AMPLIFIERS = (
    ("latch", "latch (extracted)",        {}),
    ("diff",  "differential (schematic)", {"static_amp": 1}),
)

COLUMNS = {"latch": "latch/extracted", "diff": "diff/schematic"}

FIGURES = (
    # figure        printed as           digits
    ("delay_ps",   "delay ps",           1),
    ("energy_fj",  "energy fJ",          1),
    ("static_na",  "static nA",          1),
)


class CompareError(RuntimeError):
    pass


def cells_of(name, read_mux):
    """The netlist text that a bench of the named amplifier includes, with the read mux of its read path."""
    if name == "latch":
        return mc.extracted() + "\n" + read_mux
    if name == "diff":
        return (ROOT / "netlist" / "diff_sense_amp.spice").read_text() + WRAPPER + read_mux
    raise CompareError(f"no amplifier {name}")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def worst(values, failed_at=None):
    """The greater of the two data values' figures, or FAILED when one is missing, garbled or failed."""
    values = list(values)
    if len(values) != DATA:
        return FAILED
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            return FAILED
        if failed_at is not None and value >= failed_at:
            return FAILED
    return max(values)


def sense_row(figures):
    """{figure: worst value or FAILED} of one sense run; a run that failed gives FAILED throughout."""
    if not isinstance(figures, dict):
        return {name: FAILED for name, _, _ in FIGURES}
    return {name: worst(figures.get(name, []), FAIL_PS if name == "delay_ps" else None) for name, _, _ in FIGURES}


def offset_figure(samples):
    """abs(mean) + 3 sigma (mV) of {seed: offset}, or FAILED when the summary refuses them."""
    try:
        return mc.summarise(samples)["figure"]
    except mc.MonteCarloError:
        return FAILED


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(job):
    """One ngspice run: (key, bench, cells, parameters, corner, seed, folder); an error is kept as the outcome."""
    key, bench, cells, extra, corner, seed, folder = job
    process, vdd, temp, passives = corners()[corner]
    text = spice.deck(bench, cells, process, {"vdd": vdd} | extra, temp, seed=seed, passives=passives)
    try:
        return key, spice.run(text, folder, may_fail=mc.MAY_FAIL if seed is not None else ())
    except spice.SpiceError as error:
        return key, f"{error}"


def jobs(cells, out=OUT, seeds=SEEDS):
    found = []
    for name, _, extra in AMPLIFIERS:
        for corner in corners():
            found.append(((name, "sense", corner), BENCHES / "sense.sp", cells[name], extra, corner, None,
                          out / name / f"sense_{corner}"))
        for seed in seeds:
            found.append(((name, "offset", seed), BENCHES / "offset.sp", cells[name], extra, OFFSET_CORNER, seed,
                          out / name / f"offset_{seed}"))
    return found


def samples_of(outcomes, name, seeds=SEEDS):
    """{seed: offset mV} of one amplifier; a run that failed or printed no single offset counts as 999."""
    samples = {}
    for seed in seeds:
        figures = outcomes.get((name, "offset", seed))
        found = figures.get("offset_mv", []) if isinstance(figures, dict) else []
        samples[seed] = found[0] if len(found) == 1 else mc.FAILED
    return samples


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def number(value, digits):
    return value if value == FAILED else f"{value:.{digits}f}"


def table(rows):
    """Aligned text lines of rows of cells; every column after the first is right-aligned."""
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    return ["  ".join(cell.ljust(width) if column == 0 else cell.rjust(width)
                      for column, (cell, width) in enumerate(zip(row, widths))).rstrip() for row in rows]


def lines(outcomes, seeds=SEEDS):
    header = ["corner"] + [f"{label} {COLUMNS[name]}" for _, label, _ in FIGURES for name in COLUMNS]
    rows = [header]
    for corner in corners():
        found = {name: sense_row(outcomes.get((name, "sense", corner))) for name, *_ in AMPLIFIERS}
        rows.append([corner] + [number(found[name][figure], digits) for figure, _, digits in FIGURES
                                for name in COLUMNS])
    offsets = {name: offset_figure(samples_of(outcomes, name, seeds)) for name, *_ in AMPLIFIERS}

    text = ["Latch sense amplifier (extracted netlist) against the current-mirror differential amplifier "
            "(schematic netlist), 100 mV split, 20 fF load, worse of the two data values:"]
    text += table(rows)
    text.append("")
    text.append(f"Offset at {OFFSET_CORNER} only, abs(mean) + 3 sigma over seeds {seeds[0]} to {seeds[-1]}:")
    text += table([["amplifier", "offset mV"]] + [[label, number(offsets[name], 1)] for name, label, *_ in AMPLIFIERS])
    notes = [f"{key[0]} {key[1]} {key[2]}: {value}" for key, value in outcomes.items() if isinstance(value, str)]
    return text + [""] + [f"failed run {note}" for note in notes]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gulrow.compare",
                                     description="Latch and differential sense amplifiers on the same bitline model.")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    args = parser.parse_args(argv)

    start = time.monotonic()
    read_mux = mc.read_mux()
    cells = {name: cells_of(name, read_mux) for name, *_ in AMPLIFIERS}
    with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as pool:
        outcomes = dict(pool.map(simulate, jobs(cells)))
    print("command = make compare")
    print("\n".join(lines(outcomes)).rstrip())
    print(f"seconds = {time.monotonic() - start:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
