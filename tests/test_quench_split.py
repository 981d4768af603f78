"""Known answers for the held-photon split table read from quench logs."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import quench_split  # noqa: E402


def write_logs(folder, skip=None, drop=None):
    for number, corner in enumerate(quench_split.CORNERS):
        for vex in quench_split.VEX:
            if (corner, vex) == skip:
                continue
            run = folder / f"{corner}_vex_{vex}"
            run.mkdir(parents=True)
            lines = ["Circuit: quench", "window_ns = 7.0e-01"]
            for name, _ in quench_split.FIGURES[1:]:
                if name != drop:
                    lines.append(f"{name}            = {number + float(vex):.6e}")
            run.joinpath("run.log").write_text("\n".join(lines) + "\n")


def test_one_line_a_corner_and_vex_in_order(tmp_path):
    write_logs(tmp_path)
    lines = quench_split.split_table(tmp_path)
    assert len(lines) == 2 + 2 * len(quench_split.CORNERS)
    assert lines[2].startswith("| tt, 1.5 V | 0.700 ns | 1.500 ns |")
    assert lines[-1].startswith("| fast_cold, 3.0 V | 0.700 ns | 7.000 ns |")


def test_missing_log_fails(tmp_path):
    write_logs(tmp_path, skip=("slow_hot", "1.5"))
    with pytest.raises(ValueError):
        quench_split.split_table(tmp_path)


def test_missing_figure_fails(tmp_path):
    write_logs(tmp_path, drop="timeout_lead_cross_ns")
    with pytest.raises(ValueError):
        quench_split.split_table(tmp_path)
