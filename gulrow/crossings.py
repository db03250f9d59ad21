# ==============================================================================
# crossings.py  Sense amplifier and bitcell benches at the corner crossings
# ==============================================================================

import argparse
import concurrent.futures
import os
import sys

from . import bitcell_mc, margins, mc, snm, spice
from .sizing import common, devices

BENCH = mc.ROOT / "benches" / "sense.sp"
FAILED = 999.0
LIMITS = {"delay_ps": 300.0, "energy_fj": 80.0}     # the static row holds at 27 C, which no crossing is

# name                  process  vdd    temp  passives
CROSSINGS = [
    ("ss_cold",         "ss",    1.08,  -40,  "wcs"),
    ("ff_hot_low",      "ff",    1.08,  125,  "bcs"),
    ("ff_wcs",          "ff",    1.32,  -40,  "wcs"),
    ("ss_bcs",          "ss",    1.08,  125,  "bcs"),
]


# Bitcell crossings of Gulrow Architecture, section 7.2
BITCELL_CROSSINGS = [
    ("fs_hot_low",      "fs",    1.08,  125,  "typ"),
    ("sf_cold_low",     "sf",    1.08,  -40,  "typ"),
]

# bench        figure kind  row            least  kind of row
BITCELL_ROWS = [
    ("butterfly",   "hold",  "hold_snm",    400.0, "stretch"),
    ("read_margin", "read",  "read_snm",    150.0, "binding"),
    ("write_trip",  "write", "write_trip",  300.0, "stretch"),
]


class CrossingError(RuntimeError):
    pass


def worst(figures, name, where):
    """The greater of the two data values, by the sizing flow's picker; a missing value fails."""
    try:
        value = devices.worse(figures.get(name, []), name)
    except common.SizingError as error:
        raise CrossingError(f"{where}: {error}") from None
    if value == devices.FAILED:
        raise CrossingError(f"{where}: {len(figures.get(name, []))} values of {name}, not two")
    return value


def verdict(figures):
    """{figure: (worst, met)} against the rows' limits; a 999 delay is never met."""
    found = {}
    for name, limit in LIMITS.items():
        value = figures[name]
        found[name] = (value, value < FAILED and value <= limit)
    return found


def one(crossing, cells, folder):
    name, process, vdd, temp, passives = crossing
    text = spice.deck(BENCH, cells, process, {"vdd": vdd, "split": 0.1, "cload": "20f"}, temp, passives=passives)
    figures = spice.run(text, folder / name)
    return name, {key: worst(figures, key, name) for key in (*LIMITS, "static_na", "glitch_v", "bitline_fj")}


def sense_lines(results):
    """Report lines of the sense bench at the crossings."""
    lines, missed = [], 0
    for name, process, vdd, temp, passives in CROSSINGS:
        figures = results[name]
        marks = verdict(figures)
        missed += sum(not met for _, met in marks.values())
        text = "  ".join(f"{key} {value:.2f} {'met' if met else 'missed'}" for key, (value, met) in marks.items())
        lines.append(f"{name:12s} {process} {vdd:.2f} V {temp:4d} C {passives}  {text}  static_na {figures['static_na']:.2f}  glitch_v {figures['glitch_v']:.4f}  bitline_fj {figures['bitline_fj']:.2f}")
    return lines + [f"missed = {missed}"]


# ------------------------------------------------------------------------------
# Bitcell
# ------------------------------------------------------------------------------

def lower(values, where):
    """The lower of the two stored values; any other count fails."""
    if len(values) != 2:
        raise CrossingError(f"{where}: {len(values)} stored values, not two")
    return min(values)


def bitcell_verdict(figures):
    """{row: (figure, met)} of one crossing's {row: lower value in mV}."""
    return {row: (figures[row], figures[row] >= least) for _, _, row, least, _ in BITCELL_ROWS}


def bitcell_one(job):
    """(crossing, row, lower value) of one bitcell bench at one crossing."""
    crossing, bench, kind, row, cells, folder = job
    name, process, vdd, temp, passives = crossing
    where = folder / f"{name}_{bench}"
    text = spice.deck(mc.ROOT / "benches" / f"{bench}.sp", cells, process, {"vdd": vdd}, temp, passives=passives)
    spice.run(text, where)
    try:
        _, values = margins.figures(kind, where, vdd)
    except (margins.MarginError, snm.SnmError) as error:
        raise CrossingError(f"{name} {bench}: {error}") from None
    return name, row, lower(list(values.values()), f"{name} {bench}")


def bitcell_jobs(cells, folder):
    return [(crossing, bench, kind, row, cells, folder)
            for crossing in BITCELL_CROSSINGS for bench, kind, row, _, _ in BITCELL_ROWS]


def bitcell_lines(outcomes):
    """Report lines and the count of missed binding and stretch rows."""
    found = {}
    for name, row, value in outcomes:
        found.setdefault(name, {})[row] = value
    lines, missed = [], {"binding": 0, "stretch": 0}
    for name, process, vdd, temp, passives in BITCELL_CROSSINGS:
        marks = bitcell_verdict(found[name])
        for _, _, row, _, kind in BITCELL_ROWS:
            missed[kind] += not marks[row][1]
        text = "  ".join(f"{row} {value:.2f} {'met' if met else 'missed'}" for row, (value, met) in marks.items())
        lines.append(f"bitcell {name:12s} {process} {vdd:.2f} V {temp:4d} C {passives}  {text}")
    lines += [f"bitcell_missed_binding = {missed['binding']}", f"bitcell_missed_stretch = {missed['stretch']}"]
    return lines, missed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gulrow.crossings", description="Benches of the extracted sense amplifier and bitcell at the corner crossings.")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--parts", nargs="+", choices=("sense", "bitcell"), default=("sense", "bitcell"))
    args = parser.parse_args(argv)

    folder = mc.ROOT / "build" / "crossings"
    print("command = make crossings" + ("" if len(args.parts) == 2 else f" PARTS={args.parts[0]}"))
    with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as pool:
        if "sense" in args.parts:
            cells = mc.extracted() + "\n" + mc.read_mux()
            results = dict(pool.map(one, CROSSINGS, [cells] * len(CROSSINGS), [folder] * len(CROSSINGS)))
            print("\n".join(sense_lines(results)))
        if "bitcell" in args.parts:
            outcomes = list(pool.map(bitcell_one, bitcell_jobs(bitcell_mc.extracted(), folder / "bitcell")))
            print("\n".join(bitcell_lines(outcomes)[0]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
