"""Spread of the sense trip point over mismatch samples."""

from dataclasses import dataclass

import numpy as np

# trip-point window: under the 1.0 V plateau at vex 1.5 V, over the rest level
WINDOW = (0.3, 0.8)


@dataclass(frozen=True)
class ThresholdSpread:
    mean: float
    sigma: float
    low: float
    high: float
    margin: float

    @property
    def inside(self):
        return self.margin >= 0


def threshold_spread(trip_points, window=WINDOW):
    """Mean, sigma and the 3-sigma span of trip points (V) against the window.

    margin is the distance of the span's nearer end from its edge of the window,
    negative when the span reaches outside."""
    samples = np.asarray(trip_points, dtype=float)
    if samples.ndim != 1 or len(samples) < 2:
        raise ValueError("the spread needs at least two trip points")
    if not np.all(np.isfinite(samples)):
        raise ValueError("a trip point is not a number")
    mean = float(samples.mean())
    sigma = float(samples.std(ddof=1))
    low, high = mean - 3 * sigma, mean + 3 * sigma
    margin = min(low - window[0], window[1] - high)
    return ThresholdSpread(mean, sigma, low, high, margin)
