# AUBSIT layout plot

# Run with the kit's KLayout Python: $PYTHON_EXE layout/plot_layout.py GDS PNG
# KLayout draws the GDS with the kit's layer colours; the plot goes into the documents.
import os
import sys

import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: plot_layout.py GDS PNG")
gds, png = sys.argv[1], sys.argv[2]
if not os.path.isfile(gds):
    sys.exit(f"no layout {gds}")
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if not os.path.isfile(properties):
    sys.exit(f"no layer properties {properties}")

# Draw every level, framed by the cell's box
print(f"plotting {gds}")
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(png, 900, 700)
print(f"wrote {png}")
