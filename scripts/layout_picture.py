"""Layout picture"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# Render the drawn cell with the PDK's layer colours
gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()

# Size the picture to the layout, 1200 pixels on its longer side
box = view.cellview(0).cell.dbbox()
scale = 1200 / max(box.width(), box.height())
view.save_image(png, round(box.width() * scale), round(box.height() * scale))
print(f"wrote {png}")
