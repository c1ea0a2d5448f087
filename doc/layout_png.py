# Draws doc/img/eq_core_layout.png from build/layout/eq_core.gds (make layout-png).
import os
import sys

from klayout import lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = os.path.join(root, "build", "layout", "eq_core.gds")
png = os.path.join(root, "doc", "img", "eq_core_layout.png")
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

if not os.path.isfile(gds):
    sys.exit(f"layout_png: {gds} is missing, run make layout first")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 1200, 900)
print(f"wrote {png}")
