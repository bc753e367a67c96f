import numpy as np
import pytest

from measure import convert
from measure.waveform import WaveformError
from synthetic import conversion_record, sinh_ramp, write_named_table, write_power_table

RAMP = sinh_ramp()


def crossing_of(vin):
    return int(np.flatnonzero(RAMP >= vin)[0]) - 1


def run(columns):
    return convert.conversions(columns)


def test_crossing_and_code_error_are_exact():
    inputs = [0.33, 0.4, 0.47]
    crossings = [crossing_of(v) for v in inputs]
    codes = [c + 2 for c in crossings]
    results = run(conversion_record(inputs, codes))
    assert [r.crossing for r in results] == crossings
    assert [r.error for r in results] == [2, 2, 2]
    assert dict(convert.report(results))["code_error"] == 2


def test_error_sign_is_code_less_crossing():
    crossing = crossing_of(0.42)
    results = run(conversion_record([0.42], [crossing - 3]))
    assert results[0].error == -3


@pytest.mark.parametrize("errors", [(1, 5), (5, 1)])
def test_worst_error_is_picked_in_either_order(errors):
    inputs = [0.36, 0.44]
    codes = [crossing_of(v) + e for v, e in zip(inputs, errors)]
    figures = dict(convert.report(run(conversion_record(inputs, codes))))
    assert figures["code_error"] == 5


def test_uncrossed_input_in_range_fails():
    inputs = [0.4, 0.56]
    results = run(conversion_record(inputs, [crossing_of(0.4), 255], flags=[(0, 0), (0, 1)]))
    assert results[1].crossing == convert.COUNTS
    figures = dict(convert.report(results))
    assert figures["overrange_560mv"] == 1

    short = sinh_ramp(amplitude=0.015)
    record = conversion_record([0.5], [255], flags=[(0, 1)], ramp=short)
    with pytest.raises(WaveformError, match="no code error"):
        convert.report(run(record))


def test_flag_inside_range_is_counted():
    inputs = [0.4, 0.49]
    codes = [crossing_of(v) for v in inputs]
    figures = dict(convert.report(run(conversion_record(inputs, codes, flags=[(0, 0), (0, 1)]))))
    assert figures["flagged_in_range"] == 1


def test_missing_done_strobe_is_counted():
    inputs = [0.35, 0.45]
    codes = [crossing_of(v) for v in inputs]
    assert dict(convert.report(run(conversion_record(inputs, codes))))["done_missed"] == 0
    figures = dict(convert.report(run(conversion_record(inputs, codes, strobes=False))))
    assert figures["done_missed"] == 2


def test_table_round_trip_and_count(tmp_path, capsys):
    inputs = [0.3, 0.4, 0.5]
    path = tmp_path / "record.txt"
    write_named_table(path, conversion_record(inputs, [crossing_of(v) + 1 for v in inputs]))
    power = tmp_path / "power.txt"
    write_power_table(power, [3e-6] * 3)
    assert convert.main([str(path), "--conversions", "3", "--power", str(power)]) == 0
    assert "code_error = 1" in capsys.readouterr().out
    assert convert.main([str(path), "--conversions", "4", "--power", str(power)]) == 1


def test_discarded_conversions_are_not_judged(tmp_path, capsys):
    inputs = [0.3, 0.3, 0.3, 0.4, 0.5]
    codes = [0, 0, crossing_of(0.3), crossing_of(0.4), crossing_of(0.5) + 2]
    path = tmp_path / "record.txt"
    write_named_table(path, conversion_record(inputs, codes, loaded=[False, False, True, True, True]))
    power = tmp_path / "power.txt"
    write_power_table(power, [3e-6] * 5)
    assert convert.main([str(path), "--conversions", "5", "--discarded", "2", "--power", str(power)]) == 0
    out = capsys.readouterr().out
    assert "code_error = 2" in out
    assert "invalid_conversions = 0" in out
    assert "done_missed = 0" in out
    # a judged conversion that loaded nothing has no code error
    assert convert.main([str(path), "--conversions", "5", "--discarded", "1", "--power", str(power)]) == 1


