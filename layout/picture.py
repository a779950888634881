import os
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "layout", "comparator.gds")
png = sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "doc", "comparator_layout.png")
width, height = (int(word) for word in sys.argv[3:5]) if len(sys.argv) > 4 else (1400, 520)

if not os.path.isfile(gds):
    sys.exit(f"error: no layout at {gds}")

view = pya.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")

# Marker and text layers only clutter the picture
for layer in view.each_layer():
    if layer.source_layer in (63, 51, 52, 189) or layer.source_datatype in (2, 25):
        layer.visible = False

view.zoom_fit()
view.save_image(png, width, height)
print(png)
