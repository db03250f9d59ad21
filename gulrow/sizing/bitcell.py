# ==============================================================================
# bitcell.py  Bitcell pull-down and pull-up width sweeps
# ==============================================================================

import copy
import math
import os
import pathlib
import sys
import time
import tomllib

from .. import margins, snm
from ..blocks import bitcell, bitcell_circuit
from . import common
from .devices import Sweep, base_value, main, points, table

LIMITS  = common.ROOT / "signoff" / "bitcell.limits.toml"
PAIRS   = {"MPD1": "MPD2", "MPU1": "MPU2", "MPG1": "MPG2"}
FS_HOT  = ("fs", 1.08, 125, "typ")  # crossing of Gulrow Architecture, section 7.2
GUARD   = 9.70                      # mV, one sigma of make bitcell-mc RUNS=1000 SEED=0

# figure     kind     bench          corner
RUNS = (
    ("read",     "read",  "read_margin", "fs"),
    ("read_hot", "read",  "read_margin", FS_HOT),
    ("write",    "write", "write_trip",  "sf"),
)
RAISED  = 10.0                      # um, frame height under which the generator never refuses for height
UNDRAWN = "not drawable"
TOML    = "toml"
HEADER  = ("device", "value_um", "toml", "chosen", "read_snm_fs_mv", "read_snm_fs_hot_mv", "write_trip_sf_mv", "area_um2",
           "note")

# ------------------------------------------------------------------------------
# Swept devices
# ------------------------------------------------------------------------------

SWEEPS = (
    Sweep("pull_down_w", "MPD1, MPD2 W", ("MPD1", "MPD2"), "w", (0.30, 0.375, 0.40, 0.45, 0.55, 0.65, 0.80)),
    Sweep("pull_up_w",   "MPU1, MPU2 W", ("MPU1", "MPU2"), "w", (0.15, 0.20, 0.25, 0.30, 0.40)),
)


# ------------------------------------------------------------------------------
# Rows of the specification
# ------------------------------------------------------------------------------

def limits(path=LIMITS):
    """{figure: bound} of the read SNM and write trip minima and the area maximum."""
    specs = {row["name"]: row for row in tomllib.loads(pathlib.Path(path).read_text()).get("spec", [])}
    found = {}
    for figure, name, bound in (("read", "read_snm", "min"), ("write", "write_trip", "min"), ("area", "area", "max")):
        if bound not in specs.get(name, {}):
            raise common.SizingError(f"{path} has no {name} row with a {bound}")
        found[figure] = specs[name][bound]
    return found


# ------------------------------------------------------------------------------
# Figures of one point
# ------------------------------------------------------------------------------

def area(values):
    """(um2 or UNDRAWN, note): the column pitch times the least height at which the generator draws the cell."""
    drawn = copy.deepcopy(values)
    drawn["cell"]["height"] = RAISED
    try:
        placed = bitcell.strips(drawn)
        drawn["cell"]["height"] = bitcell.snap(placed["least"])
        bitcell.build_design(drawn)
    except ValueError as error:
        return UNDRAWN, (str(error) or type(error).__name__).splitlines()[0]
    return placed["width"] * drawn["cell"]["height"], ""


def margin(kind, folder, vdd):
    """The lower of the two stored values' figures (mV) of one bench run folder."""
    try:
        _, values = margins.figures(kind, folder, vdd)
    except (margins.MarginError, snm.SnmError) as error:
        raise common.SizingError(f"{folder}: {error}") from None
    return min(values[stored] for stored in margins.STORED)


def checked(row):
    """The row itself once its figures are numbers and its area a number or UNDRAWN."""
    where = f"{row.get('label', 'point')} {row.get('value', '?')} um"
    for name in ("value", "read", "read_hot", "write") + (() if row.get("area") == UNDRAWN else ("area",)):
        value = row.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise common.SizingError(f"{where}: {name} = {value!r} is not a number")
    return row


# ------------------------------------------------------------------------------
# Chosen point
# ------------------------------------------------------------------------------

