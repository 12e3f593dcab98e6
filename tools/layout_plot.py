import os
import sys

import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: layout_plot.py GDS PNG")
gds, png = sys.argv[1], sys.argv[2]
if not os.path.isfile(gds):
    sys.exit("layout_plot: no layout " + gds)

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["FLOW_HOME"], "platforms/asap7/KLayout/asap7.lyp"))
view.max_hier()
view.zoom_fit()

view.save_image(png, 900, 900)
if not os.path.isfile(png):
    sys.exit("layout_plot: no picture written")
