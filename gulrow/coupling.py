# ==============================================================================
# coupling.py  Bitline coupling balance of the extracted sense amplifier
# ==============================================================================

import argparse
import math
import pathlib
import re
import sys

from . import mc, spice

ROOT     = pathlib.Path(__file__).resolve().parent.parent
BENCH    = ROOT / "benches" / "sense.sp"
READPATH = ROOT / "benches" / "readpath.inc"
PATH     = "x1"                     # read path of data 1 in the sense bench
AFTER    = "50p"                    # window end after the SAE edge
COUPLING = 0.02                     # fF, largest difference
CHARGE   = 0.02                     # fC, summed difference

NETS   = ("TAIL_N", "TAIL_P", "SAE", "SAE_N", "PRE_N", "Q", "Q_N", "VDD", "VSS")
MIRROR = {"Q": "Q_N", "Q_N": "Q"}
GROUND = {"0": "VSS"}

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
VALUE  = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?", re.I)


class CouplingError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise CouplingError(f"no netlist at {path}")
    return path.read_text()


def extracted():
    """The netlist that signoff extracts from the built layout."""
    return spice.extract(ROOT, "signoff/sense_amp.toml", "sense_amp")


def farads(text, where):
    match = VALUE.fullmatch(text)
    if not match:
        raise CouplingError(f"{where}: capacitor value {text!r} does not parse")
    value = float(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)
    if not math.isfinite(value):
        raise CouplingError(f"{where}: capacitor value {text!r} is not finite")
    return value


def couplings(text):
    """{(net, net): farads} of every capacitor line, net names upper case and sorted, node 0 as VSS."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            continue
        where = f"line {number}"
        if len(fields) < 4:
            raise CouplingError(f"{where}: capacitor without a value: {line.strip()}")
        pair = tuple(sorted(GROUND.get(field.upper(), field.upper()) for field in fields[1:3]))
        found[pair] = found.get(pair, 0.0) + farads(fields[3], where)
    return found


# ------------------------------------------------------------------------------
# Balance
# ------------------------------------------------------------------------------

def balance(pairs):
    """Coupling of each net to BL and BLB (fF) and its difference against the mirror net.

    The cell mirrors BL onto BLB and Q onto Q_N, so the BL coupling of Q is
    held against the BLB coupling of Q_N, and a symmetric layout gives zero.
    """
    def between(net, line):
        return pairs.get(tuple(sorted((net, line))), 0.0) * 1e15

    for line in ("BL", "BLB"):
        if not any(between(net, line) for net in NETS):
            raise CouplingError(f"the netlist holds no coupling of {line} to any of {', '.join(NETS)}")
    rows = []
    for net in NETS:
        mirror = MIRROR.get(net, net)
        rows.append({"net": net, "bl": between(net, "BL"), "blb": between(net, "BLB"), "mirror": mirror,
                     "difference": between(mirror, "BLB") - between(net, "BL")})
    return rows


def charges(rows, swings):
    """Charge (fC) that each net's swing (V) couples into BL and BLB, and BLB minus BL."""
    missing = [row["net"] for row in rows if not math.isfinite(swings.get(row["net"], math.nan))]
    if missing:
        raise CouplingError(f"no swing of {', '.join(missing)}")
    result = []
    for row in rows:
        swing = swings[row["net"]]
        result.append({"net": row["net"], "swing": swing, "bl": row["bl"] * swing, "blb": row["blb"] * swing,
                       "difference": (row["blb"] - row["bl"]) * swing})
    return result


def largest(rows):
    """The row whose difference is greatest in magnitude."""
    return max(rows, key=lambda row: abs(row["difference"]))


def summed(charge_rows):
    return sum(row["difference"] for row in charge_rows)


def verdict(rows, charge_rows):
    """{limit: met} of the largest coupling difference and the summed charge difference."""
    return {"coupling": abs(largest(rows)["difference"]) < COUPLING, "charge": abs(summed(charge_rows)) < CHARGE}


# ------------------------------------------------------------------------------
# Swings of the firing edge
# ------------------------------------------------------------------------------

def probes(cells):
    """{net: ngspice node} of each net of the cell in the read path of data 1."""
    ports = re.search(r"(?mi)^\.subckt\s+sense_amp\s+(.+)$", cells)
    instance = re.search(r"(?mi)^xdut\s+(.+?)\s+sense_amp\s*$", READPATH.read_text())
    if not ports:
        raise CouplingError("the netlist holds no sense_amp subcircuit")
    if not instance or len(instance[1].split()) != len(ports[1].split()):
        raise CouplingError(f"{READPATH.name} holds no xdut instance with the ports of sense_amp")
    outer = dict(zip(ports[1].upper().split(), instance[1].lower().split()))
    return {net: f"{PATH}.{outer[net]}" if net in outer else f"{PATH}.xdut.{net.lower()}" for net in NETS}


