"""Known answers for the count-rate model."""

import math
from pathlib import Path

import numpy as np
import pytest

from model import ChannelTiming, count, non_paralysable_rate, poisson_arrivals, read_parameters, threshold_spread

CASES = Path(__file__).resolve().parent / "cases"


def timing_without_hold(dead_time):
    """A channel whose dead time is dead_time and which never holds a photon."""
    rc = 10e-9 / math.log(2)
    return ChannelTiming(sense_delay=1e-9, rc=rc, k=0.5, comparator_delay=dead_time - 12e-9,
                         rearm_time=1e-9, crossing_time=1e-9)


# dead time from the block delays

def test_dead_time_is_the_sum_of_the_block_delays():
    corner, timing = read_parameters(CASES / "model_parameters.toml")
    assert corner == "tt"
    assert timing.ramp == pytest.approx(30e-9, rel=1e-8)
    assert timing.timeout == pytest.approx(32e-9, rel=1e-8)
    assert timing.dead_time == pytest.approx(33e-9, rel=1e-8)
    assert timing.held_from == pytest.approx(32.5e-9, rel=1e-8)


def test_ramp_follows_the_tap_ratio():
    rc = 20e-9
    short = ChannelTiming(1e-9, rc, 0.5, 1e-9, 1e-9, 0.5e-9)
    long = ChannelTiming(1e-9, rc, 0.75, 1e-9, 1e-9, 0.5e-9)
    assert short.ramp == pytest.approx(rc * math.log(2))
    assert long.ramp == pytest.approx(2 * short.ramp)


# counting under Poisson arrivals

@pytest.mark.parametrize("rate", [10e6, 40e6])
def test_long_sequence_follows_the_non_paralysable_law(rate):
    dead_time = 40e-9
    arrivals = poisson_arrivals(rate, 200_000, seed=7)
    counted = len(count(arrivals, timing_without_hold(dead_time)))

    # the rate the sequence really has, and the count's standard error
    # for a non-paralysable counter, sqrt(m·T)/(1 + n·tau)
    span = arrivals[-1]
    measured_rate = len(arrivals) / span
    expected = non_paralysable_rate(measured_rate, dead_time) * span
    error = math.sqrt(expected) / (1 + measured_rate * dead_time)
    assert abs(counted - expected) < 4 * error

    # a doubled dead time and a paralysable counter both lie far outside
    doubled = non_paralysable_rate(measured_rate, 2 * dead_time) * span
    paralysable = measured_rate * math.exp(-measured_rate * dead_time) * span
    assert abs(counted - doubled) > 20 * error
    assert abs(counted - paralysable) > 20 * error


def test_counts_are_repeatable_for_a_seed():
    first = poisson_arrivals(10e6, 1000, seed=3)
    second = poisson_arrivals(10e6, 1000, seed=3)
    other = poisson_arrivals(10e6, 1000, seed=4)
    assert np.array_equal(first, second)
    assert not np.array_equal(first, other)


def test_poisson_sequence_has_its_rate():
    arrivals = poisson_arrivals(5e6, 100_000, seed=1, start=1e-6)
    assert arrivals[0] > 1e-6
    assert np.all(np.diff(arrivals) > 0)
    assert len(arrivals) / (arrivals[-1] - 1e-6) == pytest.approx(5e6, rel=0.02)


def test_bad_sequence_settings_fail():
    with pytest.raises(ValueError):
        poisson_arrivals(0, 10, seed=1)
    with pytest.raises(ValueError):
        poisson_arrivals(1e6, 0, seed=1)


def test_hand_made_sequence_counts_exactly():
    _, timing = read_parameters(CASES / "model_parameters.toml")
    arrivals = np.loadtxt(CASES / "model_sequence.txt") * 1e-9

    # 110 and 132.3 are lost, 132.7 is held to the end of rearm at 133, 132.9
    # lands on the held avalanche, 166.2 is just past the dead time, 198.6 is
    # just before the held window, and 199.0 and 232.0 are held in turn
    onsets = count(arrivals, timing) * 1e9
    assert onsets == pytest.approx([100.0, 133.0, 166.2, 199.2, 232.2, 300.0], abs=1e-6)


