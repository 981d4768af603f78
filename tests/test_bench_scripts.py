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


def readout(deck, tmp_path, design=True, timeout=60):
    if design:
        subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "quaspad_counter_cosim.vvp"),
                        "tb/quaspad_counter_cosim.sv", "rtl/quaspad_counter.sv"], cwd=ROOT, check=True)
    (tmp_path / ".spiceinit").write_text(f"set sourcepath = ( {ROOT} )\n")
    done = subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=tmp_path, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=timeout)
    text = done.stdout + done.stderr
    return printed(text, "readout_count"), printed(text, "readout_errors")


def test_count_read_msb_first_with_the_one_behind_it():
    text = run_deck("count_readout_known.sp")
    assert printed(text, "good_count") == 0xA53
    assert printed(text, "good_errors") == 0


def test_unknown_bit_and_missing_one_are_errors():
    text = run_deck("count_readout_known.sp")
    assert printed(text, "bad_count") == 0xA13
    assert printed(text, "bad_errors") == 2


def test_readout_after_the_run_fails():
    assert printed(run_deck("count_readout_known.sp"), "late_errors") >= 13


def test_counter_counts_its_frame_through_d_cosim(tmp_path):
    assert readout("counter_cosim_known.sp", tmp_path) == (5, 0)


# Without its compiled design d_cosim sometimes hangs, which fails the run at its time limit.
# The deck takes under a second with its design, so 20 s is past any honest run.
def test_counter_missing_from_d_cosim_fails(tmp_path):
    try:
        count, errors = readout("counter_cosim_known.sp", tmp_path, design=False, timeout=20)
    except subprocess.TimeoutExpired:
        return
    assert errors > 0
