# ----------------------------------------------------------------------
# command.py    Shared command line of the writers
# ----------------------------------------------------------------------

import argparse
import json
import pathlib
import sys

from huetap import kits


def read(program, description, cells, argv=None):
    """Kit, design record, cell name and output path from the command line."""
    parser = argparse.ArgumentParser(prog=program, description=description)
    parser.add_argument("--kit", required=True)
    parser.add_argument("--record", required=True)
    parser.add_argument("--cell", required=True, choices=sorted(cells))
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        kit = kits.load(args.kit)
        record = json.loads(pathlib.Path(args.record).read_text())
    except kits.KitError as error:
        sys.exit(f"{program}: {error}")
    except (OSError, ValueError) as error:
        sys.exit(f"{program}: cannot read the design record {args.record}: {error}")
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    return kit, record, args.cell, out
