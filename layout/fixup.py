"""Adds to a Magic GDS the layers that Magic leaves out: EXTBlock over rppd."""

import sys

import klayout.db as db

POLY_RES = (128, 0)
GAT_POLY = (5, 0)
EXT_BLOCK = (111, 0)

# Magic's own output rule: resistor poly with its heads, grown by 0.18 um
GROW_NM = 180
# gaps under 0.31 um between blocks are closed
CLOSE_NM = 155


def shapes(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def fix(source, target):
    layout = db.Layout()
    layout.read(source)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"fixup: {source} has {len(tops)} top cells, not one")
    top = tops[0]

    body = shapes(layout, top, POLY_RES).merged()
    heads = shapes(layout, top, GAT_POLY).merged().interacting(body)
    block = (body + heads).merged().sized(GROW_NM)
    block = block.sized(CLOSE_NM).sized(-CLOSE_NM)

    # A child read as GDS brings its own EXTBlock. Only the rest is added,
    # so that the child's block is not stacked with a copy.
    present = shapes(layout, top, EXT_BLOCK).merged()
    missing = block - present

    if not missing.is_empty():
        top.shapes(layout.layer(*EXT_BLOCK)).insert(missing)
    layout.write(target)
    line = f"fixup: {target}: {missing.count()} EXTBlock shapes over rppd"
    if not present.is_empty():
        line += f", {present.count()} in place"
    print(line)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: fixup.py IN.gds OUT.gds")
    fix(sys.argv[1], sys.argv[2])
