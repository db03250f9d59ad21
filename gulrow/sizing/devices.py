# ==============================================================================
# devices.py  Tail and access device sweeps, energy budget
# ==============================================================================

import argparse
import concurrent.futures
import dataclasses
import os
import pathlib
import sys
import time
import tomllib

from .. import mc, spice
from ..blocks import sense_amp
from ..tech import rules
from ..tech.mos import check_size
from . import common

FAILED = "failed"
FAIL_PS = 999.0                     # what the sense bench prints for a failed data value
DATA = (1, 0)                       # data values in the sense bench's print order
RUNS = (("sense", "ss"), ("sense", "ff"), ("regenerate", "ss"))
TOML = "toml"


@dataclasses.dataclass(frozen=True)
class Sweep:
    name: str                       # file stem and report key
    label: str                      # device and size as printed
    devices: tuple                  # every device that takes the swept size
    key: str                        # "w" (total over the fingers) or "l"
    values: tuple                   # um, the toml's size is added


# ------------------------------------------------------------------------------
# Swept devices
# ------------------------------------------------------------------------------

SWEEPS = (
    Sweep("tail_l",   "MNT L", ("MNT",), "l", (0.15, 0.18, 0.22, 0.26, 0.30, 0.35, 0.40)),
    Sweep("access_w", "MPH W", ("MPH",), "w", (0.30, 0.50, 0.60, 0.80, 1.00, 1.30, 1.60)),
)


# ------------------------------------------------------------------------------
# Energy budget at ff (Gulrow Architecture, section 3.2)
# ------------------------------------------------------------------------------

BUDGET = (
    # term                          basis                                             fJ    group
    ("Output that rises",           "20 fF load",                                     34.9, "load"),
    ("Output net",                  "drains and wire, about 3 fF",                     5.2, "cell"),
    ("Node that fell",              "about 11 fF, restored by the trio",              19.2, "cell"),
    ("Tail node",                   "about 3 fF recharged towards VDD - Vt",           3.4, "cell"),
    ("Dip of the winning node",     "about 0.3 V on 11 fF, restored",                  4.5, "cell"),
    ("SAE, SAE_N and PRE_N gates",  "about 5 fF in all, from the driving inverters",   8.7, "pins"),
    ("Crowbar during resolution",   "estimate",                                        5.0, "cell"),
)
BUDGET_TOTAL = 81.0                 # "about 81 fJ"

GROUPS = {
    # group   printed as                     added                                  taken off
    "load": ("load_fj",                     ("load_fj",),                          ()),
    "cell": ("cell_fj - load_fj",           ("cell_fj",),                          ("load_fj",)),
    "pins": ("pre_fj + sae_fj + saen_fj",   ("pre_fj", "sae_fj", "saen_fj"),       ()),
    "mux":  ("mux_fj",                      ("mux_fj",),                           ()),
}
ADDS_UP = 0.01                      # fJ, print rounding of five terms


# ------------------------------------------------------------------------------
# Sweep values
# ------------------------------------------------------------------------------

def limits():
    """{row: max} of the delay and energy rows, and the sense bench's conditions."""
    table = {row["name"]: row for row in tomllib.loads(common.LIMITS.read_text()).get("spec", [])}
    for name in ("delay", "energy"):
        if "max" not in table.get(name, {}):
            raise common.SizingError(f"{common.LIMITS} has no {name} row with a max")
    return {"delay": table["delay"]["max"], "energy": table["energy"]["max"], "at": table["delay"].get("at", {})}


def base_value(sweep, base):
    """The toml's size of the swept devices, which must agree."""
    found = {base["devices"][device][sweep.key] for device in sweep.devices}
    if len(found) != 1:
        raise common.SizingError(f"{', '.join(sweep.devices)} differ in {sweep.key} in the toml, so its point is off the sweep")
    return found.pop()


