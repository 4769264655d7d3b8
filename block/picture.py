import os
import sys

import pya

for name in ("gds", "png"):
    if name not in globals():
        sys.exit(f"picture: pass -rd {name}=FILE")
if not os.path.isfile(gds):
    sys.exit(f"picture: {gds} does not exist")

flow_home = os.environ.get("FLOW_HOME", "")
properties = os.path.join(flow_home, "platforms", "sky130hd", "sky130hd.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
if os.path.isfile(properties):
    view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.save_image(png, 1600, 1600)
print(f"picture: {png}")
