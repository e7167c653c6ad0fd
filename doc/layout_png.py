#!/usr/bin/env python3
# ============================================================================
# layout_png.py
# Picture of the drawn read core
# ============================================================================
"""Write doc/read_core_layout.png from build/layout/read_core.gds.

Run with a Python that has the klayout module ($PYTHON_EXE), from the
project root, after `make layout`.
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/read_core.gds"
PNG = "doc/read_core_layout.png"
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                      "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main():
    if not os.path.isfile(GDS):
        sys.exit(f"layout_png: {GDS} is missing, run make layout first")
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.max_hier()
    if not os.path.isfile(LAYERS):
        sys.exit(f"layout_png: layer properties {LAYERS} are missing")
    view.load_layer_props(LAYERS)
    view.zoom_fit()
    view.save_image(PNG, 1000, 800)
    print(f"wrote {PNG}")


if __name__ == "__main__":
    main()