def check(sweep, value, base):
    """Refuse a swept size off the grid or under the kit minimum, finger by finger."""
    for device in sweep.devices:
        where = f"sweep of {device}"
        if sweep.key == "l":
            check_size(where, "l", value, rules.L_MIN)
            continue
        fingers = base["devices"][device]["nf"]
        check_size(where, "w", value, rules.W_MIN)
        check_size(where, f"w per finger (nf = {fingers})", value / fingers, rules.W_MIN)


def points(sweep, base):
    """The swept sizes with the toml's, each checked."""
    values = sorted({round(value, 6) for value in sweep.values} | {base_value(sweep, base)})
    for value in values:
        check(sweep, value, base)
    return values


# ------------------------------------------------------------------------------
# Figures of one point
# ------------------------------------------------------------------------------

def worse_index(values, name, failed_at=None):
    """Index of the greater of the two data values' figures; None when one is missing or failed."""
    values = list(values)
    if len(values) > len(DATA):
        raise common.SizingError(f"{name}: {len(values)} values for {len(DATA)} data values")
    if len(values) < len(DATA) or (failed_at is not None and max(values) >= failed_at):
        return None
    return max(range(len(values)), key=lambda index: values[index])


def worse(values, name, failed_at=None):
    """The worse (greater) of the two data values' figures, or FAILED."""
    index = worse_index(values, name, failed_at)
    return FAILED if index is None else list(values)[index]


def one(values, name):
    """The single printed value of a figure, or FAILED when it is missing."""
    if len(values) > 1:
        raise common.SizingError(f"{name}: {len(values)} values, not one")
    return values[0] if values else FAILED


def attempt(job):
    """One ngspice run; an error is kept as the run's outcome so that its point reads as failed."""
    key = job[0]
    try:
        return common.simulate(job)
    except (spice.SpiceError, common.SizingError) as error:
        return key, f"{error}"


def record(outcomes):
    """Delay, glitch, tau and window at ss and energy at ff of one point; {figure: value or FAILED}."""
    found = {run: outcomes.get(run, "no run") for run in RUNS}
    notes = [f"{bench} {corner}: {outcome}" for (bench, corner), outcome in found.items() if isinstance(outcome, str)]
    figures = {run: outcome if isinstance(outcome, dict) else {} for run, outcome in found.items()}
    sense_ss, sense_ff, regenerate = (figures[run] for run in RUNS)

    result = {
        "delay":  worse(sense_ss.get("delay_ps", []), "delay_ps", FAIL_PS),
        "energy": worse(sense_ff.get("energy_fj", []), "energy_fj"),
        "glitch": worse(sense_ss.get("glitch_v", []), "glitch_v"),
        "tau":    one(regenerate.get("tau_ps", []), "tau_ps"),
        "window": one(regenerate.get("window_uv", []), "window_uv"),
    }

    # a near trial that settles sooner than the far one leaves no time constant to extrapolate
    if result["tau"] != FAILED and result["tau"] <= 0:
        notes.append(f"regenerate ss: tau_ps = {result['tau']:g} is not positive")
        result["tau"] = result["window"] = FAILED
    result["note"] = "; ".join(notes)
    return result


# ------------------------------------------------------------------------------
# Energy budget beside the bench
# ------------------------------------------------------------------------------

def budget(figures):
    """Rows (term, basis, hand fJ, bench figure, bench fJ) of the hand budget beside one ff run."""
    index = worse_index(figures.get("energy_fj", []), "energy_fj")
    if index is None:
        raise common.SizingError("energy_fj: no figure for both data values at ff")
    terms = {}
    for name in ("energy_fj",) + tuple(name for _, added, taken in GROUPS.values() for name in added + taken):
        values = figures.get(name, [])
        if len(values) != len(DATA):
            raise common.SizingError(f"{name}: {len(values)} values for {len(DATA)} data values")
        terms[name] = values[index]
    bench = {group: sum(terms[name] for name in added) - sum(terms[name] for name in taken)
             for group, (_, added, taken) in GROUPS.items()}

    # the groups must make up the whole figure, or a term is missing or counted twice
    if abs(sum(bench.values()) - terms["energy_fj"]) > ADDS_UP:
        raise common.SizingError(f"bench terms add up to {sum(bench.values()):.3f} fJ, not energy_fj = {terms['energy_fj']:.3f} fJ")

    rows = []
    for term, basis, hand, group in BUDGET:
        rows.append((term, basis, hand, GROUPS[group][0], bench[group] if group != "cell" else None))
    cell = [entry for entry in BUDGET if entry[3] == "cell"]
    rows.append(("Other cell terms", "output net, node, tail, dip and crowbar", sum(entry[2] for entry in cell),
                 GROUPS["cell"][0], bench["cell"]))
    rows.append(("Read mux after it turns on", "no term in the hand budget", None, GROUPS["mux"][0], bench["mux"]))
    rows.append(("Total", f"about {BUDGET_TOTAL:g} fJ", sum(entry[2] for entry in BUDGET), "energy_fj", terms["energy_fj"]))
    return DATA[index], rows


