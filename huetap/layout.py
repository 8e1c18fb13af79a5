# ----------------------------------------------------------------------
# layout.py    Write a block's layout to GDS
# ----------------------------------------------------------------------

import importlib

import klayout.db as db

from huetap import command

# Each block is a function of the same name in its own module.
BLOCKS = {name: f"huetap.blocks.{name}" for name in ("follower", "switch", "cap_array", "sampler")}


def block(cell):
    return getattr(importlib.import_module(BLOCKS[cell]), cell)


def build(kit, record, cell):
    layout = db.Layout()
    layout.dbu = kit.dbu_um
    part = block(cell)(kit, record, layout)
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
