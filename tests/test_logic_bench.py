"""The logic bench reads its testbenches' figures and fails on anything it can't read."""

import importlib.util

import pytest

from test_bench_scripts import CASES, ROOT

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "bench" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def case(name):
    return (CASES / name).read_text()


def test_failures_read_among_other_lines():
    assert logic.read_figure(case("logic_output_known.txt"), "failures") == 3


def test_other_figure_is_not_taken():
    with pytest.raises(logic.BenchError):
        logic.read_figure(case("logic_output_known.txt"), "reset_unknowns")


def test_missing_figure_fails():
    with pytest.raises(logic.BenchError):
        logic.read_figure(case("logic_output_missing.txt"), "failures")


def test_garbled_figure_fails():
    with pytest.raises(logic.BenchError):
        logic.read_figure(case("logic_output_garbled.txt"), "failures")


def test_figure_printed_twice_fails():
    with pytest.raises(logic.BenchError):
        logic.read_figure(case("logic_output_twice.txt"), "failures")


def test_known_testbench_through_icarus(tmp_path):
    text = logic.simulate("logic_known_tb", ["tests/cases/logic_known_tb.sv"], tmp_path)
    assert logic.read_figure(text, "failures") == 2


def test_simulation_error_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.simulate("logic_fatal_tb", ["tests/cases/logic_fatal_tb.sv"], tmp_path)


def test_compile_error_fails(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.simulate("logic_broken_tb", ["tests/cases/logic_broken_tb.sv"], tmp_path)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main() == 1