def test_missing_column_fails(tmp_path):
    columns = conversion_record([0.4], [crossing_of(0.4)])
    del columns["valid"]
    path = tmp_path / "record.txt"
    write_named_table(path, columns)
    assert convert.main([str(path), "--conversions", "1"]) == 1


def test_truncated_record_fails(tmp_path):
    path = tmp_path / "record.txt"
    write_named_table(path, conversion_record([0.35, 0.45], [crossing_of(0.35), crossing_of(0.45)]))
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    assert convert.main([str(path), "--conversions", "2"]) == 1


# power over each conversion's whole frame

POWER_INPUTS = [0.3, 0.4, 0.55]


def power_figures(tmp_path, powers, **options):
    columns = conversion_record(POWER_INPUTS, [crossing_of(0.3), crossing_of(0.4), 255])
    path = tmp_path / "power.txt"
    write_power_table(path, powers, **options)
    return dict(convert.power_report(convert.read_frames(path), run(columns)))


@pytest.mark.parametrize("powers", [(3e-6, 4e-6, 6e-6), (6e-6, 4e-6, 3e-6), (4e-6, 6e-6, 3e-6)])
def test_power_is_the_largest_frame_in_any_order(tmp_path, powers):
    figures = power_figures(tmp_path, powers)
    assert figures["power_uw"] == pytest.approx(6.2, rel=1e-6)
    assert figures["supply_uw"] == pytest.approx(6.0, rel=1e-6)
    assert figures["reference_uw"] == pytest.approx(0.2, rel=1e-6)
    assert figures["power_mean_uw"] == pytest.approx(13.0 / 3 + 0.2, rel=1e-6)
    worst = POWER_INPUTS[powers.index(6e-6)]
    assert figures["power_worst_input_mv"] == pytest.approx(worst * 1e3)
    assert figures[f"power_{round(worst * 1e3)}mv_uw"] == pytest.approx(6.2, rel=1e-6)


def test_power_adds_the_reference(tmp_path):
    figures = power_figures(tmp_path, (3e-6, 3e-6, 3e-6), reference_power=1e-6)
    assert figures["power_uw"] == pytest.approx(4.0, rel=1e-6)


@pytest.mark.parametrize("first", [-256, -240])
def test_frame_not_where_a_conversion_needs_it_fails(tmp_path, first):
    with pytest.raises(WaveformError, match="power frames start near"):
        power_figures(tmp_path, (3e-6, 3e-6, 3e-6), first=first)


def test_missing_frame_fails(tmp_path):
    with pytest.raises(WaveformError, match="0 power frames"):
        power_figures(tmp_path, (3e-6, 3e-6))


def test_unmeasured_frame_fails(tmp_path):
    with pytest.raises(WaveformError, match="no measured power"):
        power_figures(tmp_path, (3e-6, -1, 3e-6))


@pytest.mark.parametrize("text", ["", "begin end supply\n1 2 3\n", "begin end supply reference\n1 2 x 4\n",
                                  "begin end supply reference\n"])
def test_garbled_power_table_fails(tmp_path, text):
    path = tmp_path / "power.txt"
    path.write_text(text)
    with pytest.raises(WaveformError):
        convert.read_frames(path)
    with pytest.raises(WaveformError, match="no such table"):
        convert.read_frames(tmp_path / "absent.txt")


def test_power_in_the_bench_output(tmp_path, capsys):
    inputs = [0.3, 0.4]
    path = tmp_path / "record.txt"
    write_named_table(path, conversion_record(inputs, [crossing_of(v) for v in inputs]))
    power = tmp_path / "power.txt"
    write_power_table(power, (2e-6, 5e-6))
    assert convert.main([str(path), "--conversions", "2", "--power", str(power)]) == 0
    out = capsys.readouterr().out
    assert "power_uw = 5.2" in out
    assert "power_mean_uw = 3.7" in out
    assert convert.main([str(path), "--conversions", "2", "--power", str(tmp_path / "absent.txt")]) == 1


