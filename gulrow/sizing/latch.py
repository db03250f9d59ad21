# ==============================================================================
# latch.py  Latch inverter sizing and static noise margin
# ==============================================================================

import argparse
import math
import pathlib

import numpy as np

from .. import curves, netlist, snm
from . import common

VTC = common.BENCHES / "sizing" / "latch_vtc.sp"
NOISE = common.BENCHES / "sizing" / "snm_noise.sp"
CURVE = "vtc.txt"                   # written by latch_vtc.sp in its run folder
COLUMNS = ["v(sweep)", "v(bl)", "v(blb)"]
STEP = 1e-3                         # V, input step of latch_vtc.sp
RATIOS = [0.5 + 0.25 * k for k in range(15)]    # PMOS over NMOS width, 0.5 to 4
GRID = 0.005                        # um
CORNERS = ("tt", "ss", "ff")
AGREEMENT = 3.0                     # mV, noise flip against the lobe's square
WORKERS = 2
HALVES = {1: ("MN1", "MP1"), 2: ("MN2", "MP2")}
LOBES = {"upper": 1, "lower": -1}   # noise sense that pushes each lobe's state
STATES = {"upper": "BL high, BLB low", "lower": "BL low, BLB high"}
SizingError = common.SizingError


# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

def deck_sizes(values):
    """Deck parameters of both latch halves from the block parameters."""
    found = {}
    for half, names in HALVES.items():
        for kind, name in zip(("nmos", "pmos"), names):
            device = values["devices"][name]
            found[f"{kind}{half}_w"] = netlist.micron(device["w"])
            found[f"{kind}{half}_l"] = netlist.micron(device["l"])
            found[f"{kind}{half}_ng"] = device["nf"]
    return found


def widths(nmos_width, drawn):
    """PMOS widths of the sweep on the drawing grid, with the drawn width among them."""
    found = {round(round(ratio * nmos_width / GRID) * GRID, 3) for ratio in RATIOS}
    return sorted(found | {round(drawn, 3)})


# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------

def read_curve(path, vdd, step=STEP):
    """(input, BL, BLB) arrays of one latch_vtc.sp run; a missing, unreadable or short file is an error."""
    try:
        data = curves.read(path, ["v-sweep", *COLUMNS], vdd, sweep=1, step=step, what="transfer curve")
    except curves.CurveError as error:
        raise SizingError(f"{error}") from None
    return data[:, 1], data[:, 2], data[:, 3]


def threshold(sweep, output):
    """Switching threshold: the input at which the output equals it, interpolated."""
    sweep, output = snm.curve((sweep, output), "transfer curve")
    gap = output - sweep
    falls = np.flatnonzero((gap[:-1] > 0) & (gap[1:] <= 0))
    rises = np.flatnonzero((gap[:-1] <= 0) & (gap[1:] > 0))
    if len(falls) != 1 or len(rises):
        raise SizingError(f"the output crosses its input {len(falls) + len(rises)} times, not once")
    k = falls[0]
    share = gap[k] / (gap[k] - gap[k + 1])
    return float(sweep[k] + share * (sweep[k + 1] - sweep[k]))


def nearest(points, target):
    """The (width, threshold) whose threshold is nearest target; a tie goes to the narrower width."""
    if not points:
        raise SizingError("no swept point to choose from")
    for width, value in points:
        if not (math.isfinite(width) and math.isfinite(value)):
            raise SizingError(f"swept point ({width}, {value}) is not finite")
    return min(points, key=lambda point: (abs(point[1] - target), point[0]))


def butterfly(sweep, bl, blb):
    """Lobes with node x = BLB and y = BL: half 1 gives BL(BLB), half 2 gives BLB(BL)."""
    return snm.lobes((sweep, bl), (sweep, blb))


# ------------------------------------------------------------------------------
# Noise loop
# ------------------------------------------------------------------------------

