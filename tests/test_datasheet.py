import numpy as np
import pytest

from doc import datasheet

HEADER = """                                 noise
                                 Noise Spectral Density Curves
--------------------------------------------------------------------------------
Index   frequency       onoise_spectrum
--------------------------------------------------------------------------------
"""


def ngspice_print(frequency, density, page=4):
    """A print of frequency and onoise_spectrum, its header repeated every `page` rows as ngspice does."""
    text = ""
    for start in range(0, len(frequency), page):
        text += HEADER
        for index in range(start, min(start + page, len(frequency))):
            text += f"{index}\t{frequency[index]:.10e}\t{density[index]:.10e}\t\n"
        text += "\n"
    return text


def decades(first=100.0, last=10e6, points=11):
    return np.geomspace(first, last, points)


def test_spectrum_is_read_across_pages(tmp_path):
    frequency = decades()
    density = 1e-3 / np.sqrt(frequency)
    path = tmp_path / "noise_plot.txt"
    path.write_text(ngspice_print(frequency, density))
    read_frequency, read_density = datasheet.read_spectrum(path)
    assert read_frequency == pytest.approx(frequency, rel=1e-9)
    assert read_density == pytest.approx(density, rel=1e-9)


def test_noise_is_taken_as_printed(tmp_path):
    folder = tmp_path / "spec" / "noise" / "tt"
    folder.mkdir(parents=True)
    frequency = decades()
    (folder / "noise_plot.txt").write_text(ngspice_print(frequency, np.full(frequency.size, 2e-6)))
    (folder / "run.log").write_text("comparator_gain_db = 60\n")
    _, density = datasheet.read_noise(tmp_path, "tt")
    assert density == pytest.approx(np.full(frequency.size, 2e-6), rel=1e-9)


def test_totals_alone_are_refused(tmp_path):
    path = tmp_path / "noise_plot.txt"
    path.write_text("inoise_total = 6.86e-04\nonoise_total = 3.09e+00\nonoise_total_rvin = 1.2e-05\n")
    with pytest.raises(datasheet.DatasheetError, match="integrated totals"):
        datasheet.read_spectrum(path)


def test_short_spectrum_is_refused(tmp_path):
    path = tmp_path / "noise_plot.txt"
    frequency = decades(last=1e6)
    path.write_text(ngspice_print(frequency, np.ones(frequency.size)))
    with pytest.raises(datasheet.DatasheetError, match="spans"):
        datasheet.read_spectrum(path)


def test_missing_spectrum_is_refused(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no such file"):
        datasheet.read_spectrum(tmp_path / "noise_plot.txt")


def test_codes_of_a_bench_that_did_not_run_are_none(tmp_path):
    assert datasheet.read_codes(tmp_path, "convert", "tt") is None


def test_codes_are_read_by_input(tmp_path):
    folder = tmp_path / "spec" / "convert" / "tt"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("code_300mv = 29\ncrossing_300mv = 28\ncode_500mv = 228\n")
    assert datasheet.read_codes(tmp_path, "convert", "tt") == {0.3: 29, 0.5: 228}


@pytest.mark.parametrize("log", [None, "code_300mv = 2x9\n", "invalid_conversions = 0\n"])
def test_missing_or_garbled_codes_fail(tmp_path, log):
    folder = tmp_path / "spec" / "convert" / "tt"
    folder.mkdir(parents=True)
    if log is not None:
        (folder / "post.log").write_text(log)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_codes(tmp_path, "convert", "tt")


def test_nothing_is_written_without_a_run(tmp_path):
    out = tmp_path / "doc"
    status = datasheet.main([str(tmp_path / "damask_ramp"), "--cell-signoff", str(tmp_path / "sinh_cell"),
                             "--out", str(out)])
    assert status == 1
    assert not out.exists()


@pytest.mark.parametrize("figure, bench, deck", [
    ("model.hold_kick_centre_mv", "model (hold deck)", "hold"),
    ("model.hold_droop_droop_mv", "model (hold_droop deck)", "hold_droop"),
    ("model.comparator_tail_margin_mv", "model (comparator deck)", "comparator"),
    ("model.sndr_db", "model", "model"),
    ("ramp.step_ratio", "ramp", "ramp"),
])
def test_reported_deck_figures_are_named_by_their_deck(figure, bench, deck):
    assert datasheet.bench_of(figure) == (bench, deck)
