"""Known answers for the crossings report's reading of signoff sim output."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))

import crossings  # noqa: E402


def test_figure_and_row_lines_are_read_in_order():
    figures, rows = crossings.parse_output((CASES / "crossings_output.txt").read_text(), "quench")
    assert [where for where, _ in figures] == ["fast_hot_low vex=1.5", "fast_hot_low vex=3.0"]
    assert figures[0][1].endswith("t_quench_ns=2.5")
    assert figures[1][1].endswith("t_quench_ns=1.75")
    assert rows == [("quench_time", "missed on the schematic: 2.5 ns (at most 2.4) at fast_hot_low vex=1.5; "
                                    "2 values from 1.75 to 2.5, 1 outside")]


def test_other_benches_lines_are_not_taken():
    figures, _ = crossings.parse_output((CASES / "crossings_output.txt").read_text(), "deadtime")
    assert figures == []


def test_garbled_figure_line_fails():
    with pytest.raises(ValueError):
        crossings.parse_output((CASES / "crossings_garbled.txt").read_text(), "quench")


def test_crossings_file_without_corners_fails():
    with pytest.raises(ValueError):
        crossings.crossing_names(CASES / "crossings_none.toml")


def test_missing_crossings_file_fails():
    with pytest.raises(FileNotFoundError):
        crossings.crossing_names(CASES / "no_such_file.toml")


def test_run_that_printed_nothing_is_reported_as_not_run():
    result = {"command": "signoff sim x quench", "figures": [], "rows": [], "problem": "no figure printed (exit 2)"}
    assert "did not run" in crossings.command_line(result)


def test_met_row_gives_its_figure_and_unit():
    assert crossings.summary_cell("met: 2.33001 ns (at most 2.5) at fast_hot_low vex=1.5; 2 values") == "2.33 ns"
    assert crossings.summary_cell("met: 0 (at most 0) at tt vex=3.0") == "0"


def test_missed_row_is_marked():
    cell = crossings.summary_cell("missed: 2.63652 ns (at most 2.5) at ss_low_rc vex=3.0; 1 outside")
    assert cell == "**2.637 ns, missed**"


def test_garbled_verdict_fails():
    with pytest.raises(ValueError):
        crossings.summary_cell("met, somehow")


def test_summary_has_a_line_a_crossing_and_a_column_a_row():
    results = [
        {"corner": "hot", "bench": "quench", "problem": None,
         "rows": [("quench_time", "met: 2.2 ns (at most 2.5) at hot"),
                  ("rearm_width", "missed: 1.1 ns (at least 0.5, at most 1) at hot")]},
        {"corner": "cold", "bench": "quench", "problem": None,
         "rows": [("quench_time", "missed: 2.6 ns (at most 2.5) at cold"),
                  ("rearm_width", "met: 0.6 ns (at least 0.5, at most 1) at cold")]},
        {"corner": "hot", "bench": "deadtime", "problem": None,
         "rows": [("dead_time", "met: 40 ns (at least 28, at most 52) at hot")]},
        {"corner": "cold", "bench": "deadtime", "problem": "no figure printed (exit 1)", "rows": []},
    ]
    lines = crossings.summary_table(["hot", "cold"], results, "Crossing")
    assert lines[0] == "| Crossing | quench_time | rearm_width | dead_time |"
    assert lines[2] == "| hot | 2.2 ns | **1.1 ns, missed** | 40 ns |"
    assert lines[3] == "| cold | **2.6 ns, missed** | 0.6 ns | did not run |"


def test_sample_range_of_the_mismatch_line():
    result = {"command": "x", "figures": [
        ("slow_hot vex=3.0", "t_dead_ns=49.9"),
        ("slow_hot mismatch", "onset=5.0109e-09, t_dead_ns=48.877..50.8(sigma 0.392)")]}
    assert crossings.sample_range(result) == "48.88 to 50.8 ns"


def test_run_without_samples_has_no_range():
    with pytest.raises(ValueError):
        crossings.sample_range({"command": "x", "figures": [("tt vex=3.0", "t_dead_ns=38.2")]})


def test_missing_printout_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(crossings, "PRINTOUTS", tmp_path)
    with pytest.raises(FileNotFoundError):
        crossings.read_printout("signoff/quaspad.toml", "deadtime", "tt", 0)
