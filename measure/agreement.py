"""Transition levels of the whole converter against the model's.

Inputs are placed one local step below and above a model level, at both
ends and at the centre, and move on by a few tens of millivolts once the
hold has opened, so that a code which follows the live input shows. Each
conversion's comparator edge gives its count position p, and an edge in
count k latches code k. The level error is p less the model's p for the
same input, in counts, which are local steps.
"""

from dataclasses import dataclass

import numpy as np

from measure.convert import READ_COUNT, RESET_COUNT, read_code
from measure.timing import COUNTS, LOGIC_HIGH, PERIOD, count_start, rising_edges
from measure.waveform import WaveformError, sample_at

EDGE_SEARCH = (-8, COUNTS + 4)


@dataclass(frozen=True)
class Trip:
    start: float
    position: float
    code: int


def trips(table, threshold, period=PERIOD, origin=0.0):
    """Count 0's instant, the comparator's edge position and the latched code of each whole conversion."""
    times = table["time"]
    edges = rising_edges(times, table["cmp"], threshold)
    result = []
    for reset_edge in rising_edges(times, table["reset_mon"], LOGIC_HIGH):
        start = count_start(reset_edge, origin, period) - RESET_COUNT * period
        if start + EDGE_SEARCH[0] * period < times[0] or start + READ_COUNT * period > times[-1]:
            continue
        level_at_start = sample_at(times, table["cmp"], [start + EDGE_SEARCH[0] * period])[0]
        if level_at_start > threshold:
            raise WaveformError(f"comparator already high before the ramp that starts at {start:.6g} s")
        inside = edges[(edges >= start + EDGE_SEARCH[0] * period) & (edges < start + EDGE_SEARCH[1] * period)]
        if inside.size == 0:
            raise WaveformError(f"no comparator edge near the ramp that starts at {start:.6g} s")
        result.append(Trip(start, float((inside[0] - start) / period), read_code(table, start + READ_COUNT * period)))
    return result


@dataclass(frozen=True)
class Placement:
    count: int
    side: int
    level: float
    move: float


def placements(levels, counts, move):
    """Inputs one local step below and above each chosen level; each moves towards the far side after sampling."""
    chosen = []
    for count in counts:
        chosen.append(Placement(count, -1, float(levels[count - 1]), move))
        chosen.append(Placement(count, +1, float(levels[count + 1]), -move))
    return chosen


def opposite_sides(placement, code):
    return code < placement.count if placement.side < 0 else code >= placement.count


def step_input(placement, move_before):
    """The placed input against time from count 0, s: the level, then the move."""
    return lambda t: np.where(np.asarray(t) < -move_before, placement.level, placement.level + placement.move)
