"""Amplitude loop of dco_core, drawn as one block on the core's vertical centre line."""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import (DRAIN_Y, STRIP_OFFSET, Pen, draw_alone, draw_fingers, microns, mos_pitch, snap,  # noqa: E402
                 with_ties)

PORTS = ["tp", "tn", "bias", "amp_low", "en", "pre", "vdd", "vss"]

# channel tracks on Metal4, stubs on Metal3 from the row above and on Metal5 from the caps and the row below
TRACK_WIDTH = 0.3
WIDE_NETS = {"vdd": 0.6, "vss": 0.6, "tail": 0.6, "bias": 0.6}
TRACK_SPACE = 0.3
STUB_WIDTH = 0.3

# Metal5 links between channels: the hold nodes and the references keep away from their neighbours, and
# pk and rf sit apart with a supply between them.
LINK_SPACE = 0.6
LINK_SPACE_WIDE = 1.8
SENSITIVE = {"pk", "rf", "vdet", "vrep", "bias", "dr"}
LINK_ORDER = ["vdd", "pk", "vss", "rf", "en"]
ROW_GAP = 1.0
TIE_REACH = 24.0
WELL_MARGIN = 1.3
WELL_GAP = 0.6


def mos(name, kind, w, l, ng, d, g, s, b):
    return dict(type="mos", name=name, kind=kind, w=w, l=l, ng=ng, d=d, g=g, s=s, b=b)


def res(name, a, c, l, bends):
    return dict(type="res", name=name, a=a, c=c, l=l, bends=bends)


def cap(name, top, bottom, size):
    return dict(type="cap", name=name, top=top, bottom=bottom, size=size)


def well(body, *items):
    return dict(type="well", body=body, items=list(items))


TIE = dict(type="tie")

# schematic devices by row; d, g, s, b as in the netlist
DETECTOR_CENTRE = [
    mos("xmd1", "n", 4, 0.13, 2, "vdd", "da", "pk", "vss"),
    mos("xmr1", "n", 4, 0.13, 2, "vdd", "dr", "rf", "vss"),
    TIE,
    mos("xmr2", "n", 4, 0.13, 2, "vdd", "dr", "rf", "vss"),
    mos("xmd2", "n", 4, 0.13, 2, "vdd", "db", "pk", "vss"),
]
DETECTOR_LEFT = [
    well("vdd", mos("xph1", "p", 4, 0.13, 2, "da", "pre_b", "vdet", "vdd")),
    mos("xnh1", "n", 2, 0.13, 1, "da", "pre", "vdet", "vss"),
    res("xrgr1", "dr", "vrep", 40.0, 3),
    res("xrgd1", "da", "vdet", 40.0, 3),
    TIE,
]
DETECTOR_RIGHT = [
    well("vdd", mos("xph2", "p", 4, 0.13, 2, "db", "pre_b", "vdet", "vdd")),
    mos("xnh2", "n", 2, 0.13, 1, "db", "pre", "vdet", "vss"),
    res("xrgr2", "dr", "vrep", 40.0, 3),
    res("xrgd2", "db", "vdet", 40.0, 3),
    TIE,
]

# caps outwards from the axis on each side; the coupling caps and their neighbours are mirror images
RIGHT_CAPS = [
    cap("xccr2", "tn", "dr", 6.0),
    cap("xccd2", "tn", "db", 6.0),
    cap("xcrep", "vdd", "vrep", 6.0),
    cap("xchold", "pk", "vss", 8.0),
    cap("xchr", "rf", "vss", 8.0),
]
LEFT_CAPS = [
    cap("xccr1", "tp", "dr", 6.0),
    cap("xccd1", "tp", "da", 6.0),
    cap("xcdet", "vdd", "vdet", 6.0),
    cap("xcdec", "vdd", "bias", 14.0),
]

