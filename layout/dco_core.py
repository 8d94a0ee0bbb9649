import os

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout", "dco_core.gds")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0),
    "TopMetal2": (134, 0), "NWell": (31, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# cut, space in an array, enclosure on every side
CUTS = {
    "Via1": (0.19, 0.29, 0.05), "Via2": (0.19, 0.29, 0.05), "Via3": (0.19, 0.29, 0.05),
    "Via4": (0.19, 0.29, 0.05), "TopVia1": (0.42, 0.42, 0.42), "TopVia2": (0.9, 1.06, 0.5),
}
CUT_ABOVE = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4",
             "Metal5": "TopVia1", "TopMetal1": "TopVia2"}

# finger geometry of the kit's nmos and pmos cells
FINGER_W = 2.0
PITCH = 0.51
STRIP = 0.15
GATE = 0.405
END = 0.3

# row cell, local y
TAP = (-1.6, -0.6)
SOURCE_BUS = (0.05, 0.70)
DRAIN_BUS = (0.95, 1.95)
POLY_BAR = (2.18, 2.58)
GATE_M1 = (2.25, 2.51)
GATE_M2 = (2.2, 2.8)
SEG_GAP = 0.9
STRAP_SPACE = 0.3

# floor plan, y
VSS_STRAP = (-5.0, -1.6)
TRIM_Y = -1.4
NMOS_Y = 0.0
CN_Y = 0.5
TP_TRUNK = (4.5, 7.5)
TN_TRUNK = (9.0, 12.0)
TANK_BAND = (TP_TRUNK[0], TN_TRUNK[1])
CC_Y = 13.5
BIAS_LINE = (13.47, 14.07)
RG_Y = 14.2
PMOS_Y = 14.6
GP1_BUS = (18.2, 19.2)
GP2_BUS = (20.2, 21.2)
S1_BUS = (22.4, 24.4)
S2_BUS = (25.6, 27.6)
TOPS_Y = 30.6
GATE_LINES = (34.2, 35.2)
CB_Y = 37.0
VDD_STRAP = (45.0, 55.0)

# floor plan, x on the right, mirrored on the left
CENTRE_STACK = 3.5
TOPS_GAP = 2.0
CB_X = 19.0
VDD_RISER_X = (22.0, 23.0)
EN_B_REACH = 25.0
G_LINE_X = (30.0, 66.0)
RG_X = 38.0
VSS_HALF = 40.0
CC_X = (43.0, 58.0)
TOPS_REACH = 43.0
VDD_HALF = 46.0
CN_X = 55.7
TRUNK_HALF = 56.0
PAD_X = (59.2, 62.0)
RISER_X = (64.4, 67.0)

# room kept for the blocks drawn later (x1, y1, x2, y2), mirrored where x1 is positive
BANK_ROW_ORIGIN = (0.0, -46.0)
ROOM = {
    "bank row": (-150.0, BANK_ROW_ORIGIN[1] - 36.0, 150.0, BANK_ROW_ORIGIN[1] + 36.0),
    "digitizers": (70.0, -8.0, 150.0, 70.0),
    "kick nmos and its twin": (41.0, -8.0, 54.5, 3.5),
    "start-up and amplitude loop": (-65.0, 66.0, 65.0, 110.0),
}


def snap(value):
    return round(value * 200) / 200


