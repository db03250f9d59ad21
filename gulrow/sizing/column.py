# ==============================================================================
# column.py  Read mux, precharge and write path sweeps
# ==============================================================================

import concurrent.futures
import copy
import dataclasses
import math
import os
import pathlib
import statistics
import sys
import time
import tomllib

from .. import column as column_bench, mc, spice
from ..blocks import bitcell, bitcell_circuit, column_mux, column_mux_circuit, precharge, precharge_circuit
from ..blocks import sense_amp, sense_amp_circuit, write_driver, write_driver_circuit
from . import common, offset_area
from .devices import base_value, main, points, table

LIMITS        = column_bench.LIMITS
COLUMN_BENCH  = column_bench.BENCH
OFFSET_CORNER = "tt"
COLUMN_CORNER = "ss"
SEEDS         = tuple(range(1, 11))
TOML          = "toml"

RAISED        = 10.0                # um, frame height under which no generator refuses for height
UNDRAWN       = "not drawable"
NOT_DRAWN     = "not drawn yet"
FAILED        = "failed"

# ------------------------------------------------------------------------------
# Rule
# ------------------------------------------------------------------------------

MARGIN        = 0.20                # of the limit, for the precharge time, write level and split
WRITE_LEVEL   = 0.1                 # V, Gulrow Architecture, section 7.3
CELL_SIGMA    = 11.15               # mV, offset sigma of make mc RUNS=1000 SEED=0
ADDED         = 0.5                 # mV, most that the read mux may add to abs(mean) + 3 sigma
SHARE_MAX     = math.sqrt((CELL_SIGMA + ADDED / 3) ** 2 - CELL_SIGMA ** 2)

# figure         bound   margin applies   printed as
RULES = {
    "precharge":   ("max", True,  "precharge time at ss (ps)"),
    "write_level": ("max", True,  "write level at ss (V)"),
    "split":       ("min", True,  "split at ss (mV)"),
    "errors":      ("max", False, "misreads at ss"),
    "resolve":     ("max", True,  "resolve time at ss (ps)"),
    "fight":       ("max", True,  "read-mux current during a write at ss (uA)"),
    "share":       ("max", False, "read-mux share of the offset at tt (mV)"),
}

# ------------------------------------------------------------------------------
# Pelgrom estimate of the read mux's share
# ------------------------------------------------------------------------------
# The capacitances are those of one sg13_lv_pmos of 1 um by 0.13 um at the
# kit's tt operating point with the gate at 0 V and the other pins at 1.2 V.
# The channel capacitance grows by 4.8% for 2 nm of length, so the length
# spread of the kit dominates the threshold spread in the charge that each
# mux device leaves on its sense node as it turns off.

CHANNEL       = 0.583               # fF/um, gate to channel
LENGTHWISE    = 0.0139              # fF/um for each nm of gate length
OVERLAP       = 0.528               # fF/um, gate overlap of the sense-node side
JUNCTION      = 0.385               # fF/um, junction of the sense-node side
THRESHOLD     = 0.440               # V
NODE          = 11.0                # fF, sense node without the mux (Gulrow Architecture, section 3.2)
MUX_LENGTH    = 0.13                # um
PMOS_NAMES = {
    "pmos_vt": ("sg13g2_lv_pmos_delvto_mm", 1e3),   # V um to mV um
    "pmos_dw": ("sg13g2_lv_pmos_dw_mm",     1e9),   # m to nm
    "pmos_dl": ("sg13g2_lv_pmos_dl_mm",     1e9),   # m to nm
}
TERMS = ("length", "threshold", "width")