def budget_lines(data, rows):
    header = ("Term", "Basis", "Hand fJ", "Bench figure", "Bench fJ")
    cells = [header] + [(term, basis, "-" if hand is None else f"{hand:.1f}", figure, "" if value is None else f"{value:.2f}")
                        for term, basis, hand, figure, value in rows]
    lines = [f"Energy budget of Gulrow Architecture, section 3.2, beside the sense bench at ff (toml's sizes, data {data}, the worse):"]
    return lines + table(cells, right=(2, 4))


# ------------------------------------------------------------------------------
# Text tables
# ------------------------------------------------------------------------------

def number(value, digits):
    return value if value == FAILED else f"{value:.{digits}f}"


def table(cells, right=()):
    """Aligned text lines; the listed columns are right-aligned."""
    widths = [max(len(f"{row[column]}") for row in cells) for column in range(len(cells[0]))]
    lines = []
    for row in cells:
        parts = [f"{row[column]}".rjust(width) if column in right else f"{row[column]}".ljust(width)
                 for column, width in enumerate(widths)]
        lines.append("  ".join(parts).rstrip())
    return lines


HEADER = ("device", "value_um", "toml", "delay_ss_ps", "energy_ff_fj", "window_ss_uv", "glitch_ss_v", "tau_ss_ps", "note")


def csv_row(sweep, value, toml_value, found):
    return (sweep.label, f"{value:.3f}", "yes" if value == toml_value else "no", number(found["delay"], 1),
            number(found["energy"], 2), number(found["window"], 3), number(found["glitch"], 4), number(found["tau"], 1),
            found["note"])


