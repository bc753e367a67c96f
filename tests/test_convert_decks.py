import importlib.util
import re

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("make_convert_decks", ROOT / "benches" / "make_convert_decks.py")
decks = importlib.util.module_from_spec(spec)
spec.loader.exec_module(decks)


def test_random_case_is_fixed_by_its_seed():
    assert decks.random_case() == decks.random_case()
    assert decks.random_case(15) != decks.random_case()


def test_random_case_spans_the_range_both_ways():
    levels, steps = decks.random_case()
    assert len(levels) >= 8 and len(set(levels)) == len(levels)
    assert all(decks.RANDOM_SPAN[0] <= level <= decks.RANDOM_SPAN[1] for level in levels)
    assert min(levels) < 0.30 and max(levels) > 0.50
    assert sum(0.30 <= level <= 0.50 for level in levels) >= 4
    pairs = list(zip(levels, levels[1:]))
    assert any(after > before for before, after in pairs) and any(after < before for before, after in pairs)
    assert all(256 < count < 502 for count in steps)


def test_random_case_rejects_a_draw_that_misses_an_end():
    with pytest.raises(ValueError, match="do not cover"):
        decks.random_case(count=2)


def test_steps_fall_at_their_counts_while_the_hold_tracks():
    line = decks.input_steps([0.3, 0.4], release=decks.SUPPLY_RISE, step_counts=[0, 300])
    times = [float(value[:-1]) * 1e-6 for value in re.findall(r"([\d.]+u)", line)]
    count0 = decks.first_count0(decks.SUPPLY_RISE) + decks.FRAME
    assert times[0] == pytest.approx(count0 - (512 - 300) * decks.PERIOD, abs=1e-10)
    assert times[1] - times[0] == pytest.approx(100e-9, abs=1e-12)


@pytest.mark.parametrize("edge", [1.4e-9, 10e-9])
def test_clock_edges_and_mid_rise(edge):
    fields = re.search(r"pulse\((.*)\)", decks.clock_line(edge)).group(1).split()
    delay, rise, fall, high, period = (float(value[:-1]) * 1e-9 for value in fields[2:])
    assert period == pytest.approx(decks.PERIOD, rel=1e-9)
    assert 0.8 * rise == pytest.approx(edge, rel=1e-3) and fall == rise
    assert delay + rise / 2 - period == pytest.approx(0.45e-9, abs=1e-12)
    assert rise + high == pytest.approx(period / 2, rel=1e-6)
