"""Conversion timing shared by the bench readers: the count clock, the ramp's counts and logic edges."""

import numpy as np

from model.converter import COUNTS, FRAME_COUNTS, PERIOD

LOGIC_HIGH = 0.5
# a conversion's power frame starts at count 264 of the frame before, after
# that window has closed at count 257, so it holds the comparator from count
# 480 to the trip, the tracking before it and the ramp
FRAME_FIRST = 264 - FRAME_COUNTS


def rising_edges(times, level, threshold=LOGIC_HIGH):
    high = np.asarray(level) > threshold
    indices = np.flatnonzero(~high[:-1] & high[1:]) + 1
    edges = []
    for index in indices:
        t0, t1 = times[index - 1], times[index]
        v0, v1 = level[index - 1], level[index]
        edges.append(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))
    return np.array(edges)


def count_start(edge, origin=0.0, period=PERIOD):
    """The clock edge that an output edge follows: outputs move just after it,
    and an edge read from a sampled record may land a little early."""
    return origin + period * np.floor((edge - origin) / period + 0.3)
