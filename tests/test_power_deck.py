import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import make_power_deck  # noqa: E402


def instance_supplies(text):
    supplies = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("x"):
            supplies[words[0]] = [word for word in words if word.startswith("vdd_")]
    return supplies


def test_every_block_gets_its_own_supply():
    supplies = instance_supplies(make_power_deck.split_top())
    assert supplies["xbias"] == ["vdd_bias"]
    assert supplies["xcmp"] == ["vdd_comparator"]
    assert supplies["xcon2"] == ["vdd_buffers"]
    assert all(len(found) == 1 for found in supplies.values())
    assert "VDD" not in " ".join(line for line in make_power_deck.split_top().splitlines() if line.startswith("x"))


def test_each_sense_source_feeds_one_block():
    text = make_power_deck.split_top()
    senses = [line.split() for line in text.splitlines() if line.startswith("vsense_")]
    assert sorted(words[2] for words in senses) == sorted(f"vdd_{block}" for block in make_power_deck.NAMES)
    assert all(words[1] == "VDD" and words[3] == "0" for words in senses)


def test_unknown_instance_stops_the_generator(tmp_path, monkeypatch):
    top = tmp_path / "top.sp"
    top.write_text(".subckt damask_ramp VDD VSS\nxnew a b VDD VSS sg13g2_inv_1\n.ends damask_ramp\n")
    monkeypatch.setattr(make_power_deck, "TOP", top)
    with pytest.raises(SystemExit, match="no single block"):
        make_power_deck.split_top()


def test_deck_reads_every_block_at_both_inputs():
    text = make_power_deck.deck()
    for tag in ("550mv", "400mv"):
        for block in make_power_deck.NAMES:
            assert f'echo "{block}_{tag}_uw = ' in text
        assert f"sum_{tag}_uw" in text and f"total_{tag}_uw" in text
    assert "power.txt" not in text