# runs from reset with a still input

SETTLED = 129


def first_code_run(codes, loaded, strobes=True):
    inputs = [0.4] * len(codes)
    return run(conversion_record(inputs, codes, loaded=loaded, strobes=strobes))


def test_first_code_figures():
    results = first_code_run([255, 133, 131, 130, SETTLED, SETTLED], [False, False, True, True, True, True])
    figures = dict(convert.first_code_report(results, discarded=2))
    assert figures["settled_code"] == SETTLED
    assert figures["discarded_conversions"] == 2
    assert figures["discard_errors"] == 0
    assert figures["first_code_error"] == 2
    assert [figures[f"valid_{index}"] for index in range(1, 7)] == [0, 0, 1, 1, 1, 1]


@pytest.mark.parametrize("early", [(SETTLED - 3, SETTLED + 1), (SETTLED + 1, SETTLED - 3)])
def test_first_code_error_is_the_largest_in_either_order(early):
    results = first_code_run([*early, SETTLED, SETTLED], [True] * 4)
    assert dict(convert.first_code_report(results, discarded=0))["first_code_error"] == 3


def test_code_before_the_discard_ends_is_counted():
    results = first_code_run([200, 131, SETTLED, SETTLED], [False, True, True, True])
    figures = dict(convert.first_code_report(results, discarded=2))
    assert figures["discarded_conversions"] == 1
    assert figures["discard_errors"] == 1
    assert figures["first_code_error"] == 2


def test_code_after_the_discard_that_is_not_loaded_is_counted():
    results = first_code_run([0, 0, 0, SETTLED, SETTLED], [False, False, False, True, True])
    figures = dict(convert.first_code_report(results, discarded=2))
    assert figures["discarded_conversions"] == 3
    assert figures["discard_errors"] == 1
    assert figures["first_code_error"] == 0


def test_unsettled_run_fails():
    results = first_code_run([131, 130, SETTLED + 1, SETTLED], [True] * 4)
    with pytest.raises(WaveformError, match="not settled"):
        convert.first_code_report(results, discarded=0)


def test_invalid_last_conversion_fails():
    results = first_code_run([SETTLED, SETTLED, SETTLED], [True, True, False])
    with pytest.raises(WaveformError, match="not both valid"):
        convert.first_code_report(results, discarded=0)


def test_too_short_a_run_fails():
    results = first_code_run([SETTLED] * 3, [False, True, True])
    with pytest.raises(WaveformError, match="at least 4 needed"):
        convert.first_code_report(results, discarded=2)


def test_missing_strobes_are_counted():
    results = first_code_run([SETTLED] * 4, [False, True, True, True], strobes=False)
    assert dict(convert.first_code_report(results, discarded=1))["discard_errors"] == 3


def test_conversion_loading_nothing_after_a_valid_one_is_counted():
    results = first_code_run([SETTLED] * 4, [True, False, True, True])
    figures = dict(convert.first_code_report(results, discarded=0))
    assert figures["discard_errors"] == 1


def test_first_code_round_trip(tmp_path, capsys):
    path = tmp_path / "record.txt"
    codes = [255, 131, SETTLED, SETTLED]
    columns = conversion_record([0.4] * 4, codes, loaded=[False, True, True, True])
    write_named_table(path, columns)
    assert convert.main([str(path), "--conversions", "4", "--discarded", "1", "--first-code"]) == 0
    out = capsys.readouterr().out
    assert "first_code_error = 2" in out
    assert "discard_errors = 0" in out
    del columns["done"]
    write_named_table(path, columns)
    assert convert.main([str(path), "--conversions", "4", "--discarded", "1", "--first-code"]) == 1
