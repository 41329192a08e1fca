# ------------------------------------------------------------------------------
# muthra/pins.py   signal pins hold a via on the routing grid
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db

from muthra.draw import via_footprint
from muthra.rules import template

SUPPLIES = ("VDD", "VSS")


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


def crossings(box, dbu):
    grid = template("pin_grid")
    x_pitch, y_pitch = round(grid["x_pitch"] / dbu), round(grid["y_pitch"] / dbu)
    x_offset, y_offset = round(grid["x_offset"] / dbu), round(grid["y_offset"] / dbu)
    first_x = -(-(box.left - x_offset) // x_pitch)
    first_y = -(-(box.bottom - y_offset) // y_pitch)
    for index_x in range(first_x, (box.right - x_offset) // x_pitch + 1):
        for index_y in range(first_y, (box.top - y_offset) // y_pitch + 1):
            yield x_offset + index_x * x_pitch, y_offset + index_y * y_pitch


def unreachable(gds_path):
    """Names of the signal pins that hold no via footprint centred on a grid crossing."""
    path = Path(gds_path)
    if not path.is_file():
        raise PinError(f"{path}: no such file")
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PinError(f"{path}: expected one top cell, found {len(tops)}")
    dbu = layout.dbu
    short, long = (round(side / dbu) for side in via_footprint())
    faults = []
    for name, region in sorted(pin_shapes(layout, tops[0]).items()):
        held = False
        for x, y in crossings(region.bbox(), dbu):
            for width, height in ((short, long), (long, short)):
                via = db.Region(db.Box(x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2))
                if (via - region).is_empty():
                    held = True
        if not held:
            faults.append(name)
    return faults


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    status = 0
    for path in argv:
        for name in unreachable(path):
            print(f"{path}: pin {name} holds no via on the routing grid")
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
