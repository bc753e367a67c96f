import numpy as np
import pytest

from measure import ramp
from measure.waveform import WaveformError
from synthetic import PERIOD, ramp_table, sinh_ramp, v_turn_ramp, write_named_table

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def expected_ratio(centre, scale, width=8):
    law = lambda k: np.sinh((k - centre) / scale)
    low = law(width) - law(0)
    high = law(255) - law(255 - width)
    finest = min(law(j + width) - law(j) for j in range(256 - width))
    return low / finest, high / finest


def test_sinh_ramp_returns_its_ratio():
    low, high = ramp.step_ratios(sinh_ramp(centre=127.5, scale=51.0))
    assert low == pytest.approx(expected_ratio(127.5, 51.0)[0], rel=1e-9)
    assert high == pytest.approx(low, rel=1e-9)
    assert 5.5 < low < 5.8


def test_uniform_ramp_returns_one():
    low, high = ramp.step_ratios(0.3 + 1e-3 * np.arange(256))
    assert low == pytest.approx(1.0, abs=1e-12)
    assert high == pytest.approx(1.0, abs=1e-12)


def test_each_end_keeps_its_side():
    # centre at an integer count so the finest run is exactly centred
    low, high = ramp.step_ratios(sinh_ramp(centre=100.0, scale=40.0))
    want_low, want_high = expected_ratio(100.0, 40.0)
    assert low == pytest.approx(want_low, rel=1e-9)
    assert high == pytest.approx(want_high, rel=1e-9)
    assert high > 2 * low


@pytest.mark.parametrize("centre", [60.0, 190.0])
def test_finest_run_is_found_where_it_is(centre):
    first, _ = ramp.finest_window(sinh_ramp(centre=centre, scale=40.0))
    assert first == int(centre) - 4


def test_missing_codes_counts_flat_and_falling_steps():
    samples = sinh_ramp()
    assert ramp.missing_codes(samples) == 0
    flat = samples.copy()
    flat[100] = flat[99]
    assert ramp.missing_codes(flat) == 1
    falling = samples.copy()
    falling[200] = falling[199] - 1e-4
    assert ramp.missing_codes(falling) == 1


def test_v_turn_through_two_count_lag_has_one_missing_code():
    samples = v_turn_ramp(lag_counts=2.0)
    assert ramp.missing_codes(samples) == 1
    assert samples[1] < samples[0]


def test_fit_recovers_the_law():
    law = ramp.fit_sinh(sinh_ramp(centre=120.0, scale=45.0, amplitude=0.02, offset=0.41))
    assert law.centre == pytest.approx(120.0, abs=1e-3)
    assert law.scale == pytest.approx(45.0, rel=1e-4)
    assert law.amplitude == pytest.approx(0.02, rel=1e-4)
    assert law.offset == pytest.approx(0.41, abs=1e-6)


@pytest.mark.parametrize("halved, shrunk", [(10, 200), (200, 10)])
def test_least_step_to_law_is_the_worst_one(halved, shrunk):
    samples = sinh_ramp()
    rise = np.diff(samples)
    rise[halved] *= 0.5
    rise[shrunk] *= 0.7
    distorted = np.concatenate([[samples[0]], samples[0] + np.cumsum(rise)])
    ratio, _ = ramp.step_to_law(distorted, ramp.fit_sinh(samples))
    assert int(np.argmin(ratio)) == halved
    assert ratio.min() == pytest.approx(0.5, rel=1e-6)


def test_reversed_ends_fail():
    with pytest.raises(WaveformError, match="reversed"):
        ramp.missing_codes(sinh_ramp()[::-1])


