# Picture of the drawn column for the documents.
# Run as: klayout -zz -r layout/column_png.py [-rd gds=FILE] [-rd png=FILE]
import os

import pya

GDS = globals().get("gds") or "build/layout/column.gds"
PNG = globals().get("png") or "doc/column_layout.png"
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS)
view.load_layer_props(PROPERTIES)
view.max_hier()

# The column stands upright: about ten times taller than wide.
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(PNG, 280, 2600)
print(f"wrote {PNG}")