def choose(rows, bounds, guard=GUARD):
    """The drawable point that meets the read SNM and write trip rows with the least area.

    The read SNM must clear its row by the guard at fs and at the fs
    crossing, so that a cell one sigma of mismatch down still meets the
    binding row over the whole operating range. Equal areas go to the greater
    read SNM, then to the narrower device, so that the order of the rows
    never decides.
    """
    least = bounds["read"] + guard
    meeting = [row for row in map(checked, rows)
               if row["area"] != UNDRAWN and min(row["read"], row["read_hot"]) >= least and row["write"] >= bounds["write"]]
    return min(meeting, key=lambda row: (round(row["area"], 6), -row["read"], row["value"]), default=None)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate_points(folder, workers=None):
    """Every point of both sweeps on the schematic; ({sweep: [row]}, the toml's sizes, run count)."""
    base = bitcell.load()
    supplies = {name: corner[1] for name, corner in common.corners(LIMITS).items()} | {FS_HOT: FS_HOT[1]}
    swept = {entry.name: points(entry, base) for entry in SWEEPS}
    tomls = {entry.name: base_value(entry, base) for entry in SWEEPS}

    # one point a distinct size set, the toml's shared by both sweeps
    def key(entry, value):
        return TOML if value == tomls[entry.name] else (entry.name, value)

    sizes = {TOML: common.params(base=base, pairs=PAIRS)}
    for entry in SWEEPS:
        for value in swept[entry.name]:
            if key(entry, value) != TOML:
                changes = {device: {entry.key: value} for device in entry.devices}
                sizes[key(entry, value)] = common.params(changes, base, PAIRS)

    jobs = []
    for point, values in sizes.items():
        name = TOML if point == TOML else f"{point[0]}_{point[1]:.3f}"
        cells = common.schematic(base=values, block=bitcell_circuit, pairs=PAIRS)
        for figure, kind, bench, corner in RUNS:
            jobs.append(((point, figure), common.BENCHES / f"{bench}.sp", cells, corner, None,
                         folder / "runs" / name / f"{bench}_{figure}", ()))
    common.run_all(jobs, workers, LIMITS)

    kinds = {figure: kind for figure, kind, _, _ in RUNS}
    found = {point: {} for point in sizes}
    for (point, figure), _, _, corner, _, run_folder, _ in jobs:
        found[point][figure] = margin(kinds[figure], run_folder, supplies[corner])
    for point, values in sizes.items():
        found[point]["area"], found[point]["note"] = area(values)

    results = {}
    for entry in SWEEPS:
        results[entry.name] = [{"label": entry.label, "value": value, "toml": value == tomls[entry.name]}
                               | found[key(entry, value)] for value in swept[entry.name]]
    return results, tomls, len(jobs)


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def area_text(row):
    return UNDRAWN if row["area"] == UNDRAWN else f"{row['area']:.3f}"


def csv_row(row, chosen):
    return (row["label"], f"{row['value']:.3f}", "yes" if row["toml"] else "no", "yes" if row is chosen else "no",
            f"{row['read']:.2f}", f"{row['read_hot']:.2f}", f"{row['write']:.2f}", area_text(row), row["note"])


def point_lines(rows, chosen):
    """The table of every point: device, value, read SNM at fs, write trip at sf, area."""
    cells = [("Device", "Value um", "Read SNM fs mV", "Read SNM fs 1.08 V 125 C mV", "Write trip sf mV", "Area um2", "")]
    for row in rows:
        marks = [mark for mark, wanted in (("toml", row["toml"]), ("chosen", row is chosen[row["label"]])) if wanted]
        cells.append((row["label"], f"{row['value']:.3f}", f"{row['read']:.2f}", f"{row['read_hot']:.2f}",
                      f"{row['write']:.2f}", area_text(row), ", ".join(marks)))
    return table(cells, right=(1, 2, 3, 4, 5))


