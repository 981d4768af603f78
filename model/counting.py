"""Counts of the channel under a sequence of photon arrivals."""

import numpy as np


def count(arrivals, timing):
    """Onsets of the counts that the channel gives for photon arrivals (seconds, any order).

    A photon counts when the channel is idle, and its onset starts a dead time. A photon
    that lands after the anode fell through V_EX - RD·I_L during rearm is held by the
    reset and counts when rearm ends, and that moment starts the next dead time, because
    the released sense sees the held avalanche as an ordinary rising anode. Every other
    photon inside a dead time is lost."""
    onsets = []
    onset = -np.inf
    for arrival in np.sort(np.asarray(arrivals, dtype=float)):
        if arrival >= onset + timing.dead_time:
            onset = arrival
        elif onset + timing.held_from <= arrival:
            onset = onset + timing.dead_time
        else:
            continue
        onsets.append(onset)
    return np.array(onsets)


def non_paralysable_rate(rate, dead_time):
    """Count rate m = n/(1 + n·tau) of a non-paralysable counter."""
    return rate / (1 + rate * dead_time)


def poisson_arrivals(rate, number, seed, start=0.0):
    """number arrival times of a Poisson process of rate (per second), the first after start."""
    if rate <= 0 or number < 1:
        raise ValueError(f"a Poisson sequence needs a positive rate and length, not {rate} and {number}")
    generator = np.random.default_rng(seed)
    return start + np.cumsum(generator.exponential(1 / rate, number))
