"""Draw a GDS to a PNG with the kit's layer colours: plot.py GDS PNG [width]."""
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 900
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds)
view.load_layer_props(properties)
view.max_hier()
box = view.cellview(0).layout().top_cell().dbbox().enlarged(4, 4)
view.save_image_with_options(png, width, round(width * box.height() / box.width()), 0, 1, 0, box, False)
