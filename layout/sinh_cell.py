import os
import sys

import klayout.db as db

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [kit, os.path.join(kit, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "NWell": (31, 0),
}

# pair p is drawn left of this line, pair n as its mirror image
CENTRE = 59.6

# lower edge of the active area in each row
ROW_PAIR = 1.6
ROW_CASCODE = 9.4
ROW_FOLD = 17.4
ROW_MIRROR = 24.4

# substrate tie rows, joined by a rail at each end
TIE_ROWS = [0.0, 7.8, 15.8, 22.2]
TIE_HEIGHT = 0.6
TIE_RAIL = 13.0

NTAP_Y = 29.6
NTAP_WIDTH = 79.8
NWELL = (19.2, 23.4, 100.0, 30.9)

# Metal3 risers, in the coordinates of the side that owns them
X_OUTER_DRAIN = 18.5
X_MIRROR_GATE = 24.4
X_VLIN = 26.9
X_INNER_DRAIN = 29.3
X_TAIL = 57.5
X_VLIN_DROP = 56.2
X_FOLD_OUT = 70.0

# capacitor top plate contact, beside the plate
X_PLATE_VIA = 13.0
Y_PLATE_VIA = 14.22

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("sinh_cell")
layer_index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def nm(value):
    units = round(value * 1000)
    assert units % 5 == 0, value
    return units


def microns(value):
    return f"{value:g}u"


class Side:
    def __init__(self, mirrored):
        self.mirrored = mirrored

    def x(self, value):
        return 2 * CENTRE - value if self.mirrored else value

    def rect(self, layer, x1, y1, x2, y2):
        xa, xb = sorted((self.x(x1), self.x(x2)))
        ya, yb = sorted((y1, y2))
        top.shapes(layer_index[layer]).insert(db.Box(nm(xa), nm(ya), nm(xb), nm(yb)))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def line(self, layer, x1, y1, x2, y2, width=0.3):
        half = width / 2
        if y1 == y2:
            self.rect(layer, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
        else:
            assert x1 == x2
            self.rect(layer, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)

    def via(self, lower, x, y, pad=0.3):
        self.square(f"Via{lower}", x, y, 0.19)
        for level in (lower, lower + 1):
            self.square(f"Metal{level}", x, y, 0.31 if level == 1 else pad)

    def stack(self, x, y, lower, upper):
        # pads that stand alone need 0.39 um to meet the minimum area
        for level in range(lower, upper):
            self.via(level, x, y, pad=0.39)

    def device(self, pcell, params, x, y):
        cell = layout.create_cell(pcell, "SG13_dev", params)
        assert cell is not None, pcell
        if self.mirrored:
            trans = db.Trans(db.Trans.M90, nm(2 * CENTRE - x), nm(y))
        else:
            trans = db.Trans(nm(x), nm(y))
        top.insert(db.CellInstArray(cell.cell_index(), trans))
        return cell

    def mos(self, model, w, l, ng, x, y):
        pcell = "pmos" if "pmos" in model else "nmos"
        params = {"model": model, "w": microns(w), "l": microns(l), "ng": str(ng), "m": "1"}
        return Mos(self, self.device(pcell, params, x, y), x, y)

    def label(self, layer, name, x, y, size=0.2):
        number = LAYERS[layer][0]
        xa, xb = sorted((self.x(x - size / 2), self.x(x + size / 2)))
        box = db.Box(nm(xa), nm(y - size / 2), nm(xb), nm(y + size / 2))
        top.shapes(layout.layer(number, 2)).insert(box)
        top.shapes(layout.layer(number, 25)).insert(db.Text(name, db.Trans(nm(self.x(x)), nm(y))))


class Mos:
    def __init__(self, side, cell, x, y):
        self.side = side
        metal = sorted(self.boxes(cell, "Metal1"), key=lambda box: box.left)
        poly = sorted(self.boxes(cell, "GatPoly"), key=lambda box: box.left)
        active = cell.bbox_per_layer(layer_index["Activ"])
        self.strips = [round(x + (box.left + box.right) / 2000, 3) for box in metal]
        self.fingers = [(round(x + box.left / 1000, 3), round(x + box.right / 1000, 3)) for box in poly]
        self.poly_low = round(y + poly[0].bottom / 1000, 3)
        self.poly_high = round(y + poly[0].top / 1000, 3)
        self.low = round(y + active.bottom / 1000, 3)
        self.high = round(y + active.top / 1000, 3)

    @staticmethod
    def boxes(cell, layer):
        # the PMOS PCell draws some strips twice
        found = {}
        for shape in cell.shapes(layer_index[layer]).each():
            if not shape.is_text():
                box = shape.bbox()
                found[(box.left, box.bottom, box.right, box.top)] = box
        return list(found.values())

    # gate strap beyond one edge of the active area; returns the Metal1 bar's centre line
    def strap(self, upward, fingers=None, span=None):
        fingers = fingers or self.fingers
        x1, x2 = span or (fingers[0][0], fingers[-1][1])
        sign = 1 if upward else -1
        edge = self.high if upward else self.low
        poly_end = self.poly_high if upward else self.poly_low
        centre = edge + sign * 0.4
        self.side.rect("GatPoly", x1, poly_end, x2, edge + sign * 0.55)
        self.side.rect("Metal1", x1, centre - 0.145, x2, centre + 0.145)
        contacts = [(x1 + x2) / 2] if span else [(a + b) / 2 for a, b in fingers]
        for x in contacts:
            self.side.square("Cont", x, centre, 0.16)
        return centre

    def extend(self, index, y):
        x = self.strips[index]
        self.side.rect("Metal1", x - 0.08, min(y, self.low), x + 0.08, max(y, self.high))


def nmos(side, w, l, ng, x, y):
    return side.mos("sg13_lv_nmos", w, l, ng, x, y)


def pmos(side, w, l, ng, x, y):
    return side.mos("sg13_lv_pmos", w, l, ng, x, y)


def bus(side, xs, y, reach=()):
    points = list(xs) + list(reach)
    side.line("Metal2", min(points), y, max(points), y)
    for x in xs:
        side.via(1, x, y)


def riser(side, x, y1, y2):
    side.line("Metal3", x, y1, x, y2)
    side.via(2, x, y1)
    side.via(2, x, y2)


def centre_of(finger):
    return (finger[0] + finger[1]) / 2


def draw_side(side, names):
    # exponential pair: ABBA halves sharing the tail strips, a dummy at each end
    dummies = [nmos(side, 5, 2, 1, x, ROW_PAIR) for x in (14.6, 56.26)]
    halves = [nmos(side, 20, 2, 4, 17.58 + 9.52 * index, ROW_PAIR) for index in range(4)]
    outer = [halves[0], halves[3]]
    inner = [halves[1], halves[2]]

    for dummy in dummies:
        bar = dummy.strap(False)
        left, right = dummy.strips
        side.rect("Metal1", left - 0.08, TIE_HEIGHT - 0.2, right + 0.08, bar + 0.145)
        dummy.extend(0, bar)
        dummy.extend(1, bar)

    # outer gates strapped below, inner gates above
    y_outer_gate = [half.strap(False) for half in outer][0]
    y_inner_gate = inner[0].strap(True, fingers=inner[0].fingers + inner[1].fingers)
    side.line("Metal2", outer[0].fingers[0][0], y_outer_gate, outer[1].fingers[-1][1], y_outer_gate)
    side.line("Metal2", X_VLIN, y_inner_gate, inner[1].fingers[-1][1], y_inner_gate)
    for half in outer:
        side.via(1, centre_of(half.fingers[1]), y_outer_gate)
    for half in inner:
        side.via(1, centre_of(half.fingers[1]), y_inner_gate)

    tails = sorted({x for half in halves for x in half.strips[0::2]})
    y_tail, y_outer_drain, y_inner_drain = ROW_PAIR + 0.9, ROW_PAIR + 2.5, ROW_PAIR + 4.1
    bus(side, tails, y_tail, reach=[X_TAIL])
    bus(side, [x for half in outer for x in half.strips[1::2]], y_outer_drain, reach=[X_OUTER_DRAIN])
    bus(side, [x for half in inner for x in half.strips[1::2]], y_inner_drain, reach=[X_INNER_DRAIN])

    # cascodes, one gate strap for both; the shift device is diode connected
    shift = nmos(side, 40, 0.5, 8, 14.6, ROW_CASCODE)
    cascode = nmos(side, 40, 0.5, 8, 22.54, ROW_CASCODE)
    y_bias = shift.strap(True, fingers=shift.fingers + cascode.fingers)
    side.rect("Metal1", shift.fingers[0][0], y_bias - 0.145, 31.5, y_bias + 0.145)
    for index in range(1, 9, 2):
        shift.extend(index, y_bias)
    y_sources, y_drains = ROW_CASCODE + 1.0, ROW_CASCODE + 3.0
    bus(side, shift.strips[0::2], y_sources, reach=[X_OUTER_DRAIN])
    bus(side, cascode.strips[0::2], y_sources, reach=[X_INNER_DRAIN])
    bus(side, cascode.strips[1::2], y_drains, reach=[X_MIRROR_GATE])
    riser(side, X_OUTER_DRAIN, y_outer_drain, y_sources)
    riser(side, X_INNER_DRAIN, y_inner_drain, y_sources)

    # follower, its sink and the start-up diode, stacked with their drive ends aligned
    follow = nmos(side, 0.3, 22, 1, 30.48, ROW_CASCODE + 0.2)
    sink = nmos(side, 0.3, 20, 1, 32.48, ROW_CASCODE + 1.6)
    start = nmos(side, 0.15, 10, 1, 42.42, ROW_CASCODE + 3.0)
    y_follow_gate = follow.strap(True, span=(31.1, 31.5))
    y_sink_gate = sink.strap(True, span=(51.8, 52.2))
    y_start_gate = start.strap(True, span=(52.2, 52.6))
    side.rect("Metal1", 31.22, y_follow_gate, 31.38, y_bias)
    x_drive = follow.strips[1]
    side.rect("Metal1", x_drive - 0.08, follow.low, x_drive + 0.08, y_start_gate + 0.145)
    side.rect("Metal1", 52.2, y_start_gate - 0.145, x_drive + 0.08, y_start_gate + 0.145)
    sink.extend(0, TIE_ROWS[2] + 0.3)
    start.extend(0, TIE_ROWS[2] + 0.3)

    # tail device beside the stack, its drain linked to the pair's tail bus
    tail = nmos(side, 4, 1, 1, 53.76, ROW_CASCODE)
    y_tail_gate = tail.strap(True)
    tail.extend(1, TIE_ROWS[1] + 0.3)
    y_tail_link = ROW_CASCODE + 1.6
    bus(side, [tail.strips[0]], y_tail_link, reach=[X_TAIL])
    riser(side, X_TAIL, y_tail, y_tail_link)

    # the sink gate drops to the tail_p crossing under the row
    y_crossing = TIE_ROWS[1] + 1.0
    side.rect("Metal1", 51.92, y_crossing, 52.08, y_sink_gate)
    side.via(1, 52.0, y_crossing)

    # follower drain up to the n-well tie row
    x_supply = follow.strips[0]
    y_supply = follow.low + 0.15
    side.stack(x_supply, y_supply, 1, 3)
    side.line("Metal3", x_supply, y_supply, x_supply, NTAP_Y + 0.5)
    side.stack(x_supply, NTAP_Y + 0.5, 1, 3)

    # output mirror: ABAB halves sharing the supply strips, diode gates strapped below
    mirror = [pmos(side, 8, 4, 2, 20.0 + 8.76 * index, ROW_MIRROR) for index in range(4)]
    strips = sorted({x for half in mirror for x in half.strips})
    y_mirror_gate = mirror[0].strap(False, fingers=[finger for half in mirror for finger in half.fingers])
    for x in strips[0::2]:
        side.rect("Metal1", x - 0.08, mirror[0].high, x + 0.08, NTAP_Y + 0.3)
    for x in strips[1::4]:
        side.rect("Metal1", x - 0.08, y_mirror_gate, x + 0.08, mirror[0].low)
    side.line("Metal3", X_MIRROR_GATE, y_drains, X_MIRROR_GATE, y_mirror_gate)
    side.via(2, X_MIRROR_GATE, y_drains)
    side.stack(X_MIRROR_GATE, y_mirror_gate, 1, 3)

    # tail loop capacitor: top plate on the bias line, bottom plate on VSS
    side.device("cmim", {"model": "cap_cmim", "w": "10u", "l": "10u"}, 1.2, 5.0)
    # the strip shares the plate's upper edge, since a step there fails TM1.a
    side.rect("TopMetal1", 11.24, 13.4, 13.82, 15.04)
    side.square("TopVia1", X_PLATE_VIA, Y_PLATE_VIA, 0.42)
    side.square("Metal5", X_PLATE_VIA, Y_PLATE_VIA, 1.0)
    side.stack(X_PLATE_VIA, Y_PLATE_VIA, 2, 5)
    side.line("Metal2", X_PLATE_VIA, Y_PLATE_VIA, 15.1, Y_PLATE_VIA)
    side.line("Metal2", 15.1, Y_PLATE_VIA, 15.1, y_bias)
    side.via(1, 15.1, y_bias)
    side.stack(11.5, 4.7, 1, 5)
    side.rect("Metal1", 11.35, 4.55, TIE_RAIL + 0.6, 4.85)

    side.label("Metal2", names["bias"], 13.6, Y_PLATE_VIA)
    side.label("Metal1", names["drive"], x_drive, y_supply, size=0.16)
    side.label("Metal1", names["gate"], centre_of(tail.fingers[0]), y_tail_gate)

    return {
        "tail": y_tail,
        "outer_gate": y_outer_gate,
        "inner_gate": y_inner_gate,
        "crossing": y_crossing,
        "out_strips": strips[3::4],
    }


def draw():
    left = Side(False)
    right = Side(True)

    width = 2 * (CENTRE - TIE_RAIL)
    for y in TIE_ROWS:
        left.device("ptap1", {"w": microns(width), "l": microns(TIE_HEIGHT)}, TIE_RAIL, y)
    for side in (left, right):
        side.rect("Metal1", TIE_RAIL, 0.1, TIE_RAIL + 0.6, TIE_ROWS[-1] + 0.5)
    left.rect("NWell", *NWELL)
    left.device("ntap1", {"w": microns(NTAP_WIDTH), "l": "1u"}, CENTRE - NTAP_WIDTH / 2, NTAP_Y)

    p = draw_side(left, {"bias": "ib_p", "drive": "drive_p", "gate": "gate_p"})
    n = draw_side(right, {"bias": "ib_n", "drive": "drive_n", "gate": "gate_n"})

    # tail_p also sets the sink of pair n
    left.line("Metal2", 52.0, p["crossing"], right.x(52.0), p["crossing"])
    left.via(2, X_TAIL, p["crossing"])

    # vmid: outer gates of pair p, inner gates of pair n, the fold cascodes
    y_fold_gate = ROW_FOLD - 0.4
    left.line("Metal2", 55.0, p["outer_gate"], CENTRE, p["outer_gate"])
    right.line("Metal2", 45.0, n["inner_gate"], CENTRE, n["inner_gate"])
    left.line("Metal3", CENTRE, -0.5, CENTRE, y_fold_gate)
    for y in (p["outer_gate"], n["inner_gate"], y_fold_gate):
        left.via(2, CENTRE, y)
    left.label("Metal3", "vmid", CENTRE, -0.3)

    # vlin: inner gates of pair p, outer gates of pair n, joined over the bottom tie row
    y_vlin = 0.3
    left.line("Metal2", X_VLIN, y_vlin, right.x(X_VLIN_DROP), y_vlin)
    riser(left, X_VLIN, y_vlin, p["inner_gate"])
    right.line("Metal2", 55.0, n["outer_gate"], X_VLIN_DROP, n["outer_gate"])
    riser(right, X_VLIN_DROP, y_vlin, n["outer_gate"])
    left.label("Metal2", "vlin", 30.0, y_vlin)

    # fold mirror in the middle of its row
    fold_b = nmos(left, 2, 8, 1, 46.2, ROW_FOLD)
    fold_c = nmos(left, 8, 1, 2, 55.5, ROW_FOLD)
    out_c = nmos(right, 8, 1, 2, 55.5, ROW_FOLD)
    out_b = nmos(right, 2, 8, 1, 46.2, ROW_FOLD)
    for cascode, side in ((fold_c, left), (out_c, right)):
        bar = cascode.strap(False)
        x = centre_of(cascode.fingers[0])
        side.via(1, x, bar)
        side.line("Metal2", x, bar, CENTRE, bar)
    y_fold_out = fold_b.strap(True)
    out_b.strap(True)
    left.line("Metal2", 50.0, y_fold_out, X_FOLD_OUT, y_fold_out)
    left.via(1, 50.0, y_fold_out)
    right.via(1, 50.0, y_fold_out)
    left.via(1, fold_c.strips[1], y_fold_out)
    for base, cascode, side in ((fold_b, fold_c, left), (out_b, out_c, right)):
        bus(side, [base.strips[1], cascode.strips[0], cascode.strips[2]], ROW_FOLD + 0.6)
        base.extend(0, TIE_ROWS[2] + 0.3)

    # iout: source mirror drains and the sink cascode drain
    y_out = ROW_MIRROR + 1.0
    x_iout = right.x(out_c.strips[1])
    bus(left, p["out_strips"], y_out, reach=[x_iout])
    left.line("Metal3", x_iout, y_out, x_iout, ROW_FOLD + 3.4)
    left.via(2, x_iout, y_out)
    left.stack(x_iout, ROW_FOLD + 3.4, 1, 3)
    left.label("Metal2", "iout", 40.0, y_out)

    # fold_out: copy mirror drains down to the fold row
    bus(right, n["out_strips"], y_out, reach=[right.x(X_FOLD_OUT)])
    riser(left, X_FOLD_OUT, y_fold_out, y_out)

    left.label("Metal1", "VDD", CENTRE, NTAP_Y + 0.5)
    left.label("Metal1", "VSS", CENTRE, TIE_HEIGHT / 2)


draw()
os.makedirs(os.path.dirname(sys.argv[1]) or ".", exist_ok=True)
layout.write(sys.argv[1])