def test_count_does_not_depend_on_the_order_given():
    _, timing = read_parameters(CASES / "model_parameters.toml")
    arrivals = np.loadtxt(CASES / "model_sequence.txt") * 1e-9
    assert np.array_equal(count(arrivals[::-1], timing), count(arrivals, timing))


def test_photon_in_rearm_is_held_only_after_the_crossing():
    _, timing = read_parameters(CASES / "model_parameters.toml")
    before = count(np.array([0.0, 32.4e-9]), timing)
    after = count(np.array([0.0, 32.6e-9]), timing)
    assert len(before) == 1
    assert len(after) == 2 and after[1] == pytest.approx(33e-9)


def test_hold_raises_the_count_above_the_law():
    _, timing = read_parameters(CASES / "model_parameters.toml")
    arrivals = poisson_arrivals(40e6, 50_000, seed=2)
    held = len(count(arrivals, timing))
    plain = len(count(arrivals, timing_without_hold(timing.dead_time)))
    assert held > plain


# threshold spread

def test_threshold_spread_of_known_samples():
    spread = threshold_spread([0.50, 0.52, 0.54, 0.56, 0.58])
    assert spread.mean == pytest.approx(0.54)
    assert spread.sigma == pytest.approx(0.0316228, rel=1e-5)
    assert spread.low == pytest.approx(0.54 - 3 * 0.0316228, rel=1e-5)
    assert spread.high == pytest.approx(0.54 + 3 * 0.0316228, rel=1e-5)


@pytest.mark.parametrize("samples, margin", [
    ([0.39, 0.40, 0.41], 0.40 - 0.03 - 0.3),
    ([0.69, 0.70, 0.71], 0.8 - 0.70 - 0.03),
])
def test_threshold_margin_takes_the_nearer_edge(samples, margin):
    for order in (samples, samples[::-1]):
        spread = threshold_spread(order)
        assert spread.margin == pytest.approx(margin)
        assert spread.inside


def test_threshold_outside_the_window_has_a_negative_margin():
    spread = threshold_spread([0.25, 0.30, 0.35])
    assert spread.margin < 0
    assert not spread.inside


def test_threshold_spread_needs_numbers():
    with pytest.raises(ValueError):
        threshold_spread([0.5])
    with pytest.raises(ValueError):
        threshold_spread([0.5, float("nan")])


# parameter files

@pytest.mark.parametrize("name", ["model_parameters_missing.toml", "model_parameters_garbled.toml",
                                  "model_parameters_unreadable.toml", "model_parameters_bad_tap.toml"])
def test_bad_parameter_file_fails(name):
    with pytest.raises(ValueError):
        read_parameters(CASES / name)


def test_absent_parameter_file_fails():
    with pytest.raises(FileNotFoundError):
        read_parameters(CASES / "model_parameters_absent.toml")


def test_parameter_file_round_trip(tmp_path):
    from model import write_parameters

    _, timing = read_parameters(CASES / "model_parameters.toml")
    path = tmp_path / "parameters.toml"
    write_parameters(path, "slow_hot", timing, "round trip")
    corner, again = read_parameters(path)
    assert corner == "slow_hot"
    assert again.dead_time == pytest.approx(timing.dead_time, rel=1e-5)
    assert again.held_from == pytest.approx(timing.held_from, rel=1e-5)


def test_unknown_key_fails(tmp_path):
    path = tmp_path / "parameters.toml"
    path.write_text((CASES / "model_parameters.toml").read_text() + "rearm_time_ns = 1.0\n")
    with pytest.raises(ValueError):
        read_parameters(path)


def test_parameter_path_that_is_no_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_parameters(tmp_path)
