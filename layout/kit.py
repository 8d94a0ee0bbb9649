"""Layer numbers, PCell library, drawing grid and the pen shared by the layout scripts of the IHP SG13G2 kit."""

import copy
import os
import sys

import klayout.db as db

LIBRARY = "SG13_dev"
PIN_PURPOSE = 2
CUT = 0.19
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# layer and datatype, as in the kit's layer map
LAYERS = {
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "metal1": (8, 0),
    "via1": (19, 0),
    "metal2": (10, 0),
    "via2": (29, 0),
    "metal3": (30, 0),
    "via3": (49, 0),
    "metal4": (50, 0),
    "via4": (66, 0),
    "metal5": (67, 0),
    "topvia1": (125, 0),
    "topmetal1": (126, 0),
    "topvia2": (133, 0),
    "topmetal2": (134, 0),
    "nwell": (31, 0),
    "psd": (14, 0),
}

# nmos and pmos PCells: strips 0.16 wide centred 0.15 from each finger's edge, finger pitch l + 0.38
STRIP_OFFSET = 0.15
GATE_OFFSET = 0.34
POLY_END = 0.18
DRAIN_Y = -0.85

# cut between each metal and the next, as the stacks climb
STACK = [("via1", "metal2"), ("via2", "metal3"), ("via3", "metal4"), ("via4", "metal5")]
STACK_METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def snap(value):
    """Nearest point of the kit's 5 nm drawing grid."""
    return round(value * 200) / 200


def microns(value):
    """A PCell length parameter."""
    return f"{round(value, 4):g}u"


def require_library(script):
    if db.Library.library_by_name(LIBRARY) is None:
        sys.exit(f"PCell library {LIBRARY} is not loaded; run with "
                 f"KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r {script}")


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def variant(layout, name, params):
    """The kit's PCell variant; the layout hands back the same cell for the same parameters."""
    cell = layout.create_cell(name, LIBRARY, params)
    if cell is None:
        raise RuntimeError(f"PCell {name} not found in {LIBRARY}; run under klayout with KLAYOUT_PATH set")
    return cell


def write(layout, name):
    target = os.path.join(ROOT, "build", "layout", f"{name}.gds")
    os.makedirs(os.path.dirname(target), exist_ok=True)
    layout.write(target)
    return target


def mos_pitch(item):
    return item["l"] + 0.38


def with_ties(items, width, reach, tie):
    """Puts tie at both ends and wherever the run of width(item) since the last one would pass reach."""
    placed = [tie]
    run = 0.0
    for item in items:
        size = width(item)
        if run + size > reach:
            placed.append(tie)
            run = 0.0
        placed.append(item)
        run += size
    placed.append(tie)
    return placed


def draw_fingers(pen, item, x0):
    """MOS of a row at x0: gate bar and contact on the left, sources joined above, drain strips down to -0.85.

    Returns the gate contact's centre, every strip's x and the sources' line y; the drains are left open.
    """
    ng = item["ng"]
    pitch = mos_pitch(item)
    finger_w = round(item["w"] / ng, 4)
    pen.pcell("nmos" if item["kind"] == "n" else "pmos", x0, 0.0,
              w=microns(item["w"]), l=microns(item["l"]), ng=str(ng))
    strips = [x0 + STRIP_OFFSET + k * pitch for k in range(ng + 1)]

    # gate
    top = finger_w + POLY_END
    last_gate = x0 + GATE_OFFSET + (ng - 1) * pitch + item["l"]
    pen.box("gatpoly", x0 - 0.9, top, last_gate, top + 0.3)
    gate = (x0 - 0.7, top + 0.15)
    pen.square("cont", gate[0], gate[1], 0.16)

    # sources up to their line, drains down
    source_y = finger_w + 0.85
    sources = strips[0::2]
    for x in sources:
        pen.box("metal1", x - 0.08, finger_w, x + 0.08, source_y)
    pen.box("metal1", sources[0] - 0.08, source_y - 0.15, sources[-1] + 0.08, source_y + 0.15)
    for x in strips[1::2]:
        pen.box("metal1", x - 0.08, DRAIN_Y, x + 0.08, 0.0)
    return gate, strips, source_y


