import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import logic  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# TESTBENCH COUNTS

def test_count_of_a_passing_bench():
    assert logic.read_count(case("logic_bench_pass.log"), "failures") == 0


def test_count_of_unknown_outputs():
    assert logic.read_count(case("logic_reset_unknown.log"), "unknown_outputs") == 15


def test_count_printed_twice_fails():
    with pytest.raises(logic.LogicError, match="2 times"):
        logic.read_count(case("logic_bench_twice.log"), "failures")


def test_garbled_count_fails():
    with pytest.raises(logic.LogicError, match="unreadable"):
        logic.read_count(case("logic_bench_garbled.log"), "failures")


def test_count_before_the_end_fails():
    with pytest.raises(logic.LogicError, match="last line"):
        logic.read_count(case("logic_bench_not_last.log"), "failures")


def test_missing_count_fails():
    with pytest.raises(logic.LogicError, match="no 'failures = N'"):
        logic.read_count(case("logic_bench_missing.log"), "failures")


def test_other_figure_is_not_taken():
    with pytest.raises(logic.LogicError):
        logic.read_count(case("logic_reset_unknown.log"), "failures")


# SIMULATOR FAILURES

def test_compile_failure_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="iverilog failed"):
        logic.simulate(str(tmp_path), "broken", [os.path.join(CASES, "logic_unfinished.sv")])


def test_fatal_stop_fails_even_with_a_count(tmp_path):
    with pytest.raises(logic.LogicError, match="vvp failed"):
        logic.simulate(str(tmp_path), "fatal", [os.path.join(CASES, "logic_fatal_tb.sv")])


def test_wrapper_without_work_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main(["bench"]) == 1
