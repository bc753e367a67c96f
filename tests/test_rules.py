import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout import rules
from layout.rules import ACTIV, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, PSD, TOPMETAL2

TIE = [(ACTIV, (0, 0, 1, 1)), (PSD, (0, 0, 1, 1))]
NPLUS_BESIDE_TIE = [(ACTIV, (-3, 0, -2, 1))] + TIE
METAL_PAD = [(METAL1, (0, -10, 0.2, -9))]


def draw(path, boxes, children=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for layer, box in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for name, child_boxes, x, y in children:
        child = layout.create_cell(name)
        for layer, box in child_boxes:
            child.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, y))))
    layout.write(str(path))
    return path


def measured(tmp_path, boxes, children=()):
    figures, problems = rules.measure(draw(tmp_path / "cell.gds", boxes, children))
    assert problems == []
    return figures


def run(argv, capsys):
    status = rules.main([str(arg) for arg in argv])
    output = capsys.readouterr()
    return status, output.out, output.err


# lu.b

@pytest.mark.parametrize("far_edge, worst, violations", [(19.5, 18.5, 0), (21, 20.0, 0), (21.5, 20.5, 1)])
def test_lu_b_reach(tmp_path, far_edge, worst, violations):
    figures = measured(tmp_path, TIE + [(ACTIV, (18, 0, far_edge, 1))] + METAL_PAD)
    assert figures["lu_b_regions"] == 1
    assert figures["lu_b_violations"] == violations
    assert figures["lu_b_worst_um"] == pytest.approx(worst, abs=0.002)


# square and octagon growths pass the last case
@pytest.mark.parametrize("dx, dy, violations", [(13.5, 13.5, 0), (14.5, 14.5, 1), (18.4, 7.6, 0), (19.4, 8.0, 1)])
def test_lu_b_is_euclidean(tmp_path, dx, dy, violations):
    figures = measured(tmp_path, TIE + [(ACTIV, (0.5 + dx, 0.5 + dy, 1 + dx, 1 + dy))] + METAL_PAD)
    assert figures["lu_b_violations"] == violations
    assert figures["lu_b_worst_um"] == pytest.approx(math.hypot(dx, dy), abs=0.002)


def test_lu_b_region_near_a_tie_at_one_end_fails(tmp_path):
    figures = measured(tmp_path, TIE + [(ACTIV, (2, 0, 40, 1))] + METAL_PAD)
    assert figures["lu_b_regions"] == 1
    assert figures["lu_b_violations"] == 1
    assert figures["lu_b_worst_um"] == pytest.approx(39.0, abs=0.002)


@pytest.mark.parametrize("reverse", [False, True])
def test_lu_b_worst_in_either_order(tmp_path, reverse):
    regions = [(ACTIV, (21, 0, 22, 1)), (ACTIV, (0, 24, 1, 26)), (ACTIV, (5, 0, 6, 1))]
    if reverse:
        regions.reverse()
    figures = measured(tmp_path, TIE + regions + METAL_PAD)
    assert figures["lu_b_regions"] == 3
    assert figures["lu_b_violations"] == 2
    assert figures["lu_b_worst_um"] == pytest.approx(25.0, abs=0.002)


@pytest.mark.parametrize("in_nwell", [False, True])
def test_lu_b_skips_nplus_in_nwell(tmp_path, in_nwell):
    boxes = TIE + [(ACTIV, (5, 0, 6, 1)), (ACTIV, (50, 0, 51, 1))] + METAL_PAD
    if in_nwell:
        boxes.append((NWELL, (49, -1, 52, 2)))
    figures = measured(tmp_path, boxes)
    assert figures["lu_b_regions"] == (1 if in_nwell else 2)
    assert figures["lu_b_violations"] == (0 if in_nwell else 1)
    assert figures["lu_b_worst_um"] == pytest.approx(5.0 if in_nwell else 50.0, abs=0.002)


def test_lu_b_pplus_in_nwell_is_no_tie(tmp_path):
    boxes = [
        (ACTIV, (0, 0, 1, 1)),
        (ACTIV, (2, 0, 3, 1)), (PSD, (2, 0, 3, 1)), (NWELL, (1.5, -0.5, 3.5, 1.5)),
        (ACTIV, (40, 0, 41, 1)), (PSD, (40, 0, 41, 1)),
    ] + METAL_PAD
    figures = measured(tmp_path, boxes)
    assert figures["lu_b_violations"] == 1
    assert figures["lu_b_worst_um"] == pytest.approx(40.0, abs=0.002)


def test_lu_b_sees_into_subcells(tmp_path):
    figures = measured(tmp_path, TIE + METAL_PAD, [("DEVICE", [(ACTIV, (0, 0, 1, 1))], 30, 0)])
    assert figures["lu_b_violations"] == 1
    assert figures["lu_b_worst_um"] == pytest.approx(30.0, abs=0.002)


