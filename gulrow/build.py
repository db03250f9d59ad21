# ==============================================================================
# build.py  Writes every layout and netlist of the library
# ==============================================================================

import argparse
import pathlib

from .blocks import bitcell, column_mux, diff_sense_amp, precharge, sense_amp, write_driver
from .tech import gds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gulrow.build", description="Write every GDS and netlist.")
    parser.add_argument("--out", default="build", help="output folder (default build)")
    parser.add_argument("--params", default=str(sense_amp.PARAMETERS), help="sense amplifier parameter file")
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)

    params = sense_amp.load(args.params)
    written = [sense_amp.write_netlist(params, out / "netlist" / "sense_amp.spice"),
               gds.write(sense_amp.build_design(params), out / "gds" / "sense_amp.gds"),
               diff_sense_amp.write_netlist(diff_sense_amp.load(), out / "netlist" / "diff_sense_amp.spice")]
    cell = bitcell.load()
    written += [bitcell.write_netlist(cell, out / "netlist" / "bitcell.spice"),
                gds.write(bitcell.build_design(cell), out / "gds" / "bitcell.gds")]
    for block in (precharge, column_mux, write_driver):
        values = block.load()
        written.append(block.write_netlist(values, out / "netlist" / f"{values['cell']['name']}.spice"))
        if hasattr(block, "build_design"):
            written.append(gds.write(block.build_design(values), out / "gds" / f"{values['cell']['name']}.gds"))
    for path in written:
        print(path)


if __name__ == "__main__":
    main()
