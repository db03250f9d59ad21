# ==============================================================================
# test_sizes.py  Size list and verdicts of make sizes
# ==============================================================================

import json
import tomllib

import pytest

from gulrow import sizes
from gulrow.blocks import sense_amp
from gulrow.tech.mos import SizeError


def test_every_range_has_both_ends_and_its_middle():
    listed = {(size.devices, size.key): [] for size in sizes.size_list()}
    for size in sizes.size_list():
        listed[(size.devices, size.key)].append(size.value)
    table = sizes.accepted()
    assert sorted(listed) == sorted([(group, "w") for group in sizes.GROUPS] + [(("MN1", "MN2"), "l")])
    for (group, key), values in listed.items():
        low, high = getattr(table[group[0]], key)
        if low == high:
            assert values == [low]
        else:
            assert values[0] == low and values[-1] == high and low < values[1] < high
            assert abs(values[1] - (low + high) / 2) <= 0.005
    names = [size.name for size in sizes.size_list()]
    assert len(names) == len(set(names)) == 25


def test_every_parameter_file_device_is_covered():
    covered = {name for group in sizes.GROUPS for name in group}
    assert covered == set(sense_amp.load()["devices"])


def test_size_set_changes_one_device_group(params):
    text = sense_amp.PARAMETERS.read_text()
    for name in ("MPQ", "MPQN"):
        text = sizes.with_size(text, name, "w", 0.94)
    changed = tomllib.loads(text)["devices"]
    for name, size in params["devices"].items():
        expected = 0.94 if name in ("MPQ", "MPQN") else size["w"]
        assert (changed[name]["w"], changed[name]["l"], changed[name]["nf"]) == (expected, size["l"], size["nf"]), name


def test_refused_size_names_the_range(fresh):
    for name in ("MP1", "MP2"):
        fresh["devices"][name]["w"] = 0.40
    with pytest.raises(SizeError, match="latch: MP1 w = 0.4 um is outside the accepted range, which is 0.45 to 1.115 um"):
        sense_amp.build_design(fresh)


def write_report(folder, verdict, drc, lvs):
    path = folder / sizes.REPORT
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"verdict": verdict, "checks": {"drc": {"status": drc}, "lvs": {"status": lvs}}}))


def test_partial_run_with_drc_and_lvs_passed_is_a_pass(tmp_path):
    write_report(tmp_path, "PARTIAL", "pass", "pass")
    assert sizes.judge(tmp_path) == []


@pytest.mark.parametrize("verdict, drc, lvs, reason", [
    ("FAIL", "fail", "pass", "drc fail"),
    ("FAIL", "pass", "fail", "lvs fail"),
    ("ERROR", "pass", "pass", "verdict ERROR"),
])
def test_failed_run_is_a_failure(tmp_path, verdict, drc, lvs, reason):
    write_report(tmp_path, verdict, drc, lvs)
    assert reason in sizes.judge(tmp_path)


def test_missing_or_unreadable_report_is_a_failure(tmp_path):
    assert "no readable signoff report" in sizes.judge(tmp_path)[0]
    (tmp_path / sizes.REPORT).parent.mkdir(parents=True)
    (tmp_path / sizes.REPORT).write_text("{")
    assert "no readable signoff report" in sizes.judge(tmp_path)[0]


def test_report_without_a_judged_check_is_a_failure(tmp_path):
    path = tmp_path / sizes.REPORT
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"verdict": "PARTIAL", "checks": {"drc": {"status": "pass"}}}))
    assert sizes.judge(tmp_path) == ["lvs missing"]
