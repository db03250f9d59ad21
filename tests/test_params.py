# ==============================================================================
# test_params.py  Parameter file reader
# ==============================================================================

import re

import pytest

from gulrow.blocks import sense_amp
from gulrow.params import ParameterError

from conftest import CASES

SHIPPED = sense_amp.PARAMETERS.read_text()


def edited(tmp_path, table, key, line):
    """The shipped file with one line of one table replaced, or removed when line is None."""
    start = SHIPPED.index(f"[{table}]")
    end = SHIPPED.index("\n\n", start)
    block = re.sub(rf"^{key}\s*=.*\n?", "" if line is None else line + "\n", SHIPPED[start:end] + "\n", flags=re.M)
    path = tmp_path / "case.toml"
    path.write_text(SHIPPED[:start] + block.rstrip("\n") + SHIPPED[end:])
    return path


def test_shipped_file_reads(params):
    assert params["devices"]["MN1"] == {"w": 1.5, "l": 0.18, "nf": 1}
    assert params["cell"]["columns"] == 2


@pytest.mark.parametrize("table, key, line, words", [
    ("devices.MN1", "w", None, ["devices.MN1", "missing key 'w'"]),
    ("devices.MP1", "l", 'l  = "0.13u"', ["devices.MP1", "'l' must be a number", "'0.13u'"]),
    ("devices.MNT", "nf", "nf = 0", ["devices.MNT", "'nf'"]),
    ("devices.MNT", "nf", "nf = 1.5", ["devices.MNT", "'nf'"]),
    ("devices.MPQ", "w", "w  = -0.9", ["devices.MPQ", "'w' must be positive"]),
    ("devices.MPE", "w", "w  = true", ["devices.MPE", "'w' must be a number"]),
    ("cell", "height", None, ["[cell]", "missing key 'height'"]),
])
def test_bad_value_names_the_key(tmp_path, table, key, line, words):
    with pytest.raises(ParameterError) as error:
        sense_amp.load(edited(tmp_path, table, key, line))
    for word in words:
        assert word in str(error.value)


def test_missing_device_table(tmp_path):
    start = SHIPPED.index("[devices.MPE]")
    path = tmp_path / "case.toml"
    path.write_text(SHIPPED[:start] + SHIPPED[SHIPPED.index("\n\n", start) + 2:])
    with pytest.raises(ParameterError, match=r"missing table \[devices.MPE\]"):
        sense_amp.load(path)


def test_unknown_device(tmp_path):
    path = tmp_path / "case.toml"
    path.write_text(SHIPPED + "\n[devices.MNX]\nw  = 1.0\nl  = 0.13\nnf = 1\n")
    with pytest.raises(ParameterError, match="unknown devices MNX"):
        sense_amp.load(path)


def test_garbled_file():
    with pytest.raises(ParameterError, match="not readable as TOML"):
        sense_amp.load(CASES / "not_toml.toml")


def test_missing_file():
    with pytest.raises(ParameterError, match="no such parameter file"):
        sense_amp.load(CASES / "absent.toml")
