# ==============================================================================
# sizes.py  DRC and LVS of the sense amplifier across accepted sizes
# ==============================================================================

import argparse
import concurrent.futures
import dataclasses
import json
import pathlib
import re
import shutil
import subprocess
import sys
import time

from .blocks import sense_amp
from .tech import rules as r

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "sizes"
CONFIG = "signoff/sense_amp.toml"
REPORT = pathlib.Path("build/signoff/sense_amp/report.json")
JUDGED = ("drc", "lvs")

# Devices drawn alike change together
GROUPS = [("MN1", "MN2"), ("MNT",), ("MNQ", "MNQN"), ("MP1", "MP2"), ("MPH",),
          ("MPP1", "MPP2"), ("MPE",), ("MPQ", "MPQN")]


@dataclasses.dataclass(frozen=True)
class SizeSet:
    name: str
    devices: tuple
    key: str
    value: float


# ------------------------------------------------------------------------------
# Size list
# ------------------------------------------------------------------------------

def accepted():
    """Every device's accepted range, from the primitives that draw it."""
    table = {}
    for primitive in sense_amp.PRIMITIVES:
        table.update(primitive.RANGES)
    return table


def middle(low, high, fingers):
    """Midpoint of a range, on the grid of one finger."""
    step = r.GRID * fingers
    return round(round((low + high) / 2 / step) * step, 6)


def size_list():
    """Least, middle and greatest value of every range, one device group at a time."""
    table = accepted()
    sets = []
    for group in GROUPS:
        ranges = table[group[0]]
        for key in ("w", "l"):
            low, high = getattr(ranges, key)
            if key == "l" and group != ("MN1", "MN2"):
                continue
            if low == high:
                points = [("only", low)]
            else:
                points = [("min", low), ("mid", middle(low, high, ranges.nf)), ("max", high)]
            for end, value in points:
                sets.append(SizeSet(f"{'-'.join(group).lower()}_{key}_{end}", group, key, value))
    return sets


def with_size(text, name, key, value):
    """The parameter file text with one key of [devices.NAME] set to value."""
    pattern = rf"(\[devices\.{name}\]\n(?:[^\[]*?\n)?{key}\s*=\s*)[^\s#]+"
    changed, count = re.subn(pattern, lambda found: f"{found[1]}{value:g}", text, count=1)
    if count != 1:
        raise ValueError(f"sizes: no '{key}' in [devices.{name}]")
    return changed


# ------------------------------------------------------------------------------
# One size set
# ------------------------------------------------------------------------------

def judge(folder):
    """Failure reasons of a signoff run in folder, none if DRC and LVS passed."""
    path = folder / REPORT
    try:
        report = json.loads(path.read_text())
    except (FileNotFoundError, json.JSONDecodeError):
        return [f"no readable signoff report at {path}"]
    if report.get("verdict") not in ("PASS", "PARTIAL"):
        reasons = [f"verdict {report.get('verdict')}"]
    else:
        reasons = []
    checks = report.get("checks", {})
    for check in JUDGED:
        status = checks.get(check, {}).get("status", "missing")
        if status != "pass":
            reasons.append(f"{check} {status}")
    return reasons


def run(size, out=OUT):
    """Build the cell with one size changed in its own folder and judge it by signoff."""
    folder = out / size.name
    shutil.rmtree(folder, ignore_errors=True)
    (folder / "netlist").mkdir(parents=True)
    shutil.copytree(ROOT / "signoff", folder / "signoff")
    text = sense_amp.PARAMETERS.read_text()
    for name in size.devices:
        text = with_size(text, name, size.key, size.value)
    parameters = folder / "sense_amp.toml"
    parameters.write_text(text)

    build = subprocess.run([sys.executable, "-m", "gulrow.build", "--out", str(folder / "build"), "--params", str(parameters)],
                           cwd=ROOT, capture_output=True, text=True)
    (folder / "build.log").write_text(build.stdout + build.stderr)
    if build.returncode:
        lines = build.stderr.strip().splitlines() or ["no message"]
        return [f"build failed: {lines[-1]}"]
    shutil.copy(folder / "build" / "netlist" / "sense_amp.spice", folder / "netlist" / "sense_amp.spice")

    signoff = subprocess.run(["signoff", "run", CONFIG, "--only", ",".join(JUDGED)], cwd=folder, capture_output=True, text=True)
    (folder / "signoff.log").write_text(signoff.stdout + signoff.stderr)
    return judge(folder)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gulrow.sizes", description="DRC and LVS of the sense amplifier across accepted sizes.")
    parser.add_argument("--jobs", type=int, default=2, help="signoff runs at a time (default 2)")
    parser.add_argument("--out", default=str(OUT), help="folder of the size sets (default build/sizes)")
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out).resolve()

    sets = size_list()
    start = time.monotonic()
    failed = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for size, reasons in zip(sets, pool.map(lambda size: run(size, out), sets)):
            failed += bool(reasons)
            change = f"{','.join(size.devices)} {size.key} = {size.value:g} um"
            print(f"{'FAIL' if reasons else 'PASS'}  {size.name:<20} {change:<28} {'; '.join(reasons) or 'drc and lvs pass'}", flush=True)
    minutes = (time.monotonic() - start) / 60
    print(f"{len(sets)} size sets, {len(sets) - failed} pass, {failed} fail, {minutes:.1f} min")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
