# ==============================================================================
# column.py  Column bench of the column pair at the five corners
# ==============================================================================

import argparse
import concurrent.futures
import math
import os
import pathlib
import re
import sys
import time

from . import spice
from .sizing import common

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "column.sp"
LIMITS = ROOT / "signoff" / "array8x8.limits.toml"
FAILED = 999.0
CPU = re.compile(r"^\s*Transient analysis time\s*=\s*(\S+)\s*$", re.M)
MUX = re.compile(r"^\.subckt\s+column_mux\s(.*?)^\.ends\b", re.M | re.S | re.I)
READ_GATES = {"SEL_N0", "SEL_N1"}
SENSE_NODES = {"SBL", "SBLB"}

# cell            configuration
CELLS = (
    ("bitcell",       "signoff/bitcell.toml"),
    ("precharge",     "signoff/array8x8.toml"),
    ("column_mux",    "signoff/array8x8.toml"),
    ("write_driver",  "signoff/array8x8.toml"),
    ("sense_amp",     "signoff/sense_amp.toml"),
)

# Data expected from each read of the bench, in pattern order
EXPECTED = (0, 1, 1, 0, 0, 1, 1, 0)
WRITES = 12

# figure            count
COUNTS = {
    "read_value":     len(EXPECTED),
    "read_match":     len(EXPECTED),
    "split_mv":       len(EXPECTED),
    "develop_ps":     len(EXPECTED),
    "resolve_ps":     len(EXPECTED),
    "precharge_ps":   len(EXPECTED),
    "sel_guard_ps":   len(EXPECTED),
    "write_level_v":  WRITES,
    "write_guard_ps": WRITES,
    "errors":         1,
    "mux_fight_ua":   1,
    "mux_port_ua":    1,
    "mux_port_fc":    1,
    "steps":          1,
}

# row           limit    kind
ROWS = {
    "errors":     (0,      "max"),
    "split_mv":   (100.0,  "min"),
    "write_v":    (0.1,    "max"),
    "mux_ua":     (1.0,    "max"),
}

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class ColumnError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Phases
# ------------------------------------------------------------------------------

def seconds(text):
    """A SPICE time such as 0.29n in seconds."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)s?", str(text).strip(), re.I)
    if not match:
        raise ColumnError(f"unreadable time {text!r}")
    return float(match[1]) * UNITS.get(match[2].lower(), 1.0)


def phase(name, overrides=None, bench=BENCH):
    """A phase length of the bench (s), as the overrides leave it."""
    if overrides and name in overrides:
        return seconds(overrides[name])
    match = re.search(rf"(?mi)^\.param\s+{name}\s*=\s*(\S+)", pathlib.Path(bench).read_text())
    if not match:
        raise ColumnError(f"{bench} sets no .param {name}")
    return seconds(match[1])


# ------------------------------------------------------------------------------
# Figures of one run
# ------------------------------------------------------------------------------

def counted(figures, where):
    """The figures with each name checked for its count and for finite values."""
    for name, count in COUNTS.items():
        values = figures.get(name, [])
        if len(values) != count:
            raise ColumnError(f"{where}: {len(values)} values of {name}, not {count}")
        if not all(isinstance(value, float) and math.isfinite(value) for value in values):
            raise ColumnError(f"{where}: {name} holds a value that is not a finite number")
    return figures


def errors_of(figures, where):
    """Misreads against the expected data; the bench's own count must agree."""
    values = counted(figures, where)["read_value"]
    misread = sum(value != expected for value, expected in zip(values, EXPECTED))
    if misread != figures["errors"][0] or misread != figures["read_match"].count(0.0):
        raise ColumnError(f"{where}: the bench counts {figures['errors'][0]:g} errors and "
                          f"{figures['read_match'].count(0.0)} mismatches, the reads give {misread}")
    return misread


def least_split(values):
    """The least |split| of the reads (mV)."""
    return min(abs(value) for value in values)


def worst_precharge(values):
    """The longest precharge time of the reads (ps); 999 stays 999."""
    return max(values)


