import math

import numpy as np
import pytest

from measure import blocks
from measure.records import Record, RecordError
from model import spectrum
from model.comparator import Comparator, constant
from model.converter import COUNTS, FRAME_COUNTS, HOLD_OPENS, PERIOD, Converter, ideal
from model.hold import Hold
from model.law import MeasuredRamp, SinhLaw, measured_ramp
from model.sine import RATE, Point, frequencies, sine, sweep, worst

RECORD = 4096
TT_LAW = SinhLaw(offset=0.3993, amplitude=0.02923, centre=127.53, scale=51.35)


def uniform_law(full_scale=0.1):
    """A sinh law so gentle that its 256 steps are equal to a part in 10^5."""
    scale = 1e4
    step = 2 * full_scale / COUNTS
    return SinhLaw(offset=0.4, amplitude=step * scale, centre=COUNTS / 2, scale=scale)


def coherent(target=RATE / 64):
    return spectrum.coherent_frequency(target, RATE, RECORD)


# spectrum

def test_uniform_quantiser_full_scale_sine():
    frequency = coherent()
    n = np.arange(RECORD)
    wave = 127.999 * np.sin(2 * np.pi * frequency / RATE * n + 0.3)
    codes = np.clip(np.floor(wave + 128), 0, 255)
    assert spectrum.sndr_db(codes + 0.5, frequency, RATE) == pytest.approx(spectrum.ideal_sndr_db(8), abs=0.15)


def test_pure_sine_has_only_rounding():
    frequency = coherent()
    n = np.arange(RECORD)
    assert spectrum.sndr_db(np.sin(2 * np.pi * frequency / RATE * n), frequency, RATE) > 200


def test_known_noise_gives_known_sndr():
    frequency = coherent(0.45 * RATE)
    n = np.arange(RECORD)
    noise = np.random.default_rng(3).normal(0, 0.01, RECORD)
    record = np.sin(2 * np.pi * frequency / RATE * n) + noise
    assert spectrum.sndr_db(record, frequency, RATE) == pytest.approx(20 * math.log10(1 / math.sqrt(2) / 0.01), abs=0.2)


def test_frequency_that_is_not_coherent_is_refused():
    with pytest.raises(ValueError, match="not coherent"):
        spectrum.sndr_db(np.zeros(RECORD), coherent() * 1.001, RATE)


def test_cycles_sharing_a_factor_with_the_record_are_refused():
    with pytest.raises(ValueError, match="share a factor"):
        spectrum.sndr_db(np.zeros(RECORD), 64 * RATE / RECORD, RATE)


def test_coherent_frequencies_are_near_their_targets():
    low, high = frequencies(RECORD)
    assert low * RECORD / RATE == 63 or low * RECORD / RATE == 65
    assert abs(high - 0.45 * RATE) < RATE / RECORD
    assert math.gcd(round(high * RECORD / RATE), RECORD) == 1


# the converter

def test_uniform_converter_gives_ideal_sndr_at_minus_one_dbfs():
    converter = ideal(uniform_law())
    point = sweep(converter, 0.4, amplitudes=(-1,), record=RECORD)
    for each in point:
        assert each.sndr_db == pytest.approx(spectrum.ideal_sndr_db(8) - 1, abs=0.2)


def independent_sinh_sndr(law, reference, amplitude):
    """Quantisation noise as the local step squared over 12, averaged over the sine's phase."""
    phase = np.linspace(0, 2 * np.pi, 200001)[:-1]
    volts = reference + amplitude * np.sin(phase)
    step = law.slope(law.count_at(volts))
    return 10 * math.log10(amplitude**2 / 2 / np.mean(step**2 / 12))


@pytest.mark.parametrize("dbfs", [-12, -6, -1])
def test_sinh_quantiser_against_its_local_steps(dbfs):
    converter = ideal(TT_LAW)
    expected = independent_sinh_sndr(TT_LAW, 0.4, 0.1 * 10 ** (dbfs / 20))
    for point in sweep(converter, 0.4, amplitudes=(dbfs,), record=RECORD):
        assert point.sndr_db == pytest.approx(expected, abs=0.5)


