# ==============================================================================
# __main__.py  The whole sizing flow, part after part
# ==============================================================================

import argparse
import importlib
import os
import sys
import time

from . import common

PARTS = ["latch", "devices", "stage", "offset_area", "bitcell", "column"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gulrow.sizing", description="Sizing flow of the latch sense amplifier, the bitcell and the column periphery.")
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    parser.add_argument("--parts", nargs="+", choices=PARTS, default=PARTS)
    args = parser.parse_args(argv)

    command = "make sizing"
    if args.parts != PARTS:
        command += f" PARTS={args.parts[0]}" if len(args.parts) == 1 else f" PARTS=\"{' '.join(args.parts)}\""
    if args.workers != os.cpu_count():
        command += f" WORKERS={args.workers}"
    lines = [f"command = {command}"]
    for part in args.parts:
        start = time.monotonic()
        module = importlib.import_module(f"gulrow.sizing.{part}")
        lines += [f"# {part}", *module.run(common.OUT, args.workers)]
        lines.append(f"{part}_seconds = {time.monotonic() - start:.0f}")

    report = common.OUT / "report.txt"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
