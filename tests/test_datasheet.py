"""Known answers for the datasheet's tables and the readers of its plots."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CONFIG = CASES / "datasheet_config.toml"
CORNERS = ["tt", "slow", "fast", "slow_hot", "fast_cold"]
sys.path.insert(0, str(ROOT / "doc"))

import datasheet_tables  # noqa: E402
import plots  # noqa: E402
from datasheet_tables import TableError  # noqa: E402


PENDING = CASES / "datasheet_pending"


def known_table():
    lines, missing = datasheet_tables.table(CONFIG, [CASES / "datasheet_values.csv"], PENDING)
    return lines, missing


def test_corners_become_columns_in_sign_off_order():
    lines, _ = known_table()
    assert lines[0] == "| Row | Condition | Limit | tt | slow_hot | Simulated |"


def test_each_figure_lands_under_its_own_corner_and_condition():
    lines, _ = known_table()
    assert "| quench time (pending) | vex=1.5 | at most 2.5 ns | 1.25 ns | 2.403 ns | extracted channel |" in lines
    assert "| quench time (pending) | vex=3.0 | at most 2.5 ns | 1.302 ns | 2.577 ns | extracted channel |" in lines
    assert "| rearm pulse |  | 0.5 to 1 ns | 0.8 ns | 1.117 ns | extracted channel |" in lines


def test_sources_limits_and_blank_corners():
    lines, _ = known_table()
    assert "| sense threshold offset | sigma of 30 samples | at most 25 mV | 5.575 mV |  | schematic sense |" in lines
    assert "| dead time at the shortest code (stretch) | vex=1.5 | 14 to 26 ns, gates nothing |  | 28.96 ns | extracted channel |" in lines


def test_row_of_the_configuration_without_a_figure_is_named():
    _, missing = known_table()
    assert missing == ["supply_current"]


def test_pending_rows_of_this_configuration_only():
    assert datasheet_tables.pending_rows(PENDING, "datasheet_config") == {"quench_time"}
    assert datasheet_tables.pending_rows(PENDING, "datasheet_other") == {"rearm_width"}


def test_missing_or_garbled_pending_list_fails():
    with pytest.raises(TableError, match="no such file"):
        datasheet_tables.table(CONFIG, [CASES / "datasheet_values.csv"], CASES / "datasheet_absent")
    with pytest.raises(TableError, match="datasheet_config:quench_time"):
        datasheet_tables.pending_rows(CASES / "datasheet_pending_garbled", "datasheet_config")


def test_missing_file_fails():
    with pytest.raises(TableError, match="no such file"):
        datasheet_tables.table(CONFIG, [CASES / "datasheet_absent.csv"], PENDING)


def test_garbled_value_fails():
    with pytest.raises(TableError, match="not a number"):
        datasheet_tables.table(CONFIG, [CASES / "datasheet_garbled.csv"], PENDING)


def test_empty_value_fails():
    with pytest.raises(TableError, match="not a number"):
        datasheet_tables.table(CONFIG, [CASES / "datasheet_empty_value.csv"], PENDING)


def test_unknown_corner_fails():
    with pytest.raises(TableError, match="tx"):
        datasheet_tables.table(CONFIG, [CASES / "datasheet_unknown_corner.csv"], PENDING)


def test_short_line_fails():
    with pytest.raises(TableError, match="4 fields"):
        datasheet_tables.table(CONFIG, [CASES / "datasheet_short_line.csv"], PENDING)


def test_unknown_row_fails():
    with pytest.raises(TableError, match="wobble"):
        datasheet_tables.table(CONFIG, [CASES / "datasheet_unknown_row.csv"], PENDING)


def test_netlist_column_against_the_source_table_fails():
    with pytest.raises(TableError, match="schematic sense"):
        datasheet_tables.table(CONFIG, [CASES / "datasheet_wrong_netlist.csv"], PENDING)


def test_same_figure_twice_fails():
    with pytest.raises(TableError, match="twice"):
        datasheet_tables.table(CONFIG, [CASES / "datasheet_values.csv", CASES / "datasheet_values.csv"], PENDING)


def test_tables_go_between_the_markers_only(tmp_path):
    sheet = tmp_path / "sheet.md"
    sheet.write_text(f"# Sheet\n\nbefore\n\n{datasheet_tables.BEGIN}\nstale figures\n{datasheet_tables.END}\n\nafter\n")
    status = datasheet_tables.main(["--revision", "abc1234", "--run", "a test run", "--datasheet", str(sheet),
                                    "--pending", str(PENDING), "--values", str(CONFIG), str(CASES / "datasheet_values.csv")])
    text = sheet.read_text()
    assert status == 0
    assert text.startswith("# Sheet\n\nbefore\n\n")
    assert text.endswith(f"{datasheet_tables.END}\n\nafter\n")
    assert "stale figures" not in text
    assert "a test run, on revision abc1234" in text


def test_datasheet_without_markers_fails(tmp_path):
    sheet = tmp_path / "sheet.md"
    sheet.write_text("# Sheet\n")
    status = datasheet_tables.main(["--revision", "abc1234", "--run", "a test run", "--datasheet", str(sheet),
                                    "--pending", str(PENDING), "--values", str(CONFIG), str(CASES / "datasheet_values.csv")])
    assert status == 1
    assert sheet.read_text() == "# Sheet\n"


def test_dead_times_are_taken_by_corner_and_vex_in_either_order():
    values = datasheet_tables.read_values(CASES / "datasheet_deadtime.csv")
    expected = {"tt": [39.03, 38.37], "slow": [47.29, 46.67], "fast": [33.6, 33.1],
                "slow_hot": [50.51, 49.9], "fast_cold": [29.75, 29.07]}
    assert plots.dead_times(values, CORNERS) == expected
    assert plots.dead_times(values[::-1], CORNERS) == expected


def test_dead_times_missing_corner_or_unknown_condition_fails():
    values = datasheet_tables.read_values(CASES / "datasheet_deadtime.csv")
    with pytest.raises(plots.PlotError, match="fast_cold vex=3.0"):
        plots.dead_times([value for value in values if value[1:3] != ("fast_cold", "vex=3.0")], CORNERS)
    with pytest.raises(plots.PlotError, match="vex=2.0"):
        plots.dead_times(values + [("dead_time", "tt", "vex=2.0", 38.0, "ns", "configured")], CORNERS)
    with pytest.raises(plots.PlotError, match="twice"):
        plots.dead_times(values + values[1:2], CORNERS)


def test_first_rising_crossing_only():
    time = np.arange(8) * 1e-9
    signal = np.array([0, 3, 3, 0, 0, 3, 3, 0.0])
    assert plots.first_crossing(time, signal, 1.5, 0) == 1e-9
    assert plots.first_crossing(time, signal, 1.5, 2e-9) == 5e-9
    with pytest.raises(plots.PlotError):
        plots.first_crossing(time, signal, 1.5, 6e-9)


def test_count_rate_columns_and_blank_transistor_cell():
    comment, columns = plots.read_countrate(CASES / "datasheet_countrate.csv")
    assert comment == "known answers for the count-rate reader"
    assert list(columns["rate_mphoton_s"]) == [1, 10]
    assert list(columns["model_mcount_s"]) == [0.9, 7.5]
    assert list(columns["law_mcount_s"]) == [0.96, 7.2]
    assert math.isnan(columns["transistor_mcount_s"][0])
    assert columns["transistor_mcount_s"][1] == 7.1


def test_garbled_or_missing_count_rate_fails():
    with pytest.raises(plots.PlotError, match="model_mcount_s"):
        plots.read_countrate(CASES / "datasheet_countrate_garbled.csv")
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.read_countrate(CASES / "datasheet_absent.csv")


def test_waveform_columns_by_name(tmp_path):
    wave = plots.read_waveform(CASES / "datasheet_waveform.dat")
    assert list(wave["time"]) == [0, 1e-9]
    assert list(wave["v(monitor)"]) == [6e-9, 0.6]
    assert list(wave["v(out)"]) == [0, 1.8]
    garbled = tmp_path / "garbled.dat"
    garbled.write_text((CASES / "datasheet_waveform.dat").read_text() + " 2.0e-09  3.3\n")
    with pytest.raises(plots.PlotError):
        plots.read_waveform(garbled)


def test_no_plot_named_asks_for_all_three_and_fails_without_a_run(capsys):
    # the dead-time plot is among the three, and it needs a sign-off run
    assert plots.main([]) == 1
    assert "needs --values and --run" in capsys.readouterr().err


def test_an_unknown_plot_name_fails(capsys):
    assert plots.main(["nokit_plot"]) == 1
    assert "no plot named nokit_plot" in capsys.readouterr().err


def test_mismatch_samples_fold_into_their_worst_in_both_orders():
    cells = {("sample 1", "tt"): 0.0, ("sample 2", "tt"): 3.0, ("sample 3", "tt"): 1.0}
    reordered = dict(reversed(list(cells.items())))
    for given in (cells, reordered):
        assert datasheet_tables.worst_of_samples(given, {"name": "errors", "max": 0}) == {("worst of 3 samples", "tt"): 3.0}
        assert datasheet_tables.worst_of_samples(given, {"name": "margin", "min": 0.5}) == {("worst of 3 samples", "tt"): 0.0}


def test_samples_of_a_two_sided_row_have_no_single_worst():
    with pytest.raises(TableError):
        datasheet_tables.worst_of_samples({("sample 1", "tt"): 1.0}, {"name": "window", "min": 0.3, "max": 0.8})
