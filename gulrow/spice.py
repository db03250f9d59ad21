# ==============================================================================
# spice.py  ngspice runner, one batch process and one thread a run
# ==============================================================================

import math
import os
import pathlib
import re
import shutil
import subprocess

PDK = "ihp-sg13g2"
MODELS = "libs.tech/ngspice/models"
DIODES = {"ss": "ss", "ff": "ff"}
STEPS = 2_000_000                   # ngspice output lines read at most
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|fatal)\b|error:|Timestep too small|simulation\(s\) aborted|Unable to open", re.I)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class SpiceError(RuntimeError):
    pass


def kit_root():
    root = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / PDK
    if not root.is_dir():
        raise SpiceError(f"no {PDK} kit under {root.parent}")
    return root


def libraries(corner, mismatch=False, passives="typ"):
    """The kit's corner sections, in the order the sign-off header loads them."""
    end = "_mismatch" if mismatch else ""
    folder = kit_root() / MODELS
    sections = [("MOSlv", f"mos_{corner}{end}"), ("MOShv", f"mos_{corner}{end}"), ("RES", f"res_{passives}{end}"),
                ("CAP", f"cap_{passives}{end}"), ("HBT", f"hbt_typ{end}"), ("DIO", f"dio_{DIODES.get(corner, 'tt')}")]
    return [f".lib {folder}/corner{name}.lib {section}" for name, section in sections] + [f".include {folder}/sg13g2_bondpad.lib"]


def deck(bench, cells, corner="tt", params=None, temp=27, seed=None, passives="typ"):
    """A whole deck: title, corner models, seed, the cells, the bench body without its title, and overrides.

    With a seed the mismatch sections are loaded and the seed set, so that one
    run draws one sample.
    """
    bench = pathlib.Path(bench).resolve()
    body = bench.read_text().split("\n", 1)[1]
    body = re.sub(r"(?mi)^\.include\s+(\S+)", lambda match: f".include {bench.parent / match[1]}", body)
    lines = [f"{bench.stem} at {corner}", *libraries(corner, seed is not None, passives)]
    lines += [f".option seed={seed or 1}", f".temp {temp}", ".control", "set num_threads=1", ".endc", cells, body]
    lines += [f".param {name}={value}" for name, value in (params or {}).items()]
    return "\n".join(lines) + "\n.end\n"


def parse(text):
    """{name: [values]} of every 'name = number' line; a line of that form with no number is an error."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            if not NUMBER.match(match[2]):
                raise SpiceError(f"unreadable figure: {line.strip()}")
            value = float(match[2])
            if not math.isfinite(value):
                raise SpiceError(f"figure is not finite: {line.strip()}")
            found.setdefault(match[1].lower(), []).append(value)
    return found


def extract(root, configuration, cell):
    """The netlist that signoff extracts from a built layout; a failed extraction or a missing file is an error."""
    done = subprocess.run(["signoff", "extract", configuration, cell], cwd=root, capture_output=True, text=True)
    path = pathlib.Path(root) / "build" / "extracted" / f"{cell}.spice"
    if done.returncode != 0 or not path.is_file():
        raise SpiceError(f"signoff extract of {cell} failed or wrote no {path}: {(done.stdout + done.stderr).strip()[-300:]}")
    return path.read_text()


def run(text, folder, limit=STEPS, may_fail=()):
    """Run a deck in its own folder beside a copy of the kit's .spiceinit; the printed figures.

    A failed measure is an error unless may_fail names it.
    """
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(text)
    environment = os.environ | {"PDK": PDK, "PDK_ROOT": str(kit_root().parent), "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / "deck.log").write_text(output)
    if len(output.splitlines()) > limit:
        raise SpiceError(f"ngspice wrote more than {limit} lines in {folder}")
    allowed = re.compile(rf"(?i)^\s*error: measure\s+({'|'.join(map(re.escape, may_fail))})\s") if may_fail else None
    errors = [line.strip() for line in output.splitlines() if ERROR.search(line) and not (allowed and allowed.match(line))]
    if done.returncode != 0 or errors:
        raise SpiceError(f"ngspice failed in {folder}: {(errors or [f'exit code {done.returncode}'])[0]}")
    return parse(done.stdout)
