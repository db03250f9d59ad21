# ==============================================================================
# crossings.py  Sense bench at the corner crossings
# ==============================================================================

import argparse
import concurrent.futures
import os
import sys

from . import mc, spice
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gulrow.crossings", description="Sense bench of the extracted cell at the corner crossings.")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    args = parser.parse_args(argv)

    cells = mc.extracted()
    folder = mc.ROOT / "build" / "crossings"
    with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as pool:
        results = dict(pool.map(one, CROSSINGS, [cells] * len(CROSSINGS), [folder] * len(CROSSINGS)))

    print("command = make crossings")
    missed = 0
    for name, process, vdd, temp, passives in CROSSINGS:
        figures = results[name]
        marks = verdict(figures)
        missed += sum(not met for _, met in marks.values())
        text = "  ".join(f"{key} {value:.2f} {'met' if met else 'missed'}" for key, (value, met) in marks.items())
        print(f"{name:12s} {process} {vdd:.2f} V {temp:4d} C {passives}  {text}  static_na {figures['static_na']:.2f}  glitch_v {figures['glitch_v']:.4f}  bitline_fj {figures['bitline_fj']:.2f}")
    print(f"missed = {missed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