def test_lu_b_without_tie_fails(tmp_path, capsys):
    status, out, err = run([draw(tmp_path / "cell.gds", [(ACTIV, (0, 0, 1, 1))] + METAL_PAD)], capsys)
    assert status != 0
    assert "lu_b_violations = 1" in out
    assert "lu_b_worst_um" not in out
    assert "no substrate tie" in err


def test_lu_b_without_nplus_fails(tmp_path, capsys):
    status, out, err = run([draw(tmp_path / "cell.gds", TIE + METAL_PAD)], capsys)
    assert status != 0
    assert "lu_b" not in out
    assert "no N+" in err


# wide-metal spacing

def beside(layer, width, space, run, neighbour_width, length):
    """A wide line from y = 0 to length, and a neighbour on its right over the given run."""
    return [
        (layer, (0, 0, width, length)),
        (layer, (width + space, 0, width + space + neighbour_width, run)),
    ]


@pytest.mark.parametrize("width, space, run, violations", [
    (0.31, 0.20, 5, 1),
    (0.31, 0.23, 5, 0),
    (0.30, 0.20, 5, 0),
    (0.31, 0.20, 0.9, 0),
    (0.31, 0.20, 1.0, 0),
    (0.31, 0.20, 1.1, 1),
])
def test_metal1_wide_space(tmp_path, width, space, run, violations):
    figures = measured(tmp_path, NPLUS_BESIDE_TIE + beside(METAL1, width, space, run, 0.2, 5))
    assert figures["m1_e_violations"] == violations
    assert figures["wide_metal_violations"] == violations
    if width > 0.3 and run > 1:
        assert figures["m1_e_space_um"] == pytest.approx(space, abs=0.0005)


LOWER_METALS = [("m2", METAL2), ("m3", METAL3), ("m4", METAL4), ("m5", METAL5)]


# the kit's rules for Metal2 to Metal5: 0.24 um beside lines wider than 0.39 um
# over a run above 1 um (e), 0.6 um where width and run pass 10 um (f)
LOWER_RULES = {"e": (0.39, 1), "f": (10, 10)}


@pytest.mark.parametrize("name, layer", LOWER_METALS)
@pytest.mark.parametrize("rule, other, neighbour, length, width, space, run, violations", [
    ("e", "f", 0.2, 5, 0.40, 0.23, 5, 1),
    ("e", "f", 0.2, 5, 0.40, 0.25, 5, 0),
    ("e", "f", 0.2, 5, 0.39, 0.23, 5, 0),
    ("e", "f", 0.2, 5, 0.40, 0.23, 0.9, 0),
    ("f", "e", 0.5, 20, 10.5, 0.50, 12, 1),
    ("f", "e", 0.5, 20, 10.5, 0.65, 12, 0),
    ("f", "e", 0.5, 20, 10.0, 0.50, 12, 0),
    ("f", "e", 0.5, 20, 10.5, 0.50, 9.5, 0),
])
def test_lower_metal_wide_space(tmp_path, name, layer, rule, other, neighbour, length, width, space, run, violations):
    figures = measured(tmp_path, NPLUS_BESIDE_TIE + beside(layer, width, space, run, neighbour, length) + METAL_PAD)
    assert figures[f"{name}_{rule}_violations"] == violations
    assert figures[f"{name}_{other}_violations"] == 0
    assert figures["wide_metal_violations"] == violations
    least_width, least_run = LOWER_RULES[rule]
    if width > least_width and run > least_run:
        assert figures[f"{name}_{rule}_space_um"] == pytest.approx(space, abs=0.0005)


@pytest.mark.parametrize("width, space, run, violations", [
    (5.5, 4.5, 60, 1),
    (5.5, 5.5, 60, 0),
    (5.0, 4.5, 60, 0),
    (5.5, 4.5, 45, 0),
])
def test_topmetal2_wide_space(tmp_path, width, space, run, violations):
    figures = measured(tmp_path, NPLUS_BESIDE_TIE + beside(TOPMETAL2, width, space, run, 2, 70) + METAL_PAD)
    assert figures["tm2_br_violations"] == violations
    assert figures["wide_metal_violations"] == violations
    if width > 5 and run > 50:
        assert figures["tm2_br_space_um"] == pytest.approx(space, abs=0.0005)


def test_two_wide_lines_facing(tmp_path):
    # both lines are wide, which the kit's own deck lets through
    figures = measured(tmp_path, NPLUS_BESIDE_TIE + beside(METAL1, 0.5, 0.20, 5, 0.5, 5))
    assert figures["m1_e_violations"] == 1
    assert figures["m1_e_space_um"] == pytest.approx(0.20, abs=0.0005)


def test_lone_wide_line_passes(tmp_path):
    figures = measured(tmp_path, NPLUS_BESIDE_TIE + [(METAL1, (0, 0, 5, 20))])
    assert figures["m1_e_violations"] == 0
    assert "m1_e_space_um" not in figures


