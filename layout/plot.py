# Generates a PNG picture of a layout, with the kit's layer colours; run under klayout -zz.
import os

import pya

GDS = globals().get("gds", "build/layout/trigger.gds")
PNG = globals().get("png", "doc/trigger_layout.png")
SIZE = int(globals().get("size", "640"))
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS)
view.load_layer_props(LAYERS)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(PNG, SIZE, SIZE)
print(f"{PNG}: {os.path.getsize(PNG)} bytes")
