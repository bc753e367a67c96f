"""The input hold as the comparator sees it.

The switch opens at count 502 and the held input is compared until the
trip. At the trip the held voltage is the sampled input plus the switch's
pedestal and the comparator's kick, both functions of the input, which the
hold bench measures together at three inputs:

    v_held = v_sampled + shift(v_sampled) + leak * integral of (v_in - v_sampled) dt

The last term is the open switch's leakage, driven by the input as it
moves on after sampling; leak is in volts a second a volt across it, from
the hold_droop bench.
"""

from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Hold:
    inputs: tuple
    shifts: tuple
    leak: float = 0.0

    def __post_init__(self):
        if len(self.inputs) != len(self.shifts) or len(self.inputs) < 2:
            raise ValueError("the hold needs a shift at two inputs or more")
        if list(self.inputs) != sorted(self.inputs):
            raise ValueError("hold inputs must rise")
        if not np.all(np.isfinite(self.shifts)) or not np.isfinite(self.leak):
            raise ValueError("a hold figure is not finite")

    def shift(self, sampled):
        """Pedestal and kick at the trip, extended on straight lines beyond the measured inputs."""
        sampled = np.asarray(sampled, dtype=float)
        inputs = np.asarray(self.inputs, dtype=float)
        shifts = np.asarray(self.shifts, dtype=float)
        inside = np.interp(sampled, inputs, shifts)
        below = shifts[0] + (sampled - inputs[0]) * (shifts[1] - shifts[0]) / (inputs[1] - inputs[0])
        above = shifts[-1] + (sampled - inputs[-1]) * (shifts[-1] - shifts[-2]) / (inputs[-1] - inputs[-2])
        return np.where(sampled < inputs[0], below, np.where(sampled > inputs[-1], above, inside))

    def held(self, sampled, moved_area=0.0):
        """Held voltage at the trip; moved_area is the integral of v_in less v_sampled since sampling, V s."""
        sampled = np.asarray(sampled, dtype=float)
        return sampled + self.shift(sampled) + self.leak * np.asarray(moved_area, dtype=float)


def ideal():
    return Hold(inputs=(0.0, 1.0), shifts=(0.0, 0.0), leak=0.0)
