"""Digitizer of dco_core, drawn as one block that the core places twice as mirror images."""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import NullPen, Pen, draw_alone  # noqa: E402


# finger geometry of the kit's nmos and pmos PCells at l = 0.13 um
FINGER_PITCH = 0.51
FIRST_STRIP = 0.15
FIRST_GATE = 0.34

# row geometry, in um from the device edge on the rail side
RAIL = (-2.2, -1.3)
TAP_Y = -2.25
SOURCE_BUS = -0.75
WELL_EDGE = -3.5
WELL_END = 1.3
TRACK = 0.51
SLOT = 1.9
GAP = 0.6
COLUMNS = {"s": 0.25, "d": 0.8, "g": 1.35}

# floor plan, bottom to top: logic row, coupling caps with the gate row beside them, fast row, bias row
# The caps' top edges line up under the fast row. in runs down the inner edge to the tank trunks' height,
# so out lands near the core's gate lines.
COUPLING_P = (2.6, 18.5)
COUPLING_N = (22.9, 12.2)
PLATE_MARGIN = 0.6
IN_PIN = (12.5, 20.0)
IN_WIDTH = 2.0
GATE_ROW_X = 38.2
GP_BRIDGE = (37.0, 37.6)
GN_STACK_X = 36.2
SPINE_PITCH = 0.8
SUPPLY_WIDTH = 1.2
VIA1_METAL1 = 0.33


class Frame:
    """Local frame of one half row: origin on the device edge at the rail side, y pointing away from the rail."""

    def __init__(self, pen, x0, y0, sign):
        self.pen = pen
        self.x0 = x0
        self.y0 = y0
        self.sign = sign

    def y(self, local):
        return self.y0 + self.sign * local

    def box(self, name, x1, y1, x2, y2):
        self.pen.box(name, self.x0 + x1, self.y(y1), self.x0 + x2, self.y(y2))

    def via1(self, x, y):
        self.pen.via1(self.x0 + x, self.y(y), metal1_width=VIA1_METAL1)

    def pcell(self, name, placement, **params):
        frame = db.DTrans(0, self.sign < 0, self.x0, self.y0)
        return self.pen.place(name, frame * placement, **params)


# finger width as the PCell draws it, on the 5 nm grid
def finger(item):
    return round(item["w"] / item.get("ng", 1) / 0.005) * 0.005


# mos with its sources, drains and gates each collected on a Metal2 bus
def mos(frame, kind, item, rail):
    ng = item.get("ng", 1)
    frame.pcell(kind, db.DTrans(), w=f"{item['w']}u", l="0.13u", ng=str(ng))
    height = finger(item)
    width = ng * FINGER_PITCH + 0.3
    slot = item.get("slot", max(width, SLOT))
    nets = {"d": item["d"], "g": item["g"], "s": item["s"]}
    if nets["d"] == rail:
        nets["d"], nets["s"] = nets["s"], nets["d"]
    terminals = []

    def columns(role):
        return [(nets[role], frame.x0 + x) for x in item.get(role + "_cols", [COLUMNS[role]])]

    # sources
    for strip in range(0, ng + 1, 2):
        centre = FIRST_STRIP + strip * FINGER_PITCH
        if nets["s"] == rail:
            frame.box("metal1", centre - 0.08, RAIL[1] - 0.05, centre + 0.08, 0.0)
        else:
            frame.box("metal1", centre - 0.08, SOURCE_BUS - 0.2, centre + 0.08, 0.0)
            frame.via1(centre, SOURCE_BUS)
    if nets["s"] != rail:
        frame.box("metal2", 0.0, SOURCE_BUS - 0.15, slot, SOURCE_BUS + 0.15)
        terminals += [(net, x, frame.y(SOURCE_BUS)) for net, x in columns("s")]

    # drains
    middle = round(height * 100) / 200
    for strip in range(1, ng + 1, 2):
        frame.via1(FIRST_STRIP + strip * FINGER_PITCH, middle)
    frame.box("metal2", 0.0, middle - 0.15, slot, middle + 0.15)
    terminals += [(net, x, frame.y(middle)) for net, x in columns("d")]

    # gate bar beyond the far end of the fingers
    bar = max(height + 0.18, middle + 0.4)
    gates = [FIRST_GATE + index * FINGER_PITCH for index in range(ng)]
    left, right = gates[0] - 0.085, gates[-1] + 0.215
    frame.box("gatpoly", left, bar, right, bar + 0.32)
    for index, gate in enumerate(gates):
        frame.box("gatpoly", gate, height, gate + 0.13, bar)
        centre = gate + 0.065
        frame.box("cont", centre - 0.08, bar + 0.08, centre + 0.08, bar + 0.24)
        if index % 2 == 0:
            frame.via1(centre, bar + 0.16)
    frame.box("metal1", left, bar + 0.03, right, bar + 0.29)
    frame.box("metal2", 0.0, bar + 0.01, slot, bar + 0.31)
    terminals += [(net, x, frame.y(bar + 0.16)) for net, x in columns("g")]
    return slot, bar + 0.32, terminals


