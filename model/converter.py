"""The whole converter: the ramp's law, the comparator and the hold, with noise.

Count 0 of frame n begins at n * 512 counts. The hold opens ten counts
earlier (count 502 of the frame before), and the comparator's edge falls at
the count position p where the ramp has passed the held input by the
comparator's excess:

    ramp(p) - excess(ramp(p), slope(p)) = v_held + noise

The ramp is the measured one where a bench gave it (the law plus its
residual), and the law itself otherwise. An edge in count k latches code k,
an edge before count 0 gives code 0 and none by count 256 gives code 255.
Noise is Gaussian, referred to the comparator's input, one draw a
conversion. A code is read back as the law's value at the middle of its
count.
"""

from dataclasses import dataclass
from functools import cached_property

import numpy as np

from model import comparator as comparator_model
from model import hold as hold_model
from model.comparator import Comparator
from model.hold import Hold
from model.law import COUNTS, SinhLaw

PERIOD = 1 / 4.096e6
FRAME_COUNTS = 512
HOLD_OPENS = -10
GRID_STEP = 1 / 64
GRID_MARGIN = 16


@dataclass(frozen=True)
class Converter:
    law: SinhLaw
    comparator: Comparator
    hold: Hold
    noise: float = 0.0
    ramp: object = None

    def trip_voltage(self, position):
        """Held voltage whose output edge falls at the given count position."""
        shape = self.law if self.ramp is None else self.ramp
        ramp = shape(position)
        slope = shape.slope(position) / PERIOD
        return ramp - self.comparator.excess(ramp, slope)

    @cached_property
    def _grid(self):
        positions = np.arange(-GRID_MARGIN, COUNTS + GRID_MARGIN + GRID_STEP / 2, GRID_STEP)
        trips = self.trip_voltage(positions)
        if np.any(np.diff(trips) <= 0):
            raise ValueError("the trip voltage does not rise at every count position")
        return positions, trips

    def _edge(self, held):
        positions, trips = self._grid
        return np.interp(held, trips, positions)

    def position(self, held):
        """Count position of the output edge for a held voltage, inside the grid's margin."""
        _, trips = self._grid
        held = np.asarray(held, dtype=float)
        if np.any(held < trips[0]) or np.any(held > trips[-1]):
            raise ValueError(f"held input beyond the ramp's {GRID_MARGIN}-count margin")
        return self._edge(held)

    def code(self, held):
        return np.clip(np.floor(self._edge(held)), 0, COUNTS - 1).astype(int)

    def levels(self, counts=None):
        """Still inputs whose output edge falls at the start of each count (0 to 256)."""
        counts = np.arange(COUNTS + 1) if counts is None else np.asarray(counts, dtype=float)
        target = self.trip_voltage(counts)
        level = target.copy()
        for _ in range(50):
            level = target - self.hold.shift(level)
        if np.max(np.abs(level + self.hold.shift(level) - target)) > 1e-9:
            raise ValueError("the hold's shift is too steep for the levels to settle")
        return level

    def reconstruct(self, codes):
        return self.law(np.asarray(codes, dtype=float) + 0.5)

    def held_at_trip(self, signal, frames):
        """Held voltages of consecutive conversions of signal(t), t in seconds from count 0 of frame 0."""
        starts = np.arange(frames) * FRAME_COUNTS * PERIOD
        sampled_at = starts + HOLD_OPENS * PERIOD
        sampled = signal(sampled_at)
        still = self.hold.held(sampled)

        # the input moves on while the switch is open; its leakage acts up to the trip
        trip_at = starts + PERIOD * np.clip(self._edge(still), 0, COUNTS)
        fraction = np.linspace(0, 1, 65)
        instants = sampled_at[:, None] + (trip_at - sampled_at)[:, None] * fraction
        moved = signal(instants) - sampled[:, None]
        area = np.trapezoid(moved, instants, axis=1)
        return self.hold.held(sampled, area)

    def convert(self, signal, frames, rng=None):
        held = self.held_at_trip(signal, frames)
        if self.noise:
            if rng is None:
                raise ValueError("a converter with noise needs a seeded generator")
            held = held + rng.normal(0.0, self.noise, held.shape)
        return self.code(held)


def ideal(law):
    """The law alone: no comparator delay, pedestal, kick, leakage or noise."""
    return Converter(law=law, comparator=comparator_model.constant(0.0), hold=hold_model.ideal())
