# ------------------------------------------------------------------------------
# rules/measure_template.py   row template measured from kit cells
# ------------------------------------------------------------------------------

import argparse
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from muthra.rules import KIT, TABLE, RuleError, kit_root, update  # noqa: E402

CELLS = ("sg13g2_inv_1", "sg13g2_xor2_1")
GDS = Path("libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
LEF = Path("libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")
TECH_LEF = Path("libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")
LAYER_FILE = Path("libs.tech/klayout/tech/sg13g2.lyp")
SITE = "CoreSite"

# template key           layer properties name
LAYER_NAMES = {
    "Activ":             "Activ.drawing",
    "GatPoly":           "GatPoly.drawing",
    "Cont":              "Cont.drawing",
    "Metal1":            "Metal1.drawing",
    "Metal1.pin":        "Metal1.pin",
    "Metal1.text":       "Metal1.text",
    "pSD":               "pSD.drawing",
    "NWell":             "NWell.drawing",
    "prBoundary":        "prBoundary.boundary",
}
# layers a cell may use that the measured kit cells do not hold
EXTRA_LAYER_NAMES = {
    "Via1":              "Via1.drawing",
    "Metal2":            "Metal2.drawing",
}
TAP_CLASSES = {"WELLTAP", "ENDCAP"}


class TemplateError(Exception):
    pass


# ------------------------------------------------------------------------------
# LEF reader
# ------------------------------------------------------------------------------

BLOCKS = {
    None:              {"MACRO", "SITE", "LAYER", "VIA", "VIARULE", "UNITS",
                        "PROPERTYDEFINITIONS", "NONDEFAULTRULE", "SPACING"},
    "MACRO":           {"PIN", "OBS"},
    "PIN":             {"PORT"},
    "NONDEFAULTRULE":  {"LAYER", "VIA"},
}
NAMED = {"MACRO", "SITE", "LAYER", "VIA", "VIARULE", "NONDEFAULTRULE", "PIN"}


class Lef:
    def __init__(self):
        self.sites = {}
        self.macros = {}
        self.layers = {}
        self.grid = None


def read_lef(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise TemplateError(f"LEF file {path} is missing") from None
    lef = Lef()
    stack = []
    pending = ""
    for line_number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        keyword = words[0].upper()
        context = stack[-1][0] if stack else None

        if not pending and ";" not in line:
            if keyword == "END":
                if not stack:
                    if len(words) > 1 and words[1].upper() == "LIBRARY":
                        continue
                    raise TemplateError(f"{path}:{line_number}: END without an open block")
                kind, name, _ = stack.pop()
                if kind in NAMED and (len(words) < 2 or words[1] != name):
                    raise TemplateError(f"{path}:{line_number}: END {' '.join(words[1:])} closes {kind} {name}")
                continue
            if keyword in BLOCKS.get(context, set()):
                name = words[1] if keyword in NAMED and len(words) > 1 else None
                if keyword in NAMED and name is None:
                    raise TemplateError(f"{path}:{line_number}: {keyword} without a name")
                stack.append((keyword, name, open_block(lef, stack, keyword, name, path, line_number)))
                continue

        pending += " " + line
        if ";" not in line:
            continue
        parts = pending.split(";")
        pending = parts.pop().strip()
        for part in parts:
            if part.strip():
                statement(lef, stack, part.split(), path, line_number)
    if stack:
        kind, name, _ = stack[-1]
        raise TemplateError(f"{path}: {kind} {name or ''} is not closed")
    if pending:
        raise TemplateError(f"{path}: statement {pending!r} has no closing ';'")
    return lef


def open_block(lef, stack, keyword, name, path, line):
    if keyword == "PORT":
        return {"layer": None}
    if keyword == "SITE":
        group, fresh = lef.sites, {}
    elif keyword == "MACRO":
        group, fresh = lef.macros, {"pins": {}}
    elif keyword == "LAYER" and not stack:
        group, fresh = lef.layers, {}
    elif keyword == "PIN":
        group, fresh = stack[-1][2]["pins"], {"rects": []}
    else:
        return {}
    if name in group:
        raise TemplateError(f"{path}:{line}: {keyword} {name} is defined twice")
    group[name] = fresh
    return fresh


def number(value, path, line):
    try:
        return float(value)
    except ValueError:
        raise TemplateError(f"{path}:{line}: {value!r} is not a number") from None


def statement(lef, stack, words, path, line):
    keyword = words[0].upper()
    if not stack:
        if keyword == "MANUFACTURINGGRID":
            lef.grid = number(words[1], path, line)
        return
    kind, _, data = stack[-1]
    if kind in ("SITE", "MACRO") and keyword == "SIZE":
        if len(words) != 4 or words[2].upper() != "BY":
            raise TemplateError(f"{path}:{line}: SIZE statement {' '.join(words)!r} is not understood")
        data["size"] = (number(words[1], path, line), number(words[3], path, line))
    elif kind in ("SITE", "MACRO") and keyword in ("CLASS", "SITE", "SYMMETRY"):
        data[keyword.lower()] = " ".join(words[1:])
    elif kind == "LAYER" and keyword in ("PITCH", "OFFSET", "TYPE", "DIRECTION"):
        if keyword in ("PITCH", "OFFSET"):
            data[keyword.lower()] = [number(word, path, line) for word in words[1:]]
        else:
            data[keyword.lower()] = words[1].upper()
    elif kind == "PIN" and keyword in ("USE", "DIRECTION"):
        data[keyword.lower()] = words[1].upper()
    elif kind == "PORT":
        pin = stack[-2][2]
        if keyword == "LAYER":
            data["layer"] = words[1]
        elif keyword == "RECT":
            if len(words) != 5:
                raise TemplateError(f"{path}:{line}: RECT statement {' '.join(words)!r} is not understood")
            pin["rects"].append((data["layer"], *(number(word, path, line) for word in words[1:])))
        elif keyword in ("POLYGON", "VIA"):
            raise TemplateError(f"{path}:{line}: {keyword} in a pin port is not supported")


# ------------------------------------------------------------------------------
# Layer properties
# ------------------------------------------------------------------------------

def read_layers(path, names=LAYER_NAMES):
    try:
        root = ElementTree.parse(path).getroot()
    except FileNotFoundError:
        raise TemplateError(f"layer properties file {path} is missing") from None
    except ElementTree.ParseError as error:
        raise TemplateError(f"layer properties file {path} is not valid XML: {error}") from None
    sources = {}
    for entry in root.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        source = (entry.findtext("source") or "").strip()
        match = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", source)
        if name and match:
            sources[name] = [int(match.group(1)), int(match.group(2))]
    layers = {}
    for key, name in names.items():
        if name not in sources:
            raise TemplateError(f"layer {name} is not in {path}")
        layers[key] = sources[name]
    return layers


# ------------------------------------------------------------------------------
# Cell measurement
# ------------------------------------------------------------------------------

class Cell:
    def __init__(self, layout, name, layers, grid):
        self.layout = layout
        self.name = name
        self.cell = layout.cell(name)
        self.layers = layers
        self.grid = grid

    def fail(self, message):
        raise TemplateError(f"{self.name}: {message}")

    def index(self, key):
        layer, datatype = self.layers[key]
        index = self.layout.find_layer(db.LayerInfo(layer, datatype))
        if index is None:
            self.fail(f"layer {key} ({layer}/{datatype}) is not in the GDS")
        return index

    def region(self, key):
        region = db.Region(self.cell.begin_shapes_rec(self.index(key)))
        region.merge()
        if region.is_empty():
            self.fail(f"has no {key} shapes")
        return region

    def um(self, value):
        snapped = round(value * self.layout.dbu / self.grid) * self.grid
        return round(snapped, 6)

    def rectangles(self, key):
        boxes = []
        for polygon in self.region(key).each():
            if not polygon.is_box():
                self.fail(f"{key} shape {polygon} is not a rectangle")
            boxes.append(polygon.bbox())
        return sorted(boxes, key=lambda box: (box.bottom, box.left))

    def full_bands(self, key, width):
        region = self.region(key)
        heights = sorted({point.y for polygon in region.each() for point in polygon.each_point_hull()})
        bands = []
        for low, high in zip(heights, heights[1:]):
            slab = region & db.Region(db.Box(0, low, width, high))
            if slab.area() != width * (high - low):
                continue
            if bands and bands[-1][1] == low:
                bands[-1][1] = high
            else:
                bands.append([low, high])
        return bands

    def band_at(self, bands, y, key):
        found = [band for band in bands if band[0] <= y <= band[1]]
        if len(found) != 1:
            self.fail(f"no full-width {key} band across y = {self.um(y)}")
        return found[0]

    def overhang(self, box, width, key):
        left, right = -box.left, box.right - width
        if left != right:
            self.fail(f"{key} extends {self.um(left)} left and {self.um(right)} right of the cell")
        return self.um(left)

    def measure(self, macro):
        boundary = self.rectangles("prBoundary")
        if len(boundary) != 1 or boundary[0].left != 0 or boundary[0].bottom != 0:
            self.fail("prBoundary is not one rectangle at the origin")
        width, height = boundary[0].width(), boundary[0].height()
        if (self.um(width), self.um(height)) != tuple(macro["size"]):
            self.fail(f"prBoundary {self.um(width)} x {self.um(height)} differs from LEF SIZE "
                      f"{macro['size'][0]} x {macro['size'][1]}")

        # rails
        rails = self.full_bands("Metal1", width)
        rail_low = self.band_at(rails, 0, "Metal1")
        rail_high = self.band_at(rails, height, "Metal1")
        rail_widths = {rail_low[1] - rail_low[0], rail_high[1] - rail_high[0]}
        if len(rail_widths) != 1:
            self.fail(f"rails differ in width: {sorted(self.um(value) for value in rail_widths)}")
        if rail_low[0] + rail_low[1] != 0 or rail_high[0] + rail_high[1] != 2 * height:
            self.fail("rails are not centred on y = 0 and the cell height")

        # tap strips
        strips = self.full_bands("Activ", width)
        strip_low = self.band_at(strips, 0, "Activ")
        strip_high = self.band_at(strips, height, "Activ")

        # wells and implants
        nwells = self.rectangles("NWell")
        if len(nwells) != 1:
            self.fail(f"has {len(nwells)} NWell rectangles, expected one")
        nwell = nwells[0]
        implants = self.rectangles("pSD")
        tap = [box for box in implants if box.bottom <= 0 <= box.top]
        pmos = [box for box in implants if box.overlaps(nwell) and box not in tap]
        if len(tap) != 1 or len(pmos) != 1 or len(implants) != 2:
            self.fail(f"pSD is not one substrate-tap and one pMOS rectangle: {implants}")
        tap, pmos = tap[0], pmos[0]
        if not (tap.bottom <= strip_low[0] and strip_low[1] <= tap.top):
            self.fail("substrate-tap pSD does not cover the lower Activ strip")
        if not (nwell.bottom <= strip_high[0] and strip_high[1] <= nwell.top):
            self.fail("NWell does not cover the upper Activ strip")
        if any(box.bottom < strip_high[1] and strip_high[0] < box.top for box in implants):
            self.fail("pSD covers the upper Activ strip, so it is no well tap")

        return {
            "size": [self.um(width), self.um(height)],
            "cell_height": self.um(height),
            "rail_width": self.um(rail_low[1] - rail_low[0]),
            "rail_centre": {"low": self.um((rail_low[0] + rail_low[1]) / 2),
                            "high": self.um((rail_high[0] + rail_high[1]) / 2)},
            "tap_activ": {"low": [self.um(value) for value in strip_low],
                          "high": [self.um(value) for value in strip_high]},
            "nwell": {"y": [self.um(nwell.bottom), self.um(nwell.top)],
                      "overhang": self.overhang(nwell, width, "NWell")},
            "psd_pmos": {"y": [self.um(pmos.bottom), self.um(pmos.top)],
                         "overhang": self.overhang(pmos, width, "pMOS pSD")},
            "psd_tap": {"y": [self.um(tap.bottom), self.um(tap.top)],
                        "overhang": self.overhang(tap, width, "substrate-tap pSD")},
            "tap_contacts": self.contacts(width, strip_low, strip_high),
        }

    def contacts(self, width, strip_low, strip_high):
        contacts = self.rectangles("Cont")
        found = {}
        for side, strip in (("low", strip_low), ("high", strip_high)):
            row = [box for box in contacts
                   if strip[0] <= box.center().y <= strip[1] and 0 <= box.center().x <= width]
            if len(row) < 2:
                self.fail(f"fewer than two contacts on the {side} tap strip")
            sizes = {box.width() for box in row} | {box.height() for box in row}
            centres_y = {2 * box.center().y for box in row}
            xs = sorted(box.left + box.right for box in row)
            pitches = {high - low for low, high in zip(xs, xs[1:])}
            if len(sizes) != 1:
                self.fail(f"{side} tap contacts are not squares of one size")
            if len(centres_y) != 1 or len(pitches) != 1:
                self.fail(f"{side} tap contacts are not on one row with one pitch")
            found[side] = {"size": self.um(row[0].width()), "y": self.um(centres_y.pop() / 2),
                           "x_pitch": self.um(pitches.pop() / 2), "x_offset": self.um(xs[0] / 2)}
        shared = {key: found["low"][key] for key in ("size", "x_pitch", "x_offset")}
        for key, value in shared.items():
            if found["high"][key] != value:
                self.fail(f"tap contact {key} differs between the strips")
        return {**shared, "y": {"low": found["low"]["y"], "high": found["high"]["y"]}}

    def check_layers(self):
        for key in self.layers:
            if self.cell.begin_shapes_rec(self.index(key)).at_end():
                self.fail(f"has no shapes on {key}")

    def check_labels(self, macro):
        pins = self.region("Metal1.pin")
        texts = {}
        for shape in self.cell.shapes(self.index("Metal1.text")).each():
            if shape.is_text():
                texts.setdefault(shape.text_string, []).append(shape.text_pos)
        for name in macro["pins"]:
            points = texts.get(name, [])
            if not any(polygon.inside(point) for point in points for polygon in pins.each()):
                self.fail(f"pin {name} has no Metal1 label on a Metal1 pin shape")


# ------------------------------------------------------------------------------
# Pin grid
# ------------------------------------------------------------------------------

def routing_grid(tech, path):
    values = {}
    for layer, axis, index in (("Metal2", "x", 0), ("Metal1", "y", 1)):
        data = tech.layers.get(layer)
        if data is None or "pitch" not in data:
            raise TemplateError(f"tech LEF {path} gives no PITCH for {layer}")
        pitch = data["pitch"]
        offset = data.get("offset", [0.0])
        values[f"{axis}_pitch"] = pitch[index] if len(pitch) == 2 else pitch[0]
        values[f"{axis}_offset"] = offset[index] if len(offset) == 2 else offset[0]
    return values


def crossing(low, high, offset, pitch):
    return math.floor((high - offset) / pitch + 1e-9) >= math.ceil((low - offset) / pitch - 1e-9)


def check_pins(name, macro, grid):
    signals = {pin: data for pin, data in macro["pins"].items() if data.get("use") == "SIGNAL"}
    if not signals:
        raise TemplateError(f"{name}: LEF lists no signal pins")
    for pin, data in signals.items():
        rects = [rect for rect in data["rects"] if rect[0] == "Metal1"]
        if not rects:
            raise TemplateError(f"{name}: signal pin {pin} has no Metal1 shape in the LEF")
        if not any(crossing(x0, x1, grid["x_offset"], grid["x_pitch"]) and
                   crossing(y0, y1, grid["y_offset"], grid["y_pitch"])
                   for _, x0, y0, x1, y1 in rects):
            raise TemplateError(f"{name}: signal pin {pin} covers no pin grid crossing")


# ------------------------------------------------------------------------------
# Template
# ------------------------------------------------------------------------------

def measure(gds, lef_path, tech_path, layer_path, cells):
    layers = read_layers(layer_path)
    lef = read_lef(lef_path)
    tech = read_lef(tech_path)
    grid_value = tech.grid
    if grid_value is None:
        raise TemplateError(f"tech LEF {tech_path} gives no MANUFACTURINGGRID")
    if SITE not in lef.sites or "size" not in lef.sites[SITE]:
        raise TemplateError(f"LEF {lef_path} has no SITE {SITE} with a SIZE")
    site_width, site_height = lef.sites[SITE]["size"]
    pin_grid = routing_grid(tech, tech_path)

    if not Path(gds).is_file():
        raise TemplateError(f"GDS file {gds} is missing")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise TemplateError(f"GDS file {gds} cannot be read: {error}") from None

    measured = {}
    for name in cells:
        if layout.cell(name) is None:
            raise TemplateError(f"cell {name} is not in the GDS {gds}")
        cell = Cell(layout, name, layers, grid_value)
        macro = lef.macros.get(name)
        if macro is None:
            raise TemplateError(f"cell {name} is not in the LEF {lef_path}")
        if macro.get("site") != SITE or "size" not in macro:
            raise TemplateError(f"{name}: LEF macro is not on SITE {SITE} or has no SIZE")
        cell.check_layers()
        values = cell.measure(macro)
        cell.check_labels(macro)
        check_pins(name, macro, pin_grid)
        if values["cell_height"] != site_height:
            raise TemplateError(f"{name}: height {values['cell_height']} differs from the "
                                f"{SITE} height {site_height}")
        measured[name] = values

    first, *others = cells
    for name in others:
        for key in measured[first]:
            if key != "size" and measured[first][key] != measured[name][key]:
                raise TemplateError(f"{first} and {name} disagree on {key}: "
                                    f"{measured[first][key]} against {measured[name][key]}")

    taps = sorted(name for name, macro in lef.macros.items()
                  if set(macro.get("class", "").upper().split()) & TAP_CLASSES)
    if taps:
        raise TemplateError(f"LEF lists tap or end cells {taps}, so the tap policy cannot be derived")

    template = {key: value for key, value in measured[first].items() if key != "size"}
    template.update({
        "cells": list(cells),
        "site_width": site_width,
        "manufacturing_grid": grid_value,
        "pin_grid": pin_grid,
        "layers": {**layers, **read_layers(layer_path, EXTRA_LAYER_NAMES)},
        "tap_policy": (
            f"Every cell carries its own substrate and well taps in the Activ strips under its "
            f"rails (substrate tap under VSS in pSD, well tap under VDD in NWell), as measured in "
            f"{' and '.join(cells)}. The kit LEF defines no WELLTAP or ENDCAP cell, so no tap "
            f"cell is needed."),
    })
    return template


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the row template from kit cells.")
    parser.add_argument("--kit", default=KIT)
    parser.add_argument("--out", type=Path, default=TABLE)
    parser.add_argument("--cells", nargs="+", default=list(CELLS))
    parser.add_argument("--gds", type=Path)
    parser.add_argument("--lef", type=Path)
    parser.add_argument("--tech-lef", type=Path)
    args = parser.parse_args(argv)
    try:
        if len(args.cells) < 2:
            raise TemplateError("at least two cells are needed to compare")
        kit = kit_root(args.kit)
        template = measure(args.gds or kit / GDS, args.lef or kit / LEF,
                           args.tech_lef or kit / TECH_LEF, kit / LAYER_FILE, args.cells)
        update({"template": template}, args.out)
    except (TemplateError, RuleError) as error:
        print(f"measure_template: {error.args[0]}", file=sys.stderr)
        return 1
    print(f"measure_template: template of {', '.join(args.cells)} written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
