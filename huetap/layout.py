# ----------------------------------------------------------------------
# layout.py    Write a block's layout to GDS
# ----------------------------------------------------------------------

import argparse
import json
import pathlib
import sys

import klayout.db as db

from huetap import kits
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
    parser = argparse.ArgumentParser(description="Write a block's layout to GDS")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--record", required=True)
    parser.add_argument("--cell", required=True, choices=sorted(BLOCKS))
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        kit = kits.load(args.kit)
    except kits.KitError as error:
        sys.exit(f"layout: {error}")
    record = json.loads(pathlib.Path(args.record).read_text())
    layout, _ = build(kit, record, args.cell)
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))


if __name__ == "__main__":
    main()
