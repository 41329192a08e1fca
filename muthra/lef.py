# ------------------------------------------------------------------------------
# muthra/lef.py   LEF abstract of a row cell from its GDS
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
MODELS = ROOT / "cells"

ACTIV    = (1, 0)
GATPOLY  = (5, 0)
CONT     = (6, 0)
METAL1   = (8, 0)
LABELS   = (8, 25)
METAL2   = (10, 0)
VIA1     = (19, 0)
BOUNDARY = (189, 4)

SUPPLIES   = {"VDD": "POWER", "VSS": "GROUND"}
OUTPUTS    = ("X", "Y", "S", "CO")
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
HEADER     = 'VERSION 5.7 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n'
FOOTER     = "END LIBRARY\n"


class LefError(Exception):
    pass


# ------------------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------------------

def _decimal(value, places):
    sign = "-" if value < 0 else ""
    whole, part = divmod(abs(value), 10 ** places)
    fraction = f".{part:0{places}d}".rstrip("0") if part else ""
    return f"{sign}{whole}{fraction}"


def _um(value):
    return _decimal(value, 3)


def _at(point):
    return f"({_um(point.x)}, {_um(point.y)})"


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

class Drawing:
    def __init__(self, gds_path, cell_name):
        path = Path(gds_path)
        if not path.is_file():
            raise LefError(f"{path}: no such GDS file")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise LefError(f"{path}: not a readable GDS ({error})") from None
        if abs(self.layout.dbu - 0.001) > 1e-12:
            raise LefError(f"{path}: database unit is {self.layout.dbu:g} um, not 0.001 um")

        if cell_name is None:
            tops = self.layout.top_cells()
            if not tops:
                raise LefError(f"{path}: no top cell")
            if len(tops) > 1:
                names = ", ".join(sorted(top.name for top in tops))
                raise LefError(f"{path}: {len(tops)} top cells ({names}), name the one to abstract")
            if tops[0].name != path.stem:
                raise LefError(f"{path}: top cell {tops[0].name} is not named like the file")
            self.cell = tops[0]
        else:
            self.cell = self.layout.cell(cell_name)
            if self.cell is None:
                raise LefError(f"{path}: no cell {cell_name}")
        self.name = self.cell.name

    def index(self, layer):
        return self.layout.find_layer(*layer)

    def region(self, layer):
        index = self.index(layer)
        return db.Region() if index is None else db.Region(self.cell.begin_shapes_rec(index))

    def labels(self):
        index = self.index(LABELS)
        if index is None:
            return []
        texts = db.Texts(self.cell.begin_shapes_rec(index))
        return sorted((text.string, text.x, text.y) for text in texts.each())

    def size(self):
        boundary = self.region(BOUNDARY).merged()
        if boundary.is_empty():
            raise LefError(f"{self.name}: no prBoundary (189/4)")
        if boundary.count() != 1 or not next(boundary.each()).is_box():
            raise LefError(f"{self.name}: prBoundary (189/4) is not one rectangle")
        box = boundary.bbox()
        if box.left != 0 or box.bottom != 0:
            raise LefError(f"{self.name}: prBoundary starts at {_at(box.p1)}, not at 0 0")
        return box


# ------------------------------------------------------------------------------
# Reading a LEF
# ------------------------------------------------------------------------------

MACRO = re.compile(r"^MACRO\s+(\S+)\s*\n(.*?)^END\s+\1\s*$", re.MULTILINE | re.DOTALL)
SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.MULTILINE)


def macro_sizes(path):
    """Macro name -> (width, height) in um, from every MACRO of a LEF file."""
    path = Path(path)
    if not path.is_file():
        raise LefError(f"{path}: no such LEF file")
    found = {}
    for name, body in MACRO.findall(path.read_text()):
        sizes = SIZE.findall(body)
        if len(sizes) != 1:
            raise LefError(f"{path}: MACRO {name} has {len(sizes)} SIZE lines, not one")
        try:
            found[name] = (float(sizes[0][0]), float(sizes[0][1]))
        except ValueError:
            raise LefError(f"{path}: MACRO {name} SIZE {' BY '.join(sizes[0])} is not a size") from None
    return found


# ------------------------------------------------------------------------------
# Connectivity
# ------------------------------------------------------------------------------