def highest(values):
    return max(values)


def least(values):
    return min(values)


def summary(figures, where):
    """One corner's figures of the table from the printed ones."""
    counted(figures, where)
    return {
        "errors":    errors_of(figures, where),
        "split_mv":  least_split(figures["split_mv"]),
        "resolve":   highest(figures["resolve_ps"]),
        "precharge": worst_precharge(figures["precharge_ps"]),
        "write_v":   highest(figures["write_level_v"]),
        "mux_ua":    figures["mux_fight_ua"][0],
        "port_ua":   figures["mux_port_ua"][0],
        "port_fc":   figures["mux_port_fc"][0],
        "sel_guard": least(figures["sel_guard_ps"]),
        "we_guard":  least(figures["write_guard_ps"]),
        "steps":     figures["steps"][0],
    }


def verdict(result, precharge_phase, sense_phase):
    """{row: met} of one corner against the rows and the precharge and sense phases (s)."""
    met = {}
    for row, (limit, kind) in ROWS.items():
        met[row] = result[row] <= limit if kind == "max" else result[row] >= limit
    met["precharge"] = result["precharge"] < FAILED and result["precharge"] <= precharge_phase * 1e12
    met["resolve"] = result["resolve"] < FAILED and result["resolve"] <= sense_phase * 1e12
    met["sel_guard"] = result["sel_guard"] > 0
    met["we_guard"] = result["we_guard"] > 0
    return met


def cpu_seconds(log, where):
    """The transient time that ngspice reports in a run's log."""
    found = CPU.findall(log)
    if len(found) != 1:
        raise ColumnError(f"{where}: {len(found)} transient times in the log, not one")
    try:
        return float(found[0])
    except ValueError:
        raise ColumnError(f"{where}: unreadable transient time {found[0]!r}") from None


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def schematic():
    return "\n".join((ROOT / "netlist" / f"{name}.spice").read_text() for name, _ in CELLS)


def extracted():
    """The netlists that signoff extracts from the built layouts; a missing layout fails."""
    return "\n".join(spice.extract(ROOT, configuration, name) for name, configuration in CELLS)


def mux_devices(cells):
    """Instance names of the four read-mux devices (PMOS from SEL_N0 or SEL_N1 to SBL or SBLB) of column_mux."""
    found = MUX.search(cells)
    if not found:
        raise ColumnError("the netlist holds no column_mux subcircuit")
    devices = []
    for line in found[1].splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5].lower() != "sg13_lv_pmos":
            continue
        drain, gate, source = (field.upper() for field in fields[1:4])
        if gate in READ_GATES and SENSE_NODES & {drain, source}:
            devices.append(fields[0].lower())
    if len(devices) != 4:
        raise ColumnError(f"column_mux holds {len(devices)} read-mux devices, not 4")
    return devices


def named(cells):
    """The cells with the read-mux devices named ahead of the bench's control section."""
    return f"{cells}\n.control\nset mux_devices = ( {' '.join(mux_devices(cells))} )\n.endc\n"


def deck(corner, cells, overrides, bench):
    """The deck of one corner."""
    _, (process, vdd, temp, passives) = corner
    return spice.deck(bench, named(cells), process, {"vdd": vdd} | overrides, temp, passives=passives)


def one(job):
    """(corner, summary, cpu seconds) of one run at one corner."""
    corner, cells, overrides, folder, bench = job
    name = corner[0]
    where = folder / name
    figures = spice.run(deck(corner, cells, overrides, bench), where)
    log = (where / "deck.log").read_text()
    return name, summary(figures, name), cpu_seconds(log, name)


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