ROWS = [
    # replica hold switch, follower sinks, precharge logic and the floor's replica sink
    [
        mos("xnpi", "n", 0.5, 0.13, 1, "pre_b", "pre", "vss", "vss"),
        mos("xnh3", "n", 4, 0.13, 2, "dr", "pre", "vrep", "vss"),
        well("vdd",
             mos("xppi", "p", 1, 0.13, 1, "pre_b", "pre", "vdd", "vdd"),
             mos("xph3", "p", 8, 0.13, 4, "dr", "pre_b", "vrep", "vdd")),
        mos("xnk1", "n", 0.5, 0.5, 1, "pk", "nb", "vss", "vss"),
        mos("xnkr1", "n", 0.5, 0.5, 1, "rf", "nb", "vss", "vss"),
        mos("xnk2", "n", 0.5, 0.5, 1, "pk", "nb", "vss", "vss"),
        mos("xnkr2", "n", 0.5, 0.5, 1, "rf", "nb", "vss", "vss"),
        mos("xnrep", "n", 1, 0.5, 1, "vr", "nb", "vss", "vss"),
        mos("xncl", "n", 16, 0.13, 8, "cfl", "vr", "bias", "vss"),
    ],
    # beta multiplier, start-up and enable
    [
        well("vdd",
             mos("xmei", "p", 1, 0.13, 1, "en_b", "en", "vdd", "vdd"),
             mos("xpboff", "p", 0.5, 0.13, 1, "pb", "en", "vdd", "vdd"),
             mos("xpb1", "p", 2, 0.5, 2, "pb", "pb", "vdd", "vdd"),
             mos("xpb2", "p", 2, 0.5, 2, "nb", "pb", "vdd", "vdd")),
        well("vdd",
             mos("xpsi", "p", 4, 0.13, 2, "run", "pb", "vdd", "vdd"),
             mos("xpse", "p", 2, 0.13, 1, "sx", "en_b", "vdd", "vdd"),
             mos("xpss", "p", 2, 0.13, 1, "nb", "run", "sx", "vdd")),
        mos("xnei", "n", 0.5, 0.13, 1, "en_b", "en", "vss", "vss"),
        mos("xnboff", "n", 0.5, 0.13, 1, "nb", "en_b", "vss", "vss"),
        mos("xnb1", "n", 1, 0.5, 1, "nb", "nb", "vss", "vss"),
        mos("xnb2", "n", 8, 0.5, 8, "pb", "nb", "ns", "vss"),
        res("xrs", "ns", "vss", 12.0, 1),
        mos("xnsi", "n", 0.3, 4, 1, "run", "pb", "vss", "vss"),
        mos("xnsxoff", "n", 0.5, 0.13, 1, "sx", "en_b", "vss", "vss"),
    ],
    # set point and the hold nodes' off switches
    [
        res("xrtop", "vdd", "vrep", 15.0, 1),
        well("vrep", mos("xpref", "p", 128, 0.13, 32, "vx", "vx", "vrep", "vrep")),
        mos("xnsink", "n", 2, 0.5, 2, "vx", "nb", "vss", "vss"),
        res("xrd2", "vrep", "vmid", 14.08, 1),
        res("xrd3", "vmid", "vdet", 6.32, 0),
        res("xrd4", "vdet", "vx", 19.6, 3),
        mos("xmlow", "n", 8, 0.13, 4, "vmid", "amp_low", "vdet", "vss"),
        well("vmid", mos("xmlowp", "p", 32, 0.13, 16, "vmid", "amp_low_b", "vdet", "vmid")),
        mos("xnalb", "n", 0.5, 0.13, 1, "amp_low_b", "amp_low", "vss", "vss"),
        mos("xnpkoff", "n", 0.5, 0.13, 1, "pk", "en_b", "vss", "vss"),
        mos("xnrfoff", "n", 0.5, 0.13, 1, "rf", "en_b", "vss", "vss"),
    ],
    # amplifier pair, tail, floor replica and off switches
    [
        well("vdd",
             mos("xpalb", "p", 1, 0.13, 1, "amp_low_b", "amp_low", "vdd", "vdd"),
             mos("xptoff", "p", 0.5, 0.13, 1, "tail", "en", "vdd", "vdd"),
             mos("xpt", "p", 20, 0.5, 10, "tail", "pb", "vdd", "vdd")),
        well("vdd",
             mos("xrep", "p", 4, 0.13, 2, "vr", "vr", "vdd", "vdd"),
             mos("xpcfl", "p", 16, 0.13, 8, "cfl", "pre", "vdd", "vdd"),
             mos("xmoff", "p", 2, 0.13, 1, "bias", "en", "vdd", "vdd")),
        well("tail",
             mos("xpa1", "p", 24, 0.5, 6, "f1", "pk", "tail", "tail"),
             mos("xpa2", "p", 24, 0.5, 6, "f2", "rf", "tail", "tail")),
    ],
    # amplifier's folded cascode: sinks, cascodes, their gate references and off switches
    [
        mos("xfdoff", "n", 0.5, 0.13, 1, "fd", "en_b", "vss", "vss"),
        mos("xnfd", "n", 4, 0.5, 2, "fd", "fd", "vss", "vss"),
        mos("xnf1", "n", 32, 0.5, 16, "f1", "fd", "vss", "vss"),
        mos("xnc1", "n", 24, 0.5, 12, "ld", "vcn", "f1", "vss"),
        mos("xnc2", "n", 24, 0.5, 12, "bias", "vcn", "f2", "vss"),
        mos("xnf2", "n", 32, 0.5, 16, "f2", "fd", "vss", "vss"),
        mos("xnvcn", "n", 2, 1.0, 1, "vcn", "vcn", "vss", "vss"),
        mos("xvcnoff", "n", 0.5, 0.13, 1, "vcn", "en_b", "vss", "vss"),
        mos("xnvcp", "n", 1, 0.5, 1, "vcp", "nb", "vss", "vss"),
    ],
    # amplifier's pmos mirror and cascodes, their references and off switches
    [
        well("vdd",
             mos("xpfd", "p", 2, 0.5, 2, "fd", "pb", "vdd", "vdd"),
             mos("xpvcn", "p", 2, 0.5, 2, "vcn", "pb", "vdd", "vdd"),
             mos("xpvcp", "p", 4, 1.0, 1, "vcp", "vcp", "vdd", "vdd"),
             mos("xvcpoff", "p", 0.5, 0.13, 1, "vcp", "en", "vdd", "vdd")),
        well("vdd",
             mos("xm1off", "p", 0.5, 0.13, 1, "m1", "en", "vdd", "vdd"),
             mos("xpm1", "p", 24, 0.5, 12, "m1", "ld", "vdd", "vdd")),
        well("vdd",
             mos("xpmc1", "p", 24, 0.5, 12, "ld", "vcp", "m1", "vdd"),
             mos("xldoff", "p", 0.5, 0.13, 1, "ld", "en", "vdd", "vdd")),
        well("vdd", mos("xpmc2", "p", 24, 0.5, 12, "bias", "vcp", "m2", "vdd")),
        well("vdd",
             mos("xpm2", "p", 24, 0.5, 12, "m2", "ld", "vdd", "vdd"),
             mos("xm2off", "p", 0.5, 0.13, 1, "m2", "en", "vdd", "vdd")),
    ],
]


