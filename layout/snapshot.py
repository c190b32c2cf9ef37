# ------------------------------------------------------------------------------
# snapshot.py    PNG views of the drawn leaves
# ------------------------------------------------------------------------------
# Run after make layout:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/snapshot.py

import os

import pya

PROPERTIES = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
VIEWS = [                   # leaf, width and height in pixels
    ("bor_npn", 640, 640),
    ("bor_res", 1600, 200),
    ("bor_trim", 900, 300),
    ("bor_coremos", 1200, 300),
]

for name, width, height in VIEWS:
    view = pya.LayoutView()
    view.load_layout(f"build/gds/{name}.gds", True)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(f"doc/layout_{name}.png", width, height)