# rppd lying along the row, ends at the left for a bent one
def resistor(frame, item):
    length = item["l"]
    bends = item.get("b", 0)
    if bends == 0:
        height = 0.9
        placement = db.DTrans(0.61, 0.7) * db.DTrans.R270
        first = 0.33 + item.get("inset", 0.0)
        ends = [(0.33, 0.45, first), (length + 0.89, 0.45, length + 0.89)]
    else:
        height = 0.9 + bends * 0.68
        placement = db.DTrans(0.61, height - 0.2) * db.DTrans.R270
        ends = [(0.33, height - 0.45, 0.33), (0.33, 0.45, 1.0)]
    frame.pcell("rppd", placement, w="0.5u", l=f"{length}u", b=str(bends))
    terminals = []
    for net, (x, y, column) in zip(item["nets"], ends):
        frame.via1(x, y)
        frame.box("metal2", min(x, column) - 0.2, y - 0.2, max(x, column) + 0.2, y + 0.2)
        terminals.append((net, frame.x0 + column, frame.y(y)))
    return Row.width(item), height, terminals


class Row:
    """Two half rows, nmos below on vss and pmos above on vdd, with a channel of Metal2 tracks between them.

    Every terminal rises on Metal3 to its net's track, or to a cap's bottom plate for a net in plates.
    A net in links has no track and is joined on Metal2 at its terminals' own height.
    """

    def __init__(self, name, x0, y0, bottom, top, tracks, plates=None, links=()):
        self.name = name
        self.x0 = x0
        self.y0 = y0
        self.bottom = bottom
        self.top = top
        self.tracks = tracks
        self.plates = plates or {}
        self.links = links
        self.track_y = {}
        self.terminals = []
        self.extent = {}
        self.rails = {}
        self.right = x0
        self.tap_top = y0
        self.top_y = y0

    def place(self, items):
        x = self.x0
        placed = []
        for item in items:
            x = item.get("x", x)
            placed.append((x, item))
            x += self.width(item) + GAP
        self.right = max(self.right, x - GAP)
        return placed

    @staticmethod
    def width(item):
        if item["kind"] == "tap":
            return 1.0
        if item["kind"] == "res":
            return item["l"] + (1.31 if item.get("b", 0) else 1.22)
        ng = item.get("ng", 1)
        return item.get("slot", max(ng * FINGER_PITCH + 0.3, SLOT))

    def half(self, pen, frame_y, sign, items, kind, rail):
        heights = []
        wells = []
        for x, item in self.place(items):
            frame = Frame(pen, x, frame_y, sign)
            if item["kind"] == "tap":
                frame.pcell("ptap1" if kind == "nmos" else "ntap1", db.DTrans(0.0, TAP_Y), w="1u", l="1u")
                if sign < 0:
                    wells.append((x, x + 1.0))
            elif item["kind"] == "res":
                _, height, terminals = resistor(frame, item)
                heights.append(height)
                self.terminals += terminals
            else:
                _, height, terminals = mos(frame, kind, item, rail)
                heights.append(height)
                self.terminals += terminals
                if kind == "pmos":
                    wells.append((x, x + self.width(item)))
        return heights, wells

    def draw(self, pen):
        bottom_y = self.y0 + 2.25
        heights, _ = self.half(pen, bottom_y, 1, self.bottom, "nmos", "vss")
        channel = bottom_y + max(heights) + 0.45
        for index, net in enumerate(self.tracks):
            self.track_y[net] = channel + index * TRACK
        last = channel + (len(self.tracks) - 1) * TRACK
        top_height = max(self.height(item) for item in self.top if item["kind"] != "tap")
        top_y = last + 0.45 + top_height
        _, wells = self.half(pen, top_y, -1, self.top, "pmos", "vdd")
        self.rails = {"vss": self.y0 + 2.25 + sum(RAIL) / 2, "vdd": top_y - sum(RAIL) / 2}
        self.tap_top = top_y - TAP_Y
        self.top_y = top_y - WELL_EDGE

        # wells over each run of pmos and ntaps
        runs = []
        for left, right in sorted(wells):
            if runs and left - runs[-1][1] < GAP + 0.01:
                runs[-1][1] = right
            else:
                runs.append([left, right])
        # The kit's deck grows a buried layer inside wide wells, so every ntap sits 1.3 um inside the well
        # to keep its own buried layer within that one (NBL.a). One pSD spans each run, because the
        # PCells' own pSD leaves gaps under 0.31 um between neighbours (pSD.b).
        for left, right in runs:
            pen.box("nwell", left - WELL_END, top_y - WELL_EDGE, right + WELL_END, top_y - top_height - 0.31)
            pen.box("psd", left, top_y + 0.3, right, top_y - top_height + 0.2)

        # terminals up or down to their tracks, or to a plate
        columns = []
        for net, x, y in self.terminals:
            if net in self.links:
                continue
            if net in self.plates:
                end, edge = self.plates[net]
                plate_stack(pen, x, end, edge)
            else:
                end = self.track_y[net]
                pen.cut("via2", x, end)
                low, high = self.extent.get(net, (x, x))
                self.extent[net] = (min(low, x), max(high, x))
            pen.cut("via2", x, y)
            pen.box("metal3", x - 0.15, min(y, end) - 0.15, x + 0.15, max(y, end) + 0.15)
            columns.append((x, min(y, end), max(y, end), net))
        check_columns(self.name, columns)

        # linked ends side by side
        for net in self.links:
            ends = [(x, y) for name, x, y in self.terminals if name == net]
            if len(ends) < 2 or len({round(y, 3) for _, y in ends}) > 1:
                raise RuntimeError(f"{self.name}: linked net {net} needs two or more ends at one height")
            xs = [x for x, _ in ends]
            y = ends[0][1]
            pen.box("metal2", min(xs) - 0.2, y - 0.2, max(xs) + 0.2, y + 0.2)

    @staticmethod
    def height(item):
        if item["kind"] == "res":
            return 0.9 + item.get("b", 0) * 0.68
        height = finger(item)
        return max(height + 0.18, round(height * 100) / 200 + 0.4) + 0.32

    def finish(self, pen, spines, extra=None):
        """Draws the tracks out to their spines and the rails to the supply spines."""
        extra = extra or {}
        for net, y in self.track_y.items():
            low, high = self.extent.get(net, (None, None))
            points = [value for value in (low, high) if value is not None] + extra.get(net, [])
            if net in spines:
                points.append(spines[net].x)
                spines[net].connect(pen, y)
            if len(points) < 2:
                raise RuntimeError(f"{self.name}: net {net} has a track but nothing to join")
            pen.box("metal2", min(points) - 0.2, y - 0.15, max(points) + 0.2, y + 0.15)
        for net, y in self.rails.items():
            spine = spines[net]
            pen.box("metal1", self.x0, y - 0.45, spine.x + spine.width / 2, y + 0.45)
            spine.connect_rail(pen, y)


