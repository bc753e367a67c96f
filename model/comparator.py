"""The comparator as the ramp sees it.

Its output edge follows the instant at which the ramp crosses the held
input by a delay d, which the comparator bench measures from that crossing
to the edge, so the systematic offset is part of it. An uncompensated
two-stage comparator is two integrators, so d falls as the ramp steepens.
By the edge the ramp has risen past the held input by

    excess = slope * d(level, slope)

d is taken as linear in the logarithm of the slope between the bench's two
slopes and linear in the level between its levels, and is held at the
nearest measurement outside them.
"""

from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Comparator:
    levels: tuple
    slopes: tuple
    delays: tuple

    def __post_init__(self):
        delays = np.asarray(self.delays, dtype=float)
        if delays.shape != (len(self.levels), len(self.slopes)):
            raise ValueError(f"delays are {delays.shape}, expected {len(self.levels)} levels by {len(self.slopes)} slopes")
        if list(self.levels) != sorted(self.levels) or list(self.slopes) != sorted(self.slopes):
            raise ValueError("levels and slopes must rise")
        if min(self.slopes) <= 0:
            raise ValueError("slopes must be positive")
        if not np.all(np.isfinite(delays)):
            raise ValueError("a delay is not finite")

    def delay(self, level, slope):
        """Seconds from the ramp's crossing of the held input to the output edge."""
        level, slope = np.broadcast_arrays(np.asarray(level, dtype=float), np.asarray(slope, dtype=float))
        logs = np.log(self.slopes)
        along_slope = [np.interp(np.log(slope), logs, row) for row in self.delays]
        hats = np.eye(len(self.levels))
        return sum(np.interp(level, self.levels, hat) * row for hat, row in zip(hats, along_slope))

    def excess(self, level, slope):
        """Volts by which the ramp has passed the held input at the output edge."""
        return np.asarray(slope, dtype=float) * self.delay(level, slope)


def constant(delay):
    """A comparator with one delay at every level and slope."""
    return Comparator(levels=(0.0, 1.0), slopes=(1.0, 2.0), delays=((delay, delay), (delay, delay)))
