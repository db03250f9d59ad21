# ==============================================================================
# offset_area.py  Latch NMOS offset against gate area
# ==============================================================================

import argparse
import concurrent.futures
import math
import pathlib
import re
import sys
import time

import klayout.db as db

from .. import mc, spice
from ..blocks import sense_amp
from ..primitives import column_strip
from ..tech import gds, rules as r
from ..tech.mos import check_size
from . import common

# W 2.0 um is left out of the latch grid, so that the run stays near 15 minutes
# on 3 workers. Its NMOS Activ would also come within 0.08 um of the NWell edge.

WORKERS   = 3
WIDTHS    = (1.0, 1.25, 1.5, 1.75)          # um, latch NMOS
LENGTHS   = (0.13, 0.18, 0.23, 0.28)        # um, latch NMOS
SEEDS     = tuple(range(1, 21))
CORNER    = "tt"
TARGET    = 36.0                            # mV, design target of abs(mean) + 3 sigma
LIMIT     = mc.LIMIT                        # mV
BRACKET   = 200.0                           # mV, either end of the offset search
OVERDRIVE = 0.8                             # V, latch NMOS at the start of regeneration
LATCH     = "latch NMOS MN1/MN2"

MISMATCH = "libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
KIT_NAMES = {
    "nmos_vt":   ("sg13g2_lv_nmos_delvto_mm", 1e3),   # V um to mV um
    "nmos_beta": ("sg13g2_lv_nmos_factuo_mm", 1.0),   # fraction um
    "pmos_vt":   ("sg13g2_lv_pmos_delvto_mm", 1e3),   # V um to mV um
    "nmos_dw":   ("sg13g2_lv_nmos_dw_mm",     1e6),   # m to um
    "nmos_dl":   ("sg13g2_lv_nmos_dl_mm",     1e6),   # m to um
}
ROWS = ("nmos_vt", "nmos_beta", "pmos_vt", "nmos_wl")
HEADER = ["w_um", "l_um", "wl_um2", "fits", "reason", "pelgrom_sigma_mv", "pelgrom_3sigma_mv",
          "mc_runs", "mc_mean_mv", "mc_sigma_mv", "mc_figure_mv", "mc_failed"]


# ------------------------------------------------------------------------------
# Pelgrom estimate
# ------------------------------------------------------------------------------

