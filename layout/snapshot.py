import os
import sys

import pya

# Renders two cells of the drawn array with the kit's layer colours, for doc/layout.rst
gds = os.environ.get("KURSA_ARRAY_GDS", "build/layout/kursa_array.gds")
out = os.environ.get("KURSA_ARRAY_PNG", "doc/kursa_array_layout.png")
if not os.path.exists(gds):
    sys.exit(f"{gds} not found: run make layout first")

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# LOWER END OF THE COLUMN
# The dummy cell and the first two cells, both sides
view.zoom_box(pya.DBox(-34, -1, 34, 88))
view.save_image(out, 640, 837)