# Every item's frame has x = 0 at its left edge and y = 0 on the row's baseline. An extent is the
# item's width and its reach above and below the baseline.

def mos_extent(item):
    finger_w = item["w"] / item["ng"]
    last = STRIP_OFFSET + item["ng"] * mos_pitch(item)
    return 1.1 + last + 0.85, finger_w + 1.15, -1.2


# a pmos group shares one well and one tie at its right end
def well_layout(item):
    """Member offsets, the tie's corner and the well box, in the group's frame."""
    offsets = []
    x = 0.0
    for member in item["items"]:
        offsets.append(x)
        x += mos_extent(member)[0] + WELL_GAP
    tap_x = x - WELL_GAP + 0.35
    finger_w = max(member["w"] / member["ng"] for member in item["items"])
    tap_y = round((finger_w - 1.0) / 2, 4)
    box = (0.6, min(-0.45, tap_y - WELL_MARGIN), tap_x + 1.0 + WELL_MARGIN,
           max(finger_w + 0.45, tap_y + 1.0 + WELL_MARGIN))
    return offsets, (tap_x, tap_y), box


def well_extent(item):
    _, _, box = well_layout(item)
    top = max([mos_extent(member)[1] for member in item["items"]] + [box[3] + 0.05])
    return box[2], top, min(-1.2, box[1] - 0.05)