def test_sinh_quantiser_beats_uniform_at_low_amplitude():
    sinh = sweep(ideal(TT_LAW), 0.4, amplitudes=(-30,), record=RECORD)[0].sndr_db
    uniform = sweep(ideal(uniform_law()), 0.4, amplitudes=(-30,), record=RECORD)[0].sndr_db
    assert sinh > uniform + 3


def test_noise_adds_in_power():
    sigma = 2 * 0.2 / COUNTS
    converter = Converter(law=uniform_law(), comparator=constant(0.0), hold=Hold((0.0, 1.0), (0.0, 0.0)), noise=sigma)
    step = 0.2 / COUNTS
    amplitude = 0.1 * 10 ** (-6 / 20)
    expected = 10 * math.log10(amplitude**2 / 2 / (sigma**2 + step**2 / 12))
    for point in sweep(converter, 0.4, amplitudes=(-6,), record=RECORD):
        assert point.sndr_db == pytest.approx(expected, abs=0.3)


def test_sweep_covers_every_centre_and_seed():
    converter = Converter(law=TT_LAW, comparator=constant(0.0), hold=Hold((0.0, 1.0), (0.0, 0.0)), noise=1e-4)
    points = sweep(converter, 0.4, amplitudes=(-30,), record=RECORD, centre_offsets=(0.0, 3e-4), seeds=(1, 2))
    assert len(points) == 2 * 2 * 2
    assert {(point.centre_offset, point.seed) for point in points} == {(0.0, 1), (0.0, 2), (3e-4, 1), (3e-4, 2)}
    same = [point.sndr_db for point in points if point.centre_offset == 0.0 and point.frequency == points[0].frequency]
    assert same[0] != same[1]


def test_sine_centre_moves_the_codes():
    converter = ideal(uniform_law())
    step = 0.2 / COUNTS
    centred, moved = sweep(converter, 0.4, amplitudes=(-30,), record=RECORD, centre_offsets=(0.0, step / 4))[:2]
    assert centred.centre_offset == 0.0 and moved.centre_offset == step / 4
    assert abs(centred.sndr_db - moved.sndr_db) > 0.05


def test_worst_point_is_the_least_in_either_order():
    poor = Point(100.0, -30, 19.5, 1e-4, 3)
    good = Point(100.0, -1, 40.0, 0.0, 1)
    assert worst([poor, good]) is poor
    assert worst([good, poor]) is poor
    with pytest.raises(ValueError):
        worst([])


def test_noise_needs_a_seeded_generator():
    converter = Converter(law=TT_LAW, comparator=constant(0.0), hold=Hold((0.0, 1.0), (0.0, 0.0)), noise=1e-4)
    with pytest.raises(ValueError, match="seeded"):
        converter.convert(lambda t: 0.4 + 0 * np.asarray(t), 4)


def test_comparator_delay_lowers_every_level_by_slope_times_delay():
    delay = 100e-9
    late = Converter(law=TT_LAW, comparator=constant(delay), hold=Hold((0.0, 1.0), (0.0, 0.0)))
    counts = np.array([10, 128, 240])
    moved = TT_LAW(counts) - late.levels(counts)
    assert moved == pytest.approx(TT_LAW.slope(counts) * delay / PERIOD, rel=1e-9)
    assert np.all(moved > 0)


def test_hold_shift_lowers_every_level_by_itself():
    shifted = Converter(law=TT_LAW, comparator=constant(0.0), hold=Hold((0.0, 1.0), (1e-3, 1e-3)))
    counts = np.arange(0, 257, 32)
    assert TT_LAW(counts) - shifted.levels(counts) == pytest.approx(np.full(counts.size, 1e-3), abs=1e-12)