# Metal3 columns are 0.3 um wide with 0.15 um past their end cuts, and need 0.21 um between them
def check_columns(name, columns):
    for index, (x, low, high, net) in enumerate(columns):
        for other_x, other_low, other_high, other_net in columns[index + 1:]:
            if net == other_net and abs(x - other_x) < 0.01:
                continue
            if abs(x - other_x) < 0.509 and low < other_high + 0.509 and other_low < high + 0.509:
                raise RuntimeError(f"{name}: Metal3 of {net} at x={x:.2f} meets {other_net} at x={other_x:.2f}")


# Metal3 end to a cap's bottom plate: via3 and via4 just outside the plate, Metal5 over its edge
def plate_stack(pen, x, y, edge):
    pen.cut("via3", x, y)
    pen.square("metal4", x, y, 0.4)
    pen.cut("via4", x, y)
    pen.box("metal5", x - 0.3, min(y, edge) - 0.3, x + 0.3, max(y, edge) + 0.3)


class Spine:
    """Metal4 line joining one net's tracks across rows."""

    def __init__(self, net, x, width=0.3):
        self.net = net
        self.x = x
        self.width = width
        self.low = None
        self.high = None

    def reach(self, y):
        self.low = y if self.low is None else min(self.low, y)
        self.high = y if self.high is None else max(self.high, y)

    def connect(self, pen, y):
        pen.cut("via2", self.x, y)
        pen.square("metal3", self.x, y, 0.4)
        pen.cut("via3", self.x, y)
        self.reach(y)

    def connect_rail(self, pen, y):
        for dx in (-0.25, 0.25):
            for dy in (-0.22, 0.22):
                for cut in ("via1", "via2", "via3"):
                    pen.cut(cut, self.x + dx, y + dy)
        for name in ("metal2", "metal3"):
            pen.box(name, self.x - 0.5, y - 0.4, self.x + 0.5, y + 0.4)
        self.reach(y)

    def draw(self, pen):
        half = max(self.width, 0.3) / 2
        pen.box("metal4", self.x - half, self.low - 0.45, self.x + half, self.high + 0.45)


