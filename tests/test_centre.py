import numpy as np
import pytest

from measure import centre
from measure.waveform import WaveformError
from synthetic import COUNTS, PERIOD, write_named_table

CENTRE_COUNT = 127.5
SCALE = 51.0
AMPLITUDE = 0.024
VDD = 1.2
# conversions on the lower side, the upper side and at the centre, in that order
STARTS = (10e-6, 10e-6 + 600 * PERIOD, 10e-6 + 1200 * PERIOD)
SIDE_INPUTS = (0.32, 0.48)


def ramp_value(counts, offset=0.4):
    return offset + AMPLITUDE * np.sinh((counts - CENTRE_COUNT) / SCALE)


def ramp_slope(counts):
    return AMPLITUDE / SCALE * np.cosh((counts - CENTRE_COUNT) / SCALE) / PERIOD


def record(vin=0.4, offset=0.0, delay=0.0, ramp_offset=0.4, side_inputs=SIDE_INPUTS, glitch_count=None, per_count=16):
    """Three ramps and a comparator that trips where the ramp exceeds the input by offset + delay x slope."""
    times, ramp, comparator = [], [], []
    for start, level in zip(STARTS, (*side_inputs, vin)):
        counts = np.arange(-8 * per_count, (COUNTS + 8) * per_count) / per_count
        t = start + counts * PERIOD
        values = ramp_value(counts, ramp_offset)
        margin = values - level - offset - delay * ramp_slope(counts)
        index = np.flatnonzero(margin >= 0)[0]
        trip = t[index - 1] - margin[index - 1] * (t[index] - t[index - 1]) / (margin[index] - margin[index - 1])
        step = t[1] - t[0]
        level_out = np.clip(VDD / 2 + (t - trip) * VDD / (2 * step), 0.0, VDD)
        if glitch_count is not None and start == STARTS[-1]:
            early = (counts >= glitch_count) & (counts < glitch_count + 2)
            level_out = np.where(early, VDD, level_out)
        times.append(t)
        ramp.append(values)
        comparator.append(level_out)
    return np.concatenate(times), np.concatenate(ramp), np.concatenate(comparator)


def figures(times, ramp, comparator, vin=0.4, reference=0.4, side_inputs=SIDE_INPUTS):
    return dict(centre.report(times, ramp, comparator, STARTS[-1], vin, reference, VDD / 2,
                              (STARTS[0], side_inputs[0]), (STARTS[1], side_inputs[1])))


def end_slopes(ramp_offset=0.4):
    ends = ramp_value(np.array([0.0, 1.0, COUNTS - 2.0, COUNTS - 1.0]), ramp_offset)
    return (ends[1] - ends[0]) / PERIOD, (ends[3] - ends[2]) / PERIOD


def test_ideal_comparator_at_the_centre_gives_no_offset():
    result = figures(*record())
    assert result["offset_mv"] == pytest.approx(0.0, abs=0.02)
    assert result["finest_count"] == pytest.approx(CENTRE_COUNT, abs=1e-3)
    assert result["reach_low_mv"] == pytest.approx((0.4 - ramp_value(0.0)) * 1e3, abs=0.02)
    assert result["reach_high_mv"] == pytest.approx((ramp_value(COUNTS - 1.0) - 0.4) * 1e3, abs=0.02)


def test_offset_takes_the_sign_of_the_finest_step():
    # an ideal comparator and a ramp whose centre is 3 mV above the reference
    result = figures(*record(ramp_offset=0.403))
    assert result["comparator_offset_mv"] == pytest.approx(0.0, abs=0.02)
    assert result["offset_mv"] == pytest.approx(3.0, abs=0.02)


def test_end_excess_follows_the_end_slope():
    # 1 mV of offset and 0.1 us of delay: 1.19 mV at the centre, about 2.2 mV at each end
    offset, delay = 1e-3, 0.1e-6
    low_slope, high_slope = end_slopes()
    result = figures(*record(offset=offset, delay=delay))
    assert result["comparator_offset_mv"] == pytest.approx((offset + delay * ramp_slope(CENTRE_COUNT)) * 1e3, abs=0.02)
    assert result["excess_low_mv"] == pytest.approx((offset + delay * low_slope) * 1e3, abs=0.03)
    assert result["excess_high_mv"] == pytest.approx((offset + delay * high_slope) * 1e3, abs=0.03)
    assert result["reach_high_mv"] == pytest.approx(
        (ramp_value(COUNTS - 1.0) - offset - delay * high_slope - 0.4) * 1e3, abs=0.03)
    assert result["reach_low_mv"] == pytest.approx(
        (0.4 - ramp_value(0.0) + offset + delay * low_slope) * 1e3, abs=0.03)


def test_offset_alone_is_not_scaled_by_the_slope():
    result = figures(*record(offset=-3e-3))
    assert result["excess_low_mv"] == pytest.approx(-3.0, abs=0.02)
    assert result["excess_high_mv"] == pytest.approx(-3.0, abs=0.02)
    assert result["reach_high_mv"] == pytest.approx((ramp_value(COUNTS - 1.0) + 3e-3 - 0.4) * 1e3, abs=0.02)


def test_late_comparator_is_taken_out():
    late = figures(*record(delay=0.5e-6))
    assert late["comparator_offset_mv"] > 0.5
    assert late["offset_mv"] == pytest.approx(-late["comparator_offset_mv"], abs=0.02)


def test_falling_edge_and_glitch_before_ramp_are_not_trips():
    result = figures(*record(glitch_count=-6))
    assert result["offset_mv"] == pytest.approx(0.0, abs=0.02)


def test_side_trip_on_the_centre_slope_fails():
    with pytest.raises(WaveformError, match="not 1.3 times as steep"):
        figures(*record(side_inputs=(0.4, 0.48)), side_inputs=(0.4, 0.48))


def test_no_trip_fails():
    times, ramp, comparator = record()
    with pytest.raises(WaveformError, match="does not rise"):
        figures(times, ramp, np.zeros_like(comparator))


def test_missing_column_and_environment_fail(tmp_path, monkeypatch):
    times, ramp, comparator = record()
    path = tmp_path / "centre.txt"
    arguments = [str(path), "--start", str(STARTS[-1]), "--input", "0.4",
                 "--low-side", str(STARTS[0]), str(SIDE_INPUTS[0]), "--high-side", str(STARTS[1]), str(SIDE_INPUTS[1])]
    write_named_table(path, {"time": times, "ramp": ramp})
    monkeypatch.setenv("SIGNOFF_VREF", "0.4")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert centre.main(arguments) == 1
    write_named_table(path, {"time": times, "ramp": ramp, "cmp": comparator})
    assert centre.main(arguments) == 0
    monkeypatch.delenv("SIGNOFF_VREF")
    assert centre.main(arguments) == 1
