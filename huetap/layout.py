# ----------------------------------------------------------------------
# layout.py    Write a block's layout to GDS
# ----------------------------------------------------------------------

import klayout.db as db

from huetap import command
from huetap.blocks.follower import follower

BLOCKS = {"follower": follower}


def build(kit, record, cell):
    layout = db.Layout()
    layout.dbu = kit.dbu_um
    part = BLOCKS[cell](kit, record, layout)
    part.cell.flatten(True)
    for index in list(layout.each_cell_bottom_up()):
        if index != part.cell.cell_index() and layout.cell(index).is_top():
            layout.delete_cell(index)
    return layout, part


def main(argv=None):
    kit, record, cell, out = command.read("layout", "Write a block's layout to GDS", BLOCKS, argv)
    layout, _ = build(kit, record, cell)
    layout.write(str(out))


if __name__ == "__main__":
    main()
