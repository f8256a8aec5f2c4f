# ------------------------------------------------------------------------------
# test_logic_bench.py   result reading of the logic bench
# ------------------------------------------------------------------------------

import json

import pytest

from benches import logic

CASES = ("first", "second")


def write(path, entries):
    path.write_text("".join(json.dumps(entry) + "\n" for entry in entries))
    return path


def check(case, name, ok):
    return {"case": case, "check": name, "ok": ok, "detail": ""}


def done(case):
    return {"case": case, "done": True}


# ------------------------------------------------------------------------------
# Checks file
# ------------------------------------------------------------------------------

def test_failed_checks_are_counted(tmp_path):
    path = write(tmp_path / "checks.jsonl", [
        check("first", "a", True), check("first", "b", False), done("first"),
        check("second", "c", False), check("second", "d", False), check("second", "e", True),
        {"case": "second", "figure": "lock_time_us", "value": 0.29}, done("second"),
    ])
    failures, total, figures, failed = logic.read_results(path, CASES)
    assert (failures, total) == (3, 5)
    assert figures == {"lock_time_us": 0.29}
    assert [(case, name) for case, name, _ in failed] == [("first", "b"), ("second", "c"), ("second", "d")]


def test_all_passing_counts_zero(tmp_path):
    path = write(tmp_path / "checks.jsonl", [check("first", "a", True), done("first"),
                                             check("second", "b", True), done("second")])
    assert logic.read_results(path, CASES)[:2] == (0, 2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.read_results(tmp_path / "none.jsonl", CASES)


def test_case_that_stopped_early_fails(tmp_path):
    path = write(tmp_path / "checks.jsonl", [check("first", "a", True), done("first"),
                                             check("second", "b", False)])
    with pytest.raises(logic.BenchError, match="second"):
        logic.read_results(path, CASES)


def test_case_without_checks_fails(tmp_path):
    path = write(tmp_path / "checks.jsonl", [check("first", "a", True), done("first"), done("second")])
    with pytest.raises(logic.BenchError, match="without a check"):
        logic.read_results(path, CASES)


@pytest.mark.parametrize("line", [
    "not json",
    json.dumps({"case": "third", "check": "a", "ok": True}),
    json.dumps({"case": "first", "check": "a", "ok": "yes"}),
    json.dumps({"case": "first", "figure": "x", "value": "fast"}),
    json.dumps({"case": "first", "figure": "x", "value": True}),
    json.dumps(["first", "a", True]),
])
def test_garbled_lines_fail(tmp_path, line):
    path = tmp_path / "checks.jsonl"
    entries = [check("first", "a", True), done("first"), check("second", "b", True), done("second")]
    path.write_text(line + "\n" + "".join(json.dumps(entry) + "\n" for entry in entries))
    with pytest.raises(logic.BenchError):
        logic.read_results(path, CASES)


# ------------------------------------------------------------------------------
# Reset test output
# ------------------------------------------------------------------------------

def test_reset_count_is_read():
    text = "unknowns_after_reset = 2\nunknowns_after_release = 3\nreset_unknowns = 5\n"
    assert logic.read_reset_unknowns(text) == 5


def test_reset_count_of_zero_is_read():
    assert logic.read_reset_unknowns("reset_unknowns = 0\n") == 0


@pytest.mark.parametrize("text", [
    "",
    None,
    "unknowns_after_reset = 0\n",
    "reset_unknowns = x\n",
    "reset_unknowns = -1\n",
    "reset_unknowns = 0\nreset_unknowns = 0\n",
])
def test_missing_or_garbled_reset_count_fails(text):
    with pytest.raises(logic.BenchError):
        logic.read_reset_unknowns(text)


# ------------------------------------------------------------------------------
# Synthesis statistics
# ------------------------------------------------------------------------------

def stat(path, kinds, count=None):
    cells = {"num_cells": sum(kinds.values()) if count is None else count, "num_cells_by_type": kinds}
    path.write_text(json.dumps({"modules": {"\\hoyda_logic": cells}}))
    return path


def test_synthesis_counts_flops_and_latches(tmp_path):
    path = stat(tmp_path / "stat.json", {"$_AND_": 10, "$_DFF_PN0_": 4, "$_DFFE_PN1P_": 3,
                                         "$_DLATCH_P_": 2})
    assert logic.read_synthesis(path) == (19, 7, 2)


def test_synthesis_without_latches(tmp_path):
    path = stat(tmp_path / "stat.json", {"$_NAND_": 5, "$_DFF_PN0_": 1})
    assert logic.read_synthesis(path) == (6, 1, 0)


def test_missing_or_garbled_statistics_fail(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.read_synthesis(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{")
    with pytest.raises(logic.BenchError):
        logic.read_synthesis(tmp_path / "bad.json")
    (tmp_path / "other.json").write_text(json.dumps({"modules": {"\\other": {}}}))
    with pytest.raises(logic.BenchError):
        logic.read_synthesis(tmp_path / "other.json")