@pytest.mark.parametrize("reverse", [False, True])
def test_least_space_in_either_order(tmp_path, reverse):
    lines = [(METAL2, (-0.41, 0, -0.21, 5)), (METAL2, (0, 0, 0.5, 5)), (METAL2, (0.7, 0, 0.9, 5))]
    if reverse:
        lines.reverse()
    figures = measured(tmp_path, NPLUS_BESIDE_TIE + lines + METAL_PAD)
    assert figures["m2_e_violations"] == 2
    assert figures["m2_e_space_um"] == pytest.approx(0.20, abs=0.0005)


# inputs that can't be judged

def test_missing_file_fails(tmp_path, capsys):
    status, out, err = run([tmp_path / "absent.gds"], capsys)
    assert status != 0
    assert out == ""
    assert "no such file" in err


def test_empty_file_fails(tmp_path, capsys):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    status, out, err = run([path], capsys)
    assert status != 0
    assert out == ""
    assert "empty" in err


@pytest.mark.parametrize("garble", ["text", "truncated", "scrambled", "oasis"])
def test_garbled_file_fails(tmp_path, capsys, garble):
    path = draw(tmp_path / "cell.gds", NPLUS_BESIDE_TIE + METAL_PAD)
    data = path.read_bytes()
    if garble == "oasis":
        layout = db.Layout()
        layout.read(str(path))
        layout.write(str(tmp_path / "cell.oas"))
        data = (tmp_path / "cell.oas").read_bytes()
    elif garble == "text":
        data = b"this is not a layout\n" * 20
    elif garble == "truncated":
        data = data[: len(data) // 2]
    else:
        data = data[:4] + bytes(reversed(data[4:]))
    path.write_bytes(data)
    status, out, err = run([path], capsys)
    assert status != 0
    assert out == ""
    assert err


def test_missing_top_cell_fails(tmp_path, capsys):
    path = draw(tmp_path / "cell.gds", NPLUS_BESIDE_TIE + METAL_PAD)
    status, out, err = run([path, "--top", "OTHER"], capsys)
    assert status != 0
    assert out == ""
    assert "OTHER" in err


def test_layout_without_metal_fails(tmp_path, capsys):
    status, out, err = run([draw(tmp_path / "cell.gds", NPLUS_BESIDE_TIE)], capsys)
    assert status != 0
    assert "wide_metal_violations" not in out
    assert "nothing to judge" in err


def test_command_line(tmp_path):
    path = draw(tmp_path / "cell.gds", NPLUS_BESIDE_TIE + beside(METAL1, 0.5, 0.20, 5, 0.2, 5))
    result = subprocess.run(
        [sys.executable, "-m", "layout.rules", str(path), "--top", "TOP"],
        capture_output=True, text=True, cwd=Path(rules.__file__).resolve().parents[1], timeout=60)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["lu_b_worst_um"]) == pytest.approx(3.0, abs=0.002)
    assert figures["lu_b_violations"] == "0"
    assert figures["m1_e_violations"] == "1"
    assert figures["wide_metal_violations"] == "1"


# port labels

def labelled(path, names, layer=(8, 25)):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    for index, name in enumerate(names):
        top.shapes(layout.layer(*layer)).insert(db.DText(name, db.DTrans(db.DVector(0.1 + 0.01 * index, -9.5))))
    layout.write(str(path))
    return path


def netlist(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    return path


@pytest.mark.parametrize("names, missing", [(["A", "B", "VSS"], 0), (["A", "VSS"], 1), ([], 3)])
def test_ports_unlabelled(tmp_path, names, missing):
    path = labelled(draw(tmp_path / "cell.gds", NPLUS_BESIDE_TIE + METAL_PAD), names)
    spice = netlist(tmp_path, "* cells\n.subckt TOP A B\n+ VSS\nM1 A B VSS VSS nmos w=1u l=1u\n.ends TOP\n")
    figures, problems = rules.measure(path, netlist=spice)
    assert problems == []
    assert figures["ports_unlabelled"] == missing


def test_port_text_off_the_label_datatype_is_no_label(tmp_path):
    path = labelled(draw(tmp_path / "cell.gds", NPLUS_BESIDE_TIE + METAL_PAD), ["A", "B"], layer=(8, 0))
    spice = netlist(tmp_path, ".subckt TOP A B\n.ends\n")
    figures, _ = rules.measure(path, netlist=spice)
    assert figures["ports_unlabelled"] == 2


@pytest.mark.parametrize("text", [None, ".subckt OTHER A B\n.ends\n"])
def test_netlist_without_the_cell_fails(tmp_path, capsys, text):
    path = draw(tmp_path / "cell.gds", NPLUS_BESIDE_TIE + METAL_PAD)
    spice = tmp_path / "cells.spice" if text is None else netlist(tmp_path, text)
    status, out, err = run([path, "--netlist", spice], capsys)
    assert status != 0
    assert out == ""
    assert "TOP" in err or "no such netlist" in err