class _Nets:
    """Metal1 nets through Cont, GatPoly, diffusion, Via1 and Metal2."""

    def __init__(self, drawing):
        self.tracer = db.LayoutToNetlist(db.RecursiveShapeIterator(drawing.layout, drawing.cell, []))
        layers = {}
        for name, layer in (("activ", ACTIV), ("poly", GATPOLY), ("cont", CONT),
                            ("metal1", METAL1), ("via1", VIA1), ("metal2", METAL2)):
            index = drawing.index(layer)
            layers[name] = self.tracer.make_layer(name) if index is None else self.tracer.make_layer(index, name)

        # Source and drain are cut apart at the gate, so no net runs through a channel.
        diffusion = layers["activ"] - layers["poly"]
        self.tracer.register(diffusion, "diffusion")
        chain = [layers["poly"], diffusion, layers["metal1"], layers["metal2"]]
        for layer in chain:
            self.tracer.connect(layer)
        for lower, cut, upper in ((layers["poly"], layers["cont"], layers["metal1"]),
                                  (diffusion, layers["cont"], layers["metal1"]),
                                  (layers["metal1"], layers["via1"], layers["metal2"])):
            self.tracer.connect(lower, cut)
            self.tracer.connect(cut, upper)
        self.tracer.extract_netlist()

        self.poly, self.metal1 = layers["poly"], layers["metal1"]
        self.drawn_metal1 = drawing.region(METAL1)
        self.activ = drawing.region(ACTIV)

    def of(self, piece):
        # Probe inside one drawn shape, never on a seam between two of them.
        shape = next(self.drawn_metal1.interacting(db.Region(piece)).each())
        point = shape.decompose_trapezoids(db.Polygon.TD_htrapezoids)[0].bbox().center()
        net = self.tracer.probe_net(self.metal1, point)
        if net is None:
            raise LefError(f"no net found on Metal1 at {_at(point)}")
        return net

    def gate_area(self, net):
        return (self.tracer.shapes_of_net(net, self.poly, True) & self.activ).area()


# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------

def _pin_pieces(drawing, pieces, nets):
    on_piece = {}
    for text, x, y in drawing.labels():
        point = db.Point(x, y)
        if not re.fullmatch(r"[^\s;#\"]+", text):
            raise LefError(f"{drawing.name}: label {text!r} at {_at(point)} is no pin name")
        hits = [number for number, piece in enumerate(pieces) if piece.inside(point)]
        if not hits:
            raise LefError(f"{drawing.name}: label {text} at {_at(point)} has no Metal1 (8/0) under it")
        for number in hits:
            on_piece.setdefault(number, set()).add(text)

    pins = {}
    for number, names in sorted(on_piece.items()):
        if len(names) > 1:
            raise LefError(f"{drawing.name}: labels {' and '.join(sorted(names))} share the Metal1 shape "
                           f"at {_at(pieces[number].bbox().center())}")
        pins.setdefault(names.pop(), []).append(number)

    owner = {}
    for name, numbers in sorted(pins.items()):
        found = {nets.of(pieces[number]).cluster_id for number in numbers}
        if len(found) > 1:
            places = ", ".join(_at(pieces[number].bbox().center()) for number in numbers)
            raise LefError(f"{drawing.name}: labels {name} lie on unconnected Metal1 at {places}")
        cluster = found.pop()
        if cluster in owner:
            raise LefError(f"{drawing.name}: pins {owner[cluster]} and {name} are one net")
        owner[cluster] = name

    for supply in SUPPLIES:
        if supply not in pins:
            raise LefError(f"{drawing.name}: no {supply} label on Metal1 text (8/25)")
    return pins


def _model_directions(path, cell_name):
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", path.read_text(), flags=re.S)
    module = re.search(rf"\bmodule\s+{re.escape(cell_name)}\b(.*?)\bendmodule\b", text, re.S)
    if not module:
        raise LefError(f"{path}: no module {cell_name}")
    body = re.sub(r"\bspecify\b.*?\bendspecify\b", " ", module.group(1), flags=re.S)

    found, current = {}, None
    for word in re.findall(r"\[[^\]]*\]|[A-Za-z_][\w$]*|[;()]", body):
        if word in ("input", "output", "inout"):
            current = word.upper()
        elif word in (";", "(", ")"):
            current = None
        elif current and word not in ("wire", "reg", "logic", "signed") and not word.startswith("["):
            found[word] = current
    if not found:
        raise LefError(f"{path}: module {cell_name} declares no input or output")
    return found


def _directions(cell_name, names, directions, models):
    signals = [name for name in names if name not in SUPPLIES]
    if directions is None:
        model = Path(models) / cell_name / f"{cell_name}.v"
        if not model.is_file():
            return {name: "OUTPUT" if name in OUTPUTS else "INPUT" for name in signals}
        source, table = str(model), _model_directions(model, cell_name)
    else:
        source, table = "the direction map", {name: value.upper() for name, value in directions.items()}

    missing = [name for name in signals if name not in table]
    if missing:
        raise LefError(f"{cell_name}: {source} gives no direction for {', '.join(missing)}")
    unlabelled = sorted(set(table) - set(names) - set(SUPPLIES))
    if unlabelled:
        raise LefError(f"{cell_name}: {', '.join(unlabelled)} in {source} has no label in the GDS")
    wrong = [f"{name} {table[name]}" for name in signals if table[name] not in DIRECTIONS]
    if wrong:
        raise LefError(f"{cell_name}: {source} gives an unknown direction ({', '.join(wrong)})")
    return {name: table[name] for name in signals}


