# generates doc/core_layout.png from build/layout/core.gds
import os
import sys

import klayout.lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = os.path.join(root, "build", "layout", "core.gds")
png = os.path.join(root, "doc", "core_layout.png")
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

if not os.path.exists(gds):
    sys.exit(f"{gds} is missing, run make layout first")

view = klayout.lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image(png, 600, 600)
print(png)