def chosen_line(entry, row, toml_value):
    if row is None:
        return f"bitcell.{entry.name}.chosen = none (no drawable point meets the rule)"
    moves = "equals the toml size" if row["value"] == toml_value else f"moves the toml size of {toml_value:g} um"
    return (f"bitcell.{entry.name}.chosen = {row['value']:g} um (read SNM fs {row['read']:.2f} mV, at the fs crossing "
            f"{row['read_hot']:.2f} mV, write trip sf "
            f"{row['write']:.2f} mV, area {row['area']:.3f} um2), {moves}")


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def plot(entry, rows, chosen, bounds, folder):
    """Read SNM at fs and write trip at sf on the left axis, area on the right."""
    fig, margin_axis = common.figure()
    fig.set_size_inches(5.6, 3.6)
    area_axis = margin_axis.twinx()
    values = [row["value"] for row in rows]
    margin_axis.plot(values, [row["read"] for row in rows], marker="o", color="tab:blue", label="Read SNM at fs")
    margin_axis.plot(values, [row["read_hot"] for row in rows], marker="o", color="tab:cyan",
                     label="Read SNM at fs 1.08 V 125 C")
    margin_axis.plot(values, [row["write"] for row in rows], marker="s", color="tab:red", label="Write trip at sf")
    margin_axis.axhline(bounds["read"], color="tab:blue", linestyle="-", linewidth=0.8)
    margin_axis.axhline(bounds["write"], color="tab:red", linestyle="--", linewidth=0.8)
    for limit, text, colour in ((bounds["read"], f"read SNM row {bounds['read']:g} mV", "tab:blue"),
                                (bounds["write"], f"write trip stretch {bounds['write']:g} mV", "tab:red")):
        margin_axis.annotate(text, (0.0, limit), xycoords=("axes fraction", "data"), textcoords="offset points",
                             xytext=(3, 2), fontsize=7, color=colour)
    shown = [bounds["read"], bounds["write"]] + [row[figure] for row in rows for figure in ("read", "read_hot", "write")]
    span = max(shown) - min(shown)
    margin_axis.set_ylim(min(shown) - 0.25 * span, max(shown) + 0.1 * span)
    margin_axis.set_ylabel("Margin (mV)")
    margin_axis.set_xlabel(f"{entry.label} (um)")

    drawn = [row for row in rows if row["area"] != UNDRAWN]
    area_axis.plot([row["value"] for row in drawn], [row["area"] for row in drawn], marker="^", color="tab:green",
                   label="Area")
    area_axis.set_ylabel("Area (um2)", color="tab:green")
    for row in rows:
        if row["area"] == UNDRAWN:
            area_axis.plot([row["value"]], [0.05], "x", color="tab:green", markersize=9,
                           transform=area_axis.get_xaxis_transform())
            area_axis.annotate(UNDRAWN, (row["value"], 0.08), xycoords=("data", "axes fraction"), fontsize=7,
                               color="tab:green", ha="center")

    toml = next(row for row in rows if row["toml"])
    margin_axis.axvline(toml["value"], color="grey", linestyle=":", linewidth=0.8)
    margin_axis.annotate(f"toml {toml['value']:g} um", (toml["value"], 1.0), xycoords=("data", "axes fraction"),
                         textcoords="offset points", xytext=(3, -10), fontsize=7)
    if chosen is not None:
        for figure, marker in (("read", "o"), ("read_hot", "o"), ("write", "s")):
            margin_axis.plot([chosen["value"]], [chosen[figure]], marker=marker, markersize=12, markerfacecolor="none",
                             color="black")
        margin_axis.annotate(f"chosen {chosen['value']:g} um", (chosen["value"], chosen["read"]),
                             textcoords="offset points", xytext=(8, 5), fontsize=7)

    lines = margin_axis.get_legend_handles_labels()
    areas = area_axis.get_legend_handles_labels()
    margin_axis.legend(lines[0] + areas[0], lines[1] + areas[1], fontsize=7, ncol=3, loc="upper center",
                       bbox_to_anchor=(0.5, -0.16))
    margin_axis.set_title(f"{entry.label}: read SNM, write trip and area, schematic", fontsize=9)
    fig.tight_layout()
    path = folder / f"{entry.name}.png"
    fig.savefig(path, bbox_inches="tight")

    import matplotlib.pyplot as plt
    plt.close("all")
    return path


# ------------------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------------------

def run(out=common.OUT, workers=None):
    """Pull-down and pull-up width sweeps with the chosen point of each; report lines."""
    start = time.monotonic()
    folder = pathlib.Path(out) / "bitcell"
    folder.mkdir(parents=True, exist_ok=True)
    bounds = limits()
    results, tomls, count = simulate_points(folder, workers)
    chosen = {entry.label: choose(results[entry.name], bounds) for entry in SWEEPS}

    rows = []
    for entry in SWEEPS:
        entry_rows = [csv_row(row, chosen[entry.label]) for row in results[entry.name]]
        common.write_csv(folder / f"{entry.name}.csv", HEADER, entry_rows)
        plot(entry, results[entry.name], chosen[entry.label], bounds, folder)
        rows += entry_rows
    common.write_csv(folder / "points.csv", HEADER, rows)

    every = [row for entry in SWEEPS for row in results[entry.name]]
    lines = [
        f"bitcell.points = {len(every) - len(SWEEPS) + 1} "
        f"({', '.join(f'{entry.label} {len(results[entry.name])}' for entry in SWEEPS)}, the toml's point shared)",
        f"bitcell.runs = {count} (read_margin at fs and at fs 1.08 V 125 C, write_trip at sf, schematic, {workers or os.cpu_count()} workers)",
        f"bitcell.rule = least area among the drawable points with read SNM at fs and at fs 1.08 V 125 C of at least "
        f"{bounds['read']:g} + {GUARD:g} mV (one sigma of the 1000-run read margin) and write trip at sf of at least "
        f"{bounds['write']:g} mV, then the greatest read SNM at fs",
        f"bitcell.area_row = at most {bounds['area']:g} um2 (stretch), met by "
        f"{sum(row['area'] != UNDRAWN and row['area'] <= bounds['area'] for row in every)} points",
    ]
    for entry in SWEEPS:
        lines.append(chosen_line(entry, chosen[entry.label], tomls[entry.name]))
        refused = [row for row in results[entry.name] if row["area"] == UNDRAWN]
        lines.append(f"bitcell.{entry.name}.not_drawable = "
                     + ("; ".join(f"{row['value']:g} um ({row['note']})" for row in refused) or "none"))
    lines.append("Every point on the schematic, each figure the lower of the two stored values:")
    lines += point_lines(every, chosen)
    lines.append(f"bitcell.csv = {folder / 'points.csv'}")
    lines.append(f"bitcell.plots = {', '.join(f'{entry.name}.png' for entry in SWEEPS)} under {folder}")
    return lines + [f"bitcell.seconds = {time.monotonic() - start:.0f}"]


if __name__ == "__main__":
    sys.exit(main(run, "bitcell", "Bitcell pull-down and pull-up widths against read SNM, write trip and area."))