def draw_mos(pen, item):
    """Gate bar and contact on the left, source strips joined above, drain strips joined below."""
    gate, strips, source_y = draw_fingers(pen, item, 1.1)
    pen.stack(*gate)
    pen.stack(strips[0], source_y)
    drain_x = strips[-1] + 0.6
    pen.box("metal1", strips[1] - 0.08, DRAIN_Y - 0.15, drain_x + 0.15, DRAIN_Y + 0.15)
    pen.stack(drain_x, DRAIN_Y)
    return [(item["g"], gate[0], gate[1], pen.reach), (item["s"], strips[0], source_y, pen.reach),
            (item["d"], drain_x, DRAIN_Y, pen.reach)]


# The tie sits WELL_MARGIN inside the well on every side, so its nBuLay lies wholly within the one that
# the deck generates under a wide well and leaves no notch (NBL.a, NBL.b).
def draw_well(pen, item):
    offsets, (tap_x, tap_y), box = well_layout(item)
    terminals = []
    for member, offset in zip(item["items"], offsets):
        if member["b"] != item["body"]:
            raise ValueError(f"{member['name']} has its body on {member['b']}, not on its well's {item['body']}")
        member_pen = pen.moved(db.DTrans(offset, 0.0))
        terminals += [(net, x + offset, y, layer) for net, x, y, layer in draw_mos(member_pen, member)]
    pen.pcell("ntap1", tap_x, tap_y, w="1u", l="1u")
    pen.box("nwell", *box)
    pen.stack(tap_x + 0.5, tap_y + 0.5)
    terminals.append((item["body"], tap_x + 0.5, tap_y + 0.5, pen.reach))
    return terminals


# LVS compares Magic's length of a bent rppd, which adds 1.18 um for each bend, so the legs are cut to
# match there. The kit's model adds only 0.73 um a bend at w = 0.5 um, so a bent resistor simulates
# 0.45 um short for each bend; xrd3 stays straight because 0.45 um is a tenth of it.
BEND_LENGTH = 1.18
LEG_PITCH = 0.68


def res_leg(item):
    return snap((item["l"] - item["bends"] * BEND_LENGTH) / (item["bends"] + 1))


def res_extent(item):
    if item["bends"] == 0:
        return 1.8, item["l"] + 0.9, -0.85
    return 1.1 + item["bends"] * LEG_PITCH, res_leg(item) + 1.3, -0.85


def draw_res(pen, item):
    """A straight rppd brings its top head down beside the body; a bent one has an odd number of bends,
    so both heads sit at the bottom, where their places are read from the PCell."""
    bends = item["bends"]
    if bends % 2 == 0 and bends > 0:
        raise ValueError(f"{item['name']} needs no bend or an odd number of them")
    variant = pen.pcell("rppd", 0.2, 0.0, w="0.5u", l=microns(res_leg(item)), b=str(bends))
    heads = sorted((shape.dbbox().center() for shape in variant.shapes(pen.layout.layer(8, 0)).each()),
                   key=lambda point: (point.x, point.y))
    if bends == 0:
        bottom, top = sorted(heads, key=lambda point: point.y)
        pen.box("metal1", top.x + 0.2, top.y - 0.15, top.x + 1.15, top.y + 0.15)
        ends = [(item["a"], bottom.x + 0.2, bottom.y), (item["c"], top.x + 1.0, top.y)]
    else:
        ends = [(item["a"], heads[0].x + 0.2, heads[0].y), (item["c"], heads[-1].x + 0.2, heads[-1].y)]
    for _, x, y in ends:
        pen.stack(x, y)
    return [(net, x, y, pen.reach) for net, x, y in ends]


