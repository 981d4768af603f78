"""Dead time of the channel from its block delays."""

import math
from dataclasses import dataclass


def ramp_time(rc, k):
    """R·C·ln(1/(1 - k)), the time for the timer's ramp to charge from 0 to the tap at k of its final level."""
    if rc <= 0:
        raise ValueError(f"R·C must be positive, not {rc}")
    if not 0 < k < 1:
        raise ValueError(f"the tap ratio k must lie between 0 and 1, not {k}")
    return rc * math.log(1 / (1 - k))


@dataclass(frozen=True)
class ChannelTiming:
    """Block delays of one corner, in seconds.

    sense_delay: avalanche onset to hold rising.
    rc, k: the timer's charging R·C and its tap ratio.
    comparator_delay: the rest of the timer's hold-off after the ramp, to timeout rising.
    rearm_time: timeout rising to the end of rearm.
    crossing_time: timeout rising to the anode falling through V_EX - RD·I_L during rearm.
    """

    sense_delay: float
    rc: float
    k: float
    comparator_delay: float
    rearm_time: float
    crossing_time: float

    def __post_init__(self):
        ramp_time(self.rc, self.k)
        for name in ("sense_delay", "comparator_delay", "rearm_time", "crossing_time"):
            value = getattr(self, name)
            if not value > 0:
                raise ValueError(f"{name} must be positive, not {value}")

    @property
    def ramp(self):
        return ramp_time(self.rc, self.k)

    @property
    def timeout(self):
        """Onset to timeout rising."""
        return self.sense_delay + self.ramp + self.comparator_delay

    @property
    def dead_time(self):
        """Onset to the end of rearm, when the sense is released."""
        return self.timeout + self.rearm_time

    @property
    def held_from(self):
        """Onset to the first moment a photon can be held by the reset and still counted."""
        return self.timeout + self.crossing_time
