"""Known answers for the measurement scripts that the benches source."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run_deck(name):
    done = subprocess.run(["ngspice", "-b", str(CASES / name)], cwd=ROOT, capture_output=True, text=True, timeout=120)
    return done.stdout + done.stderr


def printed(text, name):
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)
    if not found:
        raise AssertionError(f"{name} was not printed")
    return float(found[-1])


def test_rising_edges_are_counted_in_their_window():
    text = run_deck("edges_known.sp")
    assert printed(text, "all_rising") == 3
    assert printed(text, "late_rising") == 2


def test_falling_edges_are_not_rising_ones():
    text = run_deck("edges_known.sp")
    assert printed(text, "middle_rising") == 1
    assert printed(text, "middle_falling") == 2


def test_missing_signal_fails():
    text = run_deck("edges_missing.sp")
    assert re.search(r"(?i)error", text)
    with pytest.raises(AssertionError):
        printed(text, "edge_count")


def test_worse_takes_the_larger_in_both_orders():
    text = run_deck("worse_orders.sp")
    assert printed(text, "first_order") == 2.5
    assert printed(text, "second_order") == 2.5
