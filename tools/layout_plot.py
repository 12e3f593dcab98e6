import os
import sys

import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: layout_plot.py GDS PNG")
gds, png = sys.argv[1], sys.argv[2]
if not os.path.isfile(gds):
    sys.exit("layout_plot: no layout " + gds)

# ROUTING LAYERS
# Only the metals are drawn, in colours of our own. The platform's layer file is pale and draws
# every device layer, which gives a uniform wash at this size.
METALS = {19: 0x9e9e9e, 20: 0x1f77b4, 30: 0xd62728, 40: 0x2ca02c, 50: 0xff7f0e, 60: 0x9467bd}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.clear_layers()

layout = view.cellview(0).layout()
drawn = 0
for info in layout.layer_infos():
    if info.datatype != 0 or info.layer not in METALS:
        continue
    properties = lay.LayerProperties()
    properties.source = "%d/0@1" % info.layer
    properties.fill_color = METALS[info.layer]
    properties.frame_color = METALS[info.layer]
    properties.dither_pattern = 0
    properties.width = 0
    view.insert_layer(view.end_layers(), properties)
    drawn += 1
if drawn == 0:
    sys.exit("layout_plot: no routing layer in " + gds)

view.max_hier()
view.zoom_fit()
view.save_image(png, 800, 800)
if not os.path.isfile(png):
    sys.exit("layout_plot: no picture written")
