import sys

import pya

# ROUTED LAYERS
# sky130 GDS numbers of the layers that the router and the power grid draw
ROUTED = {
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "via4": (71, 44), "met5": (72, 20),
}


# KLayout exits 0 on sys.exit with a message, so every failure passes a number
def fail(message):
    print(f"layers: {message}", file=sys.stderr)
    sys.exit(1)


def kit_layers(path):
    try:
        view = pya.LayoutView()
        view.load_layer_props(path)
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")
    known = set()
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        if node.source_layer >= 0 and node.source_datatype >= 0:
            known.add((node.source_layer, node.source_datatype))
        iterator.next()
    if not known:
        fail(f"{path} names no layer")
    return known


for name in ("gds", "lyp"):
    if name not in globals():
        fail(f"pass -rd {name}=FILE")

layout = pya.Layout()
try:
    layout.read(gds)
except RuntimeError as error:
    fail(f"cannot read {gds}: {error}")
known = kit_layers(lyp)

# Every layer must be one of the kit's
unknown = set()
for index in layout.layer_indexes():
    info = layout.get_info(index)
    if (info.layer, info.datatype) not in known:
        unknown.add(f"{info.layer}/{info.datatype}")
if unknown:
    fail(f"{gds} holds layers the kit does not define: {', '.join(sorted(unknown))}")

# Every routed layer must carry the block's own shapes, outside the cells
drawn = set()
for cell in layout.each_cell():
    if cell.name.startswith("nivora__"):
        continue
    for index in layout.layer_indexes():
        if not cell.shapes(index).is_empty():
            info = layout.get_info(index)
            drawn.add((info.layer, info.datatype))
missing = [name for name, pair in ROUTED.items() if pair not in drawn]
if missing:
    fail(f"{gds} has no routing on {', '.join(missing)}")

print(f"layers: {gds}: {len(layout.layer_indexes())} layers, all the kit's, routing on {len(ROUTED)}")
