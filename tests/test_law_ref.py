import numpy as np
import pytest

from measure import law_ref
from measure.waveform import WaveformError
from synthetic import PERIOD, law_ref_record, write_named_table

SETTLED = 5e-6
RAMP_START = 62.5e-6


def figures(record, celsius=27.0, vdd=1.2):
    return dict(law_ref.report(record, SETTLED, RAMP_START, celsius, vdd))


def period_end(time):
    return np.ceil(time / PERIOD) * PERIOD


def test_settled_current_and_its_scale():
    result = figures(law_ref_record(current=law_ref.DESIGN_CURRENT))
    assert result["current_na"] == pytest.approx(law_ref.DESIGN_CURRENT * 1e9, rel=1e-6)
    assert result["ptat_ratio"] == pytest.approx(1.0, rel=1e-6)
    assert result["supply_uw"] == pytest.approx(0.12, rel=1e-6)


def test_ratio_is_taken_against_absolute_temperature():
    current = law_ref.DESIGN_CURRENT * 343.15 / 300.15 * 1.02
    result = figures(law_ref_record(current=current), celsius=70.0)
    assert result["ptat_ratio"] == pytest.approx(1.02, rel=1e-6)


def test_start_is_the_end_of_the_last_period_outside_the_band():
    result = figures(law_ref_record(start=20e-6, dead_start=10e-6))
    assert result["startup_us"] == pytest.approx((period_end(20e-6) - SETTLED) * 1e6, rel=1e-9)
    assert result["dead_startup_us"] == pytest.approx(period_end(10e-6) * 1e6, rel=1e-9)


def test_start_before_the_supply_settles_counts_as_zero():
    assert figures(law_ref_record(start=1e-6))["startup_us"] == 0.0


def test_dead_copy_that_never_starts_gets_the_whole_run():
    record = law_ref_record(dead_current=0.0)
    result = figures(record)
    last_end = np.floor(record["time"][-1] / PERIOD) * PERIOD
    assert result["dead_startup_us"] == pytest.approx(last_end * 1e6, rel=1e-9)
    assert result["dead_current_na"] == 0.0


def test_dead_copy_settling_elsewhere_has_not_started():
    record = law_ref_record(dead_current=law_ref.DESIGN_CURRENT * 0.95)
    last_end = np.floor(record["time"][-1] / PERIOD) * PERIOD
    assert figures(record)["dead_startup_us"] == pytest.approx(last_end * 1e6, rel=1e-9)


def test_ripple_within_counts_in_volts_and_steps():
    result = figures(law_ref_record(ripple=20e-6, step=0.67e-3))
    assert result["ripple_uv"] == pytest.approx(20.0, rel=2e-3)
    assert result["ripple_steps"] == pytest.approx(20e-6 / 0.67e-3, rel=2e-3)
    assert result["ramp_step_uv"] == pytest.approx(670.0, rel=1e-6)


def test_straight_ramp_has_no_ripple():
    assert figures(law_ref_record(ripple=0.0))["ripple_uv"] == pytest.approx(0.0, abs=1e-6)


def test_falling_ramp_is_refused():
    with pytest.raises(WaveformError, match="does not rise"):
        figures(law_ref_record(step=-0.67e-3))


def test_sparse_ramp_is_refused():
    with pytest.raises(WaveformError, match="points inside the ramp"):
        figures(law_ref_record(per_count=2))


def test_short_run_is_refused():
    record = law_ref_record()
    short = {name: column[record["time"] < 10e-6] for name, column in record.items()}
    with pytest.raises(WaveformError, match="periods"):
        law_ref.period_means(short["time"], short["i_out"])


def test_main_reads_the_table_and_the_corner(tmp_path, monkeypatch, capsys):
    write_named_table(tmp_path / "lawref.txt", law_ref_record())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert law_ref.main(["lawref.txt", "--settled", "5e-6", "--ramp-start", "62.5e-6"]) == 0
    assert "ptat_ratio = 1" in capsys.readouterr().out


def test_main_fails_without_the_temperature(tmp_path, monkeypatch):
    write_named_table(tmp_path / "lawref.txt", law_ref_record())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert law_ref.main(["lawref.txt", "--settled", "5e-6", "--ramp-start", "62.5e-6"]) == 1


def test_main_fails_on_a_missing_column(tmp_path, monkeypatch):
    record = law_ref_record()
    del record["i_dead"]
    write_named_table(tmp_path / "lawref.txt", record)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert law_ref.main(["lawref.txt", "--settled", "5e-6", "--ramp-start", "62.5e-6"]) == 1
