"""Prints the cells, instances, layers and merged EXTBlock of a GDS, one item a line."""

import hashlib
import sys

import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
tops = layout.top_cells()
print("top", " ".join(cell.name for cell in tops))

for cell in layout.each_cell():
    for instance in cell.each_inst():
        print("instance", cell.name, instance.cell.name)
    for index in layout.layer_indexes():
        shapes = sorted(str(shape) for shape in cell.shapes(index).each())
        if shapes:
            info = layout.get_info(index)
            digest = hashlib.md5("\n".join(shapes).encode()).hexdigest()
            print("layer", cell.name, f"{info.layer}/{info.datatype}", len(shapes), digest)

index = layout.find_layer(111, 0)
if index is not None and len(tops) == 1:
    for polygon in db.Region(tops[0].begin_shapes_rec(index)).merged().each():
        box = polygon.bbox()
        print("block", box.left, box.bottom, box.right, box.top)
