# Layout picture
#
# Runs under KLayout's Python ($PYTHON_EXE) and draws a GDS with the kit's
# layer colours.
import os
import sys

import klayout.lay as lay

source, target = sys.argv[1:3]
size = int(sys.argv[3]) if len(sys.argv) > 3 else 800
print(f"picture: {source} to {target}", flush=True)

# Load the layout and the kit's colours
view = lay.LayoutView()
view.load_layout(source, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech",
                                   "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()

# Keep the picture's shape that of the cell, its longer side at size
box = view.active_cellview().cell.dbbox()
scale = size / max(box.width(), box.height())
view.save_image(target, max(200, int(box.width() * scale)), max(200, int(box.height() * scale)))