def test_leakage_follows_the_input_after_sampling():
    leak = 2.0
    converter = Converter(law=TT_LAW, comparator=constant(0.0), hold=Hold((0.0, 1.0), (0.0, 0.0), leak=leak))
    sampled_at = HOLD_OPENS * PERIOD
    signal = lambda t: np.where(np.asarray(t) > sampled_at, 0.42, 0.40)
    held = converter.held_at_trip(signal, 1)[0]
    trip = TT_LAW.count_at(0.40) * PERIOD
    assert held - 0.40 == pytest.approx(leak * 0.02 * (trip - sampled_at), rel=0.02)
    assert held > 0.40


def test_an_edge_in_count_k_gives_code_k():
    converter = ideal(TT_LAW)
    counts = np.array([0.2, 1.5, 127.9, 254.6])
    assert list(converter.code(TT_LAW(counts))) == [0, 1, 127, 254]
    assert list(converter.code([TT_LAW(-3.0), TT_LAW(259.0)])) == [0, 255]


def test_codes_come_back_at_the_middle_of_their_count():
    assert ideal(TT_LAW).reconstruct([0, 128]) == pytest.approx(TT_LAW(np.array([0.5, 128.5])))


def test_measured_ramp_is_the_law_plus_its_residual():
    counts = np.arange(COUNTS, dtype=float)
    bump = 0.3e-3 * np.sin(2 * np.pi * counts / COUNTS)
    ramp = measured_ramp(TT_LAW(counts) + bump)
    assert ramp(counts) == pytest.approx(TT_LAW(counts) + bump, abs=1e-12)
    assert ramp(np.array([10.5])) == pytest.approx((ramp(np.array([10.0])) + ramp(np.array([11.0]))) / 2, rel=1e-3)


def test_measured_ramp_carries_on_at_its_end_slopes():
    residuals = np.linspace(0.0, -2e-3, COUNTS)
    ramp = MeasuredRamp(TT_LAW, tuple(residuals))
    step = residuals[1] - residuals[0]
    beyond = np.array([-4.0, 259.0])
    assert ramp(beyond) - TT_LAW(beyond) == pytest.approx([-4 * step, residuals[-1] + 4 * step], abs=1e-12)
    assert ramp.slope(beyond) == pytest.approx(TT_LAW.slope(beyond) + step, rel=1e-9)


def test_comparator_trips_on_the_measured_ramp_and_codes_come_back_on_the_law():
    residuals = np.full(COUNTS, 0.5e-3)
    ramp = MeasuredRamp(TT_LAW, tuple(residuals))
    converter = Converter(law=TT_LAW, ramp=ramp, comparator=constant(0.0), hold=Hold((0.0, 1.0), (0.0, 0.0)))
    assert converter.levels(np.array([20, 128])) == pytest.approx(TT_LAW(np.array([20, 128])) + 0.5e-3, abs=1e-12)
    assert converter.reconstruct([128]) == pytest.approx(TT_LAW(np.array([128.5])))


def test_a_ramp_with_too_few_residuals_is_refused():
    with pytest.raises(ValueError):
        MeasuredRamp(TT_LAW, (0.0,))


def test_comparator_interpolates_in_log_slope_and_level():
    comparator = Comparator(levels=(0.25, 0.4, 0.55), slopes=(1.9e3, 12e3),
                            delays=((1e-7, 5e-8), (2e-7, 1e-7), (3e-7, 1.5e-7)))
    middle = math.sqrt(1.9e3 * 12e3)
    assert comparator.delay(0.4, middle) == pytest.approx(1.5e-7)
    assert comparator.delay(0.325, 1.9e3) == pytest.approx(1.5e-7)
    assert comparator.delay(0.2, 40e3) == pytest.approx(5e-8)
    assert comparator.excess(0.4, 1.9e3) == pytest.approx(2e-7 * 1.9e3)


def test_frames_are_512_counts():
    assert FRAME_COUNTS * PERIOD * RATE == pytest.approx(1.0)


def test_sine_is_about_the_reference():
    wave = sine(0.4, -6, coherent())
    t = np.arange(RECORD) / RATE
    assert np.mean(wave(t)) == pytest.approx(0.4, abs=1e-9)
    assert np.max(wave(t)) - 0.4 == pytest.approx(0.1 * 10 ** (-6 / 20), rel=1e-3)


# block records