def tap():
    return {"kind": "tap"}


def fet(name, d, g, s, w, ng=1, **extra):
    return dict(kind="mos", name=name, d=d, g=g, s=s, w=w, ng=ng, **extra)


def res(name, a, b, length, bends=0):
    return dict(kind="res", name=name, nets=(a, b), l=length, b=bends)


# fast row: inverter and footer, gates straight down to the caps
FAST_BOTTOM = [
    dict(tap(), x=1.0),
    dict(tap(), x=15.2),
    fet("xmn", "out", "gn", "nf", 29, 10, x=17.6, slot=5.4, s_cols=[0.25], d_cols=[1.3, 3.3], g_cols=[5.1]),
    fet("xmf", "nf", "run_buf", "vss", 120, 40, x=23.6, d_cols=[0.8, 10.0], g_cols=[1.35, 11.0]),
    tap(),
]
FAST_TOP = [
    dict(tap(), x=1.4),
    fet("xmp", "out", "gp", "vdd", 64, 24, x=3.0, d_cols=[0.8, 3.8, 6.8, 9.8], g_cols=[2.3, 5.3, 8.3, 11.3]),
    tap(),
]

# boost switches and gate resistors, beside the coupling caps
GATE_BOTTOM = [
    tap(),
    fet("xmbp", "gp", "boost_s", "vbp", 32, 16),
    res("xrgp", "gp", "vbp", 12),
    tap(),
]
GATE_TOP = [
    tap(),
    fet("xmbn", "gn", "boost_b", "vbn", 32, 16),
    dict(res("xrgn", "gn", "vbn", 12), x=49.76),
]