def test_report_from_table(capsys):
    assert ramp.main([str(CASES / "ramp_sinh.txt"), "--start", "10e-6"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["missing_codes"] == "0"
    assert float(printed["min_step_to_law"]) == pytest.approx(1.0, abs=1e-4)


def test_missing_table_fails(tmp_path, capsys):
    assert ramp.main([str(tmp_path / "absent.txt"), "--start", "10e-6"]) == 1
    assert capsys.readouterr().out == ""


def test_truncated_table_fails(tmp_path, capsys):
    lines = (CASES / "ramp_sinh.txt").read_text().splitlines()
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(lines[: len(lines) * 2 // 3]) + "\n")
    assert ramp.main([str(cut), "--start", "10e-6"]) == 1
    assert capsys.readouterr().out == ""


def test_garbled_table_fails(tmp_path, capsys):
    lines = (CASES / "ramp_sinh.txt").read_text().splitlines()
    lines[300] = lines[300].replace("e-01", "e-0l")
    bad = tmp_path / "bad.txt"
    bad.write_text("\n".join(lines) + "\n")
    assert ramp.main([str(bad), "--start", "10e-6"]) == 1
    assert capsys.readouterr().out == ""


def test_finest_step_is_amplitude_over_scale():
    figures = dict(ramp.report(sinh_ramp(centre=127.5, scale=51.0, amplitude=0.024)))
    assert figures["finest_step_mv"] == pytest.approx(24.0 / 51.0, rel=1e-4)
    figures = dict(ramp.report(sinh_ramp(centre=127.5, scale=40.0, amplitude=0.012)))
    assert figures["finest_step_mv"] == pytest.approx(12.0 / 40.0, rel=1e-4)


def test_reach_mean_is_half_the_span_about_the_reference():
    samples = sinh_ramp(centre=100.0, scale=40.0, amplitude=0.012, offset=0.41)
    below = 0.4 - (0.41 + 0.012 * np.sinh(-100.0 / 40.0))
    above = 0.41 + 0.012 * np.sinh(155.0 / 40.0) - 0.4
    assert ramp.reach_mean(samples, 0.4) == pytest.approx((below + above) / 2, rel=1e-12)
    assert ramp.reach_mean(samples, 0.4) == pytest.approx(0.12 * 0 + (samples[-1] - samples[0]) / 2, rel=1e-12)


def first_count(centre, scale, amplitude, level):
    return int(np.ceil(centre + scale * np.arcsinh((level - 0.4) / amplitude)))


@pytest.mark.parametrize("excess", [0.0, 2e-3, -2e-3])
def test_weak_packet_codes_from_the_law(excess):
    samples = sinh_ramp(centre=127.5, scale=51.0, amplitude=0.024)
    low = first_count(127.5, 51.0, 0.024, 0.4 - 3.16e-3 + excess)
    high = first_count(127.5, 51.0, 0.024, 0.4 + 3.16e-3 + excess)
    assert ramp.weak_packet_codes(samples, 0.4, excess) == high - low + 1


def test_weak_packet_known_counts():
    samples = sinh_ramp(centre=127.5, scale=51.0, amplitude=0.024)
    assert ramp.weak_packet_codes(samples, 0.4, 0.0) == 15
    # a late comparator reaches the packet further up the steeper side
    assert ramp.weak_packet_codes(samples, 0.4, 2e-3) == 14
    assert ramp.weak_packet_codes(sinh_ramp(centre=127.5, scale=40.0, amplitude=0.012), 0.4, 0.0) == 21


def test_weak_packet_beyond_the_ramp_takes_the_converters_end_codes():
    samples = sinh_ramp(centre=127.5, scale=51.0, amplitude=0.024)
    # never reached: both inputs give the last code, as overrange does
    assert ramp.weak_packet_codes(samples, 0.4, 0.2) == 1
    # passed at count 0: both give code 0, as underrange does
    assert ramp.weak_packet_codes(samples, 0.4, -0.2) == 1
    # the packet's top beyond the ramp's end: codes up to the last one
    top = samples[-1] + 1e-3
    low = first_count(127.5, 51.0, 0.024, top - 2 * 3.16e-3)
    assert ramp.weak_packet_codes(samples, top - 3.16e-3, 0.0, swing=3.16e-3) == samples.size - low


def centre_record(path, trip_count, vdd=1.2, start=10e-6):
    samples = sinh_ramp()
    table = ramp_table(samples, start=start, points_per_count=8)
    times = table[:, 0]
    comparator = np.where(times >= start + trip_count * PERIOD, vdd, 0.0)
    write_named_table(path, {"time": times, "ramp": table[:, 1], "cmp": comparator})
    return samples


def bench_figures(capsys, monkeypatch, centre_path, vref="0.4"):
    monkeypatch.setenv("SIGNOFF_VREF", vref)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    status = ramp.main([str(CASES / "ramp_sinh.txt"), "--start", "10e-6", "--centre", str(centre_path), "--input", "0.4"])
    out = capsys.readouterr().out
    return status, dict(line.split(" = ") for line in out.splitlines())


def test_bench_figures_with_the_centre_table(tmp_path, capsys, monkeypatch):
    # the comparator steps up at count 138, so its edge at half the supply lies
    # half a table point (1/16 count) earlier
    samples = centre_record(tmp_path / "centre.txt", trip_count=138)
    status, printed = bench_figures(capsys, monkeypatch, tmp_path / "centre.txt")
    assert status == 0
    excess = np.interp(138 - 1 / 16, np.arange(samples.size), samples) - 0.4
    assert float(printed["comparator_excess_mv"]) == pytest.approx(excess * 1e3, rel=1e-3)
    low = first_count(127.5, 51.0, 0.024, 0.4 - 3.16e-3 + excess)
    high = first_count(127.5, 51.0, 0.024, 0.4 + 3.16e-3 + excess)
    assert int(printed["weak_packet_codes"]) == high - low + 1
    assert float(printed["reach_mean_mv"]) == pytest.approx((samples[-1] - samples[0]) / 2 * 1e3, rel=1e-4)
    assert float(printed["finest_step_mv"]) == pytest.approx(24.0 / 51.0, rel=1e-4)


def test_centre_table_without_a_trip_fails(tmp_path, capsys, monkeypatch):
    centre_record(tmp_path / "centre.txt", trip_count=400)
    status, printed = bench_figures(capsys, monkeypatch, tmp_path / "centre.txt")
    assert status == 1
    assert printed == {}


def test_missing_centre_table_or_reference_fails(tmp_path, capsys, monkeypatch):
    status, printed = bench_figures(capsys, monkeypatch, tmp_path / "absent.txt")
    assert status == 1 and printed == {}
    centre_record(tmp_path / "centre.txt", trip_count=137.5)
    monkeypatch.delenv("SIGNOFF_VREF", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert ramp.main([str(CASES / "ramp_sinh.txt"), "--start", "10e-6", "--centre", str(tmp_path / "centre.txt"), "--input", "0.4"]) == 1
    assert capsys.readouterr().out == ""