def flip_of(figures, lobe, vdd, where):
    """Noise (mV) at which the latch left the state of a lobe; an error if it never did."""
    start = common.single(figures, "start_gap", where)
    if start * LOBES[lobe] < 0.9 * vdd:
        raise SizingError(f"{where}: the latch started with BL - BLB = {start} V, not in the state {STATES[lobe]}")
    if "flipped" in figures or "flip_mv" not in figures:
        raise SizingError(f"{where}: the latch never left the state {STATES[lobe]} in the swept noise range")
    value = common.single(figures, "flip_mv", where)
    if not 0 < value <= vdd * 1000:
        raise SizingError(f"{where}: flip at {value} mV, outside 0 to {vdd} V")
    return value


def agreement(noise):
    """The largest difference (mV) of the noise flips from their squares; an error past AGREEMENT."""
    if not noise:
        raise SizingError("no noise loop to compare")
    differences = [difference for _, _, difference in noise.values()]
    if not all(math.isfinite(difference) for difference in differences):
        raise SizingError(f"a noise loop difference is not finite: {differences}")
    worst = max(abs(difference) for difference in differences)
    if worst > AGREEMENT:
        raise SizingError(f"the noise loop and the butterfly differ by {worst:.2f} mV, more than {AGREEMENT:g} mV")
    return worst


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def folder_name(*parts):
    return "_".join(f"{part:.3f}".replace(".", "p") if isinstance(part, float) else str(part) for part in parts)


def vtc_job(runs, corner, values, pmos_width):
    key = ("vtc", corner, pmos_width)
    folder = runs / folder_name("vtc", corner, "w", pmos_width)
    (folder / CURVE).unlink(missing_ok=True)
    return key, VTC, "", corner, deck_sizes(values), folder, ()


def noise_job(runs, corner, values, lobe):
    vdd = common.corners()[corner][1]
    key = ("noise", corner, lobe)
    folder = runs / folder_name("noise", corner, lobe)
    params = deck_sizes(values) | {"sense": LOBES[lobe], "stop": vdd}
    return key, NOISE, "", corner, params, folder, ("flip",)


def curves_of(job, figures):
    """The curve of a finished VTC job, held to the point count the deck printed."""
    key, corner, folder = job[0], job[3], job[5]
    vdd = common.corners()[corner][1]
    sweep, bl, blb = read_curve(folder / CURVE, vdd)
    printed = common.single(figures[key], "vtc_points", str(folder))
    if printed != len(sweep):
        raise SizingError(f"{folder}: the deck printed {printed:.0f} points and the file holds {len(sweep)}")
    return sweep, bl, blb


