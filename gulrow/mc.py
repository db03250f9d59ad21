# ==============================================================================
# mc.py  Offset Monte Carlo of the extracted sense amplifier
# ==============================================================================

import argparse
import concurrent.futures
import os
import pathlib
import statistics
import sys

from . import spice

LIMIT = 50.0                        # mV, abs(mean) + 3 sigma
FAILED = 999.0                      # what the offset bench prints for a failed search
MAY_FAIL = ("sae_at",)              # as the offset bench of signoff/sense_amp.toml
ROOT = pathlib.Path(__file__).resolve().parent.parent


class MonteCarloError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

def summarise(samples):
    """mean, sigma (n - 1) and abs(mean) + 3 sigma of {seed: offset in mV}."""
    if len(samples) < 2:
        raise MonteCarloError(f"{len(samples)} samples: a sigma needs 2 or more")
    failed = sorted(seed for seed, value in samples.items() if value >= FAILED)
    if failed:
        raise MonteCarloError(f"the search of seeds {', '.join(map(str, failed))} failed (999)")
    values = list(samples.values())
    mean, sigma = statistics.mean(values), statistics.stdev(values)
    return {"runs": len(values), "mean": mean, "sigma": sigma, "figure": abs(mean) + 3 * sigma,
            "low": mean - 3 * sigma, "high": mean + 3 * sigma}


def offset_of(figures, where):
    """The one offset among a run's printed figures."""
    found = figures.get("offset_mv", [])
    if len(found) != 1:
        raise MonteCarloError(f"{where}: {len(found)} offset_mv lines, not one")
    return found[0]


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def one(seed, cells, folder):
    text = spice.deck(ROOT / "benches" / "offset.sp", cells, "tt", seed=seed)
    return seed, offset_of(spice.run(text, folder / f"seed_{seed}", may_fail=MAY_FAIL), f"seed {seed}")


def nominal(cells, folder, bench=ROOT / "benches" / "offset.sp"):
    """Offset (mV) of the cell without mismatch: the offset bench at tt with no seed, so no mismatch section."""
    value = offset_of(spice.run(spice.deck(bench, cells, "tt"), folder / "nominal", may_fail=MAY_FAIL), "nominal")
    if value >= FAILED:
        raise MonteCarloError("the nominal search failed (999)")
    return value


def latch_pair(cells):
    """Instance names of MN1 (drain BL, gate BLB) and MN2 (drain BLB, gate BL) in a netlist."""
    found = {"BLB": [], "BL": []}
    for line in cells.splitlines():
        fields = line.split()
        if len(fields) < 5 or not fields[0].upper().startswith("X") or "sg13_lv_nmos" not in fields:
            continue
        drain, gate, source = (field.upper() for field in fields[1:4])
        for node, other in (("BL", "BLB"), ("BLB", "BL")):
            if gate == other and node in (drain, source) and "TAIL_N" in (drain, source):
                found[other].append(fields[0].lower())
    if len(found["BLB"]) != 1 or len(found["BL"]) != 1:
        raise MonteCarloError(f"the netlist holds {len(found['BLB'])} MN1 and {len(found['BL'])} MN2 devices, not one each")
    return found["BLB"][0], found["BL"][0]


def pair_shift(seed, cells, folder):
    """Threshold shift MN1 - MN2 (mV) drawn in one sample."""
    first, other = latch_pair(cells)
    text = spice.deck(ROOT / "tests" / "cases" / "offset_probe.sp", cells, "tt", seed=seed)
    text = text.replace("\n.control\nop\n", "\n.control\nset probes = ( 0 )\nop\n", 1)
    text = text.replace(".xmn1.", f".{first}.").replace(".xmn2.", f".{other}.")
    found = spice.run(text, folder / f"pair_{seed}")
    if len(found.get("delvto_first", [])) != 1 or len(found.get("delvto_other", [])) != 1:
        raise MonteCarloError(f"seed {seed}: the probe printed no single threshold shift of MN1 and MN2")
    return seed, (found["delvto_first"][0] - found["delvto_other"][0]) * 1000


def extracted():
    """The netlist that signoff extracts from the built layout."""
    return spice.extract(ROOT, "signoff/sense_amp.toml", "sense_amp")


def read_mux(schematic=False):
    """The column mux that the sense bench's read path holds, extracted unless the schematic is asked for."""
    if schematic:
        return (ROOT / "netlist" / "column_mux.spice").read_text()
    return spice.extract(ROOT, "signoff/sense_amp.toml", "column_mux")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gulrow.mc", description="Offset Monte Carlo of the extracted cell, with the threshold spread of MN1 - MN2 beside.")
    parser.add_argument("--runs", type=int, default=40)
    parser.add_argument("--seed", type=int, default=0, help="draw; seeds are SEED * 10000 + 1 to + RUNS, as signoff's")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--schematic", action="store_true", help="the schematic netlist in place of the extracted one")
    parser.add_argument("--nominal", action="store_true", help="only the offset without mismatch, one search at tt")
    args = parser.parse_args(argv)
    if args.runs < 2 and not args.nominal:
        parser.error("--runs must be 2 or more")

    cells = (ROOT / "netlist" / "sense_amp.spice").read_text() if args.schematic else extracted()
    if args.nominal:
        value = nominal(cells, ROOT / "build" / "mc" / ("schematic" if args.schematic else "extracted"))
        print("command = make mc NOMINAL=1" + " SCHEMATIC=1" * args.schematic)
        print(f"nominal_offset_mv = {value:.3f}")
        return 0
    folder = ROOT / "build" / "mc" / f"{'schematic' if args.schematic else 'extracted'}_seed_{args.seed}"
    seeds = [abs(args.seed) % 100_000 * 10_000 + sample + 1 for sample in range(args.runs)]
    with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as pool:
        samples = dict(pool.map(one, seeds, [cells] * len(seeds), [folder] * len(seeds)))
        shifts = dict(pool.map(pair_shift, seeds, [cells] * len(seeds), [folder] * len(seeds)))
    print(f"command = make mc RUNS={args.runs} SEED={args.seed}" + " SCHEMATIC=1" * args.schematic)
    print(f"pair_sigma_mv = {statistics.stdev(shifts.values()):.3f}")
    result = summarise(samples)
    print(f"runs = {result['runs']}")
    print(f"mean_mv = {result['mean']:.3f}")
    print(f"sigma_mv = {result['sigma']:.3f}")
    print(f"offset_mv = {result['figure']:.3f}")
    print(f"ratio = {result['sigma'] / statistics.stdev(shifts.values()):.3f}")
    verdict = "within" if result["figure"] <= LIMIT else "over"
    print(f"abs(mean) + 3 sigma is {verdict} the {LIMIT:g} mV limit")
    return 0 if result["figure"] <= LIMIT else 1


if __name__ == "__main__":
    sys.exit(main())