class Canvas:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("dco_core")
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.straps = []

    def box(self, cell, layer, x1, y1, x2, y2):
        cell.shapes(self.index[layer]).insert(
            db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def pcell(self, name, params):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"PCell {name} not found: is KLAYOUT_PATH set to the kit's klayout folder?")
        return cell

    def place(self, cell, child, x, y, mirror=False, rotation=0):
        trans = db.DCplxTrans(1.0, rotation, mirror, snap(x), snap(y))
        cell.insert(db.DCellInstArray(child.cell_index(), trans))
        return trans

    def cuts(self, cell, cut, x1, y1, x2, y2):
        size, space, margin = CUTS[cut]
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        nx = int((x2 - x1 - 2 * margin + space) // (size + space))
        ny = int((y2 - y1 - 2 * margin + space) // (size + space))
        if nx < 1 or ny < 1:
            raise ValueError(f"no room for {cut} in ({x1}, {y1}, {x2}, {y2})")
        x0 = (x1 + x2) / 2 - (nx * size + (nx - 1) * space) / 2
        y0 = (y1 + y2) / 2 - (ny * size + (ny - 1) * space) / 2
        for i in range(nx):
            for j in range(ny):
                cx = snap(x0 + i * (size + space))
                cy = snap(y0 + j * (size + space))
                self.box(cell, cut, cx, cy, cx + size, cy + size)

    def stack(self, cell, bottom, top, x1, y1, x2, y2, draw_ends=True):
        first, last = METALS.index(bottom), METALS.index(top)
        for level in range(first, last + 1):
            if draw_ends or first < level < last:
                self.box(cell, METALS[level], x1, y1, x2, y2)
            if level < last:
                self.cuts(cell, CUT_ABOVE[METALS[level]], x1, y1, x2, y2)

    def free(self, x1, y1, x2, y2):
        gap = STRAP_SPACE
        return not any(x1 < other[2] + gap and other[0] < x2 + gap and y1 < other[3] + gap and other[1] < y2 + gap
                       for other in self.straps)

    def reserve(self, x1, y1, x2, y2):
        self.straps.append((x1, y1, x2, y2))

    def strap(self, x1, x2, pin, target, pin_layer="Metal2", target_layer="Metal4", within=None, span=None):
        """Metal3 strap from a pin rectangle up or down to a bus at the y range target, with cuts at both ends.

        A strap that would run into another is moved sideways within the x range given, outward first, so that
        mirrored straps stay mirrored.
        """
        y1 = min(pin[1], target[0], *(span or ()))
        y2 = max(pin[3], target[1], *(span or ()))
        lo, hi = within if within else (x1, x2)
        outward = 1 if x1 + x2 >= 0 else -1
        for step in range(200):
            shift = outward * 0.1 * ((step + 1) // 2) * (1 if step % 2 else -1)
            if lo <= x1 + shift and x2 + shift <= hi and self.free(x1 + shift, y1, x2 + shift, y2):
                x1, x2 = x1 + shift, x2 + shift
                break
        else:
            raise RuntimeError(f"no room for a Metal3 strap near x {x1:.2f}")
        self.reserve(x1, y1, x2, y2)
        self.box(self.top, "Metal3", x1, y1, x2, y2)
        self.stack(self.top, pin_layer, "Metal3", x1, pin[1], x2, pin[3], draw_ends=False)
        self.stack(self.top, "Metal3", target_layer, x1, target[0], x2, target[1], draw_ends=False)

    def label(self, layer, name, x, y, half=0.5):
        number = LAYERS[layer][0]
        self.top.shapes(self.layout.layer(number, 25)).insert(db.DText(name, db.DTrans(snap(x), snap(y))))
        self.top.shapes(self.layout.layer(number, 2)).insert(
            db.DBox(snap(x - half), snap(y - half), snap(x + half), snap(y + half)))


def transformed(trans, rect):
    box = trans * db.DBox(*rect)
    return (box.left, box.bottom, box.right, box.top)


# mos rows

def mos_row(cv, name, kind, segments, tap_net, well=False):
    """Draws one row of 2 um fingers with its tap strip below and returns the cell, its width and the pins.

    Neighbouring segments with the same source net share their end strip, others are set SEG_GAP apart.
    """
    cell = cv.layout.create_cell(name)
    x = 0.0
    previous = None
    pins = []
    for seg in segments:
        if previous is not None:
            shared = previous["s"] == seg["s"]
            x += PITCH * previous["ng"] + (0.0 if shared else END + SEG_GAP)
        device = cv.pcell(kind, {"w": f"{FINGER_W * seg['ng']:g}u", "l": "0.13u", "ng": seg["ng"]})
        cv.place(cell, device, x, 0.0)
        pins.append(row_wiring(cv, cell, x, seg, tap_net))
        previous = seg
    width = x + PITCH * previous["ng"] + END

    tap = cv.pcell("ntap1" if well else "ptap1", {"w": f"{width:g}u", "l": "1u"})
    cv.place(cell, tap, 0.0, TAP[0])
    cv.box(cell, "Metal1", 0.0, TAP[0], width, TAP[1])
    if well:
        cv.box(cell, "NWell", -0.6, TAP[0] - 0.4, width + 0.6, POLY_BAR[1] + 0.1)
    return cell, width, pins


def row_wiring(cv, cell, x, seg, tap_net):
    ng = seg["ng"]
    dummy = seg.get("dummy")
    strips = [x + STRIP + PITCH * i for i in range(ng + 1)]
    gates = [x + GATE + PITCH * i for i in range(ng)]

    # strips
    for i, sx in enumerate(strips):
        net = seg["s"] if (i % 2 == 0 or dummy) else seg["d"]
        cv.box(cell, "Metal1", sx - 0.13, 0.0, sx + 0.13, FINGER_W)
        if net == tap_net:
            cv.box(cell, "Metal1", sx - 0.13, TAP[1], sx + 0.13, 0.0)

    # gate bar
    bar = sum(POLY_BAR) / 2
    cv.box(cell, "GatPoly", gates[0] - 0.15, POLY_BAR[0], gates[-1] + 0.15, POLY_BAR[1])
    for gx in gates:
        cv.box(cell, "Cont", gx - 0.08, bar - 0.08, gx + 0.08, bar + 0.08)
    cv.box(cell, "Metal1", gates[0] - 0.13, GATE_M1[0], gates[-1] + 0.13, GATE_M1[1])

    # dummy gate tied to its outer strip
    if dummy:
        outer = strips[0] if dummy == "left" else strips[-1]
        cv.box(cell, "Metal1", outer - 0.13, 0.0, outer + 0.13, GATE_M1[1])
        inner = gates[0] if dummy == "left" else gates[-1]
        cv.box(cell, "Metal1", min(outer, inner) - 0.13, GATE_M1[0], max(outer, inner) + 0.13, GATE_M1[1])
        return {"seg": seg}

    # drain bus
    drains = strips[1::2]
    cv.box(cell, "Metal2", drains[0] - 0.13, DRAIN_BUS[0], drains[-1] + 0.13, DRAIN_BUS[1])
    for dx in drains:
        strip_cuts(cv, cell, dx, *DRAIN_BUS)

    # source bus where the row has no tap net
    pins = {"seg": seg, "d": (drains[0] - 0.13, DRAIN_BUS[0], drains[-1] + 0.13, DRAIN_BUS[1])}
    if seg["s"] != tap_net:
        sources = strips[0::2]
        cv.box(cell, "Metal2", sources[0] - 0.13, SOURCE_BUS[0], sources[-1] + 0.13, SOURCE_BUS[1])
        for sx in sources:
            strip_cuts(cv, cell, sx, *SOURCE_BUS)
        pins["s"] = (sources[0] - 0.13, SOURCE_BUS[0], sources[-1] + 0.13, SOURCE_BUS[1])

    # gate strap
    cv.box(cell, "Metal2", gates[0] - 0.13, GATE_M2[0], gates[-1] + 0.13, GATE_M2[1])
    for left, right in zip(gates[:-1], gates[1:]):
        mid = (left + right) / 2
        cv.box(cell, "Via1", mid - 0.095, bar - 0.095, mid + 0.095, bar + 0.095)
    pins["g"] = (gates[0] - 0.13, GATE_M2[0], gates[-1] + 0.13, GATE_M2[1])
    return pins


def strip_cuts(cv, cell, x, y1, y2):
    # a strip is too narrow for the usual enclosure, so the cuts take 0.035 um at the sides and more at the ends
    count = int((y2 - y1 - 0.1 + 0.29) // 0.48)
    y0 = (y1 + y2) / 2 - (count * 0.19 + (count - 1) * 0.29) / 2
    for i in range(count):
        cv.box(cell, "Via1", x - 0.095, y0 + 0.48 * i, x + 0.095, y0 + 0.48 * i + 0.19)


def spread(pin, trans, count, width):
    """Strap x ranges spread evenly over a pin."""
    x1, _, x2, _ = transformed(trans, pin)
    step = (x2 - x1) / count
    return [(x1 + step * (i + 0.5) - width / 2, x1 + step * (i + 0.5) + width / 2) for i in range(count)]


# blocks

def trunks(cv):
    for low, high in (TP_TRUNK, TN_TRUNK):
        cv.box(cv.top, "Metal4", -TRUNK_HALF, low, TRUNK_HALF, high)


def nmos_pair(cv):
    mn1 = {"ng": 36, "d": "tp", "g": "tn", "s": "vss"}
    mn2 = {"ng": 36, "d": "tn", "g": "tp", "s": "vss"}
    left = {"ng": 2, "d": "vss", "g": "vss", "s": "vss", "dummy": "left"}
    right = {"ng": 2, "d": "vss", "g": "vss", "s": "vss", "dummy": "right"}
    row, width, pins = mos_row(cv, "dco_pair_nmos", "nmos", [left, mn1, mn2, mn2, mn1, right], "vss")
    trans = cv.place(cv.top, row, -width / 2, NMOS_Y)
    trunk = {"tp": TP_TRUNK, "tn": TN_TRUNK}

    # every tank strap crosses both trunks, so tp and tn carry the same Metal3
    for pin in pins:
        seg = pin["seg"]
        if seg.get("dummy"):
            continue
        drain = transformed(trans, pin["d"])
        gate = transformed(trans, pin["g"])
        xs = spread(pin["d"], trans, 5, 1.6)
        for x1, x2 in (xs[0], xs[4]):
            cv.strap(x1, x2, drain, trunk[seg["d"]], within=(drain[0], drain[2]), span=TANK_BAND)
        x1, x2 = xs[2]
        cv.strap(x1, x2, gate, trunk[seg["g"]], within=(gate[0], gate[2]), span=TANK_BAND)
    return width


def pmos_pair(cv):
    mp1 = {"ng": 8, "d": "tp", "g": "gp1", "s": "s1"}
    mp2 = {"ng": 8, "d": "tn", "g": "gp2", "s": "s2"}
    left = {"ng": 2, "d": "vdd", "g": "vdd", "s": "vdd", "dummy": "left"}
    right = {"ng": 2, "d": "vdd", "g": "vdd", "s": "vdd", "dummy": "right"}
    segments = [left, mp1, mp1, mp2, mp2, mp2, mp2, mp1, mp1, right]
    row, width, pins = mos_row(cv, "dco_pair_pmos", "pmos", segments, "vdd", well=True)
    trans = cv.place(cv.top, row, -width / 2, PMOS_Y)
    bus = {"tp": TP_TRUNK, "tn": TN_TRUNK, "gp1": GP1_BUS, "gp2": GP2_BUS, "s1": S1_BUS, "s2": S2_BUS}
    for name in ("gp1", "gp2"):
        cv.box(cv.top, "Metal4", -width / 2, bus[name][0], width / 2, bus[name][1])

    # the s buses run on under the tops row of their own side
    cv.box(cv.top, "Metal4", -TOPS_REACH, S1_BUS[0], width / 2, S1_BUS[1])
    cv.box(cv.top, "Metal4", -width / 2, S2_BUS[0], TOPS_REACH, S2_BUS[1])

    for pin in pins:
        seg = pin["seg"]
        if seg.get("dummy"):
            continue
        common = (max(pin["d"][0], pin["g"][0], pin["s"][0]), 0, min(pin["d"][2], pin["g"][2], pin["s"][2]), 0)
        xs = spread(common, trans, 3, 0.8)
        terminals = ("d", "g", "s") if xs[0][0] < 0 else ("s", "g", "d")
        for (x1, x2), terminal in zip(xs, terminals):
            rect = transformed(trans, pin[terminal])
            band = TANK_BAND if terminal == "d" else None
            cv.strap(x1, x2, rect, bus[seg[terminal]], within=(rect[0], rect[2]), span=band)
    return width


def tops(cv):
    top = {"ng": 32, "d": "s", "g": "g", "s": "vdd"}
    bridge = {"ng": 48, "d": "s", "g": "en_b", "s": "vdd"}
    row, width, pins = mos_row(cv, "dco_pair_tops", "pmos", [top, bridge], "vdd", well=True)

    # the right row is the left one mirrored, so both share one cell
    left = cv.place(cv.top, row, -TOPS_GAP - width, TOPS_Y)
    right = cv.place(cv.top, row, TOPS_GAP + width, TOPS_Y, mirror=True, rotation=180)
    cv.reserve(-CENTRE_STACK, TOPS_Y + TAP[0] - 1.1, CENTRE_STACK, TOPS_Y - 0.1)

    for trans, s_bus, slot in ((left, S1_BUS, 1), (right, S2_BUS, 2)):
        for pin in pins:
            drain = transformed(trans, pin["d"])
            gate = transformed(trans, pin["g"])
            for x1, x2 in spread(pin["d"], trans, 4, 1.6)[slot - 1::2]:
                cv.strap(x1, x2, drain, s_bus, within=(drain[0], drain[2]))
            x1, x2 = spread(pin["g"], trans, 4, 1.0)[slot]
            cv.strap(x1, x2, gate, GATE_LINES, within=(gate[0], gate[2]))

    cv.box(cv.top, "Metal4", -EN_B_REACH, GATE_LINES[0], EN_B_REACH, GATE_LINES[1])
    for side in (-1, 1):
        cv.box(cv.top, "Metal4", side * G_LINE_X[0], GATE_LINES[0], side * G_LINE_X[1], GATE_LINES[1])
    return width


def supplies(cv, pmos_width):
    # vss strap along the nmos tap
    cv.stack(cv.top, "Metal1", "Metal3", -VSS_HALF, VSS_STRAP[0], VSS_HALF, VSS_STRAP[1])

    # pmos pair tap up to the tops rows' tap
    tap_y = PMOS_Y + TAP[0], PMOS_Y + TAP[1]
    tops_tap = TOPS_Y + TAP[0], TOPS_Y + TAP[1]
    for side in (-1, 1):
        cv.box(cv.top, "Metal1", side * pmos_width / 2, tap_y[0], side * VDD_RISER_X[1], tap_y[1])
        cv.box(cv.top, "Metal2", side * VDD_RISER_X[0], tap_y[0], side * VDD_RISER_X[1], tops_tap[1])
        cv.cuts(cv.top, "Via1", side * VDD_RISER_X[0], tap_y[0], side * VDD_RISER_X[1], tap_y[1])
        cv.cuts(cv.top, "Via1", side * VDD_RISER_X[0], tops_tap[0], side * VDD_RISER_X[1], tops_tap[1])

    # tops rows' tap up to the vdd strap at the centre
    cv.box(cv.top, "Metal1", -CENTRE_STACK, tops_tap[0], CENTRE_STACK, tops_tap[1])
    cv.box(cv.top, "NWell", -TOPS_GAP - 1.0, tops_tap[0] - 0.4, TOPS_GAP + 1.0, tops_tap[1] + 0.4)
    cv.stack(cv.top, "Metal1", "TopMetal2", -CENTRE_STACK, tops_tap[0] - 1.0, CENTRE_STACK, tops_tap[1])
    cv.box(cv.top, "TopMetal2", -CENTRE_STACK, tops_tap[0] - 1.0, CENTRE_STACK, VDD_STRAP[1])
    cv.box(cv.top, "TopMetal2", -VDD_HALF, VDD_STRAP[0], VDD_HALF, VDD_STRAP[1])


def coupling(cv, pmos_width):
    for side, bus, trunk in ((-1, GP1_BUS, TN_TRUNK), (1, GP2_BUS, TP_TRUNK)):
        # bottom plate on the pair's gate, top plate on the opposite tank node
        cap = cv.pcell("cmim", {"w": "15u", "l": "15u"})
        cv.place(cv.top, cap, min(side * CC_X[0], side * CC_X[1]), CC_Y)
        edge = side * (CC_X[0] - 0.6)
        cv.box(cv.top, "Metal4", side * pmos_width / 2, bus[0], edge - side * 0.1, bus[1])
        cv.stack(cv.top, "Metal4", "Metal5", edge - side * 2.4, bus[0], edge, bus[1])
        cv.box(cv.top, "Metal5", edge - side * 2.4, bus[0] - 0.3, edge, bus[1] + 0.3)

        # the trunk ends in a pad up to TopMetal1 beside the cap
        cv.box(cv.top, "Metal4", side * TRUNK_HALF, trunk[0], side * PAD_X[1], trunk[1])
        cv.stack(cv.top, "Metal4", "TopMetal1", side * PAD_X[0], trunk[0], side * PAD_X[1], trunk[1])
        cv.box(cv.top, "TopMetal1", side * PAD_X[0], trunk[0], side * PAD_X[1], CC_Y + 3.0)
        cv.box(cv.top, "TopMetal1", side * (CC_X[1] - 3.0), CC_Y - 0.06, side * PAD_X[1], CC_Y + 3.0)


def neutralising(cv):
    for side, trunk in ((-1, TN_TRUNK), (1, TP_TRUNK)):
        # below the trunk's pad, bottom plate on that tank node, top plate up to the g line of its side
        cap = cv.pcell("cmim", {"w": "6.3u", "l": "6.3u"})
        y = CN_Y + (trunk[0] - TN_TRUNK[0])
        cv.place(cv.top, cap, min(side * CN_X, side * (CN_X + 6.3)), y)
        cv.box(cv.top, "Metal5", side * PAD_X[0], y + 6.3, side * PAD_X[1], trunk[0])
        cv.box(cv.top, "TopMetal1", side * (CN_X + 5.8), y - 0.06, side * RISER_X[1], y + 2.5)
        cv.box(cv.top, "TopMetal1", side * RISER_X[0], y - 0.06, side * RISER_X[1], GATE_LINES[1] + 1.0)
        cv.stack(cv.top, "Metal4", "TopMetal1", side * RISER_X[0], GATE_LINES[0] - 0.5, side * RISER_X[1],
                 GATE_LINES[1] + 1.0)


def gate_resistors(cv):
    for side, bus, rise in ((-1, GP1_BUS, 0.0), (1, GP2_BUS, GP2_BUS[0] - GP1_BUS[0])):
        # gp end on the bus, bias end on the bias line
        res = cv.pcell("rppd", {"w": "1u", "l": "4.4u"})
        x = side * RG_X - 0.5
        y = RG_Y + rise
        cv.place(cv.top, res, x, y)
        cv.stack(cv.top, "Metal1", "Metal4", x + 0.02, y + 4.53, x + 0.98, bus[1])
        cv.stack(cv.top, "Metal1", "Metal4", x + 0.02, y - 0.73, x + 0.98, y - 0.13)
        cv.box(cv.top, "Metal4", x + 0.02, BIAS_LINE[0], x + 0.98, y - 0.13)
    cv.box(cv.top, "Metal4", -RG_X, BIAS_LINE[0], RG_X, BIAS_LINE[1])


def bypass(cv):
    for side, bus in ((-1, S1_BUS), (1, S2_BUS)):
        # bottom plate down to the s bus at the cap's inner edge, top plate up to the vdd strap
        cap = cv.pcell("cmim", {"w": "26u", "l": "26u"})
        cv.place(cv.top, cap, min(side * CB_X, side * (CB_X + 26.0)), CB_Y)
        cv.box(cv.top, "Metal5", side * (CB_X - 1.0), bus[0], side * (CB_X + 2.0), CB_Y)
        cv.stack(cv.top, "Metal4", "Metal5", side * (CB_X - 1.0), bus[0], side * (CB_X + 0.2), bus[1],
                 draw_ends=False)
        cv.stack(cv.top, "TopMetal1", "TopMetal2", side * (CB_X + 1.0), VDD_STRAP[0], side * (CB_X + 25.0),
                 VDD_STRAP[1], draw_ends=False)


def trim(cv):
    # bottom plate (tn) dropped onto the tn trunk at both sides, top plate (tp) to the tp trunk the same way
    cap = cv.pcell("cmim", {"w": "14.8u", "l": "14.8u"})
    cv.place(cv.top, cap, -7.4, TRIM_Y)
    for side in (-1, 1):
        cv.box(cv.top, "Metal5", side * 7.9, TN_TRUNK[0], side * 10.0, TN_TRUNK[1])
        cv.cuts(cv.top, "Via4", side * 8.4, TN_TRUNK[0], side * 10.0, TN_TRUNK[1])
        cv.stack(cv.top, "Metal4", "TopMetal1", side * 11.0, TP_TRUNK[0], side * 14.0, TP_TRUNK[1])
        cv.box(cv.top, "TopMetal1", side * 6.5, TP_TRUNK[0], side * 14.0, TP_TRUNK[1])


def labels(cv):
    cv.label("Metal4", "tp", -TRUNK_HALF + 1.5, sum(TP_TRUNK) / 2)
    cv.label("Metal4", "tn", TRUNK_HALF - 1.5, sum(TN_TRUNK) / 2)
    cv.label("Metal3", "vss", 0.0, sum(VSS_STRAP) / 2)
    cv.label("TopMetal2", "vdd", 0.0, sum(VDD_STRAP) / 2)


def check_room(cv):
    drawn = db.Region()
    for index in cv.index.values():
        drawn.insert(cv.top.begin_shapes_rec(index))
    for name, (x1, y1, x2, y2) in ROOM.items():
        for side in (-1, 1) if x1 > 0 else (1,):
            area = db.Region(db.DBox(side * x1, y1, side * x2, y2).to_itype(cv.layout.dbu))
            if not (drawn & area).is_empty():
                raise RuntimeError(f"shapes drawn in the room kept for {name}")


def draw_core():
    cv = Canvas()
    trunks(cv)
    pmos_width = pmos_pair(cv)
    nmos_pair(cv)
    tops(cv)
    supplies(cv, pmos_width)
    coupling(cv, pmos_width)
    neutralising(cv)
    gate_resistors(cv)
    bypass(cv)
    trim(cv)
    labels(cv)
    check_room(cv)
    return cv


def main():
    if db.Library.library_by_name("SG13_dev") is None:
        raise SystemExit("the kit's PCell library SG13_dev is not loaded: run with "
                         "KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/dco_core.py")
    cv = draw_core()
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    cv.layout.write(OUT)
    print(f"wrote {OUT}")


if __name__ == "__main__":
    main()
