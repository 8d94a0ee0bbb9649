"""Start sequence of dco_core, drawn as one block with the kick devices mirrored about its centre line."""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import (DRAIN_Y, STRIP_OFFSET, Pen, draw_alone, draw_fingers, microns, mos_pitch,  # noqa: E402
                 with_ties)

PORTS = ["en", "tp", "tn", "bias", "gp1", "gp2", "kick", "en_b", "pre", "vdd", "vss"]

DEVICE_X = 1.1

# rows and channel, y from the block's bottom edge
NMOS_BASE = 9.6
ROW_GAP = 1.0
CHANNEL_GAP = 1.6
TRACK_WIDTH = 0.3
WIDE_NETS = {"vdd": 0.6, "vss": 0.6}
TRACK_SPACE = 0.3
STUB_WIDTH = 0.3
TIE_REACH = 20.0
WELL_MARGIN = 1.4
KICK_GAP = 2.0
SOURCE_STEP = 3
RESISTOR_GAP = 3.0


def mos(name, kind, w, l, ng, d, g, s, pin=None):
    return dict(type="mos", name=name, kind=kind, w=w, l=l, ng=ng, d=d, g=g, s=s, pin=pin)


TIE = dict(type="tie")
WELL_TIE = dict(type="well_tie")
HOLD_RESISTOR = dict(type="res", name="xrh", a="dtop", c="dh", l=20.0)
HOLD_CAP = dict(type="cap", name="xch", top="dh", bottom="vss", size=9.0)

# pmos logic in one well, bodies on vdd
PMOS_ROW = [
    WELL_TIE,
    mos("xmpb", "p", 4, 0.13, 2, "en_b", "en", "vdd"),
    mos("xmpl", "p", 1, 0.5, 1, "det", "bias", "vdd"),
    mos("xmpl2", "p", 1, 0.13, 1, "det_b", "det", "vdd"),
    mos("xmpy1", "p", 1, 0.13, 1, "rel", "det_b", "vdd"),
    mos("xmpy2", "p", 1, 0.13, 1, "rel", "hold_b", "vdd"),
    mos("xmpk1", "p", 1, 0.13, 1, "k0", "en", "vdd"),
    mos("xmpk2", "p", 1, 0.13, 1, "k0", "rel", "vdd"),
    mos("xmp3", "p", 2, 0.13, 1, "k1", "k0", "vdd"),
    WELL_TIE,
    mos("xmp4", "p", 8, 0.13, 4, "kick", "k1", "vdd"),
    mos("xmph", "p", 1, 0.13, 1, "dtop", "k0", "vdd"),
    mos("xmpi", "p", 1, 0.13, 1, "hold_b", "dh", "vdd"),
    mos("xmpp1", "p", 1, 0.13, 1, "p0", "en", "vdd"),
    mos("xmpp2", "p", 1, 0.13, 1, "p0", "hold_b", "vdd"),
    mos("xmpp3", "p", 4, 0.13, 2, "pre", "p0", "vdd"),
    WELL_TIE,
]

# nmos logic, hold delay and precharge switch, bodies on vss
NMOS_ROW = [
    mos("xmnb", "n", 2, 0.13, 1, "en_b", "en", "vss"),
    mos("xmnl", "n", 2, 0.13, 1, "det", "bias", "vss"),
    mos("xmnl2", "n", 0.5, 0.13, 1, "det_b", "det", "vss"),
    mos("xmny1", "n", 1, 0.13, 1, "rel", "det_b", "ry"),
    mos("xmny2", "n", 1, 0.13, 1, "ry", "hold_b", "vss"),
    mos("xmnk1", "n", 1, 0.13, 1, "k0", "en", "kx"),
    mos("xmnk2", "n", 1, 0.13, 1, "kx", "rel", "vss"),
    mos("xmn3", "n", 1, 0.13, 1, "k1", "k0", "vss"),
    mos("xmn4", "n", 4, 0.13, 2, "kick", "k1", "vss"),
    HOLD_CAP,
    mos("xmnh", "n", 2, 0.13, 1, "dh", "k0", "vss"),
    mos("xmni", "n", 0.5, 0.13, 1, "hold_b", "dh", "vss"),
    mos("xmnp1", "n", 1, 0.13, 1, "p0", "en", "px"),
    mos("xmnp2", "n", 1, 0.13, 1, "px", "hold_b", "vss"),
    mos("xmnp3", "n", 2, 0.13, 1, "pre", "p0", "vss"),
    mos("xmnpre", "n", 8, 0.13, 4, "bias", "pre", "vss"),
]

