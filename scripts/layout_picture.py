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
view.save_image(png, 2000, 500)
print(f"wrote {png}")
