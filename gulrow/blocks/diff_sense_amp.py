# ==============================================================================
# diff_sense_amp.py  Differential sense amplifier netlist generator
# ==============================================================================

import argparse
import pathlib

from .. import netlist, params as parameter_file
from . import diff_sense_amp_circuit as circuit

ROOT = pathlib.Path(__file__).resolve().parents[2]
PARAMETERS = pathlib.Path(__file__).resolve().parent / "diff_sense_amp.toml"
NETLIST = ROOT / "netlist" / "diff_sense_amp.spice"
COMMAND = "python -m gulrow.blocks.diff_sense_amp"


def load(path=PARAMETERS):
    return parameter_file.load(path, circuit.SIZED)


def text(params):
    return netlist.subckt(params["cell"]["name"], circuit.PORTS, circuit.devices(params), COMMAND)


def write_netlist(params, path=NETLIST):
    return netlist.write(path, text(params))


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"{COMMAND}", description="Write the differential sense amplifier netlist.")
    parser.add_argument("--params", default=str(PARAMETERS), help="parameter file")
    parser.add_argument("--out", default=str(NETLIST), help="netlist path (default the committed one)")
    args = parser.parse_args(argv)
    print(write_netlist(load(args.params), args.out))


if __name__ == "__main__":
    main()