# outwards from the logic on the right; the left side is the same drawing mirrored
RIGHT_SIDE = [
    TIE,
    mos("xmnh2", "n", 4, 0.13, 2, "gp2", "pre", "bias", pin="gp2"),
    TIE,
    mos("xmk", "n", 40, 0.13, 20, "tn", "kick", "vss", pin="tn"),
    TIE,
]
LEFT_SIDE = [
    TIE,
    mos("xmnh1", "n", 4, 0.13, 2, "gp1", "pre", "bias", pin="gp1"),
    TIE,
    mos("xmkt", "n", 40, 0.13, 20, "tp", "vss", "vss", pin="tp"),
    TIE,
]


# item geometry: x = 0 at the item's left edge, y = 0 on the row's baseline, and the channel lies at
# negative y; terminals are (net, x, y) points on Metal1, or (net, x, y, metal) where already higher

def width(item):
    if item["type"] == "mos":
        return DEVICE_X + STRIP_OFFSET + item["ng"] * mos_pitch(item) + 0.85
    if item["type"] == "res":
        return item["l"] + 1.6
    if item["type"] == "cap":
        return item["size"] + 1.2
    return 1.0


def draw_mos(pen, item):
    """Gate bar and contact on the left, sources joined away from the channel, drains towards it."""
    gate, strips, source_y = draw_fingers(pen, item, DEVICE_X)
    drains = strips[1::2]
    terminals = [(item["g"], gate[0], gate[1])] + [(item["s"], x, source_y) for x in strips[0::2][::SOURCE_STEP]]
    if item["pin"]:
        # the drain is a port: a Metal3 bus along the drain strips
        x1, x2 = drains[0] - 0.3, drains[-1] + 0.3
        pen.box("metal1", x1, DRAIN_Y - 0.15, x2, DRAIN_Y + 0.15)
        pen.box("metal2", x1, DRAIN_Y - 0.2, x2, DRAIN_Y + 0.2)
        pen.box("metal3", x1, DRAIN_Y - 0.2, x2, DRAIN_Y + 0.2)
        for x in drains:
            pen.cut("via1", x, DRAIN_Y)
            pen.cut("via2", x, DRAIN_Y)
        return terminals, (x1, DRAIN_Y - 0.2, x2, DRAIN_Y + 0.2)
    drain_x = strips[-1] + 0.6
    pen.box("metal1", drains[0] - 0.08, DRAIN_Y - 0.15, drain_x + 0.15, DRAIN_Y + 0.15)
    terminals.append((item["d"], drain_x, DRAIN_Y))
    return terminals, None


# A straight resistor, laid along the row, extracts at exactly the schematic's length; a bent one cannot
# match both the LVS length (Magic adds about 1.18 um a bend) and the kit's model (0.727 um a bend).
def draw_res(pen, item):
    length = item["l"]
    pen.moved(db.DTrans(3, False, 0.8, 0.5)).pcell("rppd", 0.0, 0.0, w="0.5u", l=microns(length), b="0")
    return [(item["a"], 0.52, 0.25), (item["c"], length + 1.08, 0.25)], None


def draw_cap(pen, item):
    """Top plate out through TopVia1 below the cap, bottom plate (Metal5) taken from its lower edge."""
    size = item["size"]
    x = 0.6
    pen.pcell("cmim", x, 0.0, w=microns(size), l=microns(size))
    via_y = -1.4
    pen.box("topmetal1", x + 0.68, via_y - 0.82, x + 2.32, 1.0)
    pen.square("topvia1", x + 1.5, via_y, 0.42)
    pen.square("metal5", x + 1.5, via_y, 0.62)
    return [(item["top"], x + 1.5, via_y, "metal5"), (item["bottom"], x + size - 1.0, -0.45, "metal5")], None


def draw_tie(pen, item):
    pen.pcell("ptap1" if item["type"] == "tie" else "ntap1", 0.0, 0.0, w="1u", l="1u")
    return [("vss" if item["type"] == "tie" else "vdd", 0.5, 0.5)], None


def draw(pen, item):
    return {"mos": draw_mos, "res": draw_res, "cap": draw_cap, "tie": draw_tie, "well_tie": draw_tie}[item["type"]](
        pen, item)


def row_width(items):
    return sum(width(item) for item in items) + ROW_GAP * (len(items) - 1)