# references, replicas and boost replicas
BIAS_BOTTOM = [
    tap(),
    fet("xmnss", "dnss", "nref", "vss", 72, 18),
    fet("xmsns", "vbp", "boost_s", "dnss", 40, 10),
    fet("xmns", "vbp", "nref", "vss", 20, 5),
    fet("xmnref", "nref", "nref", "vss", 4),
    fet("xmns2", "pref", "nref", "vss", 4),
    tap(),
    fet("xmsr", "vbp", "en", "dpr", 4, 2),
    fet("xmsrs", "vbp", "boost_s", "dprs", 8, 4),
    fet("xmnr", "vbn", "vbn", "nrf", 1.75, g_cols=[0.8]),
    fet("xmnrf", "nrf", "en", "vss", 7.5, 3),
    fet("xmnrs", "vbn", "vbn", "nrfs", 3.5, 2, g_cols=[0.8]),
    fet("xmnrfs", "nrfs", "boost_s", "vss", 15, 6),
    fet("xmzp", "vbp", "en_b", "vss", 1),
    fet("xmzr", "nref", "en_b", "vss", 0.5),
    tap(),
]
BIAS_TOP = [
    tap(),
    fet("xmpms", "dpms", "pref", "vdd", 96, 24),
    fet("xmsms", "vbn", "boost_t", "dpms", 8, 4),
    fet("xmpm", "dpm", "pref", "vdd", 44, 11),
    fet("xmsm", "vbn", "en_b", "dpm", 4, 2),
    fet("xmpref", "pref", "pref", "vdd", 8, 2),
    # xmzq keeps its place, so its columns stay clear of those of xmsrs below
    fet("xmzq", "pref", "en", "vdd", 0.5, x=31.64),
    tap(),
    fet("xmprs", "dprs", "vbp", "vdd", 16, 8),
    fet("xmpr", "dpr", "vbp", "vdd", 4, 2),
    fet("xmh", "hdr", "en_b", "vdd", 8, 4),
    fet("xmzn", "vbn", "en", "vdd", 1, g_cols=[0.25]),
    tap(),
]
BIAS_TRACKS = ["dnss", "nref", "vbp", "boost_s", "en", "dpr", "dprs", "nrf", "vbn", "nrfs", "en_b", "pref",
               "dpms", "dpm", "boost_t", "hdr"]

# enable, run and boost window logic, with the reference and window resistors
LOGIC_BOTTOM = [
    tap(),
    fet("xnie", "en_b", "en", "vss", 0.3),
    fet("xnr1", "run", "en_b", "vss", 0.3),
    fet("xnr2", "run", "kick", "vss", 0.3),
    fet("xnih", "hold", "run", "vss", 0.6),
    fet("xnib", "run_buf", "hold", "vss", 2),
    fet("xmkd2", "kx", "run", "vss", 1),
    tap(),
    fet("xnkd3", "kd_b", "kd", "vss", 0.3),
    fet("xnb1", "boost", "kd_b", "vss", 0.3),
    fet("xnb2", "boost", "en_b", "vss", 0.3),
    fet("xnbb", "boost_b", "boost", "vss", 0.6),
    fet("xnbs", "boost_s", "boost_b", "vss", 2),
    fet("xnbt", "boost_t", "boost_s", "vss", 0.6),
    tap(),
    # hdr rises 0.7 um in from the end, clear of the kd and kx columns coming down from xrkd
    dict(res("xrref", "hdr", "href", 12), x=36.7, inset=0.7),
    # ends inside the gate row, so the block keeps its width
    dict(res("xrref2", "href", "nref", 12), x=50.42),
]
LOGIC_TOP = [
    tap(),
    fet("xmie", "en_b", "en", "vdd", 0.6),
    fet("xmr1", "run_p", "en_b", "vdd", 1.2, d_cols=[0.25]),
    fet("xmr2", "run", "kick", "run_p", 1.2),
    fet("xmih", "hold", "run", "vdd", 1.2),
    fet("xmib", "run_buf", "hold", "vdd", 4, 2),
    fet("xmkd1", "kd", "run", "vdd", 1),
    tap(),
    fet("xmkd3", "kd_b", "kd", "vdd", 0.6),
    fet("xmb1", "boost_p", "kd_b", "vdd", 1.2, d_cols=[0.25]),
    fet("xmb2", "boost", "en_b", "boost_p", 1.2),
    fet("xmbb", "boost_b", "boost", "vdd", 1.2),
    fet("xmbs", "boost_s", "boost_b", "vdd", 4, 2),
    fet("xmbt", "boost_t", "boost_s", "vdd", 1.2),
    # Bent rppd legs are short of a quarter of 70 um, because Magic adds about 1.18 um for each bend.
    dict(res("xrkd", "kd", "kx", 16.615, 3), x=36.2),
]
LOGIC_TRACKS = ["en", "kick", "en_b", "run_p", "run", "hold", "run_buf", "kx", "kd", "kd_b", "boost_p", "boost",
                "boost_b", "boost_s", "boost_t", "hdr", "nref"]

