import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from kit import snap  # noqa: E402
from dco_amplitude_loop import draw_amplitude_loop  # noqa: E402
from dco_bank_row import draw_bank_row  # noqa: E402
from dco_digitizer import digitizer_size, draw_digitizer  # noqa: E402
from dco_startup import draw_startup  # noqa: E402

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
TRIM_W = 12.98
NMOS_Y = 0.0
TP_TRUNK = (4.5, 7.5)
TN_TRUNK = (9.0, 12.0)
TANK_BAND = (TP_TRUNK[0], TN_TRUNK[1])
BIAS_LINE = (13.47, 14.07)
RG_Y = 14.2
PMOS_Y = 14.6
CC_Y = 15.5
GP1_BUS = (18.2, 19.2)
GP2_BUS = (20.2, 21.2)
S1_BUS = (22.4, 24.4)
CN_Y = 22.5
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
CC_X = (22.2, 37.2)
EN_B_REACH = 25.0
PAD_X = (28.0, 31.0)
G_LINE_X = (33.6, 45.5)
RG_X = 38.0
RG_L = 2.2
CN_X = 39.0
VSS_HALF = 40.0
TOPS_REACH = 43.0
TRUNK_HALF = 44.5
GP_BUS_END = 44.75
VDD_HALF = 45.0

# blocks around the centre: the digitizers beside the tops, the start-up below, then the bank row and the loop
DIGITIZER_X = 46.5
DIGITIZER_Y = -8.0
START_Y = -44.55
BANK_Y = -81.5
LOOP_Y = -123.6

# Metal4 lanes between the centre and the start-up, top down (y1, y2); bias runs between the rails,
# because beside pre, en and kick it took their steps through 90 fF and the loop crept for 20 ns after
LANES = {"vss": (-9.8, -8.6), "bias": (-10.8, -10.3), "vdd": (-12.5, -11.3), "en": (-13.5, -13.0),
         "kick": (-14.5, -14.0), "pre": (-15.5, -15.0)}

# Metal5 columns right of the digitizer and the bank row (x1, x2)
COLUMNS = {"vss": (150.0, 152.0), "bias": (152.8, 153.4), "vdd": (154.2, 156.2), "en": (157.0, 157.6),
           "pre": (158.4, 159.0), "kick": (159.8, 160.4)}

# Metal4 buses above the digitizers and below the loop
TOP_BUSES = {"vss": (70.2, 71.4), "vdd": (72.0, 74.0), "en": (74.6, 75.1), "kick": (75.7, 76.2)}
LOOP_LANES = {net: (LOOP_Y + y1, LOOP_Y + y2) for net, (y1, y2) in
              {"vss": (-117.9, -116.7), "bias": (-118.9, -118.4), "vdd": (-120.6, -119.4), "en": (-121.6, -121.1),
               "pre": (-122.6, -122.1)}.items()}

# TopMetal2 tank columns from the loop through the bank row's lines to the trunks, tp left and tn right
TANK_COLUMN = (22.0, 26.0)

# Metal5 from the kick pair to the trunks: up beside the start-up, in below the digitizer, up beside its input
START_TANK_COLUMN = (50.2, 52.0)
START_TANK_JOG = (-10.2, -9.0)
START_TANK_RISER = (45.6, 46.4)


