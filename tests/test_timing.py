import numpy as np
import pytest

from measure import timing


def test_count_clock_and_ramp_length():
    assert timing.PERIOD == pytest.approx(1 / 4.096e6, rel=1e-12)
    assert timing.COUNTS == 256


def test_rising_edges_interpolate_the_threshold():
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    level = np.array([0.0, 0.0, 1.0, 1.0, 0.0, 0.25])
    assert timing.rising_edges(times, level) == pytest.approx([1.5])
    assert timing.rising_edges(times, level, threshold=0.2) == pytest.approx([1.2, 4.8])


def test_falling_edges_are_not_rising():
    times = np.arange(4.0)
    assert timing.rising_edges(times, np.array([1.0, 1.0, 0.0, 0.0])).size == 0


def test_count_start_takes_the_clock_edge_before():
    period = timing.PERIOD
    assert timing.count_start(10 * period + 0.1 * period) == pytest.approx(10 * period)
    assert timing.count_start(10 * period - 0.1 * period) == pytest.approx(10 * period)
    assert timing.count_start(10 * period + 0.8 * period) == pytest.approx(11 * period)
    assert timing.count_start(3e-6 + 5 * period, origin=3e-6) == pytest.approx(3e-6 + 5 * period)