def draw_alone(name, draw, ports, longest=None):
    """Draws one block as the top cell of its own layout, labels its ports and writes build/layout/name.gds.

    Returns the drawn bounding box.
    """
    require_library(f"layout/{name}.py")
    layout = new_layout()
    top = layout.create_cell(name)
    pins = draw(layout, top)
    missing = [port for port in ports if port not in pins]
    if missing:
        sys.exit(f"no pin drawn for {', '.join(missing)}")
    for port in ports:
        layer, box = pins[port]
        label(layout, top, layer, box, port, longest)
    target = write(layout, name)
    drawn = top.dbbox()
    print(f"wrote {target}, {drawn.width():.1f} x {drawn.height():.1f} um")
    return drawn


def label(layout, cell, layer, box, text, longest=None):
    pin = layout.layer(LAYERS[layer][0], PIN_PURPOSE)
    if longest is not None:
        box = db.DBox(box.left, box.bottom, min(box.right, box.left + longest), box.top)
    cell.shapes(pin).insert(box)
    cell.shapes(pin).insert(db.DText(text, db.DTrans(box.center().x, box.center().y)))


class Pen:
    """Boxes, cuts and PCells in a local frame, mapped into cell by trans; stack climbs to reach by default."""

    def __init__(self, layout, cell, trans=None, reach="metal3"):
        self.layout = layout
        self.cell = cell
        self.trans = trans or db.DTrans()
        self.reach = reach

    def moved(self, trans, reach=None):
        pen = copy.copy(self)
        pen.trans = self.trans * trans
        pen.reach = reach or self.reach
        return pen

    def layer(self, name, purpose=0):
        return self.layout.layer(LAYERS[name][0], purpose)

    def box(self, name, x1, y1, x2, y2, purpose=0):
        x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
        shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layer(name, purpose)).insert(shape.transformed(self.trans))

    def square(self, name, x, y, size):
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def cut(self, name, x, y):
        self.square(name, x, y, CUT)

    def place(self, name, placement, **params):
        cell = variant(self.layout, name, params)
        self.cell.insert(db.DCellInstArray(cell.cell_index(), self.trans * placement))
        return cell

    def pcell(self, name, x, y, mirror=False, **params):
        return self.place(name, db.DTrans(0, mirror, x, y), **params)

    def via1(self, x, y, pad=0.29, metal1_width=None):
        self.cut("via1", x, y)
        half = (metal1_width or pad) / 2
        self.box("metal1", x - half, y - pad / 2, x + half, y + pad / 2)
        self.square("metal2", x, y, pad)

    def stack(self, x, y, top=None):
        """Pads and cuts from Metal1 up to top (the pen's reach if not given), at one point."""
        top = top or self.reach
        self.square("metal1", x, y, 0.3)
        for cut, metal in STACK:
            self.cut(cut, x, y)
            self.square(metal, x, y, 0.4)
            if metal == top:
                return

    def via_stack(self, bottom, top, x, y, columns=1, rows=1):
        self.pcell("via_stack", x, y, b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows)

        # the PCell's inner pads of one or two vias fall short of the metal area rule
        if columns * rows < 4:
            half_height = 0.35 if rows == 2 else 0.2
            for name in STACK_METALS[STACK_METALS.index(bottom) + 1:STACK_METALS.index(top)]:
                self.box(name.lower(), x - 0.2, y - half_height, x + 0.2, y + half_height)


class NullPen(Pen):
    """Pen that draws nothing, for sizing a block."""

    def __init__(self):
        super().__init__(None, None)

    def box(self, *args, **kwargs):
        pass

    def place(self, *args, **kwargs):
        pass
