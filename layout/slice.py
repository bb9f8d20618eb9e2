# navpix slice assembly
import os

import pya

# stack the drawn cells from the output mirror up to the pixels
# The pixels are the left half of the 20 um slice, and the neighbour column, read at the far end of
# the array, takes the right half.
STACK = ["output_mirror", "sample_hold", "column_amp", "pixel4", "pixel4", "pixel4", "pixel4"]

folder = os.path.dirname(output)
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("slice")

cells = {}
for name in dict.fromkeys(STACK):
    source = pya.Layout()
    source.read(os.path.join(folder, name + ".gds"))
    cell = layout.create_cell(name)
    cell.copy_tree(source.top_cell())
    cells[name] = cell

y = 0
for name in STACK:
    cell = cells[name]
    box = cell.bbox()
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(-box.left, y - box.bottom)))
    print(f"slice: {name} at y = {y / 1000:.2f} um, {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um")
    y += box.height()

print(f"slice: {top.bbox().width() / 1000:.2f} x {top.bbox().height() / 1000:.2f} um")
layout.write(output)
