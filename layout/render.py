"""Generates a PNG of a drawn cell from its GDS, with KLayout's layer colours for SG13G2."""
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1600

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if os.path.exists(props):
    view.load_layer_props(props)
view.max_hier()
bbox = view.active_cellview().layout().top_cell().dbbox()
height = max(100, int(width * bbox.height() / bbox.width()))
view.zoom_box(bbox)
view.save_image(png, width, height)