# column           heading                  format
COLUMNS = (
    ("errors",     "errors",                "{:.0f}"),
    ("split_mv",   "least |split| mV",      "{:.1f}"),
    ("precharge",  "worst precharge ps",    "{:.1f}"),
    ("resolve",    "worst resolve ps",      "{:.1f}"),
    ("write_v",    "highest write level V", "{:.4f}"),
    ("mux_ua",     "read-mux current uA",   "{:.3f}"),
    ("port_ua",    "mux port current uA",   "{:.3f}"),
    ("port_fc",    "mux port charge fC",    "{:.3f}"),
    ("sel_guard",  "least SEL_N guard ps",  "{:.0f}"),
    ("we_guard",   "least WE guard ps",     "{:.0f}"),
)


def table(results, times, precharge_phase, sense_phase):
    """(lines, missed) of the corners in order; a missed limit is marked with a star."""
    rows = [["corner"] + [heading for _, heading, _ in COLUMNS] + ["steps", "cpu s"]]
    missed = 0
    for name, result in results.items():
        met = verdict(result, precharge_phase, sense_phase)
        missed += sum(not value for value in met.values())
        cells = [form.format(result[key]) + ("" if met.get(key, True) else "*") for key, _, form in COLUMNS]
        rows.append([name] + cells + [f"{result['steps']:.0f}", f"{times[name]:.1f}"])
    limits = ["limit", "0", "at least 100", f"at most {precharge_phase * 1e12:.0f}",
              f"at most {sense_phase * 1e12:.0f}", "at most 0.1", "at most 1", "", "", "above 0", "above 0", "", ""]
    rows.append(limits)
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    lines = ["  ".join(cell.ljust(width) if column == 0 else cell.rjust(width)
                       for column, (cell, width) in enumerate(zip(row, widths))).rstrip() for row in rows]
    return lines, missed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gulrow.column",
                                     description="Write-then-read pattern of the column pair at the five corners.")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--schematic", action="store_true", help="the committed netlists in place of the extracted ones")
    parser.add_argument("--corners", nargs="+", help="corner names of the table (default all five)")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE", help="bench parameter, such as t_pch=0.3n")
    parser.add_argument("--bench", type=pathlib.Path, default=BENCH, help="a copy of the bench, such as a test case")
    args = parser.parse_args(argv)
    overrides = {}
    for item in args.param:
        name, _, value = item.partition("=")
        if not name or not value:
            parser.error(f"--param takes NAME=VALUE, not {item!r}")
        overrides[name] = value

    corners = common.corners(LIMITS)
    chosen = args.corners or list(corners)
    unknown = [name for name in chosen if name not in corners]
    if unknown:
        parser.error(f"no corner {', '.join(unknown)} in {LIMITS.name}")
    bench = args.bench.resolve()
    precharge_phase = phase("t_pch", overrides, bench)
    sense_phase = phase("t_sense", overrides, bench)

    try:
        cells = schematic() if args.schematic else extracted()
    except ColumnError as error:
        print(f"column: {error}", file=sys.stderr)
        return 1
    folder = ROOT / "build" / "column" / ("schematic" if args.schematic else "extracted")
    if bench != BENCH:
        folder = folder / bench.stem
    jobs = [((name, corners[name]), cells, overrides, folder, bench) for name in chosen]
    start = time.monotonic()
    try:
        with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as pool:
            outcomes = list(pool.map(one, jobs))
    except (spice.SpiceError, ColumnError) as error:
        print(f"column: {error}", file=sys.stderr)
        return 1

    results = {name: result for name, result, _ in outcomes}
    times = {name: seconds_used for name, _, seconds_used in outcomes}
    lines, missed = table(results, times, precharge_phase, sense_phase)
    if args.corners or args.param or bench != BENCH:
        command = "python3 -m gulrow.column " + " ".join(sys.argv[1:] if argv is None else argv)
    else:
        command = "make column" + " SCHEMATIC=1" * args.schematic
    print(f"command = {command.strip()}")
    print(f"phases: precharge {precharge_phase * 1e9:.3f} ns, access {phase('t_acc', overrides, bench) * 1e9:.3f} ns, "
          f"sense {sense_phase * 1e9:.3f} ns")
    print("\n".join(lines))
    print(f"missed = {missed}")
    print(f"seconds = {time.monotonic() - start:.0f}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