def combined_lines(rows):
    """The table of every point: device, value, delay at ss, energy at ff, window at ss."""
    cells = [("Device", "Value um", "Delay ss ps", "Energy ff fJ", "Window ss uV", "")]
    cells += [(row[0], row[1], row[3], row[4], row[5], "toml" if row[2] == "yes" else "") for row in rows]
    return table(cells, right=(1, 2, 3, 4))


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def plot(sweep, values, found, toml_value, bounds, folder):
    """Delay at ss and energy at ff on two axes, and window at ss on its own small plot."""
    fig, delay_axis = common.figure()
    energy_axis = delay_axis.twinx()
    for axis, figure, colour, marker, limit, unit in ((delay_axis, "delay", "tab:blue", "o", bounds["delay"], "Delay at ss (ps)"),
                                                      (energy_axis, "energy", "tab:red", "s", bounds["energy"], "Energy at ff (fJ)")):
        shown = [(value, found[value][figure]) for value in values if found[value][figure] != FAILED]
        axis.plot([x for x, _ in shown], [y for _, y in shown], marker=marker, color=colour, label=unit)
        axis.axhline(limit, color=colour, linestyle="--", linewidth=0.8)
        axis.annotate(f"limit {limit:g}", (1.0, limit), xycoords=("axes fraction", "data"), textcoords="offset points",
                      xytext=(-40 if axis is delay_axis else -80, 2), fontsize=7, color=colour)
        axis.set_ylabel(unit, color=colour)
        failed = [value for value in values if found[value][figure] == FAILED]
        if failed:
            axis.plot(failed, [limit] * len(failed), "x", color=colour, markersize=9)
            for value in failed:
                axis.annotate(f"{figure} failed", (value, limit), textcoords="offset points", xytext=(4, 4),
                              fontsize=7, color=colour)
        if found[toml_value][figure] != FAILED:
            axis.plot([toml_value], [found[toml_value][figure]], marker=marker, markersize=11, markerfacecolor="none",
                      color="black")
    delay_axis.axvline(toml_value, color="grey", linestyle=":", linewidth=0.8)
    delay_axis.annotate(f"toml {toml_value:g} um", (toml_value, 1.0), xycoords=("data", "axes fraction"),
                        textcoords="offset points", xytext=(3, -10), fontsize=7)
    delay_axis.set_xlabel(f"{sweep.label} (um)")
    delay_axis.set_title(f"{sweep.label}: delay at ss and energy at ff, schematic", fontsize=9)
    fig.tight_layout()
    fig.savefig(folder / f"{sweep.name}.png")

    fig, axis = common.figure()
    fig.set_size_inches(5.0, 2.4)
    shown = [(value, found[value]["window"]) for value in values if found[value]["window"] != FAILED]
    axis.semilogy([x for x, _ in shown], [y for _, y in shown], marker="o", color="tab:green")
    if found[toml_value]["window"] != FAILED:
        axis.plot([toml_value], [found[toml_value]["window"]], marker="o", markersize=11, markerfacecolor="none", color="black")
        axis.annotate(f"toml {toml_value:g} um", (toml_value, found[toml_value]["window"]), textcoords="offset points",
                      xytext=(5, 5), fontsize=7)
    for value in values:
        if found[value]["window"] == FAILED:
            axis.annotate("failed", (value, 0.05), xycoords=("data", "axes fraction"), fontsize=7, color="tab:green")
    axis.set_xlabel(f"{sweep.label} (um)")
    axis.set_ylabel("Window at ss (uV)")
    fig.tight_layout()
    fig.savefig(folder / f"{sweep.name}_window.png")

    import matplotlib.pyplot as plt
    plt.close("all")


# ------------------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------------------

def simulate_points(part, sweeps, out, workers=None):
    """Every point of the sweeps at ss and ff; ({sweep: {value: record}}, the toml's ff figures, run count)."""
    folder = pathlib.Path(out) / part
    base = sense_amp.load()
    bounds = limits()
    swept = {entry.name: points(entry, base) for entry in sweeps}
    tomls = {entry.name: base_value(entry, base) for entry in sweeps}

    # one point a distinct size set, the toml's shared by every sweep
    def key(entry, value):
        return TOML if value == tomls[entry.name] else (entry.name, value)

    cells = {TOML: common.schematic(base=base)}
    for entry in sweeps:
        for value in swept[entry.name]:
            if key(entry, value) != TOML:
                cells[key(entry, value)] = common.schematic({device: {entry.key: value} for device in entry.devices}, base)

    # the sense bench's read path holds the column mux
    read_mux = mc.read_mux(schematic=True)
    jobs = []
    for point, text in cells.items():
        name = TOML if point == TOML else f"{point[0]}_{point[1]:.3f}"
        for bench, corner in RUNS:
            overrides = bounds["at"] if bench == "sense" else {"cload": bounds["at"].get("cload", "20f")}
            jobs.append(((point, bench, corner), common.BENCHES / f"{bench}.sp", f"{text}\n{read_mux}", corner, overrides,
                         folder / "runs" / name / f"{bench}_{corner}", ()))
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers or os.cpu_count()) as pool:
        outcomes = dict(pool.map(attempt, jobs))

    found = {point: record({run: outcomes[(point,) + run] for run in RUNS}) for point in cells}
    results = {entry.name: {value: found[key(entry, value)] for value in swept[entry.name]} for entry in sweeps}
    return results, tomls, outcomes[(TOML, "sense", "ff")], len(jobs)


