# Generates doc/core_layout.png, a picture of the drawn core, from build/gds/core.gds.
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/core_layout.png"
layer_properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layer_properties)
view.max_hier()
view.zoom_fit()

# Height fixed at 1000 pixels, width from the block's outline
box = view.active_cellview().cell.dbbox()
width = max(200, int(1000 * box.width() / box.height()) + 40)
view.save_image_with_options(png, width, 1000, 0, 0, 0, db.DBox(), False)
print("wrote %s (%d bytes)" % (png, os.path.getsize(png)))
