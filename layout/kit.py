"""Layer numbers, PCell library and pin labels of the IHP SG13G2 kit, shared by the layout scripts."""

import sys

import klayout.db as db

LIBRARY = "SG13_dev"
PIN_PURPOSE = 2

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


def require_library(script):
    if db.Library.library_by_name(LIBRARY) is None:
        sys.exit(f"PCell library {LIBRARY} is not loaded; run with "
                 f"KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r {script}")


def label(layout, cell, layer, box, text, longest=None):
    pin = layout.layer(LAYERS[layer][0], PIN_PURPOSE)
    if longest is not None:
        box = db.DBox(box.left, box.bottom, min(box.right, box.left + longest), box.top)
    cell.shapes(pin).insert(box)
    cell.shapes(pin).insert(db.DText(text, db.DTrans(box.center().x, box.center().y)))
