# ------------------------------------------------------------------------------
# muthra/pins.py   signal pins hold a via on the routing grid
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import klayout.db as db

from muthra.draw import via_footprint
from muthra.rules import rule, template

SUPPLIES = ("VDD", "VSS")
NEEDED = 2


class PinError(ValueError):
    pass


def pin_shapes(layout, cell):
    """Metal1 pin region of each labelled signal pin in the top cell."""
    layers = template("layers")
    pin_layer = layout.find_layer(*layers["Metal1.pin"])
    text_layer = layout.find_layer(*layers["Metal1.text"])
    if pin_layer is None or text_layer is None:
        raise PinError(f"{cell.name}: no Metal1 pin or text layer")
    pins = db.Region(cell.begin_shapes_rec(pin_layer)).merged()
    shapes = {}
    for shape in cell.shapes(text_layer).each():
        if not shape.is_text():
            continue
        name = shape.text.string
        if name in SUPPLIES:
            continue
        point = shape.text.trans.disp
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        found = pins.interacting(probe)
        if found.is_empty():
            raise PinError(f"{cell.name}: label {name} has no Metal1 pin shape under it")
        shapes[name] = shapes.get(name, db.Region()) + found
    if not shapes:
        raise PinError(f"{cell.name}: no signal pin labels")
    return shapes


def own_metal2(layout, cell):
    """The cell's own Metal2 and Via1, which no router via may land beside."""
    region = db.Region()
    for key in ("Metal2", "Via1"):
        index = layout.find_layer(*template("layers")[key])
        if index is not None:
            region += db.Region(cell.begin_shapes_rec(index))
    return region.merged()


def crossings(box, dbu):
    grid = template("pin_grid")
    x_pitch, y_pitch = round(grid["x_pitch"] / dbu), round(grid["y_pitch"] / dbu)
    x_offset, y_offset = round(grid["x_offset"] / dbu), round(grid["y_offset"] / dbu)
    first_x = -(-(box.left - x_offset) // x_pitch)
    first_y = -(-(box.bottom - y_offset) // y_pitch)
    for index_x in range(first_x, (box.right - x_offset) // x_pitch + 1):
        for index_y in range(first_y, (box.top - y_offset) // y_pitch + 1):
            yield x_offset + index_x * x_pitch, y_offset + index_y * y_pitch


def via_positions(gds_path):
    """Grid crossings of each signal pin that hold a via footprint, either way round,
    and whose Via1 would keep Metal2 space from the cell's own Metal2."""
    path = Path(gds_path)
    if not path.is_file():
        raise PinError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise PinError(f"{path}: cannot read ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PinError(f"{path}: expected one top cell, found {len(tops)}")
    dbu = layout.dbu
    short, long = (round(side / dbu) for side in via_footprint())
    taken = own_metal2(layout, tops[0])
    reach = round((rule("V1.a") / 2 + rule("V1.c1") + rule("Mn.b")) / dbu)
    counts = {}
    for name, region in sorted(pin_shapes(layout, tops[0]).items()):
        count = 0
        for x, y in crossings(region.bbox(), dbu):
            # the router's Metal2 landing there would meet the cell's own Metal2
            if not taken.overlapping(db.Region(db.Box(x - reach, y - reach, x + reach, y + reach))).is_empty():
                continue
            for width, height in ((short, long), (long, short)):
                via = db.Region(db.Box(x - width // 2, y - height // 2,
                                       x + width - width // 2, y + height - height // 2))
                if (via - region).is_empty():
                    count += 1
                    break
        counts[name] = count
    return counts


def unreachable(gds_path):
    """Names of the signal pins that hold no via footprint centred on a grid crossing."""
    return [name for name, count in via_positions(gds_path).items() if count == 0]


def listed(pending_path):
    """Pins that signoff/pending lists as short of vias: {(cell, pin)}."""
    path = Path(pending_path)
    if not path.is_file():
        raise PinError(f"{path}: no such file")
    rows = set()
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or not words[0].startswith("todo:pins:"):
            continue
        key = words[0][len("todo:pins:"):]
        cell, dot, pin = key.rpartition(".")
        if not dot or not cell or not pin:
            raise PinError(f"{path}: cannot read pin row {words[0]!r}")
        rows.add((cell, pin))
    return rows


def judge(cell, counts, rows, least=NEEDED):
    """Lines of the report and the faults: short pins not listed, listed pins not short."""
    lines, faults = [], []
    for name, count in counts.items():
        short = count < least
        mark = ""
        if short and (cell, name) in rows:
            mark = "   listed in signoff/pending"
        elif short:
            mark = f"   fewer than {least}"
            faults.append(f"{cell} {name}: {count} via positions")
        elif (cell, name) in rows:
            mark = "   listed but not short"
            faults.append(f"{cell} {name}: listed in signoff/pending with {count} via positions")
        lines.append(f"{cell:<20} {name:<6} {count:>4}{mark}")
    for row_cell, name in sorted(rows):
        if row_cell == cell and name not in counts:
            faults.append(f"{cell} {name}: listed in signoff/pending but not a pin")
    return lines, faults


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m muthra.pins")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--pending", default="signoff/pending")
    args = parser.parse_args(argv)
    faults = []
    try:
        rows = listed(args.pending)
    except PinError as error:
        print(error)
        return 1
    print(f"{'cell':<20} {'pin':<6} {'vias':>4}")
    for path in args.gds:
        try:
            counts = via_positions(path)
        except PinError as error:
            faults.append(str(error))
            continue
        lines, cell_faults = judge(Path(path).stem, counts, rows)
        print("\n".join(lines))
        faults += cell_faults
    cells = {Path(path).stem for path in args.gds}
    for cell, name in sorted(rows):
        if cell not in cells:
            faults.append(f"{cell} {name}: listed in signoff/pending but the cell was not given")
    for fault in faults:
        print(f"fault: {fault}")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