SPINES = ["run_buf", "en", "kick", "en_b", "boost_s", "boost_b", "boost_t", "nref", "hdr", "kd", "vbp", "vbn"]
PINS = ["en", "kick", "vdd", "vss"]


def rows():
    logic = Row("logic", 1.5, 0.05, LOGIC_BOTTOM, LOGIC_TOP, LOGIC_TRACKS, links=["href"])
    gate = Row("gate", GATE_ROW_X, 0.0, GATE_BOTTOM, GATE_TOP, ["gp", "vbp", "boost_s", "gn", "vbn", "boost_b"])
    fast = Row("fast", 0.8, 0.0, FAST_BOTTOM, FAST_TOP, ["out", "nf", "run_buf"])
    bias = Row("bias", 1.5, 0.0, BIAS_BOTTOM, BIAS_TOP, BIAS_TRACKS)
    return logic, gate, fast, bias


def row_right(row):
    probe = Row(row.name, row.x0, row.y0, [], [], [])
    probe.place(row.bottom)
    probe.place(row.top)
    return probe.right


def plan():
    """Spine positions and the block width, fixed before anything is drawn so that mirroring is exact."""
    right = max(row_right(row) for row in rows())
    x = right + 1.2
    spines = {}
    for net in SPINES:
        spines[net] = Spine(net, x)
        x += SPINE_PITCH
    x += 0.5 + SUPPLY_WIDTH / 2
    for net in ("vss", "vdd"):
        spines[net] = Spine(net, x, SUPPLY_WIDTH)
        x += SUPPLY_WIDTH + 0.8
    return spines, spines["vdd"].x + SUPPLY_WIDTH / 2


# caps with their top edges at cap_top; in runs down the inner edge from xcp's lower corner
def coupling_caps(pen, cap_top):
    for x, size in (COUPLING_P, COUPLING_N):
        pen.place("cmim", db.DTrans(x, cap_top - size), w=f"{size}u", l=f"{size}u")

    # The strap enters xcp at its bottom edge, so it leaves no TopMetal1 notch beside the top plate.
    bottom = cap_top - COUPLING_P[1]
    pen.box("topmetal1", 0.0, bottom - 0.5, COUPLING_P[0] + 2.0, bottom + 1.5)
    pen.box("topmetal1", 0.0, IN_PIN[0], IN_WIDTH, bottom + 1.5)
    strap = cap_top - COUPLING_N[1] + 0.5
    pen.box("topmetal1", COUPLING_P[0] + COUPLING_P[1] - 2.0, strap, COUPLING_N[0] + 2.0, strap + 2.0)


# gp and gn tracks of the gate row reach their plates on Metal5, gp below xcn
def bridges(pen, gate, cap_top):
    gp_y = gate.track_y["gp"]
    gn_y = gate.track_y["gn"]
    if not cap_top - COUPLING_N[1] < gn_y < cap_top:
        raise RuntimeError(f"gn track at {gn_y:.2f} misses the plate of xcn")
    rise = cap_top - COUPLING_P[1] - 0.3
    for x, y in ((sum(GP_BRIDGE) / 2, gp_y), (GN_STACK_X, gn_y)):
        pen.cut("via2", x, y)
        pen.square("metal3", x, y, 0.4)
        pen.cut("via3", x, y)
        pen.square("metal4", x, y, 0.4)
        pen.cut("via4", x, y)
    pen.box("metal5", COUPLING_P[0] + COUPLING_P[1] - 1.0, rise, GP_BRIDGE[1], rise + 1.0)
    pen.box("metal5", GP_BRIDGE[0], rise, GP_BRIDGE[1], gp_y + 0.3)
    n_edge = COUPLING_N[0] + COUPLING_N[1]
    pen.box("metal5", n_edge, gn_y - 0.3, GN_STACK_X + 0.3, gn_y + 0.3)
    return {"gp": [sum(GP_BRIDGE) / 2], "gn": [GN_STACK_X]}


