# Oscillator core picture

import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/osc_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/osc_core.png"
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

print(f"osc_core_png: reading {gds}")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.max_hier()

# Hide the implants and markers, which cover the drawing
hidden = {"nsdm", "psdm", "lvtn", "hvtp", "npc", "areaid", "pr", "boundary", "prBoundary", "text"}
item = view.begin_layers()
while not item.at_end():
    node = item.current()
    if any(word in node.source + node.name for word in hidden):
        node.visible = False
    item.next()

view.zoom_fit()
view.save_image(png, 900, 900)
print(f"osc_core_png: wrote {png}")
