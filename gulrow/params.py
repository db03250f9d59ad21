# ==============================================================================
# params.py  Block parameter file reader
# ==============================================================================

import math
import pathlib
import tomllib

BLOCKS = pathlib.Path(__file__).resolve().parent / "blocks"


class ParameterError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Field checks
# ------------------------------------------------------------------------------

def number(table, key, where):
    if key not in table:
        raise ParameterError(f"{where}: missing key '{key}'")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{where}: '{key}' must be a number, not {value!r}")
    if value <= 0:
        raise ParameterError(f"{where}: '{key}' must be positive, not {value!r}")
    return float(value)


def whole(table, key, where):
    if key not in table:
        raise ParameterError(f"{where}: missing key '{key}'")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise ParameterError(f"{where}: '{key}' must be a whole number of at least 1, not {value!r}")
    return value


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

def load(path, devices=()):
    """Read a block parameter file and check the cell frame and every named device."""
    path = pathlib.Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ParameterError(f"{path}: no such parameter file") from None
    except tomllib.TOMLDecodeError as error:
        raise ParameterError(f"{path}: not readable as TOML ({error})") from None

    cell = data.get("cell")
    if not isinstance(cell, dict):
        raise ParameterError(f"{path}: missing table [cell]")
    if not isinstance(cell.get("name"), str) or not cell["name"]:
        raise ParameterError(f"{path} [cell]: missing key 'name'")
    frame = {
        "name":         cell["name"],
        "columns":      whole(cell, "columns", f"{path} [cell]"),
        "column_pitch": number(cell, "column_pitch", f"{path} [cell]"),
        "height":       number(cell, "height", f"{path} [cell]"),
    }

    table = data.get("devices")
    if not isinstance(table, dict):
        raise ParameterError(f"{path}: missing table [devices]")
    sizes = {}
    for name in devices or sorted(table):
        where = f"{path} [devices.{name}]"
        entry = table.get(name)
        if not isinstance(entry, dict):
            raise ParameterError(f"{path}: missing table [devices.{name}]")
        sizes[name] = {"w": number(entry, "w", where), "l": number(entry, "l", where), "nf": whole(entry, "nf", where)}
    unknown = sorted(set(table) - set(sizes))
    if unknown:
        raise ParameterError(f"{path}: unknown devices {', '.join(unknown)}")
    return {"cell": frame, "devices": sizes, "floorplan": data.get("floorplan", {})}