def with_pmos(base, width):
    return common.params({"MP1": {"w": width}}, base)


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def plot_family(path, family, drawn, chosen, nmos, vdd):
    import matplotlib
    fig, axes = common.figure()
    import matplotlib.pyplot as plt
    colours = matplotlib.colormaps["viridis"]
    scale = matplotlib.colors.Normalize(min(family), max(family))
    for width, (sweep, output, value) in sorted(family.items()):
        axes.plot(sweep, output, color=colours(scale(width)), linewidth=0.7)
    for width, style, name in ((drawn, dict(color="black", linestyle="--"), "drawn"), (chosen, dict(color="red"), "chosen")):
        sweep, output, value = family[width]
        axes.plot(sweep, output, linewidth=1.8, label=f"{name} {width:g} um, {value:.3f} V", **style)
        axes.plot([value], [value], "o", color=style["color"], markersize=4)
    axes.plot([0, vdd], [0, vdd], color="grey", linestyle=":", linewidth=0.8)
    fig.colorbar(matplotlib.cm.ScalarMappable(norm=scale, cmap=colours), ax=axes, label="PMOS width (um)")
    axes.set_xlabel("input (V)")
    axes.set_ylabel("output (V)")
    axes.set_title(f"Latch half at tt, NMOS {nmos['w']:g}/{nmos['l']:g} um", fontsize=9)
    axes.legend(fontsize=7, title="PMOS width, threshold", title_fontsize=7)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def plot_butterfly(path, sweep, bl, blb, lobes, title):
    import matplotlib
    fig, axes = common.figure()
    import matplotlib.pyplot as plt
    axes.plot(sweep, bl, label="half 1: BL(BLB)")
    axes.plot(blb, sweep, label="half 2: BLB(BL)")
    for lobe, colour in (("upper", "tab:green"), ("lower", "tab:red")):
        side, corner = getattr(lobes, lobe), getattr(lobes, f"{lobe}_corner")
        axes.add_patch(matplotlib.patches.Rectangle(corner, side, side, fill=False, edgecolor=colour,
                                                    label=f"{lobe} lobe {side * 1000:.1f} mV"))
    axes.set_aspect("equal")
    axes.set_xlabel("BLB (V)")
    axes.set_ylabel("BL (V)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.02, 0.5))
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

def run(out=common.OUT, workers=WORKERS):
    """Latch inverter sweep, butterflies at three corners and the noise loop; the report lines."""
    out = pathlib.Path(out) / "latch"
    runs = out / "runs"
    table = common.corners()
    base = common.params()
    nmos, drawn_pmos = base["devices"]["MN1"], base["devices"]["MP1"]
    drawn = round(drawn_pmos["w"], 3)
    sweep_widths = widths(nmos["w"], drawn)
    vdd_tt = table["tt"][1]

    # Sweep at tt, drawn butterflies and the noise loop
    first = [vtc_job(runs, "tt", with_pmos(base, width), width) for width in sweep_widths]
    first += [vtc_job(runs, corner, base, drawn) for corner in CORNERS if corner != "tt"]
    first += [noise_job(runs, "tt", base, lobe) for lobe in LOBES]
    figures = common.run_all(first, workers)

    family, points, sweep_lobes = {}, [], {}
    for job in first[:len(sweep_widths)]:
        width = job[0][2]
        sweep, bl, blb = curves_of(job, figures)
        value = threshold(sweep, bl)
        family[width] = (sweep, bl, value)
        points.append((width, value))
        sweep_lobes[width] = butterfly(sweep, bl, blb)
    chosen, _ = nearest(points, vdd_tt / 2)

    # Chosen butterflies
    second = [vtc_job(runs, corner, with_pmos(base, chosen), chosen) for corner in CORNERS
              if corner != "tt" and chosen != drawn]
    figures |= common.run_all(second, workers) if second else {}
    jobs = {job[0]: job for job in first + second}

    curves, margins = {}, {}
    for sizes, width in (("drawn", drawn), ("chosen", chosen)):
        for corner in CORNERS:
            job = jobs[("vtc", corner, width)]
            curves[sizes, corner] = curves_of(job, figures)
            margins[sizes, corner] = butterfly(*curves[sizes, corner])

    noise = {}
    for lobe in LOBES:
        flip = flip_of(figures[("noise", "tt", lobe)], lobe, vdd_tt, f"noise loop, {lobe} lobe")
        square = getattr(margins["drawn", "tt"], lobe) * 1000
        noise[lobe] = (flip, square, flip - square)

    # Tables
    sweep_rows = []
    for width, value in points:
        lobes = sweep_lobes[width]
        role = " and ".join(name for name, match in (("drawn", drawn), ("chosen", chosen)) if width == match)
        sweep_rows.append([f"{width:.3f}", drawn_pmos["l"], nmos["w"], nmos["l"], f"{value:.4f}",
                           f"{(value - vdd_tt / 2) * 1000:.1f}", f"{lobes.upper * 1000:.1f}", f"{lobes.lower * 1000:.1f}", role])
    common.write_csv(out / "vtc_sweep.csv", ["pmos_w_um", "pmos_l_um", "nmos_w_um", "nmos_l_um", "threshold_v",
                                             "from_half_vdd_mv", "snm_upper_mv", "snm_lower_mv", "point"], sweep_rows)

    snm_rows = []
    for (sizes, corner), lobes in margins.items():
        _, vdd, temp, _ = table[corner]
        sweep, bl, blb = curves[sizes, corner]
        snm_rows.append([sizes, corner, vdd, temp, drawn if sizes == "drawn" else chosen, f"{threshold(sweep, bl):.4f}",
                         f"{threshold(sweep, blb):.4f}", f"{lobes.upper * 1000:.1f}", f"{lobes.lower * 1000:.1f}",
                         f"{(lobes.upper - lobes.lower) * 1000:.2f}"])
    common.write_csv(out / "snm.csv", ["sizes", "corner", "vdd_v", "temp_c", "pmos_w_um", "threshold_1_v", "threshold_2_v",
                                       "snm_upper_mv", "snm_lower_mv", "upper_minus_lower_mv"], snm_rows)
    common.write_csv(out / "snm_noise.csv", ["lobe", "state", "flip_mv", "snm_mv", "difference_mv"],
                     [[lobe, STATES[lobe], f"{flip:.2f}", f"{square:.2f}", f"{gap:.2f}"] for lobe, (flip, square, gap) in noise.items()])

    # Plots
    plot_family(out / "vtc_family.png", family, drawn, chosen, nmos, vdd_tt)
    for sizes, width in (("drawn", drawn), ("chosen", chosen)):
        plot_butterfly(out / f"butterfly_tt_{sizes}.png", *curves[sizes, "tt"], margins[sizes, "tt"],
                       f"Latch butterfly at tt, {sizes} PMOS {width:g} um")

    # Report
    lines = [
        "command = python -m gulrow.sizing.latch",
        f"latch_nmos_w_um = {nmos['w']:g}",
        f"latch_nmos_l_um = {nmos['l']:g}",
        f"latch_pmos_l_um = {drawn_pmos['l']:g}",
        f"sweep_points = {len(sweep_widths)}",
        f"The PMOS width was swept at tt ({vdd_tt:g} V, {table['tt'][2]:g} C) from {sweep_widths[0]:g} um to "
        f"{sweep_widths[-1]:g} um, the drawn MP1 width included.",
        f"chosen_pmos_w_um = {chosen:g}",
        f"chosen_threshold_v = {family[chosen][2]:.4f}",
        f"drawn_pmos_w_um = {drawn:g}",
        f"drawn_threshold_v = {family[drawn][2]:.4f}",
        f"The drawn MP1 width was chosen for energy, so its threshold lies {(family[drawn][2] - vdd_tt / 2) * 1000:+.1f} mV "
        f"from VDD/2, against {(family[chosen][2] - vdd_tt / 2) * 1000:+.1f} mV at the chosen width.",
        "The upper lobe holds BL high and BLB low, the lower lobe BL low and BLB high.",
    ]
    for (sizes, corner), lobes in margins.items():
        lines += [f"snm_{sizes}_{corner}_upper_mv = {lobes.upper * 1000:.1f}",
                  f"snm_{sizes}_{corner}_lower_mv = {lobes.lower * 1000:.1f}"]
    spread = max(abs(lobes.upper - lobes.lower) for lobes in margins.values()) * 1000
    lines.append(f"lobe_spread_max_mv = {spread:.2f}")
    if spread < 1:
        lines.append("The two halves are alike, so every butterfly is symmetric about BL = BLB and its lobes are equal. "
                     "An off-centre threshold shrinks both lobes together.")
    for lobe, (flip, square, gap) in noise.items():
        lines += [f"noise_{lobe}_flip_mv = {flip:.2f}", f"noise_{lobe}_snm_mv = {square:.2f}",
                  f"noise_{lobe}_difference_mv = {gap:+.2f}"]
    lines.append(f"The noise loop was run at tt with the drawn sizes. Each flip must lie within {AGREEMENT:g} mV "
                 "of its lobe's square.")
    agreement(noise)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gulrow.sizing.latch", description="Latch inverter sizing and static noise margin.")
    parser.add_argument("--workers", type=int, default=WORKERS)
    args = parser.parse_args(argv)
    for line in run(common.OUT, args.workers):
        print(line)


if __name__ == "__main__":
    main()
