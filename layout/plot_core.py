"""Write doc/dco_core_layout.png, a picture of the drawn core, from build/layout/dco_core.gds."""

import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYOUT = os.path.join(ROOT, "build", "layout", "dco_core.gds")
PICTURE = os.path.join(ROOT, "doc", "dco_core_layout.png")
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech",
                                "sg13g2.lyp")

if not os.path.isfile(LAYOUT):
    sys.exit(f"plot_core: {LAYOUT} is missing; run the layout script first (make layout)")
if not os.path.isfile(LAYER_PROPERTIES):
    sys.exit(f"plot_core: the kit's layer properties {LAYER_PROPERTIES} are missing")

view = lay.LayoutView()
view.load_layout(LAYOUT, True)
view.load_layer_props(LAYER_PROPERTIES)
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(PICTURE, 900, 840)
print(f"wrote {PICTURE}")