class Block:
    def __init__(self, layout, cell, origin):
        self.pen = Pen(layout, cell, db.DTrans(origin[0], origin[1]))
        self.stubs = []
        self.pins = {}

    def place(self, items, row, x, metal, mirror=False):
        """Draws items left to right from x in a row frame, with stubs on metal; mirror draws the image."""
        for item in items:
            local = row * (db.DTrans.M90 if mirror else db.DTrans()) * db.DTrans(x, 0.0)
            terminals, pin = draw(self.pen.moved(local), item)
            for terminal in terminals:
                net, tx, ty = terminal[:3]
                point = local * db.DPoint(tx, ty)
                if len(terminal) == 3:
                    self.pen.stack(point.x, point.y, metal)
                elif terminal[3] != metal:
                    raise ValueError(f"{item['name']} has its {net} terminal on {terminal[3]}, not on {metal}")
                self.stubs.append((net, point.x, point.y, metal))
            if pin:
                self.pins[item["pin"]] = ("metal3", local * db.DBox(*pin))
            x += width(item) + ROW_GAP

    def channel(self, nets, bottom):
        """One track a net, stacked upwards from bottom; returns the channel's top."""
        self.tracks = {}
        y = bottom
        for net in nets:
            size = WIDE_NETS.get(net, TRACK_WIDTH)
            self.tracks[net] = (y + size / 2, size)
            y += size + TRACK_SPACE
        return y - TRACK_SPACE

    def wire(self):
        reach = {}
        half = STUB_WIDTH / 2
        for net, x, y, layer in self.stubs:
            track_y, _ = self.tracks[net]
            self.pen.box(layer, x - half, min(y, track_y) - half, x + half, max(y, track_y) + half)
            self.pen.cut("via3" if layer == "metal3" else "via4", x, track_y)
            reach.setdefault(net, []).append(x)
        for net, (track_y, size) in self.tracks.items():
            x1, x2 = min(reach[net]) - 0.25, max(reach[net]) + 0.25
            if x2 - x1 < 1.0:
                x2 = x1 + 1.0
            self.pen.box("metal4", x1, track_y - size / 2, x2, track_y + size / 2)
            if net in PORTS:
                self.pins[net] = ("metal4", db.DBox(x1, track_y - size / 2, x2, track_y + size / 2))


def channel_nets(items):
    nets = []
    for item in items:
        if item["type"] == "mos":
            found = [item["g"], item["s"]] + ([] if item["pin"] else [item["d"]])
        elif item["type"] == "res":
            found = [item["a"], item["c"]]
        elif item["type"] == "cap":
            found = [item["top"], item["bottom"]]
        else:
            found = ["vss" if item["type"] == "tie" else "vdd"]
        nets += [net for net in found if net not in nets]
    return nets


def draw_startup(layout, cell, origin=(0.0, 0.0)):
    """draw_startup(layout, cell, origin=(x, y)) -> {pin: (layer, DBox)}, in um.

    The block's centre line is x = origin x and its bottom edge is at origin y. xmk (tn) sits right of
    the centre line and xmkt (tp) is its mirror image on the left, with xmnh2 (gp2) and xmnh1 (gp1)
    between them and the logic. tp, tn, gp1 and gp2 are Metal3 buses on those drains; the other
    ports are Metal4 tracks in the channel between the nmos and the pmos rows.
    """
    block = Block(layout, cell, origin)
    logic = with_ties(NMOS_ROW, lambda item: width(item) + ROW_GAP, TIE_REACH, TIE)
    nets = channel_nets(logic + RIGHT_SIDE + LEFT_SIDE + [HOLD_RESISTOR] + PMOS_ROW)
    channel_bottom = NMOS_BASE + CHANNEL_GAP
    pmos_base = block.channel(nets, channel_bottom) + CHANNEL_GAP

    # nmos row, mirrored about its baseline so that the channel lies above it
    nmos_row = db.DTrans(0.0, NMOS_BASE) * db.DTrans.M0
    half = row_width(logic) / 2
    block.place(logic, nmos_row, -half, "metal5")
    block.place(RIGHT_SIDE, nmos_row, half + KICK_GAP, "metal5")
    block.place(LEFT_SIDE, nmos_row, half + KICK_GAP, "metal5", mirror=True)

    # pmos row above the channel, with its stubs on Metal3 so that they never meet the nmos row's: the
    # hold resistor, then every pmos in one well
    pmos_row = db.DTrans(0.0, pmos_base)
    well_width = row_width(PMOS_ROW)
    well_left = (width(HOLD_RESISTOR) + RESISTOR_GAP - well_width) / 2
    block.place([HOLD_RESISTOR], pmos_row, well_left - RESISTOR_GAP - width(HOLD_RESISTOR), "metal3")
    block.place(PMOS_ROW, pmos_row, well_left, "metal3")
    finger_w = max(item["w"] / item["ng"] for item in PMOS_ROW if item["type"] == "mos")
    block.pen.box("nwell", well_left - WELL_MARGIN, pmos_base - WELL_MARGIN,
                  well_left + well_width + WELL_MARGIN, pmos_base + max(finger_w + 0.31, 1.0 + WELL_MARGIN))

    block.wire()
    shift = db.DVector(origin[0], origin[1])
    return {name: (layer, box.moved(shift)) for name, (layer, box) in block.pins.items()}


def main():
    draw_alone("dco_startup", draw_startup, PORTS, longest=2.0)


if __name__ == "__main__":
    main()