class Canvas:
    def __init__(self):
        self.layout = kit.new_layout()
        self.top = self.layout.create_cell("dco_core")
        self.straps = []

    def box(self, cell, layer, x1, y1, x2, y2):
        kit.Pen(self.layout, cell).box(layer.lower(), x1, y1, x2, y2)

    def pcell(self, name, params):
        return kit.variant(self.layout, name, params)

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

    def block(self, name):
        cell = self.layout.create_cell(name)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans()))
        return cell

    def clear_x(self, layer, x, y1, y2, width, limit=12.0, space=0.3):
        """Left edge of a free vertical wire near x, searched both ways in 0.05 um steps."""
        index = self.layout.layer(*kit.LAYERS[layer.lower()])
        taken = db.Region(self.top.begin_shapes_rec(index)).merged()
        for step in range(int(limit / 0.05)):
            shift = 0.05 * ((step + 1) // 2) * (1 if step % 2 else -1)
            box = db.DBox(snap(x + shift) - space, y1 - space, snap(x + shift) + width + space, y2 + space)
            if (taken & db.Region(box.to_itype(self.layout.dbu))).is_empty():
                return snap(x + shift)
        raise RuntimeError(f"no room for a {layer} wire near x {x:.2f} from y {y1:.2f} to {y2:.2f}")

    def drop(self, x, width, low, high, ends=(True, True), layer="Metal5", below="Metal4"):
        """Vertical wire from one horizontal wire (y range low) to another (high), with cuts at the ends asked."""
        cut = CUT_ABOVE[below]
        self.box(self.top, layer, x, min(low[0], high[0]), x + width, max(low[1], high[1]))
        for (y1, y2), wanted in zip((low, high), ends):
            if wanted:
                self.cuts(self.top, cut, x, y1, x + width, y2)

    def label(self, layer, name, x, y, half=0.5):
        number = kit.LAYERS[layer.lower()][0]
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
    top = {"ng": 24, "d": "s", "g": "g", "s": "vdd"}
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
        cv.box(cv.top, "Metal4", side * pmos_width / 2, bus[0], side * GP_BUS_END, bus[1])
        cv.stack(cv.top, "Metal4", "Metal5", edge - side * 2.4, bus[0], edge, bus[1])
        cv.box(cv.top, "Metal5", edge - side * 2.4, bus[0] - 0.3, edge, bus[1] + 0.3)

        # top plate down to a pad on the trunk
        cv.stack(cv.top, "Metal4", "TopMetal1", side * PAD_X[0], trunk[0], side * PAD_X[1], trunk[1])
        cv.box(cv.top, "TopMetal1", side * PAD_X[0], trunk[0], side * PAD_X[1], CC_Y + 3.0)


def neutralising(cv):
    for side, trunk in ((-1, TN_TRUNK), (1, TP_TRUNK)):
        # beside the coupling cap under the end of the g line, bottom plate down to its trunk
        cap = cv.pcell("cmim", {"w": "6.3u", "l": "6.3u"})
        cv.place(cv.top, cap, min(side * CN_X, side * (CN_X + 6.3)), CN_Y)
        tab = sorted((side * CN_X, side * (CN_X + 2.0)))
        cv.box(cv.top, "Metal5", tab[0], trunk[0], tab[1], CN_Y + 0.5)
        cv.cuts(cv.top, "Via4", tab[0], trunk[0], tab[1], trunk[1])
        riser = sorted((side * (CN_X + 4.5), side * (CN_X + 6.3)))
        cv.box(cv.top, "TopMetal1", riser[0], CN_Y + 3.0, riser[1], GATE_LINES[1])
        cv.stack(cv.top, "Metal4", "TopMetal1", riser[0], GATE_LINES[0] - 0.5, riser[1], GATE_LINES[1])


def gate_resistors(cv):
    for side, bus, rise in ((-1, GP1_BUS, 0.0), (1, GP2_BUS, GP2_BUS[0] - GP1_BUS[0])):
        # gp end on the bus, bias end on the bias line
        res = cv.pcell("rppd", {"w": "1u", "l": f"{RG_L}u"})
        x = side * RG_X - 0.5
        y = RG_Y + rise
        cv.place(cv.top, res, x, y)
        cv.stack(cv.top, "Metal1", "Metal4", x + 0.02, y + RG_L + 0.13, x + 0.98, bus[1])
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
    half = TRIM_W / 2
    cap = cv.pcell("cmim", {"w": f"{TRIM_W}u", "l": f"{TRIM_W}u"})
    cv.place(cv.top, cap, -half, TRIM_Y)
    for side in (-1, 1):
        cv.box(cv.top, "Metal5", side * (half + 0.5), TN_TRUNK[0], side * 10.0, TN_TRUNK[1])
        cv.cuts(cv.top, "Via4", side * (half + 1.0), TN_TRUNK[0], side * 10.0, TN_TRUNK[1])
        cv.stack(cv.top, "Metal4", "TopMetal1", side * 11.0, TP_TRUNK[0], side * 14.0, TP_TRUNK[1])
        cv.box(cv.top, "TopMetal1", side * (half - 0.9), TP_TRUNK[0], side * 14.0, TP_TRUNK[1])


def labels(cv):
    cv.label("Metal4", "tp", -TRUNK_HALF + 1.5, sum(TP_TRUNK) / 2)
    cv.label("Metal4", "tn", TRUNK_HALF - 1.5, sum(TN_TRUNK) / 2)
    cv.label("Metal3", "vss", 0.0, sum(VSS_STRAP) / 2)
    cv.label("TopMetal2", "vdd", 0.0, sum(VDD_STRAP) / 2)


def place_blocks(cv):
    layout = cv.layout
    centre = cv.top.dbbox()
    pins = {}
    width, _ = digitizer_size()
    for name, x, mirror in (("xdig1", -DIGITIZER_X - width, True), ("xdig2", DIGITIZER_X, False)):
        pins[name] = draw_digitizer(layout, cv.block(name), (x, DIGITIZER_Y), mirror)
    pins["xstart"] = draw_startup(layout, cv.block("xstart"), (0.0, START_Y))
    pins["xbanks"] = draw_bank_row(layout, cv.block("xbanks"), (0.0, BANK_Y))
    pins["xloop"] = draw_amplitude_loop(layout, cv.block("xloop"), (0.0, LOOP_Y))

    # outlines apart, the centre's among them
    outlines = {"centre": centre}
    outlines.update({name: layout.cell(name).dbbox() for name in pins})
    names = list(outlines)
    for i, first in enumerate(names):
        for second in names[i + 1:]:
            if outlines[first].overlaps(outlines[second]):
                raise RuntimeError(f"{first} at {outlines[first]} overlaps {second} at {outlines[second]}")
    return {block: {net: box for net, (_, box) in block_pins.items()} for block, block_pins in pins.items()}


def tank(cv, pins):
    bank, loop, start = pins["xbanks"], pins["xloop"], pins["xstart"]

    # loop and bank row up to the trunks on TopMetal2, mirrored
    for side, net, trunk in ((-1, "tp", TP_TRUNK), (1, "tn", TN_TRUNK)):
        x1, x2 = sorted((side * TANK_COLUMN[0], side * TANK_COLUMN[1]))
        pin = loop[net]
        c1, c2 = sorted((side * 8.0, pin.right if side > 0 else pin.left))
        cv.box(cv.top, "TopMetal2", min(x1, c1), pin.bottom, max(x2, c2), pin.top)
        cv.cuts(cv.top, "TopVia2", c1, pin.bottom, c2, pin.top)
        cv.box(cv.top, "TopMetal2", x1, pin.bottom, x2, trunk[1])
        line = bank[net]
        cv.cuts(cv.top, "TopVia2", x1, line.bottom, x2, line.top)
        cv.stack(cv.top, "Metal4", "TopMetal2", x1, trunk[0], x2, trunk[1])

    # kick pair to the trunks
    for side, net, trunk in ((-1, "tp", TP_TRUNK), (1, "tn", TN_TRUNK)):
        x1, x2 = sorted((side * START_TANK_COLUMN[0], side * START_TANK_COLUMN[1]))
        r1, r2 = sorted((side * START_TANK_RISER[0], side * START_TANK_RISER[1]))
        pin = start[net]
        cv.box(cv.top, "Metal4", x1, pin.bottom, x2, pin.top)
        cv.cuts(cv.top, "Via3", x1, pin.bottom, x2, pin.top)
        cv.cuts(cv.top, "Via4", x1, pin.bottom, x2, pin.top)
        cv.box(cv.top, "Metal5", x1, pin.bottom, x2, START_TANK_JOG[1])
        cv.box(cv.top, "Metal5", min(x1, r1), START_TANK_JOG[0], max(x2, r2), START_TANK_JOG[1])
        cv.box(cv.top, "Metal5", r1, START_TANK_JOG[0], r2, trunk[1])

    # digitizer inputs: the trunk runs on to the input pin and climbs inside it
    for name, side, trunk in (("xdig1", -1, TP_TRUNK), ("xdig2", 1, TN_TRUNK)):
        pin = pins[name]["in"]
        edge = pin.right if side < 0 else pin.left
        x1, x2 = sorted((side * TRUNK_HALF, edge + side * 1.7))
        cv.box(cv.top, "Metal4", x1, trunk[0], x2, trunk[1])
        m1, m2 = sorted((side * START_TANK_RISER[0], edge + side * 1.7))
        cv.box(cv.top, "Metal5", m1, trunk[0], m2, trunk[1])
        cv.cuts(cv.top, "Via4", m1, trunk[0], m2, trunk[1])
        t1, t2 = sorted((edge, edge + side * 1.7))
        cv.cuts(cv.top, "TopVia1", t1, trunk[0], t2, trunk[1])


def gates(cv, pins):
    # digitizer outputs down onto the end of the g line of their side
    for name, side in (("xdig1", -1), ("xdig2", 1)):
        out = pins[name]["out"]
        near, far = side * (DIGITIZER_X - 2.4), side * (DIGITIZER_X - 1.0)
        x1, x2 = sorted((near, far))
        y = out.center().y
        cv.box(cv.top, "Metal2", min(far, out.left), out.bottom, max(far, out.right), out.top)
        cv.stack(cv.top, "Metal2", "Metal4", x1, y - 0.6, x2, y + 0.6)
        cv.box(cv.top, "Metal4", x1, GATE_LINES[1], x2, y + 0.6)


def span(box):
    return (box.bottom, box.top)


def start_up(cv, pins):
    start = pins["xstart"]

    # gp1 and gp2 up to the ends of their buses
    # the pin is too narrow for a Via4 beside the block's own Metal5, so the column sits outward of it
    for net, side, bus in (("gp1", -1, GP1_BUS), ("gp2", 1, GP2_BUS)):
        pin = start[net]
        outward = pin.right + 0.45 if side > 0 else pin.left - 0.45
        x1, x2 = sorted((pin.left if side > 0 else pin.right, outward))
        cv.box(cv.top, "Metal4", x1, pin.bottom, x2, pin.top)
        cv.cuts(cv.top, "Via3", pin.left, pin.bottom, pin.right, pin.top)
        x = cv.clear_x("Metal5", outward - 0.6 if side > 0 else outward, pin.bottom, bus[1], 0.6, limit=0.3)
        cv.box(cv.top, "Metal5", x, pin.bottom, x + 0.6, bus[1])
        cv.cuts(cv.top, "Via4", x, pin.bottom, x + 0.6, pin.top)
        cv.cuts(cv.top, "Via4", x, bus[0], x + 0.6, bus[1])

    # bias up to the gate resistors' line, en_b up to the bridges' gate line
    bias = start["bias"]
    x = cv.clear_x("Metal5", 33.0, bias.bottom, BIAS_LINE[1], 0.6)
    cv.drop(x, 0.6, span(bias), BIAS_LINE)
    en_b = start["en_b"]
    x = cv.clear_x("Metal5", -17.1, en_b.bottom, GATE_LINES[1], 0.6)
    cv.drop(x, 0.6, span(en_b), GATE_LINES)

    # lanes to the tracks inside the block
    for net in ("vdd", "en", "kick", "bias", "pre"):
        track = start[net]
        low, high = track.left + 1.0, min(track.right, 48.0) - 1.0
        width = 1.2 if net == "vdd" else 0.5
        x = cv.clear_x("Metal5", (low + high) / 2, track.bottom, LANES[net][1], width, limit=(high - low) / 2)
        cv.drop(x, width, span(track), LANES[net])
    for net, (y1, y2) in LANES.items():
        left = -VSS_HALF if net == "vss" else min(start[net].left, -10.0)
        cv.box(cv.top, "Metal4", left, y1, COLUMNS[net][1], y2)

    # vss lane widened under the centre's vss strap, start-up vss track out to its column
    cv.box(cv.top, "Metal4", -VSS_HALF, LANES["vss"][0], VSS_HALF, VSS_STRAP[0] + 1.2)
    cv.cuts(cv.top, "Via3", -VSS_HALF, VSS_STRAP[0], VSS_HALF, VSS_STRAP[0] + 1.2)
    vss = start["vss"]
    cv.box(cv.top, "Metal4", vss.left, vss.bottom, COLUMNS["vss"][1], vss.top)
    cv.cuts(cv.top, "Via4", COLUMNS["vss"][0], vss.bottom, COLUMNS["vss"][1], vss.top)


def outer(cv, pins):
    loop, bank = pins["xloop"], pins["xbanks"]

    # loop ports down to their lanes under the block
    for net, (y1, y2) in LOOP_LANES.items():
        pin = loop[net]
        cv.drop(pin.left, pin.width(), span(pin), (y1, y2), ends=(False, True))
        cv.box(cv.top, "Metal4", min(pin.left, COLUMNS[net][0]), y1, COLUMNS[net][1], y2)

    # columns from the loop's lanes to the lanes and buses they feed
    for net, (x1, x2) in COLUMNS.items():
        ends = [y for y in (LOOP_LANES.get(net), LANES.get(net), TOP_BUSES.get(net)) if y]
        low, high = min(y[0] for y in ends), max(y[1] for y in ends)
        cv.box(cv.top, "Metal5", x1, low, x2, high)
        for y1, y2 in ends:
            cv.cuts(cv.top, "Via4", x1, y1, x2, y2)

    # bank row rails out to the columns
    for net in ("vss", "vdd"):
        rail = bank[net]
        x1, x2 = COLUMNS[net]
        cv.box(cv.top, "Metal1", rail.right, rail.bottom, x2, rail.top)
        cv.stack(cv.top, "Metal1", "Metal5", x1, rail.bottom - 0.2, x2, rail.top + 0.2)

    # buses over the digitizers, with each pin's stub
    left = min(box.left for box in pins["xdig1"].values())
    for net, (y1, y2) in TOP_BUSES.items():
        cv.box(cv.top, "Metal4", left, y1, COLUMNS[net][1], y2)
        for name in ("xdig1", "xdig2"):
            pin = pins[name][net]
            cv.drop(pin.left, pin.width(), span(pin), (y1, y2))

    # centre vdd strap up to its bus
    y1, y2 = TOP_BUSES["vdd"]
    cv.box(cv.top, "TopMetal2", -3.0, VDD_STRAP[0], 3.0, y2)
    cv.stack(cv.top, "Metal4", "TopMetal2", -3.0, y1, 3.0, y2, draw_ends=False)


def port_labels(cv, pins):
    labels(cv)
    cv.label("Metal4", "en", -100.0, sum(TOP_BUSES["en"]) / 2, half=0.2)
    pin = pins["xloop"]["amp_low"]
    cv.label("Metal5", "amp_low", pin.center().x, pin.center().y, half=0.15)
    for net, pin in pins["xbanks"].items():
        if net.startswith("therm") or net == "band":
            cv.label("Metal3", net, pin.center().x, pin.center().y, half=0.15)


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
    pins = place_blocks(cv)
    tank(cv, pins)
    gates(cv, pins)
    start_up(cv, pins)
    outer(cv, pins)
    port_labels(cv, pins)
    return cv


def main():
    kit.require_library("layout/dco_core.py")
    cv = draw_core()
    print(f"wrote {kit.write(cv.layout, 'dco_core')}")


if __name__ == "__main__":
    main()
