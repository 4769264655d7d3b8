import pya


def pairs(text):
    return [tuple(int(part) for part in item.split("/")) for item in text.split()]


layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("nivora_block")
library_cell = layout.create_cell("nivora__inv_1")
box = pya.Box(0, 0, 1000, 1000)
for layer, datatype in pairs(top_layers if "top_layers" in globals() else ""):
    top.shapes(layout.layer(layer, datatype)).insert(box)
for layer, datatype in pairs(cell_layers if "cell_layers" in globals() else ""):
    library_cell.shapes(layout.layer(layer, datatype)).insert(box)
top.insert(pya.CellInstArray(library_cell.cell_index(), pya.Trans()))
layout.write(out)