def pelgrom(w, model, vdd):
    """Sigma (mV) of the split that the read-mux pair leaves on the sense nodes, by term, with the total.

    Half of each device's channel charge goes to its sense node when SEL_N
    rises, and the spread of that charge comes from the kit's length, width
    and threshold spreads.
    """
    for name, value in (("w", w), ("vdd", vdd)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise common.SizingError(f"read-mux estimate: {name} = {value!r} is not a positive number")
    swing = vdd - THRESHOLD
    charges = {                                                              # aC
        "length":    w * LENGTHWISE * model["pmos_dl"] * swing * 1e3,
        "threshold": w * CHANNEL * model["pmos_vt"] / math.sqrt(w * MUX_LENGTH),
        "width":     CHANNEL * swing * model["pmos_dw"],
    }
    node = NODE + w * (OVERLAP + JUNCTION)
    rows = {name: math.sqrt(2) * charge / 2 / node for name, charge in charges.items()}
    return rows | {"total": math.sqrt(sum(rows[name] ** 2 for name in TERMS)), "node_ff": node}


# ------------------------------------------------------------------------------
# Swept devices
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Sweep:
    name: str                       # file stem and report key
    label: str                      # devices and size as printed
    block: str                      # cell whose parameter file holds them
    devices: tuple                  # every device that takes the swept size
    key: str                        # "w" or "l"
    values: tuple                   # um, the toml's size is added
    figure: str                     # figure of the column bench that the rule reads


READ_MUX = ("MPR0", "MPRB0", "MPR1", "MPRB1")
MUX_WIDTHS = (0.5, 0.75, 1.0, 1.25, 1.5)

SWEEPS = (
    Sweep("precharge_pair_w", "MPP1, MPP2 W", "precharge", ("MPP1", "MPP2"), "w",
          (0.15, 0.2, 0.3, 0.4, 0.5, 0.6), "precharge"),
    Sweep("precharge_equaliser_w", "MPE W", "precharge", ("MPE",), "w", (0.15, 0.2, 0.3, 0.4), "precharge"),
    Sweep("write_mux_w", "MNW0, MNWB0, MNW1, MNWB1 W", "column_mux", ("MNW0", "MNWB0", "MNW1", "MNWB1"), "w",
          (0.15, 0.3, 0.45, 0.6, 0.8), "write_level"),
    Sweep("write_nand_w", "MNA1, MNA2, MNB1, MNB2 W", "write_driver", ("MNA1", "MNA2", "MNB1", "MNB2"), "w",
          (0.5, 0.6, 0.75, 0.9, 1.0, 1.25), "write_level"),
    Sweep("read_mux_w", "MPR0, MPRB0, MPR1, MPRB1 W", "column_mux", READ_MUX, "w", MUX_WIDTHS, "split"),
)

BLOCKS = {
    "sense_amp":    (sense_amp, sense_amp_circuit),
    "bitcell":      (bitcell, bitcell_circuit),
    "precharge":    (precharge, precharge_circuit),
    "column_mux":   (column_mux, column_mux_circuit),
    "write_driver": (write_driver, write_driver_circuit),
}


def figures_of(entry):
    """The figures that the rule of a sweep reads."""
    return (entry.figure, "errors", "fight", "resolve") + (("share",) if entry.devices == READ_MUX else ())


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

def limits(path=LIMITS, bench=COLUMN_BENCH):
    """{figure: limit} of every figure that a rule reads."""
    specs = {row["name"]: row for row in tomllib.loads(pathlib.Path(path).read_text()).get("spec", [])}
    for name, bound in (("split", "min"), ("errors", "max"), ("mux_fight", "max")):
        if bound not in specs.get(name, {}):
            raise common.SizingError(f"{path} has no {name} row with a {bound}")
    found = {"split": specs["split"]["min"], "errors": specs["errors"]["max"], "fight": specs["mux_fight"]["max"],
             "write_level": WRITE_LEVEL, "share": SHARE_MAX}
    if pathlib.Path(bench).is_file():
        try:
            found["precharge"] = round(column_bench.phase("t_pch", bench=bench) * 1e12, 6)
            found["resolve"] = round(column_bench.phase("t_sense", bench=bench) * 1e12, 6)
        except column_bench.ColumnError as error:
            raise common.SizingError(str(error)) from None
    return found


def line(figure, bounds):
    """The value that a point must reach: the limit moved by the margin where the rule has one."""
    bound, margined, _ = RULES[figure]
    limit = bounds[figure]
    if not margined:
        return limit
    return limit * (1 - MARGIN) if bound == "max" else limit * (1 + MARGIN)


def meets(row, figure, bounds):
    value = row[figure]
    if value == FAILED:
        return False
    return value <= line(figure, bounds) if RULES[figure][0] == "max" else value >= line(figure, bounds)


# ------------------------------------------------------------------------------
# Chosen point
# ------------------------------------------------------------------------------

def number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def checked(row, names):
    """The row itself once its width, its figures and its area are readable."""
    where = f"{row.get('label', 'point')} {row.get('value', '?')} um"
    for name in ("value",) + tuple(names):
        value = row.get(name)
        if not number(value) and not (name != "value" and value == FAILED):
            raise common.SizingError(f"{where}: {name} = {value!r} is not a number")
    if row.get("area") not in (UNDRAWN, NOT_DRAWN) and not number(row.get("area")):
        raise common.SizingError(f"{where}: area = {row.get('area')!r} is not a number")
    return row


def choose(rows, names, bounds):
    """The point of least area that meets every named figure's line, or None.

    Where no cell is drawn yet every area counts alike, so the narrowest
    device wins, as it does between equal areas.
    """
    meeting = [row for row in (checked(row, names) for row in rows)
               if row["area"] != UNDRAWN and all(meets(row, name, bounds) for name in names)]
    return min(meeting, key=lambda row: (0.0 if row["area"] == NOT_DRAWN else round(row["area"], 6), row["value"]),
               default=None)


def rule_text(names, bounds):
    parts = []
    for name in names:
        bound, margined, printed = RULES[name]
        sign = "<=" if bound == "max" else ">="
        extra = f" ({'+' if bound == 'min' else '-'}{MARGIN:.0%} of {bounds[name]:g})" if margined else ""
        parts.append(f"{printed} {sign} {line(name, bounds):g}{extra}")
    return ", ".join(parts)


# ------------------------------------------------------------------------------
# Area
# ------------------------------------------------------------------------------

def area(block, values):
    """(um2, UNDRAWN or NOT_DRAWN; note): the cell width times the least height at which its generator draws it."""
    if not hasattr(block, "build_design"):
        return NOT_DRAWN, f"no layout generator of {values['cell']['name']} yet"
    drawn = copy.deepcopy(values)
    drawn["cell"]["height"] = RAISED
    try:
        placed = block.strips(drawn)
        drawn["cell"]["height"] = bitcell.snap(placed["least"])
        block.build_design(drawn)
    except ValueError as error:
        return UNDRAWN, (str(error) or type(error).__name__).splitlines()[0]
    return placed["width"] * drawn["cell"]["height"], ""


def area_text(value):
    return value if value in (UNDRAWN, NOT_DRAWN) else f"{value:.3f}"


# ------------------------------------------------------------------------------
# Read-mux share of the offset
# ------------------------------------------------------------------------------

def search(job):
    """One offset search: ((width, seed, mux_mm), folder, cells) to (key, offset in mV)."""
    key, folder, cells = job
    width, seed, mismatch = key
    process, vdd, temp, passives = common.corners()[OFFSET_CORNER]
    values = {"vdd": vdd, "mux_w": f"{width:g}u", "mux_mm": mismatch}
    text = spice.deck(common.BENCHES / "offset.sp", cells, process, values, temp, seed=seed, passives=passives)
    return key, offset_area.offset(spice.run(text, folder, may_fail=mc.MAY_FAIL), f"{folder}")


def share(samples, seeds=SEEDS):
    """Sigma and mean (mV) of the per-seed shift that the mux's own draws add, from {seed: (without, with)}."""
    if sorted(samples) != sorted(seeds):
        missing = sorted(set(seeds) - set(samples))
        raise common.SizingError(f"offsets of seeds {sorted(samples)} do not match the seeds asked for (missing {missing})")
    for seed, pair in samples.items():
        if not isinstance(pair, (tuple, list)) or len(pair) != 2 or not all(map(number, pair)):
            raise common.SizingError(f"seed {seed}: offsets {pair!r} are not two numbers")
    failed = sorted(seed for seed, pair in samples.items() if mc.FAILED in pair)
    if failed:
        return {"share": FAILED, "shift": FAILED, "failed": failed}
    shifts = [samples[seed][1] - samples[seed][0] for seed in sorted(samples)]
    return {"share": statistics.stdev(shifts), "shift": statistics.mean(shifts), "failed": []}


def simulate_offsets(folder, workers):
    """Offset of every seed with and without the mux's draws at each width; ({width: share}, {width: samples})."""
    cells = common.schematic()
    jobs = [((width, seed, mismatch), folder / f"w{width:.3f}" / f"seed_{seed}_mm{mismatch}", cells)
            for width in MUX_WIDTHS for seed in SEEDS for mismatch in (0, 1)]
    found = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        for (width, seed, mismatch), value in pool.map(search, jobs):
            found.setdefault(width, {}).setdefault(seed, [None, None])[mismatch] = value
    samples = {width: {seed: tuple(pair) for seed, pair in seeds.items()} for width, seeds in found.items()}
    return {width: share(samples[width]) for width in MUX_WIDTHS}, samples, len(jobs)


# ------------------------------------------------------------------------------
# Column bench
# ------------------------------------------------------------------------------

def changes_of(entry, value):
    """{block: {device: {key: value}}} of one point of a sweep."""
    return {entry.block: {device: {entry.key: value} for device in entry.devices}}


def cells(changes=None):
    """Schematic subcircuits of every cell of the column bench, with {block: {device: {key: value}}} applied."""
    texts = []
    for name, (block, circuit) in BLOCKS.items():
        values = common.params((changes or {}).get(name), block.load(), {})
        texts.append(common.schematic(base=values, block=circuit, pairs={}))
    return "\n".join(texts)


# figure         summary of the column bench
SUMMARY = {
    "precharge":   "precharge",
    "split":       "split_mv",
    "write_level": "write_v",
    "errors":      "errors",
    "fight":       "mux_ua",
    "resolve":     "resolve",
    "sel_guard":   "sel_guard",
    "write_guard": "we_guard",
}


def column_figures(figures, where):
    """Worst precharge time, split and write level, misreads, mux fight and guards of one column bench run."""
    try:
        found = column_bench.summary(figures, where)
    except column_bench.ColumnError as error:
        raise common.SizingError(str(error)) from None
    return {figure: found[name] for figure, name in SUMMARY.items()}


def simulate_column(folder, workers):
    """Every point of every sweep on the column bench; ({sweep: [row]}, the toml's sizes, run count)."""
    swept, tomls, sizes = {}, {}, {TOML: None}
    for entry in SWEEPS:
        base = BLOCKS[entry.block][0].load()
        swept[entry.name] = points(entry, base)
        tomls[entry.name] = base_value(entry, base)
        for value in swept[entry.name]:
            if value != tomls[entry.name]:
                sizes[(entry.name, value)] = changes_of(entry, value)

    jobs = []
    for point, changed in sizes.items():
        name = TOML if point == TOML else f"{point[0]}_{point[1]:.3f}"
        jobs.append((point, COLUMN_BENCH, column_bench.named(cells(changed)), COLUMN_CORNER, None, folder / "runs" / name, ()))
    outcomes = common.run_all(jobs, workers, LIMITS)
    found = {point: column_figures(outcomes[point], f"{folder / 'runs'} {point}") for point in sizes}

    results = {}
    for entry in SWEEPS:
        block = BLOCKS[entry.block][0]
        rows = []
        for value in swept[entry.name]:
            point = TOML if value == tomls[entry.name] else (entry.name, value)
            size, note = area(block, common.params(changes_of(entry, value)[entry.block], block.load(), {}))
            rows.append({"label": entry.label, "value": value, "toml": value == tomls[entry.name], "area": size,
                         "note": note} | found[point])
        results[entry.name] = rows
    return results, tomls, len(jobs)


def together_sizes(chosen, tomls, kept=None):
    """{sweep name: width} of every chosen size at once, the toml's where a sweep chose nothing or is kept."""
    return {entry.name: tomls[entry.name] if chosen[entry.label] is None or entry.name == kept
            else chosen[entry.label]["value"] for entry in SWEEPS}


def simulate_together(chosen, tomls, folder, workers):
    """The column bench with every chosen size at once, and once more for each sweep kept at its toml size.

    The sweeps move one group at a time, so these runs show whether the
    chosen sizes hold together.
    """
    jobs, areas = [], {}
    for kept in (None,) + tuple(entry.name for entry in SWEEPS):
        changes = together_changes(together_sizes(chosen, tomls, kept))
        areas[kept] = pair_area(changes)
        name = "together" if kept is None else f"together_but_{kept}"
        jobs.append((kept, COLUMN_BENCH, column_bench.named(cells(changes)), COLUMN_CORNER, None, folder / "runs" / name, ()))
    found = common.run_all(jobs, workers, LIMITS)
    return {kept: column_figures(found[kept], f"{folder / 'runs'} {kept or 'together'}") | {"area": areas[kept]}
            for kept, *_ in jobs}


def together_changes(widths):
    """{block: {device: {key: value}}} of one width for each sweep."""
    changes = {}
    for entry in SWEEPS:
        for block, devices in changes_of(entry, widths[entry.name]).items():
            changes.setdefault(block, {}).update(devices)
    return changes


# cell            cells of one column pair
PAIR = {
    "precharge":    2,
    "column_mux":   1,
    "write_driver": 1,
}


def pair_area(changes):
    """Drawn area (um2) of the periphery of one column pair, or the first cell's reason for having none."""
    total = 0.0
    for name, count in PAIR.items():
        block = BLOCKS[name][0]
        found, note = area(block, common.params(changes.get(name), block.load(), {}))
        if found in (UNDRAWN, NOT_DRAWN):
            return f"{found} ({note})"
        total += count * found
    return total


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def figure_text(value, digits):
    return value if value == FAILED else f"{value:.{digits}f}"


HEADER = ("device", "value_um", "toml", "chosen", "precharge_ss_ps", "split_ss_mv", "write_level_ss_v", "errors_ss",
          "mux_fight_ss_ua", "resolve_ss_ps", "sel_guard_ss_ps", "write_guard_ss_ps", "share_tt_mv", "pelgrom_tt_mv", "area_um2",
          "note")


def csv_row(row, chosen):
    return (row["label"], f"{row['value']:.3f}", "yes" if row["toml"] else "no", "yes" if row is chosen else "no",
            f"{row['precharge']:.1f}", f"{row['split']:.2f}", f"{row['write_level']:.4f}", f"{row['errors']:g}",
            f"{row['fight']:.3f}", f"{row['resolve']:.1f}", f"{row['sel_guard']:.0f}", f"{row['write_guard']:.0f}",
            figure_text(row["share"], 3) if "share" in row else "",
            f"{row['pelgrom']:.3f}" if "pelgrom" in row else "", area_text(row["area"]), row["note"])


def point_lines(rows, chosen):
    """The table of every point of the column bench."""
    grid = [("Device", "Value um", "Precharge ss ps", "Split ss mV", "Write level ss V", "Errors", "Fight ss uA",
             "Area um2", "")]
    for row in rows:
        marks = [mark for mark, wanted in (("toml", row["toml"]), ("chosen", row is chosen.get(row["label"])))
                 if wanted]
        grid.append((row["label"], f"{row['value']:.3f}", f"{row['precharge']:.1f}", f"{row['split']:.2f}",
                     f"{row['write_level']:.4f}", f"{row['errors']:g}", f"{row['fight']:.3f}", area_text(row["area"]),
                     ", ".join(marks)))
    return table(grid, right=(1, 2, 3, 4, 5, 6))


def share_lines(shares, estimates, toml_value):
    """The table of the read mux's share of the offset beside its estimate."""
    grid = [("Read mux W um", "Share tt mV", "Mean shift mV", "Pelgrom mV", "Share / Pelgrom", "")]
    for width in MUX_WIDTHS:
        found, estimate = shares[width], estimates[width]["total"]
        ratio = "" if found["share"] == FAILED else f"{found['share'] / estimate:.2f}"
        note = f"searches failed for seeds {found['failed']}" if found["failed"] else ""
        grid.append((f"{width:.3f}", figure_text(found["share"], 3), figure_text(found["shift"], 3),
                       f"{estimate:.3f}", ratio, ", ".join(filter(None, ("toml" if width == toml_value else "", note)))))
    return table(grid, right=(0, 1, 2, 3, 4))


DIGITS = {"write_level": 4, "fight": 3, "share": 3}


def chosen_line(entry, row, toml_value):
    key = f"column.{entry.name}.chosen"
    if row is None:
        return f"{key} = none (no point meets the rule)"
    moves = "equals the toml size" if row["value"] == toml_value else f"moves the toml size of {toml_value:g} um"
    found = ", ".join(f"{RULES[name][2]} {figure_text(row[name], DIGITS.get(name, 1))}" for name in figures_of(entry))
    return f"{key} = {row['value']:g} um ({found}, area {area_text(row['area'])}), {moves}"


TOGETHER = ("precharge", "write_level", "split", "errors", "fight", "resolve")


def together_line(found, bounds, kept=None, tomls=None):
    """The figures of the chosen sizes at once (one sweep kept at its toml size) against every line of the rules."""
    key = "column.together" + (f"_but_{kept}" if kept else "")
    missed = [RULES[name][2] for name in TOGETHER if not meets(found, name, bounds)]
    figures = ", ".join(f"{RULES[name][2]} {figure_text(found[name], DIGITS.get(name, 1))}" for name in TOGETHER)
    verdict = "meets every line" if not missed else f"misses the line of {', '.join(missed)}"
    sizes = "every chosen size at once" if not kept else f"the chosen sizes with {kept} kept at {tomls[kept]:g} um"
    drawn = found.get("area")
    size = "" if drawn is None else f", pair area {drawn if isinstance(drawn, str) else f'{drawn:.3f} um2'}"
    return f"{key} = {sizes}: {figures}{size}; {verdict}"


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def plot(entry, rows, chosen, bounds, folder):
    """The rule's figure against the width with its limit and line, and the area where a cell is drawn."""
    fig, axis = common.figure()
    fig.set_size_inches(5.6, 3.6)
    values = [row["value"] for row in rows]
    shown = [row[entry.figure] for row in rows]
    printed = RULES[entry.figure][2]
    axis.plot(values, shown, marker="o", color="tab:blue", label=printed[0].upper() + printed[1:])
    axis.axhline(bounds[entry.figure], color="tab:red", linewidth=0.8, label=f"limit {bounds[entry.figure]:g}")
    axis.axhline(line(entry.figure, bounds), color="tab:red", linestyle="--", linewidth=0.8,
                 label=f"rule {line(entry.figure, bounds):g} ({MARGIN:.0%} margin)")
    axis.set_xlabel(f"{entry.label} (um)")
    axis.set_ylabel(printed[0].upper() + printed[1:])

    drawn = [row for row in rows if row["area"] not in (UNDRAWN, NOT_DRAWN)]
    if drawn:
        area_axis = axis.twinx()
        area_axis.plot([row["value"] for row in drawn], [row["area"] for row in drawn], marker="^", color="tab:green",
                       label="Area")
        area_axis.set_ylabel("Area (um2)", color="tab:green")
    if len(drawn) < len(rows):
        text = NOT_DRAWN if all(row["area"] == NOT_DRAWN for row in rows) else "some points not drawable"
        axis.annotate(f"area: {text}", (0.02, 0.04), xycoords="axes fraction", fontsize=7, color="tab:green")

    misread = [row for row in rows if row["errors"]]
    if misread:
        axis.plot([row["value"] for row in misread], [row[entry.figure] for row in misread], "x", color="black",
                  markersize=9, label="misreads")
    toml = next(row for row in rows if row["toml"])
    axis.axvline(toml["value"], color="grey", linestyle=":", linewidth=0.8)
    axis.annotate(f"toml {toml['value']:g} um", (toml["value"], 1.0), xycoords=("data", "axes fraction"),
                  textcoords="offset points", xytext=(3, -10), fontsize=7)
    if chosen is not None:
        axis.plot([chosen["value"]], [chosen[entry.figure]], "o", markersize=13, markerfacecolor="none", color="black")
        axis.annotate(f"chosen {chosen['value']:g} um", (chosen["value"], chosen[entry.figure]),
                      textcoords="offset points", xytext=(8, 6), fontsize=7)
    axis.legend(fontsize=7, loc="best")
    axis.set_title(f"{entry.label}: {printed}, schematic column bench", fontsize=9)
    fig.tight_layout()
    path = folder / f"{entry.name}.png"
    fig.savefig(path, bbox_inches="tight")

    import matplotlib.pyplot as plt
    plt.close("all")
    return path


def plot_share(shares, estimates, rows, chosen, bounds, folder):
    """Read mux share of the offset at tt beside its estimate, and the split at ss where the bench ran."""
    fig, axis = common.figure()
    fig.set_size_inches(5.6, 3.6)
    measured = [width for width in MUX_WIDTHS if shares[width]["share"] != FAILED]
    axis.plot(measured, [shares[width]["share"] for width in measured], "o", color="tab:blue",
              label=f"share, offset bench at tt, {len(SEEDS)} seeds")
    axis.plot(MUX_WIDTHS, [estimates[width]["total"] for width in MUX_WIDTHS], color="tab:blue", linestyle="--",
              linewidth=1, label="Pelgrom estimate")
    axis.axhline(bounds["share"], color="tab:blue", linewidth=0.8, linestyle=":",
                 label=f"share rule {bounds['share']:.2f} mV")
    axis.set_xlabel("Read mux PMOS W (um)")
    axis.set_ylabel("Offset share, sigma (mV)")
    shown = [bounds["share"]] + [estimates[width]["total"] for width in MUX_WIDTHS]
    shown += [shares[width]["share"] for width in measured]
    axis.set_ylim(0, 1.15 * max(shown))
    handles, labels = axis.get_legend_handles_labels()
    if rows:
        split_axis = axis.twinx()
        split_axis.plot([row["value"] for row in rows], [row["split"] for row in rows], marker="s", color="tab:red",
                        label="split at ss")
        split_axis.axhline(bounds["split"], color="tab:red", linewidth=0.8, label=f"split row {bounds['split']:g} mV")
        split_axis.axhline(line("split", bounds), color="tab:red", linestyle="--", linewidth=0.8,
                           label=f"split rule {line('split', bounds):g} mV")
        split_axis.set_ylabel("Split at ss (mV)", color="tab:red")
        split_axis.set_ylim(0, 1.15 * max([bounds["split"]] + [row["split"] for row in rows]))
        if chosen is not None and chosen["share"] != FAILED:
            axis.plot([chosen["value"]], [chosen["share"]], "o", markersize=13, markerfacecolor="none", color="black")
        if chosen is not None:
            split_axis.plot([chosen["value"]], [chosen["split"]], "o", markersize=13, markerfacecolor="none",
                            color="black")
            split_axis.annotate(f"chosen {chosen['value']:g} um", (chosen["value"], chosen["split"]),
                                textcoords="offset points", xytext=(8, 6), fontsize=7)
        more = split_axis.get_legend_handles_labels()
        handles, labels = handles + more[0], labels + more[1]
    axis.legend(handles, labels, fontsize=7, ncol=2, loc="upper center", bbox_to_anchor=(0.5, -0.2))
    axis.set_title("Read mux: offset share at tt" + (" and split at ss" if rows else "") + ", schematic", fontsize=9)
    fig.tight_layout()
    path = folder / "read_mux_offset.png"
    fig.savefig(path, bbox_inches="tight")

    import matplotlib.pyplot as plt
    plt.close("all")
    return path


# ------------------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------------------

def run(out=common.OUT, workers=None):
    """Read-mux offset share, and the column bench sweeps with the chosen point of each; report lines."""
    start = time.monotonic()
    workers = workers or os.cpu_count()
    folder = pathlib.Path(out) / "column"
    folder.mkdir(parents=True, exist_ok=True)
    bounds = limits()
    mux_toml = base_value(SWEEPS[-1], column_mux.load())

    # read-mux share of the offset at tt
    shares, samples, searches = simulate_offsets(folder / "offset", workers)
    _, vdd, _, _ = common.corners()[OFFSET_CORNER]
    model = offset_area.mismatch(names=PMOS_NAMES)
    estimates = {width: pelgrom(width, model, vdd) for width in MUX_WIDTHS}
    common.write_csv(folder / "read_mux_offset.csv",
                     ("w_um", "toml", "share_tt_mv", "shift_tt_mv", "pelgrom_tt_mv", "failed_seeds"),
                     [(f"{width:.3f}", "yes" if width == mux_toml else "no", figure_text(shares[width]["share"], 3),
                       figure_text(shares[width]["shift"], 3), f"{estimates[width]['total']:.3f}",
                       " ".join(map(str, shares[width]["failed"]))) for width in MUX_WIDTHS])
    common.write_csv(folder / "read_mux_seeds.csv", ("w_um", "seed", "offset_mux_mm0_mv", "offset_mux_mm1_mv"),
                     [(f"{width:.3f}", seed, *samples[width][seed]) for width in MUX_WIDTHS for seed in SEEDS])
    point = estimates[mux_toml]
    lines = [
        f"column.offset = benches/offset.sp on the sense_amp schematic at {OFFSET_CORNER}, seeds {SEEDS[0]} to "
        f"{SEEDS[-1]}, mux_mm=0 and mux_mm=1 at each mux_w, {searches} searches",
        f"column.share = sigma of the per-seed offset difference (mux_mm=1 minus mux_mm=0), in mV",
        f"column.pelgrom = half the channel charge of each mux device on a {NODE:g} fF node plus its own overlap and "
        f"junction; at {mux_toml:g} um: " + ", ".join(f"{name} {point[name]:.3f}" for name in TERMS)
        + f", total {point['total']:.3f} mV",
        "Read-mux share of the offset at tt:",
        *share_lines(shares, estimates, mux_toml),
    ]

    # column bench at ss
    chosen = {}
    if not COLUMN_BENCH.is_file():
        lines.append(f"column.bench = none ({COLUMN_BENCH.name} is not in the project), so the precharge, write and "
                     "split sweeps are not run and no point is chosen")
        plot_share(shares, estimates, [], None, bounds, folder)
        return lines + [f"column.plots = read_mux_offset.png under {folder}",
                        f"column.seconds = {time.monotonic() - start:.0f}"]

    results, tomls, count = simulate_column(folder, workers)
    for row in results["read_mux_w"]:
        row["share"] = shares[row["value"]]["share"]
        row["pelgrom"] = pelgrom(row["value"], model, vdd)["total"]
    every = []
    for entry in SWEEPS:
        chosen[entry.label] = choose(results[entry.name], figures_of(entry), bounds)
        common.write_csv(folder / f"{entry.name}.csv", HEADER,
                         [csv_row(row, chosen[entry.label]) for row in results[entry.name]])
        plot(entry, results[entry.name], chosen[entry.label], bounds, folder)
        every += results[entry.name]
    common.write_csv(folder / "points.csv", HEADER, [csv_row(row, chosen[row["label"]]) for row in every])
    plot_share(shares, estimates, results["read_mux_w"], chosen[SWEEPS[-1].label], bounds, folder)
    together = simulate_together(chosen, tomls, folder, workers)

    reads, writes = len(column_bench.EXPECTED), column_bench.WRITES
    lines += [
        f"column.points = {len(every) - len(SWEEPS) + 1} "
        f"({', '.join(f'{entry.name} {len(results[entry.name])}' for entry in SWEEPS)}, the toml's point shared)",
        f"column.runs = {count + len(together)} (benches/column.sp at {COLUMN_CORNER}, schematic, {reads} reads and "
        f"{writes} writes a run, {len(together)} of them with the chosen sizes together, {workers} workers)",
        f"column.figures = worst over the run: longest precharge time, least split, highest write level",
    ]
    for entry in SWEEPS:
        lines.append(f"column.{entry.name}.rule = least area, else the narrowest width, with "
                     f"{rule_text(figures_of(entry), bounds)}")
    for entry in SWEEPS:
        lines.append(chosen_line(entry, chosen[entry.label], tomls[entry.name]))
    lines += [together_line(found, bounds, kept, tomls) for kept, found in together.items()]
    notes = sorted({row["note"] for row in every if row["note"]})
    lines.append("column.area = " + ("; ".join(notes) if notes else "drawn by the generators"))
    lines.append("Every point of the column bench on the schematic at ss:")
    lines += point_lines(every, chosen)
    lines.append(f"column.csv = {folder / 'points.csv'}, {folder / 'read_mux_offset.csv'}")
    lines.append(f"column.plots = read_mux_offset.png, {', '.join(f'{entry.name}.png' for entry in SWEEPS)} "
                 f"under {folder}")
    return lines + [f"column.seconds = {time.monotonic() - start:.0f}"]


if __name__ == "__main__":
    sys.exit(main(run, "column", "Read mux, precharge and write path widths against the column figures."))
