# ==============================================================================
# precharge.py  Bitline precharge layout and netlist generator
# ==============================================================================

import pathlib

from .. import netlist, params as parameter_file
from . import precharge_circuit as circuit

PARAMETERS = pathlib.Path(__file__).resolve().parent / "precharge.toml"
COMMAND = "make netlist"


def load(path=PARAMETERS):
    return parameter_file.load(path, circuit.SIZED)


def write_netlist(params, path):
    text = netlist.subckt(params["cell"]["name"], circuit.PORTS, circuit.devices(params), COMMAND)
    return netlist.write(path, text)
