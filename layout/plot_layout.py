"""Generates doc/sagpulse_core_layout.png from the core's GDS: python plot_layout.py GDS PNG."""
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

# Hide markers and fills that only clutter the picture
hidden = {(189, 4), (111, 0), (235, 4)}
for node in view.each_layer():
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False

view.save_image(png, 1400, 760)
print(f"{png}: {os.path.getsize(png)} bytes")
