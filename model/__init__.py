"""Count-rate model of the quaspad channel."""

from model.counting import count, non_paralysable_rate, poisson_arrivals
from model.parameters import read_parameters, write_parameters
from model.threshold import ThresholdSpread, threshold_spread
from model.timing import ChannelTiming, ramp_time

__all__ = ["ChannelTiming", "ThresholdSpread", "count", "non_paralysable_rate", "poisson_arrivals",
           "ramp_time", "read_parameters", "threshold_spread", "write_parameters"]