def sweep(part, sweeps, out, workers=None):
    """Run, tabulate and plot the sweeps; (report lines, the toml's ff figures)."""
    folder = pathlib.Path(out) / part
    folder.mkdir(parents=True, exist_ok=True)
    bounds = limits()
    results, tomls, toml_ff, count = simulate_points(part, sweeps, out, workers)

    rows = []
    for entry in sweeps:
        entry_rows = [csv_row(entry, value, tomls[entry.name], found) for value, found in results[entry.name].items()]
        common.write_csv(folder / f"{entry.name}.csv", HEADER, entry_rows)
        plot(entry, list(results[entry.name]), results[entry.name], tomls[entry.name], bounds, folder)
        rows += entry_rows
    common.write_csv(folder / "points.csv", HEADER, rows)

    toml = results[sweeps[0].name][tomls[sweeps[0].name]]
    lines = [
        f"{part}.points = {sum(len(found) for found in results.values()) - len(sweeps) + 1} "
        f"({', '.join(f'{entry.label} {len(results[entry.name])}' for entry in sweeps)}, the toml's point shared)",
        f"{part}.runs = {count} (sense at ss and ff, regenerate at ss, schematic, {workers or os.cpu_count()} workers)",
        f"{part}.toml.delay_ss_ps = {number(toml['delay'], 1)}",
        f"{part}.toml.energy_ff_fj = {number(toml['energy'], 2)}",
        f"{part}.toml.window_ss_uv = {number(toml['window'], 3)}",
    ]
    failed = [(entry, value, found) for entry in sweeps for value, found in results[entry.name].items()
              if FAILED in found.values()]
    lines.append(f"{part}.failed_points = {len(failed)}")
    for entry, value, found in failed:
        figures = ", ".join(name for name, figure in found.items() if figure == FAILED)
        lines.append(f"  {entry.label} {value:g} um: {figures} {FAILED}" + (f" ({found['note'][:200]})" if found["note"] else ""))

    for entry in sweeps:
        meeting = [f"{value:g}" for value, found in results[entry.name].items()
                   if FAILED not in (found["delay"], found["energy"])
                   and found["delay"] <= bounds["delay"] and found["energy"] <= bounds["energy"]]
        lines.append(f"{part}.{entry.name}.schematic_meets = {', '.join(meeting) or 'none'} "
                     f"(um, schematic, delay at ss within {bounds['delay']:g} ps and energy at ff within {bounds['energy']:g} fJ)")
    lines.append(f"Every point on the schematic, delay and energy the worse of the two data values ({FAILED} where a run failed):")
    lines += combined_lines(rows)
    lines.append(f"{part}.csv = {folder / 'points.csv'}")
    lines.append(f"{part}.plots = {', '.join(f'{entry.name}.png' for entry in sweeps)} and *_window.png under {folder}")
    return lines, toml_ff


def run(out=common.OUT, workers=None):
    """Tail length and access width sweeps, and the energy budget at the toml's point; report lines."""
    start = time.monotonic()
    lines, toml_ff = sweep("devices", SWEEPS, out, workers)
    if isinstance(toml_ff, str):
        raise common.SizingError(f"the toml's point at ff failed, so the energy budget cannot be printed: {toml_ff}")
    data, rows = budget(toml_ff)
    path = common.write_csv(pathlib.Path(out) / "devices" / "energy_budget.csv",
                            ("term", "basis", "hand_fj", "bench_figure", "bench_fj"),
                            [(term, basis, "" if hand is None else f"{hand:.1f}", figure, "" if value is None else f"{value:.3f}")
                             for term, basis, hand, figure, value in rows])
    lines += budget_lines(data, rows)
    lines.append(f"devices.energy_budget = {path}")
    return lines + [f"devices.seconds = {time.monotonic() - start:.0f}"]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(run_part, name, description, argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m gulrow.sizing.{name}", description=description)
    parser.add_argument("--out", type=pathlib.Path, default=common.OUT)
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    args = parser.parse_args(argv)
    for line in run_part(args.out, args.workers):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main(run, "devices", "Tail length and access width against delay at ss and energy at ff."))
