# ---------------------------------------------------------------------------------------------
# test_logic.py    Results parsing of the logic bench
# ---------------------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic)

RESULTS = """<?xml version="1.0" encoding="UTF-8"?>
<testsuites name="results">
  <testsuite name="all" package="all">
    <testcase name="register_access" classname="core_tests" time="0.1"/>
    <testcase name="timeout_mission" classname="core_tests" time="0.6">
      <failure message="AssertionError: state 7"/>
    </testcase>
    <testcase name="prbs_generator_sequence" classname="core_tests" time="0.1"/>
    <testcase name="training_known_window" classname="core_tests" time="9.0">
      <error message="simulator crashed"/>
    </testcase>
    <testcase name="reset_outputs_known" classname="core_tests" time="0.0">
      <skipped/>
    </testcase>
  </testsuite>
</testsuites>
"""


def test_counts_pass_fail_error_and_skip(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    cases = logic.parse_results(path)
    assert cases == [("register_access", True), ("timeout_mission", False),
                     ("prbs_generator_sequence", True), ("training_known_window", False),
                     ("reset_outputs_known", False)]


def test_order_of_passes_and_failures_does_not_matter(tmp_path):
    reordered = RESULTS.replace('name="register_access"', 'name="first"').replace(
        'name="timeout_mission"', 'name="register_access"').replace(
        'name="first"', 'name="timeout_mission"')
    path = tmp_path / "results.xml"
    path.write_text(reordered)
    cases = dict(logic.parse_results(path))
    assert cases["timeout_mission"] is True
    assert cases["register_access"] is False
    assert sum(not ok for ok in cases.values()) == 3


def test_missing_file_fails(tmp_path):
    with pytest.raises(logic.BenchError, match="no results file"):
        logic.parse_results(tmp_path / "results.xml")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS[: len(RESULTS) // 2])
    with pytest.raises(logic.BenchError, match="garbled"):
        logic.parse_results(path)


def test_file_without_tests_fails(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites name="results"><testsuite name="all"/></testsuites>')
    with pytest.raises(logic.BenchError, match="no testcase"):
        logic.parse_results(path)


def test_declared_tests_are_read_from_the_module():
    names = logic.declared_tests(ROOT / "tests" / "logic" / "core_tests.py")
    assert len(names) == len(set(names)) >= 20
    assert {"reset_outputs_known", "calibration_comparator_never_flips",
            "delay_walk_relocks_every_code", "timeout_mission"} <= set(names)


def test_every_case_runs_once_in_at_most_two_processes():
    names = logic.declared_tests(ROOT / "tests" / "logic" / "core_tests.py")
    parts = logic.shares(names)
    assert 1 <= len(parts) <= 2
    assert sorted(name for part in parts for name in part) == sorted(names)
    assert logic.shares(["only"]) == [["only"]]
