import numpy as np
import pytest

from measure import agreement
from measure.model_bench import command_deck
from measure.waveform import WaveformError
from synthetic import PERIOD, conversion_record

POSITIONS = [28.3, 127.6, 228.9]
CODES = [28, 127, 228]


def with_comparator(positions, codes, high_from=None, per_count=8):
    record = conversion_record([0.3] * len(positions), codes, per_count=per_count)
    counts = record["time"] / PERIOD
    record["cmp"] = np.zeros_like(counts)
    for index, position in enumerate(positions):
        local = counts - (40 + 512 * index)
        rising = np.clip((local - position) * 2 + 0.5, 0, 1)
        record["cmp"] = np.where((local > -100) & (local < 300), rising, record["cmp"])
    if high_from is not None:
        record["cmp"][counts >= high_from] = 1.0
    return record


def test_edge_positions_and_codes_are_read_exactly():
    found = agreement.trips(with_comparator(POSITIONS, CODES), 0.5)
    assert [trip.code for trip in found] == CODES
    assert [trip.position for trip in found] == pytest.approx(POSITIONS, abs=1e-9)
    assert [trip.start for trip in found] == pytest.approx([40 * PERIOD, 552 * PERIOD, 1064 * PERIOD], rel=1e-9)


def test_a_ramp_with_no_edge_fails():
    record = with_comparator(POSITIONS, CODES)
    record["cmp"][:] = 0.0
    with pytest.raises(WaveformError, match="no comparator edge"):
        agreement.trips(record, 0.5)


def test_a_comparator_high_before_the_ramp_fails():
    with pytest.raises(WaveformError, match="already high"):
        agreement.trips(with_comparator(POSITIONS, CODES, high_from=0), 0.5)


def test_inputs_sit_one_local_step_either_side_and_move_across():
    levels = 0.3 + 1e-3 * np.arange(257) ** 1.1
    placed = agreement.placements(levels, [28, 128], 0.02)
    assert [item.level for item in placed] == pytest.approx([levels[27], levels[29], levels[127], levels[129]])
    assert [item.side for item in placed] == [-1, 1, -1, 1]
    assert [item.move for item in placed] == [0.02, -0.02, 0.02, -0.02]


@pytest.mark.parametrize("side, code, agrees", [(-1, 127, True), (-1, 128, False), (1, 128, True), (1, 127, False)])
def test_codes_must_fall_on_opposite_sides(side, code, agrees):
    assert agreement.opposite_sides(agreement.Placement(128, side, 0.4, 0.0), code) is agrees


def test_placed_input_moves_after_the_hold_opens():
    signal = agreement.step_input(agreement.Placement(128, -1, 0.4, 0.02), 1e-6)
    assert signal(np.array([-3e-6, -1.01e-6, -0.99e-6, 30e-6])) == pytest.approx([0.4, 0.4, 0.42, 0.42])


def test_command_deck_takes_cells_from_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias VDD VSS\n.ends\n.subckt comparator a b\n.ends\n")
    deck = "title\n.include spice/bias.sp\n.include spice/damask_ramp.sp\n.include $PDK_ROOT/x/sg13g2_stdcell.spice\n" \
           ".model m d_cosim simulation=\"$ROOT/build/x.so\"\n.end\n"
    lines = command_deck(deck, "/h.spice", str(netlist)).splitlines()
    assert lines[:3] == ["title", ".include /h.spice", f".include {netlist}"]
    assert not any("bias.sp" in line or "stdcell" in line for line in lines)
    assert any(line.endswith("spice/damask_ramp.sp") and line.split()[1].startswith("/") for line in lines)
    assert not any("$ROOT" in line for line in lines)


def test_each_level_runs_alone_and_trips_keep_the_placed_order(tmp_path, monkeypatch):
    from measure import model_bench

    levels = 0.3 + 1e-3 * np.arange(257) ** 1.1
    placed = agreement.placements(levels, [17, 129, 242], 0.02)
    runs = {}

    def one_level(folder, items):
        runs[folder.name] = [item.count for item in items]
        return [agreement.Trip(0.0, float(item.count + item.side), item.count) for item in items]

    monkeypatch.setattr(model_bench, "level_trips", one_level)
    found = model_bench.transistor_trips(tmp_path, None, placed)
    assert runs == {"level_17": [17, 17], "level_129": [129, 129], "level_242": [242, 242]}
    assert [trip.position for trip in found] == [item.count + item.side for item in placed]