def deck(cells, read_mux):
    """The sense bench at tt, with the column mux of its read path, and a level read of every net at both ends of the window.

    The bench's own control section runs the transient, so the level reads are
    placed after it, ahead of the deck's end.
    """
    window = f"vk_window_start k_window_start 0 {{t_sae}}\nvk_window_end k_window_end 0 {{t_sae+e_sae+{AFTER}}}\n"
    text = spice.deck(BENCH, f"{cells}\n{read_mux}\n{window}", "tt")
    reads = [".control",
             "let window_start = v(k_window_start)[0]",
             "let window_end = v(k_window_end)[0]",
             "let window_start_ps = window_start * 1e12",
             "let window_end_ps = window_end * 1e12",
             'echo "window_start_ps = $&window_start_ps"',
             'echo "window_end_ps = $&window_end_ps"']
    for net, node in probes(cells).items():
        reads += [f"meas tran start_{net.lower()} find v({node}) at=$&window_start",
                  f"meas tran end_{net.lower()} find v({node}) at=$&window_end"]
    return text.removesuffix(".end\n") + "\n".join(reads + [".endc", ".end"]) + "\n"


def one(figures, name):
    found = figures.get(name, [])
    if len(found) != 1:
        raise CouplingError(f"the bench printed {len(found)} values of {name}, not one")
    return found[0]


def levels(figures):
    """({net: swing in V}, (window start, window end) in ps) of the printed levels."""
    swings = {}
    for net in NETS:
        try:
            swings[net] = one(figures, f"end_{net.lower()}") - one(figures, f"start_{net.lower()}")
        except CouplingError as error:
            raise CouplingError(f"no swing of {net}: {error}") from None
    return swings, (one(figures, "window_start_ps"), one(figures, "window_end_ps"))


def swings(cells, folder, read_mux=None):
    """Swing of every net over the firing window, from one transient at tt in one ngspice process.

    The read path holds the extracted column mux unless another is given.
    """
    if read_mux is None:
        read_mux = mc.read_mux()
    return levels(spice.run(deck(cells, read_mux), folder))


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def signed(value):
    """A value to four places with its sign, zero shown as +0.0000."""
    return f"{round(value, 4) + 0.0:+.4f}"


def aligned(rows, names=(0,)):
    """Columns padded to one width, the name columns to the left and the figures to the right."""
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    return ["  ".join(cell.ljust(width) if column in names else cell.rjust(width)
                      for column, (cell, width) in enumerate(zip(row, widths))).rstrip() for row in rows]


def report(rows, charge_rows, window):
    """The printed lines of the two tables, the largest and summed differences and the verdict."""
    met = verdict(rows, charge_rows)
    worst = largest(rows)
    total = summed(charge_rows)
    coupling = [["net", "BL fF", "BLB fF", "mirror", "BLB - BL fF"]]
    for row in rows:
        star = "" if abs(row["difference"]) < COUPLING else "*"
        coupling.append([row["net"], f"{row['bl']:.4f}", f"{row['blb']:.4f}", row["mirror"], signed(row["difference"]) + star])
    coupling.append(["limit", "", "", "", f"under {COUPLING:g}"])
    charge = [["net", "swing V", "BL fC", "BLB fC", "BLB - BL fC"]]
    for row in charge_rows:
        charge.append([row["net"]] + [signed(row[key]) for key in ("swing", "bl", "blb", "difference")])
    charge.append(["sum", "", "", "", signed(total) + ("" if met["charge"] else "*")])
    charge.append(["limit", "", "", "", f"under {CHARGE:g}"])
    return [f"window = {window[0]:.1f} ps to {window[1]:.1f} ps, read path of data 1 at tt",
            *aligned(coupling, (0, 3)), "", *aligned(charge), "",
            f"largest coupling difference = {signed(worst['difference'])} fF at {worst['net']}",
            f"summed charge difference = {signed(total)} fC",
            f"coupling limit {COUPLING:g} fF {'met' if met['coupling'] else 'missed'}, "
            f"charge limit {CHARGE:g} fC {'met' if met['charge'] else 'missed'}"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gulrow.coupling",
                                     description="Coupling of the latch nets to BL and BLB and the charge of the firing edge.")
    parser.add_argument("--netlist", type=pathlib.Path, help="an extracted netlist in place of signoff's extraction")
    args = parser.parse_args(argv)

    try:
        cells = read(args.netlist) if args.netlist else extracted()
        rows = balance(couplings(cells))
        swing, window = swings(cells, ROOT / "build" / "coupling")
        charge_rows = charges(rows, swing)
    except (CouplingError, spice.SpiceError, OSError) as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 2

    command = f"python3 -m gulrow.coupling --netlist {args.netlist}" if args.netlist else "make coupling"
    print(f"command = {command}")
    print("\n".join(report(rows, charge_rows, window)))
    return 0 if all(verdict(rows, charge_rows).values()) else 1


if __name__ == "__main__":
    sys.exit(main())
