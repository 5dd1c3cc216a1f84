#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------
# layout_png.py    Picture of a layout for the documents
# ------------------------------------------------------------------------------------------

"""Run: $PYTHON_EXE tools/layout_png.py GDS PNG [WIDTH_PX]"""

import os
import sys

from klayout import lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main():
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if os.path.exists(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
    view.resize(width, height)
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()
