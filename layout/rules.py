import argparse
import math
import sys
from collections import namedtuple
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# port texts sit on each metal's label datatype
LABEL_DATATYPE = 25

GDS_HEADER = b"\x00\x06\x00\x02"

LU_B_REACH_UM = 20.0

# the inscribed 512-gon falls short of a true circle by under 0.4 nm at 20 um
CIRCLE_POINTS = 512

WideRule = namedtuple("WideRule", "name layer space_um width_um run_um")

WIDE_RULES = [
    WideRule("m1_e", METAL1, 0.22, 0.3, 1.0),
    WideRule("m2_e", METAL2, 0.24, 0.39, 1.0),
    WideRule("m3_e", METAL3, 0.24, 0.39, 1.0),
    WideRule("m4_e", METAL4, 0.24, 0.39, 1.0),
    WideRule("m5_e", METAL5, 0.24, 0.39, 1.0),
    WideRule("m2_f", METAL2, 0.6, 10.0, 10.0),
    WideRule("m3_f", METAL3, 0.6, 10.0, 10.0),
    WideRule("m4_f", METAL4, 0.6, 10.0, 10.0),
    WideRule("m5_f", METAL5, 0.6, 10.0, 10.0),
    WideRule("tm2_br", TOPMETAL2, 5.0, 5.0, 50.0),
]

# the least spacing is searched up to this many times the rule
SEARCH_FACTOR = 10


class LayoutError(Exception):
    pass


def load(path, top=None):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    with path.open("rb") as stream:
        header = stream.read(len(GDS_HEADER))
    if not header:
        raise LayoutError(f"{path}: empty file")
    if header != GDS_HEADER:
        raise LayoutError(f"{path}: not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable GDS ({error})") from None

    if top is not None:
        if not layout.has_cell(top):
            raise LayoutError(f"{path}: no cell named {top}")
        return layout, layout.cell(top)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, name one with --top")
    return layout, tops[0]


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def circle(radius):
    step = 2 * math.pi / CIRCLE_POINTS
    return db.Polygon([
        db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
        for k in range(CIRCLE_POINTS)
    ])


def grown(region, radius):
    return region.minkowski_sum(circle(radius)).merged()


def uncovered(nplus, ties, radius):
    return nplus - grown(ties, radius)


def farthest_from_tie(nplus, ties, start):
    far = start
    while not uncovered(nplus, ties, far).is_empty():
        far *= 2
    near = 0
    while far - near > 1:
        middle = (near + far) // 2
        if uncovered(nplus, ties, middle).is_empty():
            far = middle
        else:
            near = middle
    return far


def lu_b(nplus, ties, dbu):
    """Regions, offending regions and the worst distance in um (None with no tie)."""
    regions = nplus.count()
    if ties.is_empty():
        return regions, regions, None

    reach = round(LU_B_REACH_UM / dbu)
    offending = nplus.interacting(uncovered(nplus, ties, reach)).count()
    return regions, offending, farthest_from_tie(nplus, ties, reach) * dbu


def wide_space(metal, rule, dbu):
    """Violations and the least spacing in um (None where no pair is in reach)."""
    half = round(rule.width_um / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    run = round(rule.run_um / dbu) + 1

    # Shielding is off because a wide line's own edges lie on both inputs and
    # would shield it from another wide line, hiding every wide-to-wide pair.
    def pairs(space_um):
        return metal.separation_check(
            wide, round(space_um / dbu), False, db.Region.Euclidian,
            None, run, None, False)

    violations = pairs(rule.space_um).polygons().merged().count()
    distances = [pair.distance() for pair in pairs(SEARCH_FACTOR * rule.space_um).each()]
    least = min(distances) * dbu if distances else None
    return violations, least


def top_labels(layout, cell):
    names = set()
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype != LABEL_DATATYPE:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            names.add(shape.text.string)
    return names


def subcircuit_ports(netlist, name):
    path = Path(netlist)
    if not path.is_file():
        raise LayoutError(f"{path}: no such netlist")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise LayoutError(f"{path}: no subcircuit {name}")


def measure(path, top=None, netlist=None):
    """Figures by name, and the reasons why any figure could not be had."""
    layout, cell = load(path, top)
    dbu = layout.dbu
    figures = {}
    problems = []

    # every port of the netlist labelled in the top cell
    if netlist is not None:
        labels = top_labels(layout, cell)
        missing = [port for port in subcircuit_ports(netlist, cell.name) if port not in labels]
        figures["ports_unlabelled"] = len(missing)
        if missing:
            print(f"layout.rules: ports with no label in {cell.name}: {' '.join(missing)}", file=sys.stderr)

    # lu.b
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)
    nwell = shapes(layout, cell, NWELL)
    nplus = (activ - psd - nwell).merged()
    ties = ((activ & psd) - nwell).merged()
    if nplus.is_empty():
        problems.append("no N+ active outside NWell, so LU.b has nothing to judge")
    else:
        regions, offending, worst = lu_b(nplus, ties, dbu)
        figures["lu_b_regions"] = regions
        figures["lu_b_violations"] = offending
        if worst is None:
            problems.append("no substrate tie, so lu_b_worst_um has no value")
        else:
            figures["lu_b_worst_um"] = worst

    # wide-metal spacing
    metals = {rule.layer: shapes(layout, cell, rule.layer) for rule in WIDE_RULES}
    total = None
    for rule in WIDE_RULES:
        if metals[rule.layer].is_empty():
            continue
        violations, least = wide_space(metals[rule.layer], rule, dbu)
        figures[f"{rule.name}_violations"] = violations
        if least is not None:
            figures[f"{rule.name}_space_um"] = least
        total = (total or 0) + violations
    if total is None:
        problems.append("no Metal1 to Metal5 or TopMetal2, so wide-metal spacing has nothing to judge")
    else:
        figures["wide_metal_violations"] = total

    return figures, problems


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m layout.rules",
        description="Measure LU.b and the wide-metal spacing rules of IHP SG13G2 on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--top", metavar="CELL", help="cell to judge (default: the only top cell)")
    parser.add_argument("--netlist", help="SPICE netlist whose subcircuit of the top cell's name gives the ports")
    args = parser.parse_args(argv)

    try:
        figures, problems = measure(args.gds, args.top, args.netlist)
    except LayoutError as error:
        print(f"layout.rules: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        text = f"{value:.3f}" if isinstance(value, float) else str(value)
        print(f"{name} = {text}")
    for problem in problems:
        print(f"layout.rules: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
