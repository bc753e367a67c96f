import numpy as np
import pytest

from measure import centre
from measure.waveform import WaveformError
from synthetic import PERIOD, ramp_table, sinh_ramp, write_named_table

START = 10e-6


def record(trip_count, offset=0.0, glitch_count=None, vdd=1.2):
    samples = sinh_ramp(centre=127.5, scale=51.0, amplitude=0.024, offset=0.4 + offset)
    table = ramp_table(samples, start=START, points_per_count=8)
    times, ramp = table[:, 0], table[:, 1]
    comparator = np.where(times >= START + trip_count * PERIOD, vdd, 0.0)
    if glitch_count is not None:
        early = (times >= START + glitch_count * PERIOD) & (times < START + (glitch_count + 2) * PERIOD)
        comparator = np.where(early, vdd, comparator)
    return times, ramp, comparator


def figures(times, ramp, comparator, vin=0.4, reference=0.4):
    return dict(centre.report(times, ramp, comparator, START, vin, reference, threshold=0.6))


def test_ideal_comparator_at_the_centre_gives_no_offset():
    result = figures(*record(trip_count=127.5))
    assert result["offset_mv"] == pytest.approx(0.0, abs=0.05)
    assert result["finest_count"] == pytest.approx(127.5, abs=1e-3)


def test_offset_takes_the_sign_of_the_finest_step():
    # an ideal comparator and a ramp whose centre is 3 mV above the reference
    crossing = 127.5 + 51.0 * np.arcsinh(-3e-3 / 0.024)
    result = figures(*record(trip_count=crossing, offset=3e-3))
    assert result["comparator_offset_mv"] == pytest.approx(0.0, abs=0.05)
    assert result["offset_mv"] == pytest.approx(3.0, abs=0.05)


def test_late_comparator_is_taken_out():
    # a trip 10 counts late reads the ramp higher, so the comparator's own offset is positive
    late = figures(*record(trip_count=137.5))
    assert late["comparator_offset_mv"] > 1.0
    assert late["offset_mv"] == pytest.approx(-late["comparator_offset_mv"], abs=1e-6)


def test_falling_edge_and_glitch_before_ramp_are_not_trips():
    times, ramp, comparator = record(trip_count=127.5, glitch_count=-20)
    assert figures(times, ramp, comparator)["offset_mv"] == pytest.approx(0.0, abs=0.05)


def test_reach_of_each_end_keeps_its_side():
    samples = sinh_ramp(centre=127.5, scale=51.0, amplitude=0.024, offset=0.4)
    result = figures(*record(trip_count=127.5))
    assert result["reach_low_mv"] == pytest.approx((0.4 - samples[0]) * 1e3, abs=0.05)
    assert result["reach_high_mv"] == pytest.approx((samples[-1] - 0.4) * 1e3, abs=0.05)


def test_no_trip_fails():
    times, ramp, comparator = record(trip_count=400)
    with pytest.raises(WaveformError, match="does not rise"):
        figures(times, ramp, comparator)


def test_missing_column_and_environment_fail(tmp_path, monkeypatch):
    times, ramp, comparator = record(trip_count=127.5)
    path = tmp_path / "centre.txt"
    write_named_table(path, {"time": times, "ramp": ramp})
    monkeypatch.setenv("SIGNOFF_VREF", "0.4")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert centre.main([str(path), "--start", str(START), "--input", "0.4"]) == 1
    write_named_table(path, {"time": times, "ramp": ramp, "cmp": comparator})
    assert centre.main([str(path), "--start", str(START), "--input", "0.4"]) == 0
    monkeypatch.delenv("SIGNOFF_VREF")
    assert centre.main([str(path), "--start", str(START), "--input", "0.4"]) == 1
