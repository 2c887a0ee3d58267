# Generates doc/belpac_switch_array.png, a picture of the drawn switch array,
# from build/layout/belpac_switch_array.gds with the kit's KLayout layer colours.
import os
import sys

import klayout.lay as lay

gds = "build/layout/belpac_switch_array.gds"
png = "doc/belpac_switch_array.png"
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

if not os.path.exists(gds):
    sys.exit(f"{gds} is missing, run make layout first")

# load the core with the kit's layer properties
print(f"reading {gds}")
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

# render a small picture
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
os.makedirs(os.path.dirname(png), exist_ok=True)
view.save_image(png, 640, 1280)
print(f"wrote {png} ({os.path.getsize(png) // 1024} kB)")