COMPARATOR_LOG = """\
delay_centre_us = 0.108
level_centre_v = 0.4
slope_centre_v_per_s = 1900
delay_end_us = 0.137
level_end_v = 0.4
slope_end_v_per_s = 12000
delay_centre_low_us = 0.103
level_centre_low_v = 0.25
slope_centre_low_v_per_s = 1900
delay_end_low_us = 0.136
level_end_low_v = 0.25
slope_end_low_v_per_s = 12000
delay_centre_high_us = 0.115
level_centre_high_v = 0.55
slope_centre_high_v_per_s = 1900
delay_end_high_us = 0.138
level_end_high_v = 0.55
slope_end_high_v_per_s = 12000
"""

HOLD_LOG = """\
held_error_low_mv = 0.15
input_low_v = 0.3
held_error_centre_mv = 0.35
input_centre_v = 0.4
held_error_high_mv = 0.55
input_high_v = 0.5
"""

DROOP_LOG = """\
droop_up_mv = 0.082
droop_up_across_mv = 100
droop_window_us = 64.75
droop_down_mv = -0.046
droop_down_across_mv = -100
droop_window_us = 64.75
"""


def record(tmp_path, text, name="run.log"):
    path = tmp_path / name
    path.write_text(text)
    return Record(path)


def test_comparator_record_fills_the_grid(tmp_path):
    comparator = blocks.comparator_from(record(tmp_path, COMPARATOR_LOG))
    assert comparator.levels == (0.25, 0.4, 0.55)
    assert comparator.slopes == (1900.0, 12000.0)
    assert comparator.delay(0.4, 12000.0) == pytest.approx(0.137e-6)


def test_hold_record_gives_shift_and_leak(tmp_path):
    hold = blocks.hold_from(record(tmp_path, HOLD_LOG), record(tmp_path, DROOP_LOG, "droop.log"))
    assert hold.shift(0.4) == pytest.approx(0.35e-3)
    assert hold.shift(0.6) == pytest.approx(0.75e-3)
    assert hold.leak == pytest.approx((0.082e-3 + 0.046e-3) / (0.2 * 64.75e-6))


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError, match="no such record"):
        Record(tmp_path / "absent.log")


def test_missing_figure_fails(tmp_path):
    text = COMPARATOR_LOG.replace("delay_end_high_us = 0.138\n", "")
    with pytest.raises(RecordError, match="no figure delay_end_high_us"):
        blocks.comparator_from(record(tmp_path, text))


@pytest.mark.parametrize("garbled", ["0.1.3", "nan", "inf", "0.137us"])
def test_garbled_figure_fails(tmp_path, garbled):
    text = COMPARATOR_LOG.replace("delay_end_us = 0.137", f"delay_end_us = {garbled}")
    with pytest.raises(RecordError):
        blocks.comparator_from(record(tmp_path, text))


def test_figure_printed_twice_fails(tmp_path):
    with pytest.raises(RecordError, match="printed 2 times"):
        blocks.comparator_from(record(tmp_path, COMPARATOR_LOG + "delay_end_us = 0.2\n"))


def test_cases_that_leave_a_hole_in_the_grid_fail(tmp_path):
    text = COMPARATOR_LOG.replace("level_end_high_v = 0.55", "level_end_high_v = 0.5")
    with pytest.raises(RecordError, match="grid"):
        blocks.comparator_from(record(tmp_path, text))


def test_droop_runs_with_one_voltage_across_fail(tmp_path):
    text = DROOP_LOG.replace("droop_down_across_mv = -100", "droop_down_across_mv = 100")
    with pytest.raises(RecordError, match="same voltage"):
        blocks.hold_from(record(tmp_path, HOLD_LOG), record(tmp_path, text, "droop.log"))


def test_noise_record_must_be_positive(tmp_path):
    with pytest.raises(RecordError):
        blocks.noise_from(record(tmp_path, "total_uv = -3\n"))
    assert blocks.noise_from(record(tmp_path, "total_uv = 139.2\n", "noise.log")) == pytest.approx(139.2e-6)
