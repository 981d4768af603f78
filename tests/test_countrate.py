"""Known answers for the count-rate table."""

import importlib.util
import math
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from model import read_parameters

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))
SPEC = importlib.util.spec_from_file_location("countrate", ROOT / "bench" / "countrate.py")
countrate = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(countrate)

CORNER = SimpleNamespace(name="tt")


def rows(text):
    lines = text.splitlines()
    return lines[0], lines[1], [line.split(",") for line in lines[2:]]


def test_table_has_the_shared_form():
    _, timing = read_parameters(CASES / "model_parameters.toml")
    points = [(10e6, 150, 151, 20e-6)]
    comment, header, table = rows(countrate.table_text(CORNER, "abc1234", timing, points))

    assert comment.startswith("# ") and "bench/countrate.py" in comment and "abc1234" in comment and "tt" in comment
    assert header == "rate_mphoton_s,model_mcount_s,law_mcount_s,transistor_mcount_s"
    rates = [float(row[0]) for row in table]
    assert rates == sorted(rates) and rates[0] == pytest.approx(0.1) and rates[-1] == pytest.approx(40)
    assert all(len(row) == 4 for row in table)

    # the transistor column is filled alone at the sequence's own rate, 200 arrivals
    # over 20 us, as counts over the span
    filled = [row for row in table if row[3]]
    assert len(filled) == 1 and float(filled[0][0]) == pytest.approx(10)
    assert float(filled[0][3]) == pytest.approx(150 / 20e-6 / 1e6, abs=1e-4)

    points = [(10e6, 150, 151, 25e-6)]
    _, _, table = rows(countrate.table_text(CORNER, "abc1234", timing, points))
    filled = [row for row in table if row[3]]
    assert len(filled) == 1 and float(filled[0][0]) == pytest.approx(8)


def test_law_column_uses_the_model_dead_time():
    _, timing = read_parameters(CASES / "model_parameters.toml")
    _, _, table = rows(countrate.table_text(CORNER, "abc1234", timing, []))
    for row in table:
        rate = float(row[0]) * 1e6
        assert float(row[2]) * 1e6 == pytest.approx(rate / (1 + rate * 33e-9), abs=100)


def test_model_rate_follows_the_law_at_low_rate_and_counts_held_photons_at_high_rate():
    _, timing = read_parameters(CASES / "model_parameters.toml")
    low = countrate.model_rate(0.1e6, timing)
    assert low == pytest.approx(0.1e6 / (1 + 0.1e6 * 33e-9), rel=0.01)

    # at 40 Mphoton/s the held photons lift the count above the law, but
    # nowhere near the doubled rate a halved dead time would give
    high = countrate.model_rate(40e6, timing)
    law = 40e6 / (1 + 40e6 * 33e-9)
    assert law < high < 40e6 / (1 + 40e6 * 16.5e-9)
    assert not math.isclose(high, 40e6 * math.exp(-40e6 * 33e-9), rel_tol=0.2)
