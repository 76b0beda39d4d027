"""Generates a PNG picture of a GDS layout with the kit's layer colours (KLayout, headless).

usage: render.py LAYOUT.gds PICTURE.png [width_px]"""
import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
# fill and marker layers that hide the devices at this scale
HIDDEN = {(189, 4), (189, 0), (52, 0), (128, 0), (111, 0), (7, 0), (14, 0), (28, 0)}


def main(gds, png, width=1400):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    for node in view.each_layer():
        if (node.source_layer, node.source_datatype) in HIDDEN or node.source_datatype != 0:
            node.visible = False
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    view.save_image(png, width, int(width * box.height() / box.width()))


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__.splitlines()[-1])
    main(sys.argv[1], sys.argv[2], *(int(a) for a in sys.argv[3:]))