def draw_cap(pen, item, line_top):
    """MIM at x = 0.6 on the baseline; the top plate runs up to the tank line or down to a Metal5 pad."""
    size = item["size"]
    pen.pcell("cmim", 0.6, 0.0, w=microns(size), l=microns(size))
    terminals = [(item["bottom"], 0.6 + size / 2, -0.45, "metal5")]
    if item["top"] in ("tp", "tn"):
        pen.box("topmetal1", 1.08, size - 1.0, 0.12 + size, line_top)
    else:
        pen.box("topmetal1", 1.28, 1.0, 2.92, -2.22)
        pen.square("topvia1", 2.1, -1.4, 0.42)
        pen.square("metal5", 2.1, -1.4, 0.62)
        terminals.append((item["top"], 2.1, -1.4, "metal5"))
    return terminals


def draw_tie(pen, item):
    pen.pcell("ptap1", 0.0, 0.0, w="1u", l="1u")
    pen.stack(0.5, 0.5)
    return [("vss", 0.5, 0.5, pen.reach)]


def extent(item):
    if item["type"] == "mos":
        return mos_extent(item)
    if item["type"] == "res":
        return res_extent(item)
    if item["type"] == "well":
        return well_extent(item)
    return 1.0, 1.0, 0.0


def item_nets(item):
    if item["type"] == "mos":
        return [item["g"], item["s"], item["d"]]
    if item["type"] == "well":
        return [net for member in item["items"] for net in item_nets(member)] + [item["body"]]
    if item["type"] == "res":
        return [item["a"], item["c"]]
    return ["vss"]


def draw(pen, item):
    if item["type"] == "mos" and item["kind"] == "p":
        raise ValueError(f"{item['name']} must be placed in a well group")
    return {"mos": draw_mos, "res": draw_res, "tie": draw_tie, "well": draw_well}[item["type"]](pen, item)


