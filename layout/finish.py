# ============================================================================
# finish.py : kit layers that Magic leaves out of its GDS
# ============================================================================

# Magic writes rppd without EXTBlock (111/0), so the kit's decks would see
# no resistor. EXTBlock is drawn over each salicide block that holds a poly
# resistor body, as the kit's own PCell does.

import sys

import klayout.db as db

SALBLOCK = (28, 0)
POLYRES  = (128, 0)
EXTBLOCK = (111, 0)


def finish(source, target, top_name):
    layout = db.Layout()
    layout.read(source)
    if not layout.has_cell(top_name):
        raise SystemExit(f"finish: {source} has no cell {top_name}")
    top = layout.cell(top_name)

    salblock = db.Region(top.begin_shapes_rec(layout.layer(*SALBLOCK)))
    bodies = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    blocks = salblock.interacting(bodies).merged()
    if bodies.count() and blocks.is_empty():
        raise SystemExit(f"finish: {source} has resistor bodies with no salicide block")

    top.shapes(layout.layer(*EXTBLOCK)).insert(blocks)
    layout.write(target)
    print(f"finish: {target}: {bodies.count()} resistor bodies, {blocks.count()} EXTBlock shapes")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: finish.py MAGIC_GDS OUT_GDS TOP_CELL")
    finish(*sys.argv[1:])
