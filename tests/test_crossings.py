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
    assert "did not run" in crossings.format_result(result)