class Block:
    def __init__(self, layout, cell, origin):
        self.pen = Pen(layout, cell, db.DTrans(origin[0], origin[1]))
        self.channels = []
        self.pending = []
        self.right = 0.0
        self.left = 0.0

    def place_row(self, placements, top, up=False):
        """placements: (item, x of its left edge, mirror); returns the row's bottom.

        A row's stubs run down to the channel below it on Metal3, or with up set, to the channel above on
        Metal5.
        """
        reach = "metal5" if up else "metal3"
        height = max(extent(item)[1] for item, _, _ in placements)
        base = top - height
        for item, x, mirror in placements:
            width = extent(item)[0]
            # a mirrored item is the image of the same placement on the left of the axis
            local = db.DTrans(0.0, base) * (db.DTrans.M90 if mirror else db.DTrans()) * db.DTrans(x, 0.0)
            span = (-x - width, -x) if mirror else (x, x + width)
            self.left = min(self.left, span[0])
            self.right = max(self.right, span[1])
            pen = self.pen.moved(local, reach)
            for net, tx, ty, layer in draw(pen, item):
                point = local * db.DPoint(tx, ty)
                self.pending.append((net, point.x, point.y, layer))
        if up:
            self.channels[-1]["stubs"].extend(self.pending)
            self.pending = []
        return base + min(extent(item)[2] for item, _, _ in placements)

    def channel(self, top, extra_nets=(), first=(), shared=None):
        """Tracks below top for every net in the pending stubs; returns the channel's bottom.

        Nets in first take the top tracks in that order; shared maps a net to one whose track it also
        uses, for two nets that sit wholly on either side of the axis.
        """
        shared = shared or {}
        nets = list(first)
        for net, *_ in self.pending:
            if net not in nets:
                nets.append(net)
        for net in extra_nets:
            if net not in nets:
                nets.append(net)
        tracks = {}
        y = top
        for net in nets:
            if net in shared:
                continue
            width = WIDE_NETS.get(net, TRACK_WIDTH)
            tracks[net] = y - width / 2
            y -= width + TRACK_SPACE
        for net, partner in shared.items():
            tracks[net] = tracks[partner]
        self.channels.append(dict(tracks=tracks, stubs=list(self.pending), shared=shared))
        self.pending = []
        return y

    def stub(self, net, x, y, layer, track_y):
        half = STUB_WIDTH / 2
        self.pen.box(layer, x - half, min(y, track_y) - half, x + half, max(y, track_y) + half)
        self.pen.cut("via3" if layer == "metal3" else "via4", x, track_y)

    def wire(self, links):
        """Draws stubs and tracks; nets in several channels or ports meet on Metal5 links beside the rows.

        A link goes to the side where most of its net's stubs are, except those in LINK_ORDER, which go
        right in that order.
        """
        counts = {}
        stub_x = {}
        for channel in self.channels:
            for net in channel["tracks"]:
                counts[net] = counts.get(net, 0) + 1
            for net, x, *_ in channel["stubs"]:
                stub_x.setdefault(net, []).append(x)
        linked = [net for net in LINK_ORDER if net in counts]
        linked += [net for net in counts if (counts[net] > 1 or net in links) and net not in linked]
        link_x = {}
        edges = {1: self.right + 1.0, -1: self.left - 1.0}
        for net in linked:
            side = 1 if net in LINK_ORDER or sum(stub_x[net]) >= 0 else -1
            width = WIDE_NETS.get(net, TRACK_WIDTH)
            space = LINK_SPACE_WIDE if net in SENSITIVE else LINK_SPACE
            edges[side] += side * (space - LINK_SPACE)
            link_x[net] = edges[side] + side * width / 2
            edges[side] += side * (width + space)
        spans = {}
        for channel in self.channels:
            reach = {}
            for net, sx, sy, layer in channel["stubs"]:
                track_y = channel["tracks"][net]
                self.stub(net, sx, sy, layer, track_y)
                reach.setdefault(net, []).append(sx)

            # two nets on one track get mirror images of the same length, so they cross the same stubs
            for net, partner in channel["shared"].items():
                here, there = reach[net], reach[partner]
                reach[net], reach[partner] = here + [-x for x in there], there + [-x for x in here]
                if max(reach[partner]) + 1.0 > min(reach[net]) and max(reach[net]) + 1.0 > min(reach[partner]):
                    raise RuntimeError(f"{net} and {partner} overlap on their shared track")
            for net, track_y in channel["tracks"].items():
                xs = reach.get(net, [])
                if net in link_x:
                    xs = xs + [link_x[net]]
                    self.pen.cut("via4", link_x[net], track_y)
                    spans.setdefault(net, []).append(track_y)
                if not xs:
                    raise RuntimeError(f"net {net} has a track but nothing on it")
                half = WIDE_NETS.get(net, TRACK_WIDTH) / 2
                x1, x2 = min(xs) - 0.25, max(xs) + 0.25
                if x2 - x1 < 1.0:
                    x2 = x1 + 1.0
                self.pen.box("metal4", x1, track_y - half, x2, track_y + half)
        return link_x, spans


