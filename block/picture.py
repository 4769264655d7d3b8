import os
import sys

import pya


# KLayout exits 0 on sys.exit with a message, so every failure passes a number
def fail(message):
    print(f"picture: {message}", file=sys.stderr)
    sys.exit(1)


for name in ("gds", "lyp", "png"):
    if name not in globals():
        fail(f"pass -rd {name}=FILE")
for path in (gds, lyp):
    if not os.path.isfile(path):
        fail(f"{path} does not exist")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.save_image(png, 1600, 1600)
if not os.path.isfile(png) or os.path.getsize(png) == 0:
    fail(f"{png} was not written")
print(f"picture: {png}")