def mismatch(path=None, names=KIT_NAMES):
    """Mismatch coefficients of the kit's low-voltage MOS model, in mV, um and fractions."""
    path = pathlib.Path(path) if path else spice.kit_root() / MISMATCH
    if not path.is_file():
        raise common.SizingError(f"no mismatch library {path}")
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(r"(?i)^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            found[match[1].lower()] = match[2]
    model = {}
    for key, (name, scale) in names.items():
        if name not in found:
            raise common.SizingError(f"{path}: no parameter {name}")
        try:
            value = float(found[name])
        except ValueError:
            raise common.SizingError(f"{path}: {name} = {found[name]} is not a number") from None
        if not math.isfinite(value) or value <= 0:
            raise common.SizingError(f"{path}: {name} = {found[name]} is not a positive number")
        model[key] = value * scale
    return model


def pelgrom(w, l, pmos_w, pmos_l, model):
    """Sigma of the pair offset (mV) by contributor, with the total and 3 sigma."""
    for name, value in (("w", w), ("l", l), ("PMOS w", pmos_w), ("PMOS l", pmos_l)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise common.SizingError(f"Pelgrom estimate: {name} = {value!r} is not a positive size")
    pair = math.sqrt(2)
    gate = math.sqrt(w * l)
    rows = {
        "nmos_vt":   pair * model["nmos_vt"] / gate,
        "nmos_beta": pair * OVERDRIVE / 2 * model["nmos_beta"] / gate * 1e3,
        "pmos_vt":   0.5 * pair * model["pmos_vt"] / math.sqrt(pmos_w * pmos_l),
        "nmos_wl":   pair * OVERDRIVE / 2 * math.hypot(model["nmos_dw"] / w, model["nmos_dl"] / l) * 1e3,
    }
    return rows | total(rows)


def total(rows):
    """Quadrature sum of the contributors and its 3 sigma."""
    sigma = math.sqrt(sum(rows[name] ** 2 for name in ROWS))
    return {"total": sigma, "three_sigma": 3 * sigma}


# ------------------------------------------------------------------------------
# Fit in the frame
# ------------------------------------------------------------------------------

def check_latch(w, l):
    """Kit minimum and 5 nm grid of a latch NMOS size."""
    check_size(LATCH, "w", w, r.W_MIN)
    check_size(LATCH, "l", l, r.L_MIN)


def extent_fault(box, frame):
    """Why a drawn extent leaves the frame (width exactly, height at most), or None."""
    width, height = frame
    if abs(box.left) > 1e-9 or abs(box.bottom) > 1e-9:
        return f"drawn extent starts at ({box.left:g}, {box.bottom:g}) um, not at the origin"
    if abs(box.width() - width) > 1e-9:
        return f"drawn width {box.width():.3f} um is not the frame's {width:g} um"
    if box.height() > height + 1e-9:
        return f"drawn height {box.height():.3f} um is over the frame's {height:g} um"
    return None


def fit(w, l, base, folder):
    """(fits, reason): the generator draws the cell with this latch NMOS size inside the frame."""
    try:
        check_latch(w, l)
        values = common.params({"MN1": {"w": w, "l": l, "nf": 1}}, base)
        sense_amp.build_sketch(values)
        design = sense_amp.build_design(values)
    except Exception as error:
        return False, (str(error) or type(error).__name__).splitlines()[0]

    path = gds.write(design, pathlib.Path(folder) / f"{tag(w, l)}.gds")
    layout = db.Layout()
    layout.read(str(path))
    fault = extent_fault(layout.cell(values["cell"]["name"]).dbbox(), column_strip.frame(values["cell"]))
    return fault is None, fault or ""


def tag(w, l):
    return f"w{w:.3f}_l{l:.3f}"


# ------------------------------------------------------------------------------
# Monte Carlo
# ------------------------------------------------------------------------------

def sample(job):
    """One mismatch sample on the schematic: (key, seed, cells, folder) to (key, seed, offset)."""
    key, seed, cells, folder = job
    process, vdd, temp, passives = common.corners()[CORNER]
    text = spice.deck(common.BENCHES / "offset.sp", cells, process, {"vdd": vdd}, temp, seed=seed, passives=passives)
    return key, seed, offset(spice.run(text, folder, may_fail=mc.MAY_FAIL), f"{folder}")


def offset(figures, where):
    """The sample's printed offset (mV); 999 is kept as a failed search."""
    value = mc.offset_of(figures, where)
    if value != mc.FAILED and abs(value) > BRACKET:
        raise common.SizingError(f"{where}: offset_mv = {value:g} lies outside the {BRACKET:g} mV search bracket")
    return value


def summary(samples, seeds=SEEDS):
    """Monte Carlo figures of one size; with any failed search only the count of them."""
    if sorted(samples) != sorted(seeds):
        missing = sorted(set(seeds) - set(samples))
        raise common.SizingError(f"samples of seeds {sorted(samples)} do not match the seeds asked for (missing {missing})")
    for seed, value in samples.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise common.SizingError(f"seed {seed}: offset {value!r} is not a number")
    failed = sorted(seed for seed, value in samples.items() if value == mc.FAILED)
    if failed:
        return {"runs": len(samples), "failed": len(failed), "failed_seeds": failed}
    return mc.summarise(samples) | {"failed": 0, "failed_seeds": []}


def smallest_meeting(rows, key, target=TARGET):
    """The row of least gate area whose figure under key is within the target, or None."""
    meeting = [row for row in rows if row.get(key) is not None and row[key] <= target]
    return min(meeting, key=lambda row: (row["wl"], row[key], row["w"]), default=None)


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def plot(rows, chosen, path):
    figure, axes = common.figure()
    figure.set_size_inches(6.4, 4.2)
    colours = dict(zip(LENGTHS, ("tab:blue", "tab:orange", "tab:green", "tab:purple")))
    for length in LENGTHS:
        line = sorted((row for row in rows if row["l"] == length), key=lambda row: row["wl"])
        axes.plot([row["wl"] for row in line], [row["pelgrom"]["three_sigma"] for row in line],
                  color=colours[length], linewidth=1, label=f"Pelgrom, L {length:g} um")
        measured = [row for row in line if row.get("figure") is not None]
        axes.plot([row["wl"] for row in measured], [row["figure"] for row in measured], "o",
                  color=colours[length], markersize=4)
        failed = [row for row in line if row.get("mc", {}).get("failed")]
        axes.plot([row["wl"] for row in failed], [row["pelgrom"]["three_sigma"] for row in failed], "x",
                  color=colours[length], markersize=7)
    axes.plot([], [], "o", color="grey", markersize=4, label=f"MC abs(mean) + 3 sigma, {len(SEEDS)} seeds")
    axes.plot([], [], "x", color="grey", markersize=7, label="MC search failed (999), no figure")

    # cell size: star on the estimate, ring round the Monte Carlo point
    axes.plot([chosen["wl"]], [chosen["pelgrom"]["three_sigma"]], "*", color="black", markersize=10,
              label=f"sense_amp.toml, {chosen['w']:g} / {chosen['l']:g} um")
    same = [row for row in rows if (row["w"], row["l"]) == (chosen["w"], chosen["l"]) and row.get("figure") is not None]
    axes.plot([row["wl"] for row in same], [row["figure"] for row in same], "o", markersize=10,
              markerfacecolor="none", markeredgecolor="black")

    # limits
    axes.axhline(TARGET, color="grey", linestyle="--", linewidth=1, label=f"target {TARGET:g} mV")
    axes.axhline(LIMIT, color="red", linewidth=1, label=f"limit {LIMIT:g} mV")
    axes.set_xlabel("latch NMOS gate area W x L per device (um$^2$)")
    axes.set_ylabel("offset (mV)")
    axes.set_title("Offset against latch NMOS area, tt", fontsize=9)
    axes.legend(fontsize=6, loc="upper right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    return path


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def figures_text(row):
    if not row["fits"]:
        return f"does not fit ({row['reason']}), no Monte Carlo"
    result = row["mc"]
    if result["failed"]:
        seeds = ", ".join(map(str, result["failed_seeds"]))
        return f"MC {result['failed']} of {result['runs']} searches failed (999, seeds {seeds}), so no figure"
    return f"MC mean {result['mean']:6.2f} sigma {result['sigma']:5.2f} abs(mean) + 3 sigma {result['figure']:5.1f} mV"


def number(value, digits=3):
    return "" if value is None else f"{value:.{digits}f}"


def run(out=common.OUT, workers=WORKERS):
    """Fit, Pelgrom estimate and Monte Carlo of every latch NMOS size; the report lines."""
    start = time.monotonic()
    folder = pathlib.Path(out) / "offset_area"
    base = sense_amp.load()
    model = mismatch()
    pmos = base["devices"]["MP1"]
    latch = base["devices"]["MN1"]

    # fit and estimate
    rows = []
    for w in WIDTHS:
        for l in LENGTHS:
            fits, reason = fit(w, l, base, folder / "gds")
            rows.append({"w": w, "l": l, "wl": w * l, "fits": fits, "reason": reason,
                         "pelgrom": pelgrom(w, l, pmos["w"], pmos["l"], model)})

    # Monte Carlo, the same seeds for every size
    jobs = []
    for row in rows:
        if row["fits"]:
            cells = common.schematic({"MN1": {"w": row["w"], "l": row["l"], "nf": 1}}, base)
            jobs += [((row["w"], row["l"]), seed, cells, folder / tag(row["w"], row["l"]) / f"seed_{seed}") for seed in SEEDS]
    samples = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        for key, seed, value in pool.map(sample, jobs):
            samples.setdefault(key, {})[seed] = value
    for row in rows:
        if row["fits"]:
            row["mc"] = summary(samples.get((row["w"], row["l"]), {}))
            row["figure"] = row["mc"].get("figure")

    # table and plot
    table = []
    for row in rows:
        result = row.get("mc", {})
        table.append([f"{row['w']:g}", f"{row['l']:g}", f"{row['wl']:.4f}", "yes" if row["fits"] else "no", row["reason"],
                      number(row["pelgrom"]["total"]), number(row["pelgrom"]["three_sigma"]),
                      result.get("runs", ""), number(result.get("mean")), number(result.get("sigma")),
                      number(result.get("figure")), result.get("failed", "")])
    csv_path = common.write_csv(folder / "offset_area.csv", HEADER, table)
    chosen = {"w": latch["w"], "l": latch["l"], "wl": latch["w"] * latch["l"],
              "pelgrom": pelgrom(latch["w"], latch["l"], pmos["w"], pmos["l"], model)}
    png_path = plot(rows, chosen, folder / "offset_area.png")

    # report
    _, vdd, temp, _ = common.corners()[CORNER]
    point = pelgrom(1.5, 0.18, 1.0, 0.13, model)
    by_estimate = smallest_meeting([row | {"estimate": row["pelgrom"]["three_sigma"]} for row in rows if row["fits"]], "estimate")
    by_samples = smallest_meeting([row for row in rows if row["fits"]], "figure")
    lines = [
        f"offset_area: python -m gulrow.sizing.offset_area, benches/offset.sp on the schematic at {CORNER} "
        f"({vdd:g} V, {temp:g} C), seeds {SEEDS[0]} to {SEEDS[-1]} for every size, {workers} workers",
        f"latch NMOS grid W {', '.join(f'{w:g}' for w in WIDTHS)} um by L {', '.join(f'{l:g}' for l in LENGTHS)} um, "
        "with W 2.0 um left out to hold the run near 15 minutes on 3 workers",
        f"latch PMOS MP1/MP2 {pmos['w']:g} x {pmos['l']:g} um as in sense_amp.toml; the Pelgrom column is 3 sigma, "
        f"the MC column abs(mean) + 3 sigma",
    ]
    for row in rows:
        estimate = row["pelgrom"]
        lines.append(f"W {row['w']:4.2f} L {row['l']:4.2f} WL {row['wl']:.4f} um2  {'fits' if row['fits'] else 'no fit'}  "
                     f"Pelgrom sigma {estimate['total']:5.2f} 3 sigma {estimate['three_sigma']:5.1f} mV  {figures_text(row)}")
    lines += [
        "A size that fits was drawn by the generator inside the 6.72 x 5.95 um frame only. It has not been through "
        "the kit DRC, which runs on the size chosen for the cell alone (signoff run).",
        f"Pelgrom at the table point of section 3.2 (W 1.5, L 0.18, PMOS 1.0 x 0.13 um): "
        + ", ".join(f"{point[name]:.1f}" for name in ROWS)
        + f" mV, total {point['total']:.1f} mV, 3 sigma {point['three_sigma']:.1f} mV. The width and length row reads "
        "the 4 nm and 2 nm as current-factor spread at 0.8 V overdrive, where the table has 2.5 mV.",
        "smallest fitting gate area within the 36 mV target: "
        + (f"Pelgrom W {by_estimate['w']:g} L {by_estimate['l']:g}" if by_estimate else "Pelgrom none")
        + (f", MC W {by_samples['w']:g} L {by_samples['l']:g}" if by_samples else ", MC none")
        + f" (a {len(SEEDS)}-sample sigma scatters by about {100 / math.sqrt(2 * (len(SEEDS) - 1)):.0f}%)",
        f"wrote {csv_path} and {png_path} in {time.monotonic() - start:.0f} s",
    ]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gulrow.sizing.offset_area",
                                     description="Pelgrom estimate beside a short Monte Carlo for each latch NMOS size that fits.")
    parser.add_argument("--out", default=str(common.OUT))
    parser.add_argument("--workers", type=int, default=WORKERS)
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be 1 or more")
    for line in run(pathlib.Path(args.out), args.workers):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