def draw_amplitude_loop(layout, cell, origin=(0.0, 0.0)):
    """draw_amplitude_loop(layout, cell, origin=(x, y)) -> {pin: (layer, DBox)}, in um.

    origin is on the block's vertical axis at the top edge of the tp and tn lines, which are TopMetal1 on
    the left and right of the axis; the block grows downwards from there, with only the decoupling cap
    above. The other ports are Metal5 wire ends on the block's bottom edge, beside the rows.
    """
    block = Block(layout, cell, origin)
    pen = block.pen
    pins = {}

    # tank lines and caps, mirrored about the axis
    line = (-2.0, 0.0)
    cap_bottom = line[0] - 1.5 - 6.0
    for caps, mirror in ((RIGHT_CAPS, False), (LEFT_CAPS, True)):
        x = 0.5
        for item in caps:
            local = db.DTrans(0.0, cap_bottom) * (db.DTrans.M90 if mirror else db.DTrans()) * db.DTrans(x, 0.0)
            cap_pen = pen.moved(local)
            for net, tx, ty, layer in draw_cap(cap_pen, item, line[1] - cap_bottom):
                point = local * db.DPoint(tx, ty)
                block.pending.append((net, point.x, point.y, layer))
            width = item["size"] + 1.2
            block.left = min(block.left, -x - width if mirror else x)
            block.right = max(block.right, x + width if not mirror else -x)
            if item["top"] == "tn":
                line_end = x + 0.6 + item["size"]
            x += width + 1.0
    for name, x1, x2 in (("tp", -line_end, -1.2), ("tn", 1.2, line_end)):
        pen.box("topmetal1", x1, line[0], x2, line[1])
        pins[name] = ("topmetal1", db.DBox(x1, line[0], x2, line[1]))
    top = cap_bottom - 3.4

    # detectors: followers and replica as translated copies on the axis, gate networks mirrored
    widths = [extent(item)[0] for item in DETECTOR_CENTRE]
    total = sum(widths) + ROW_GAP * (len(widths) - 1)
    placements = []
    x = snap(-total / 2)
    for item, width in zip(DETECTOR_CENTRE, widths):
        placements.append((item, x, False))
        x += width + ROW_GAP
    for items, mirror in ((DETECTOR_LEFT, False), (DETECTOR_RIGHT, True)):
        x = snap(-total / 2)
        for item in items:
            width = extent(item)[0]
            x -= ROW_GAP + width
            placements.append((item, x, mirror))
    bottom = block.place_row(placements, top)

    # da and db share the top track as mirror images over a vss track; rf and pk take vdd between them
    # and keep off the replica gate dr
    top = block.channel(bottom - 0.8, first=("da", "vss", "rf", "vdd", "pk", "vdet"), shared={"db": "da"}) - 1.2

    # remaining rows in pairs about a shared channel, each row centred on the axis
    for upper, lower in zip(ROWS[0::2], ROWS[1::2]):
        rows = []
        for row in (upper, lower):
            items = with_ties(row, lambda item: extent(item)[0] + ROW_GAP, TIE_REACH, TIE)
            widths = [extent(item)[0] for item in items]
            total = sum(widths) + ROW_GAP * (len(widths) - 1)
            placements = []
            x = snap(-total / 2)
            for item, width in zip(items, widths):
                placements.append((item, x, False))
                x += width + ROW_GAP
            rows.append(placements)
        bottom = block.place_row(rows[0], top)
        lower_nets = [net for item, _, _ in rows[1] for net in item_nets(item)]
        present = set(lower_nets) | {net for net, *_ in block.pending}
        first = [net for net in ("ld", "pk", "vss", "rf", "bias") if net in present]
        top = block.channel(bottom - 0.8, lower_nets, first=first) - 0.8
        bottom = block.place_row(rows[1], top, up=True)
        top = bottom - 1.5

    block_bottom = top + 0.5

    # wiring, then the ports on the bottom edge
    link_x, spans = block.wire([name for name in PORTS if name not in ("tp", "tn")])
    for net, x in link_x.items():
        half = WIDE_NETS.get(net, TRACK_WIDTH) / 2
        ys = spans[net]
        y1 = block_bottom if net in PORTS else min(ys) - 0.25
        pen.box("metal5", x - half, y1, x + half, max(ys) + 0.25)
        if net in PORTS:
            pins[net] = ("metal5", db.DBox(x - half, block_bottom, x + half, block_bottom + 1.0))

    shift = db.DVector(origin[0], origin[1])
    return {name: (layer, box.moved(shift)) for name, (layer, box) in pins.items()}


def main():
    draw_alone("dco_amplitude_loop", draw_amplitude_loop, PORTS)


if __name__ == "__main__":
    main()