# ------------------------------------------------------------------------------
# LEF text
# ------------------------------------------------------------------------------

def _rects(polygons, cell_name, layer_name):
    rects = []
    for polygon in polygons:
        for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not part.is_box():
                raise LefError(f"{cell_name}: {layer_name} at {_at(part.bbox().center())} is not Manhattan "
                               f"and cannot be written as RECTs")
            box = part.bbox()
            rects.append((box.left, box.bottom, box.right, box.top))
    return [f"RECT {' '.join(_um(value) for value in rect)} ;" for rect in sorted(rects)]


def _macro(gds_path, cell_name=None, directions=None, models=MODELS):
    drawing = Drawing(gds_path, cell_name)
    name = drawing.name
    box = drawing.size()
    pieces = list(drawing.region(METAL1).merged().each())
    nets = _Nets(drawing)
    pins = _pin_pieces(drawing, pieces, nets)
    signal_directions = _directions(name, list(pins), directions, models)

    lines = [
        f"MACRO {name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {name} 0 0 ;",
        f"  SIZE {_um(box.width())} BY {_um(box.height())} ;",
        "  SYMMETRY X Y ;",
        "  SITE CoreSite ;",
    ]

    for pin in sorted(pins):
        lines.append(f"  PIN {pin}")
        if pin in SUPPLIES:
            lines += ["    DIRECTION INOUT ;", f"    USE {SUPPLIES[pin]} ;", "    SHAPE ABUTMENT ;"]
        else:
            direction = signal_directions[pin]
            lines += [f"    DIRECTION {direction} ;", "    USE SIGNAL ;"]
            area = nets.gate_area(nets.of(pieces[pins[pin][0]])) if direction == "INPUT" else 0
            if area:
                lines += ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {_decimal(area, 6)} LAYER Metal1 ;"]

        # One PORT for each Metal1 shape, in case Metal2 joins two of them.
        ports = sorted((_rects([pieces[number]], name, "Metal1") for number in pins[pin]))
        for rects in ports:
            lines += ["    PORT", "      LAYER Metal1 ;"] + [f"        {rect}" for rect in rects] + ["    END"]
        lines.append(f"  END {pin}")

    taken = {number for numbers in pins.values() for number in numbers}
    blocked = [
        ("Metal1", _rects([piece for number, piece in enumerate(pieces) if number not in taken], name, "Metal1")),
        ("Metal2", _rects(drawing.region(METAL2).merged().each(), name, "Metal2")),
    ]
    if any(rects for _, rects in blocked):
        lines.append("  OBS")
        for layer_name, rects in blocked:
            if rects:
                lines += [f"    LAYER {layer_name} ;"] + [f"      {rect}" for rect in rects]
        lines.append("  END")

    lines.append(f"END {name}")
    return name, "\n".join(lines) + "\n"


def _library(macros):
    return HEADER + "\n" + "\n".join(macros) + "\n" + FOOTER


def write_lef(gds_path, cell_name=None, directions=None, models=MODELS):
    """LEF text of one cell. directions maps signal pins to INPUT, OUTPUT or INOUT
    and replaces the Verilog model at models/CELL/CELL.v."""
    return _library([_macro(gds_path, cell_name, directions, models)[1]])


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m muthra.lef",
                                     description="Write the LEF abstract of row cells from their GDS.")
    parser.add_argument("gds", nargs="+", type=Path, help="GDS file with one top cell, named like the file")
    parser.add_argument("--out-dir", type=Path, required=True, help="folder for CELL.lef")
    parser.add_argument("--library", type=Path, help="one LEF file with every cell")
    args = parser.parse_args(argv)

    macros = {}
    try:
        for path in args.gds:
            name, text = _macro(path)
            if name in macros:
                raise LefError(f"{path}: cell {name} is given twice")
            macros[name] = text
    except LefError as error:
        print(f"muthra.lef: error: {error}", file=sys.stderr)
        return 1

    args.out_dir.mkdir(parents=True, exist_ok=True)
    for name in sorted(macros):
        (args.out_dir / f"{name}.lef").write_text(_library([macros[name]]))
    if args.library:
        args.library.parent.mkdir(parents=True, exist_ok=True)
        args.library.write_text(_library([macros[name] for name in sorted(macros)]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
