# ------------------------------------------------------------------------------
# muthra/merge.py   one GDS library from the cell GDS files
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import klayout.db as db


def merge(inputs, output):
    library = db.Layout()
    library.dbu = 0.001
    names = set()
    for path in sorted(inputs):
        layout = db.Layout()
        layout.read(str(path))
        tops = layout.top_cells()
        if len(tops) != 1 or tops[0].name != Path(path).stem:
            raise SystemExit(f"{path}: expected one top cell named {Path(path).stem}")
        if layout.dbu != library.dbu:
            raise SystemExit(f"{path}: database unit {layout.dbu} is not {library.dbu}")
        if tops[0].name in names:
            raise SystemExit(f"{path}: cell {tops[0].name} given twice")
        names.add(tops[0].name)
        target = library.create_cell(tops[0].name)
        target.copy_tree(tops[0])
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    library.write(str(output))
    return sorted(names)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m muthra.merge")
    parser.add_argument("inputs", nargs="+", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    for path in args.inputs:
        if not path.is_file():
            raise SystemExit(f"{path}: no such file")
    names = merge(args.inputs, args.out)
    print(f"wrote {args.out} with {len(names)} cells")


if __name__ == "__main__":
    sys.exit(main())