# bottom plate onto the vss spine, top plate onto its own spine
def decoupling(pen, x, y, size, top_spine, vss_spine):
    pen.place("cmim", db.DTrans(x, y), w=f"{size}u", l=f"{size}u")
    edge = x + size + 0.6
    pen.box("metal5", edge - 1.0, y + 0.5, vss_spine.x + 0.6, y + 2.5)
    for dx in (-0.25, 0.25):
        for dy in (1.1, 1.9):
            pen.cut("via4", vss_spine.x + dx, y + dy)
    vss_spine.reach(y + 1.5)
    tie = y + size - 2.5
    pen.box("topmetal1", x + size - 2.0, tie - 1.0, top_spine.x + 0.82, tie + 1.0)
    pen.place("via_stack", db.DTrans(top_spine.x, tie), b_layer="Metal4", t_layer="TopMetal1",
              vn_columns=1, vn_rows=1)
    top_spine.reach(tie)


def draw_block(pen, spines):
    logic, gate, fast, bias = rows()
    logic.draw(pen)
    gate.y0 = logic.top_y + 0.6
    gate.draw(pen)

    # xcp's plate clears the logic row's ntaps, and the fast row sits on the plates' top edge
    cap_top = logic.tap_top + 0.1 + PLATE_MARGIN + COUPLING_P[1]
    coupling_caps(pen, cap_top)
    edge = cap_top + PLATE_MARGIN
    fast.y0 = edge
    fast.plates = {"gp": (edge + 0.35, edge), "gn": (edge + 0.35, edge)}
    fast.draw(pen)
    bias.y0 = fast.top_y + 0.6
    bias.draw(pen)

    logic.finish(pen, spines)
    gate.finish(pen, spines, bridges(pen, gate, cap_top))
    fast.finish(pen, spines, {"out": [0.2]})
    bias.finish(pen, spines)

    # decoupling caps over the rows, next to the spines
    cap_x = spines[SPINES[0]].x - 20.2
    decoupling(pen, cap_x + 10.0, gate.y0 + 3.0, 8.0, spines["kd"], spines["vss"])
    decoupling(pen, cap_x, bias.y0 + 1.0, 18.0, spines["vbp"], spines["vss"])
    decoupling(pen, cap_x, logic.y0 + 0.7, 18.0, spines["vbn"], spines["vss"])

    height = max(bias.top_y + 0.3, bias.y0 + 19.9)
    for net in PINS:
        spines[net].reach(height - 0.45)
    for spine in spines.values():
        spine.draw(pen)

    pins = {
        "in": ("topmetal1", db.DBox(0.0, IN_PIN[0], IN_WIDTH, IN_PIN[1])),
        "out": ("metal2", db.DBox(0.0, fast.track_y["out"] - 0.15, 0.6, fast.track_y["out"] + 0.15)),
    }
    for net in PINS:
        half = max(spines[net].width, 0.3) / 2
        pins[net] = ("metal4", db.DBox(spines[net].x - half, height - 1.0, spines[net].x + half, height))
    return pins, height


def digitizer_size():
    """digitizer_size() -> (width, height) of the block's outline in um; the outline starts at origin."""
    spines, width = plan()
    _, height = draw_block(NullPen(), spines)
    return width, height


def draw_digitizer(layout, cell, origin=(0.0, 0.0), mirror=False):
    """draw_digitizer(layout, cell, origin=(x, y), mirror=False) -> {pin: (layer, DBox)}, in um.

    The outline, digitizer_size() wide and high, has its lower left corner at origin, with the inner edge
    (in, out) on the left. mirror=True flips the block about the outline's vertical centre line, so the
    inner edge is then on the right.
    """
    spines, width = plan()
    trans = db.DTrans(origin[0], origin[1])
    if mirror:
        trans = trans * db.DTrans(width, 0.0) * db.DTrans.M90
    pins, _ = draw_block(Pen(layout, cell, trans), spines)
    return {name: (layer, box.transformed(trans)) for name, (layer, box) in pins.items()}


def main():
    drawn = draw_alone("dco_digitizer", draw_digitizer, ["in", "out"] + PINS)
    width, height = digitizer_size()
    print(f"outline {width:.2f} x {height:.2f} um, drawn {drawn}")


if __name__ == "__main__":
    main()
