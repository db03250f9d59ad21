# ==============================================================================
# bitcell_mc.py  Read-margin Monte Carlo of the extracted bitcell
# ==============================================================================

import argparse
import concurrent.futures
import os
import statistics
import sys

from . import margins, mc, snm, spice

LIMIT = 100.0                       # mV, every sample of the read_snm_mismatch row
VDD = 1.2                           # V, tt as the row
BENCH = mc.ROOT / "benches" / "read_margin.sp"


class BitcellMonteCarloError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

def sample_margin(values, where):
    """The read margin of one sample: the lower of its two stored values (mV)."""
    if len(values) != 2:
        raise BitcellMonteCarloError(f"{where}: {len(values)} read_snm_mv values, not two")
    return min(values)


def summarise(samples):
    """Lowest margin with its seed, mean and sigma (n - 1) of {seed: margin in mV}."""
    if len(samples) < 2:
        raise BitcellMonteCarloError(f"{len(samples)} samples: a sigma needs 2 or more")
    lowest = min(samples, key=lambda seed: (samples[seed], seed))
    values = list(samples.values())
    return {"runs": len(values), "lowest": samples[lowest], "lowest_seed": lowest,
            "mean": statistics.mean(values), "sigma": statistics.stdev(values),
            "below": sorted(seed for seed, value in samples.items() if value < LIMIT)}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def seeds(draw, runs):
    """Mismatch seeds of a draw, as signoff numbers its samples."""
    return [abs(draw) % 100_000 * 10_000 + sample + 1 for sample in range(runs)]


def one(seed, cells, folder):
    """(seed, margin) of one mismatch sample at tt."""
    where = folder / f"seed_{seed}"
    text = spice.deck(BENCH, cells, "tt", {"vdd": VDD}, seed=seed)
    spice.run(text, where)
    try:
        name, values = margins.figures("read", where, VDD)
    except (margins.MarginError, snm.SnmError) as error:
        raise BitcellMonteCarloError(f"seed {seed}: {error}") from None
    return seed, sample_margin([values[stored] for stored in margins.STORED], f"seed {seed}")


def extracted():
    """The bitcell netlist that signoff extracts from the built layout."""
    return spice.extract(mc.ROOT, "signoff/bitcell.toml", "bitcell")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gulrow.bitcell_mc", description="Read-margin Monte Carlo of the extracted bitcell at tt.")
    parser.add_argument("--runs", type=int, default=40)
    parser.add_argument("--seed", type=int, default=0, help="draw; seeds are SEED * 10000 + 1 to + RUNS, as signoff's")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    args = parser.parse_args(argv)
    if args.runs < 2:
        parser.error("--runs must be 2 or more")

    cells = extracted()
    folder = mc.ROOT / "build" / "bitcell_mc" / f"seed_{args.seed}"
    drawn = seeds(args.seed, args.runs)
    with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as pool:
        samples = dict(pool.map(one, drawn, [cells] * len(drawn), [folder] * len(drawn)))

    result = summarise(samples)
    print(f"command = make bitcell-mc RUNS={args.runs} SEED={args.seed}")
    print(f"seeds = {drawn[0]} to {drawn[-1]}")
    print(f"runs = {result['runs']}")
    print(f"lowest_mv = {result['lowest']:.2f}")
    print(f"lowest_seed = {result['lowest_seed']}")
    print(f"mean_mv = {result['mean']:.2f}")
    print(f"sigma_mv = {result['sigma']:.2f}")
    print(f"mean_less_6_sigma_mv = {result['mean'] - 6 * result['sigma']:.2f}")
    below = result["below"]
    print(f"below_limit = {len(below)}" + (f" (seeds {', '.join(map(str, below))})" if below else ""))
    print(f"every sample is {'at or above' if not below else 'NOT at or above'} the {LIMIT:g} mV limit")
    return 0 if not below else 1


if __name__ == "__main__":
    sys.exit(main())
