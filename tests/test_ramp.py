import numpy as np
import pytest

from measure import ramp
from measure.waveform import WaveformError
from synthetic import sinh_ramp, v_turn_ramp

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
