# ------------------------------------------------------------------------------
# muthra/draw.py   layout primitives for muthra row cells
# ------------------------------------------------------------------------------

import json
from pathlib import Path

import klayout.db as db

from muthra.rules import rule, template

DBU = 0.001


class DrawError(ValueError):
    pass


def nm(value):
    """um to integer nm, on the kit's manufacturing grid."""
    grid = round(template("manufacturing_grid") * 1000)
    count = round(value * 1000)
    if abs(count - value * 1000) > 1e-6 or count % grid:
        raise DrawError(f"{value} um is off the {grid} nm grid")
    return count


def snap_up(value):
    grid = template("manufacturing_grid")
    return round(-(-round(value * 1000) // round(grid * 1000)) * grid, 3)


def snap_down(value):
    grid = template("manufacturing_grid")
    return round(round(value * 1000) // round(grid * 1000) * grid, 3)


def row_start():
    """Left end of a cell's row: half an Activ space from the edge, and the pMOS pSD space."""
    return snap_up(max(rule("Act.b") / 2, rule("pSD.c") - template("psd_pmos")["overhang"]))


def load_sizing(cell_dir):
    path = Path(cell_dir) / "sizing.json"
    with open(path) as handle:
        sizing = json.load(handle)
    for name, device in sizing["devices"].items():
        width = device["w"]
        if round(width * 100) != round(width * 100, 6) or width < 0.15:
            raise DrawError(f"{path}: {name} width {width} is not a 10 nm multiple of at least 0.15 um")
    return sizing


# ------------------------------------------------------------------------------
# Cell canvas
# ------------------------------------------------------------------------------

class Cell:
    def __init__(self, name, sites):
        self.name = name
        self.sites = sites
        self.width = round(sites * template("site_width"), 3)
        self.height = template("cell_height")
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(name)
        self.layers = {}
        for layer_name, (layer, datatype) in template("layers").items():
            self.layers[layer_name] = self.layout.layer(layer, datatype)

    def box(self, layer, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise DrawError(f"{self.name}: empty {layer} box {x0} {y0} {x1} {y1}")
        shape = db.Box(nm(x0), nm(y0), nm(x1), nm(y1))
        self.top.shapes(self.layers[layer]).insert(shape)
        return (x0, y0, x1, y1)

    def text(self, layer, label, x, y):
        self.top.shapes(self.layers[layer]).insert(db.Text(label, db.Trans(nm(x), nm(y))))

    # frame: boundary, rails, tap strips, implants and well

    def frame(self):
        width, height = self.width, self.height
        half_rail = template("rail_width") / 2
        self.box("prBoundary", 0, 0, width, height)
        for centre in (0, height):
            self.box("Metal1", 0, centre - half_rail, width, centre + half_rail)
        taps = template("tap_activ")
        for strip in ("low", "high"):
            low, high = taps[strip]
            self.box("Activ", 0, low, width, high)
        self.tap_contacts()
        for implant in ("psd_tap", "psd_pmos"):
            low, high = template(implant)["y"]
            overhang = template(implant)["overhang"]
            self.box("pSD", -overhang, low, width + overhang, high)
        well = template("nwell")
        self.box("NWell", -well["overhang"], well["y"][0], width + well["overhang"], well["y"][1])
        self.pin("VSS", 0, -half_rail, width, half_rail)
        self.pin("VDD", 0, height - half_rail, width, height + half_rail)

    def tap_contacts(self):
        taps = template("tap_contacts")
        size = taps["size"]
        x = taps["x_offset"]
        while x + size / 2 <= self.width:
            for centre in taps["y"].values():
                self.contact(round(x - size / 2, 3), round(centre - size / 2, 3))
            x = round(x + taps["x_pitch"], 3)

    # devices and wiring

    def contact(self, x0, y0):
        size = rule("Cnt.a")
        return self.box("Cont", x0, y0, round(x0 + size, 3), round(y0 + size, 3))

    def contact_column(self, x0, y_low, y_high, count=None, anchor="low"):
        """Contacts in a column inside [y_low, y_high], packed at minimum pitch."""
        size, space = rule("Cnt.a"), rule("Cnt.b")
        pitch = size + space
        fits = int((y_high - y_low - size) / pitch + 1e-9) + 1
        if fits < 1:
            raise DrawError(f"{self.name}: no contact fits between {y_low} and {y_high}")
        count = fits if count is None else count
        if count > fits:
            raise DrawError(f"{self.name}: {count} contacts do not fit between {y_low} and {y_high}")
        boxes = []
        for index in range(count):
            if anchor == "low":
                y0 = round(y_low + index * pitch, 3)
            else:
                y0 = round(y_high - size - index * pitch, 3)
            boxes.append(self.contact(x0, y0))
        return sorted(boxes, key=lambda box: box[1])

    def strap(self, x0, y_low, y_high, count=None, anchor="low", ends=("end", "end"), wide=False):
        """A contact column with Metal1 over it; returns the Metal1 box.

        Each of ends (bottom, top) is "end" (M1.c1 past the last contact), "flush"
        or a y to reach, such as a rail. A wide strap also overhangs the sides by M1.c1.
        """
        boxes = self.contact_column(x0, y_low, y_high, count=count, anchor=anchor)
        past = rule("M1.c1")
        reach = []
        for end, edge, sign in zip(ends, (boxes[0][1], boxes[-1][3]), (-1, 1)):
            if end == "end":
                reach.append(round(edge + sign * past, 3))
            elif end == "flush":
                reach.append(edge)
            elif isinstance(end, (int, float)) and (end - edge) * sign >= 0:
                reach.append(end)
            else:
                raise DrawError(f"{self.name}: strap end {end!r} at x = {x0}")
        side = past if wide else 0
        return self.metal(round(x0 - side, 3), reach[0], round(boxes[0][2] + side, 3), reach[1])

    def inner_bars(self, levels, left, right, count):
        """Joins two contact columns of one net along the inner edge of each diffusion.

        left and right are the columns' x; count contacts sit at each inner edge, and
        the straps end flush there, so the channel stays clear.
        """
        end = rule("M1.c1")
        outer = "end" if count > 1 else "flush"
        for x0 in (left, right):
            self.strap(x0, levels.n_low, levels.n_high, count=count, anchor="high", ends=(outer, "flush"))
            self.strap(x0, levels.p_low, levels.p_high, count=count, anchor="low", ends=("flush", outer))
        right_end = round(right + rule("Cnt.a") + end, 3)
        for y_low, y_high in (levels.n_inner, levels.p_inner):
            self.metal(round(left - end, 3), y_low, right_end, y_high)

    def poly(self, x0, y0, x1, y1):
        return self.box("GatPoly", x0, y0, x1, y1)

    def poly_contact(self, x0, y0):
        """A contact on a GatPoly pad, with the contact's lower-left corner at (x0, y0)."""
        enclosure, size = rule("Cnt.d"), rule("Cnt.a")
        self.poly(round(x0 - enclosure, 3), round(y0 - enclosure, 3),
                  round(x0 + size + enclosure, 3), round(y0 + size + enclosure, 3))
        return self.contact(x0, y0)

    def metal(self, x0, y0, x1, y1):
        return self.box("Metal1", x0, y0, x1, y1)

    def metal2(self, x0, y0, x1, y1):
        return self.box("Metal2", x0, y0, x1, y1)

    def via1(self, x, y, across=False):
        """A Via1 centred on (x, y), with Metal1 and Metal2 landings long in y, or in x across.

        The deck checks no Metal2 enclosure of Via1, so Metal2 is given the Metal1 one.
        """
        half = rule("V1.a") / 2
        side, end = rule("V1.c"), rule("V1.c1")
        if across:
            side, end = end, side
        box = (round(x - half, 3), round(y - half, 3), round(x + half, 3), round(y + half, 3))
        self.box("Via1", *box)
        landing = (round(box[0] - side, 3), round(box[1] - end, 3), round(box[2] + side, 3), round(box[3] + end, 3))
        self.metal(*landing)
        self.metal2(*landing)
        return landing

    def pin(self, name, x0, y0, x1, y1):
        self.box("Metal1", x0, y0, x1, y1)
        self.box("Metal1.pin", x0, y0, x1, y1)
        self.text("Metal1.text", name, snap_down((x0 + x1) / 2), snap_down((y0 + y1) / 2))

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        self.layout.write(str(path), options)
        return path


# ------------------------------------------------------------------------------
# Row heights: poly bars, diffusion edges and contact rows
# ------------------------------------------------------------------------------

class Levels:
    """Heights of a row cell with a poly bar under the nMOS and one over the pMOS.

    The nMOS grow up from n_base and the pMOS up from p_base. n_width and p_width are
    the devices the bars pass and the inner contact rows follow; check() admits wider ones.
    """

    def __init__(self, n_width, p_width):
        gate, space, endcap, poly_activ = rule("Gat.a"), rule("Gat.b"), rule("Gat.c"), rule("Gat.d")
        enclosure, size = rule("Cnt.c"), rule("Cnt.a")
        tap_low = template("tap_activ")["low"][1]

        self.bar_low = (round(tap_low + poly_activ, 3), round(tap_low + poly_activ + gate, 3))
        self.n_base = round(self.bar_low[1] + space + endcap, 3)
        self.p_base = round(template("nwell")["y"][0] + rule("NW.c"), 3)
        bar_high_low = round(self.p_top(p_width) + endcap + space, 3)
        self.bar_high = (bar_high_low, round(bar_high_low + gate, 3))
        self.check(n_width, p_width)
        if self.bar_high[1] > round(template("tap_activ")["high"][0] - poly_activ, 3) + 1e-9:
            raise DrawError(f"pMOS of {p_width} um leave no room for the upper poly bar")

        # contact rows inside the diffusion, and the inner contact row of each
        self.n_low = round(self.n_base + enclosure, 3)
        self.p_low = round(self.p_base + enclosure, 3)
        self.n_high = round(self.n_top(n_width) - enclosure, 3)
        self.p_high = round(self.p_top(p_width) - enclosure, 3)
        self.n_inner = (round(self.n_high - size, 3), self.n_high)
        self.p_inner = (self.p_low, round(self.p_low + size, 3))

    def check(self, n_width, p_width):
        well = template("nwell")["y"][0]
        if self.n_top(n_width) > round(well - rule("NW.d"), 3) + 1e-9:
            raise DrawError(f"nMOS of {n_width} um reach the NWell")
        top = round(template("tap_activ")["high"][0] - rule("Gat.d") - rule("Gat.c"), 3)
        if self.p_top(p_width) > top + 1e-9:
            raise DrawError(f"pMOS of {p_width} um leave no gate end below the tap")

    def n_top(self, width):
        return round(self.n_base + width, 3)

    def p_top(self, width):
        return round(self.p_base + width, 3)


# ------------------------------------------------------------------------------
# Transistor row: x positions of a shared nMOS and pMOS diffusion order
# ------------------------------------------------------------------------------

class Row:
    """Places contacts ("c"), gates ("g"), plain diffusion ("d") and breaks ("b") from left to right.

    Each item is (kind, name, extra), where extra widens the space before it, and a gate may
    carry its length as a fourth field. push() moves one item and everything right of it, so
    a plan is adjusted in place and never rebuilt.
    A break lies between two contacts; diffusion() cuts the Activ there only for the row
    that names it, so the nMOS and pMOS rows can break at different places.
    """

    def __init__(self, start, items):
        self.start = start
        self.length = {item[1]: item[3] for item in items if len(item) > 3}
        self.items = [tuple(item[:3]) for item in items]
        if self.items[0][0] != "c" or self.items[-1][0] != "c":
            raise DrawError("a row starts and ends on a contact")
        self.extra = {name: extra for _, name, extra in self.items}
        self._place()

    def _place(self):
        self.x = {}
        cursor = self.start + rule("Cnt.c")
        previous = None
        for kind, name, _ in self.items:
            extra = self.extra[name]
            if kind == "c":
                if previous == "g":
                    cursor += rule("Cnt.f")
                cursor = round(cursor + extra, 3)
                self.x[name] = (cursor, round(cursor + rule("Cnt.a"), 3))
                cursor = self.x[name][1]
            elif kind == "g":
                if previous == "c":
                    cursor += rule("Cnt.f")
                cursor = round(cursor + extra, 3)
                if previous == "d":
                    self.x[last] = (self.x[last][0], cursor)
                self.x[name] = (cursor, round(cursor + self.length.get(name, rule("Gat.a")), 3))
                cursor = self.x[name][1]
            elif kind == "b":
                if previous != "c":
                    raise DrawError("a diffusion break must follow a contact")
                edge = round(cursor + rule("Cnt.c"), 3)
                self.x[name] = (edge, round(edge + rule("Act.b") + extra, 3))
                cursor = round(self.x[name][1] + rule("Cnt.c"), 3)
            elif kind == "d":
                if previous != "g":
                    raise DrawError("plain diffusion must follow a gate")
                self.x[name] = (cursor, round(cursor + rule("Gat.b") + extra, 3))
                cursor = self.x[name][1]
            else:
                raise DrawError(f"unknown row item {kind!r}")
            if previous == "b" and kind != "c":
                raise DrawError("a diffusion break must be followed by a contact")
            previous, last = kind, name
        self.end = round(cursor + rule("Cnt.c"), 3)

    def push(self, name, x_min):
        """Move an item, and every item right of it, so that it starts at x_min or later."""
        if name not in self.x:
            raise DrawError(f"no row item {name!r}")
        if dict((item[1], item[0]) for item in self.items)[name] == "d":
            raise DrawError(f"plain diffusion {name!r} follows its gate; push the next gate")
        shortfall = round(x_min - self.x[name][0], 3)
        if shortfall > 0:
            self.extra[name] = round(self.extra[name] + shortfall, 3)
            self._place()
        return self.x[name]

    def gate_contact(self, column, hang):
        """x span of a poly contact on a gate column whose pad reaches `hang` left of it.

        hang runs from 0 (pad flush with the column's left edge) to the pad width less
        the gate length (flush with its right edge); see pad_hangs().
        """
        x0 = round(self.x[column][0] - hang + rule("Cnt.d"), 3)
        return (x0, round(x0 + rule("Cnt.a"), 3))

    def centre(self, name):
        x0, x1 = self.x[name]
        return round((x0 + x1) / 2, 3)

    def gates(self):
        return [name for kind, name, _ in self.items if kind == "g"]

    def diffusion(self, cell, base, widths, upward, cut=()):
        """Activ for each gate, from the middle of the region on its left to the middle on its right."""
        names = [name for _, name, _ in self.items]
        kinds = [kind for kind, _, _ in self.items]
        for name in cut:
            if name not in names or kinds[names.index(name)] != "b":
                raise DrawError(f"no break {name!r} to cut")
        for index, (kind, name, _) in enumerate(self.items):
            if kind != "g":
                continue
            left_name, right_name = names[index - 1], names[index + 1]
            left = self.start if index == 1 else _middle(self.x[left_name])
            right = self.end if index == len(names) - 2 else _middle(self.x[right_name])
            if kinds[index - 1] == "d":
                left = self.x[left_name][0]
            if kinds[index + 1] == "d":
                right = self.x[right_name][1]

            # a break in this row ends the Activ at the gap, one in the other row is bridged
            if index >= 2 and kinds[index - 2] == "b" and names[index - 2] in cut:
                left = self.x[names[index - 2]][1]
            if index + 2 < len(names) and kinds[index + 2] == "b":
                gap = names[index + 2]
                right = self.x[gap][0] if gap in cut else _middle(self.x[names[index + 3]])
            width = widths[name]

            # a device wider than its neighbour keeps its full drain and source extension
            x0, x1 = self.x[name]
            if index > 1 and widths.get(names[index - 2], width) < width:
                left = min(left, round(x0 - rule("Act.c"), 3))
            if index < len(names) - 2 and widths.get(names[index + 2], width) < width:
                right = max(right, round(x1 + rule("Act.c"), 3))
            low, high = (base, round(base + width, 3)) if upward else (round(base - width, 3), base)
            cell.box("Activ", left, low, right, high)

    def segments(self, cell, ranges):
        """Activ of one row whose devices differ in height, or are absent, gate by gate.

        ranges maps each gate to the (low, high) of its device, or None where the row has
        none. Next to an absent device or a break the Activ ends Cnt.c past the contact;
        a device not covered by its neighbour keeps its Act.c extension on that side.
        """
        names = [name for _, name, _ in self.items]
        kinds = [kind for kind, _, _ in self.items]

        def neighbour(index, step):
            item, other = index + step, index + 2 * step
            if kinds[item] == "d":
                return "plain", names[other]
            if 0 <= other < len(names) and kinds[other] == "g" and ranges.get(names[other]):
                return "shared", names[other]
            return "end", None

        for index, (kind, name, _) in enumerate(self.items):
            if kind != "g" or not ranges.get(name):
                continue
            low, high = ranges[name]
            x0, x1 = self.x[name]
            edges = []
            for step, side in ((-1, 0), (1, 1)):
                item = names[index + step]
                how, other = neighbour(index, step)
                if how == "plain":
                    if not ranges.get(other):
                        raise DrawError(f"plain diffusion {item!r} has no device beyond it")
                    # no room for the Act.c step of a wider device in a gate space
                    if ranges[other] != (low, high):
                        raise DrawError(f"plain diffusion {item!r} joins {name} and {other} of unequal height")
                    edge = self.x[item][side]
                elif how == "shared":
                    edge = _middle(self.x[item])
                    other_low, other_high = ranges[other]
                    if other_low > low or other_high < high:
                        reach = round(x0 - rule("Act.c"), 3) if side == 0 else round(x1 + rule("Act.c"), 3)
                        edge = min(edge, reach) if side == 0 else max(edge, reach)
                else:
                    span = self.x[item]
                    edge = round(span[0] - rule("Cnt.c"), 3) if side == 0 else round(span[1] + rule("Cnt.c"), 3)
                edges.append(edge)
            cell.box("Activ", edges[0], low, edges[1], high)


def _middle(span):
    return round((span[0] + span[1]) / 2, 3)


# ------------------------------------------------------------------------------
# Pins on the routing grid
# ------------------------------------------------------------------------------

def via_footprint():
    """Metal1 a Via1 needs, short and long side, as the router lands it."""
    cut = rule("V1.a")
    return round(cut + 2 * rule("V1.c"), 3), round(cut + 2 * rule("V1.c1"), 3)


def grid_lines(low, high):
    grid = template("pin_grid")
    pitch, offset = grid["x_pitch"], grid["x_offset"]
    first = int((low - offset) // pitch)
    lines = []
    for index in range(first, first + int((high - low) / pitch) + 3):
        x = round(offset + index * pitch, 3)
        if low <= x <= high:
            lines.append(x)
    return lines


def pin_pad(contact_span, y_low, y_high, left_limit=None, lines=1, last=None):
    """A Metal1 input pad over a poly contact that holds a via on `lines` grid lines.

    The rightmost line is `last`, or else the one nearest the contact; further lines
    are taken to its left.
    """
    long = via_footprint()[1]
    if y_high - y_low < long - 1e-9:
        raise DrawError(f"pad {y_low}..{y_high} is lower than a via ({long} um)")
    centre = (contact_span[0] + contact_span[1]) / 2
    grid = template("pin_grid")
    pitch, offset = grid["x_pitch"], grid["x_offset"]
    line = round(offset + round((centre - offset) / pitch) * pitch, 3) if last is None else last
    lines = [round(line - index * pitch, 3) for index in range(lines - 1, -1, -1)]
    x0, _, x1, _ = grid_pad((contact_span[0], y_low, contact_span[1], y_high), lines,
                            round((y_low + y_high) / 2, 3), upright=True)
    least = snap_up(rule("M1.d") / (y_high - y_low))
    if x1 - x0 < least:
        x1 = round(x0 + least, 3)
    if left_limit is not None and x0 < left_limit - 1e-9:
        raise DrawError(f"pad at {x0} crosses its left neighbour at {left_limit}")
    return (x0, y_low, x1, y_high)


def strap_on_grid(x_min):
    """The leftmost vertical output strap at or right of x_min that holds a via on a grid line."""
    short, long = via_footprint()
    for line in grid_lines(x_min, x_min + 2 * template("pin_grid")["x_pitch"]):
        if line - short / 2 >= x_min - 1e-9:
            x0 = max(x_min, round(line + short / 2 - long, 3))
            return (x0, round(x0 + long, 3))
    raise DrawError(f"no grid line right of {x_min}")


def pad_hangs():
    """Overhangs of a poly contact pad left of its gate: flush right, and centred."""
    most = round(rule("Cnt.a") + 2 * rule("Cnt.d") - rule("Gat.a"), 3)
    return most, round(most / 2, 3)


def contact_at(centre, y0, shift=0.0):
    """A contact centred on x = centre + shift, as (x0, y0, x1, y1)."""
    size = rule("Cnt.a")
    x0 = snap_up(centre - size / 2 + shift)
    return (x0, y0, round(x0 + size, 3), round(y0 + size, 3))


def contact_metal(contact, across=True):
    """Metal1 over a contact, with the M1.c1 end left and right, or top and bottom."""
    past = rule("M1.c1")
    x0, y0, x1, y1 = contact
    if across:
        return (round(x0 - past, 3), y0, round(x1 + past, 3), y1)
    return (x0, round(y0 - past, 3), x1, round(y1 + past, 3))


def grid_pad(cover, lines, y_line, upright, y_low=None, y_high=None):
    """Pin box holding a via at (line, y_line) for each line and covering `cover`.

    An upright pad takes the via footprint long side vertical; y_low and y_high stretch it.
    """
    short, long = via_footprint()
    half_x, half_y = (short / 2, long / 2) if upright else (long / 2, short / 2)
    x0 = min(cover[0], round(lines[0] - half_x, 3))
    x1 = max(cover[2], round(lines[-1] + half_x, 3))
    y0 = min(cover[1], round(y_line - half_y, 3))
    y1 = max(cover[3], round(y_line + half_y, 3))
    if y_low is not None:
        y0 = min(y0, y_low)
    if y_high is not None:
        y1 = max(y1, y_high)
    return (x0, y0, x1, y1)


def grid_row_above(y):
    """The lowest horizontal routing grid line at or above y."""
    pitch = template("pin_grid")["y_pitch"]
    return round(-(-round(y * 1000) // round(pitch * 1000)) * pitch, 3)


def spaced(left, right, what):
    """Fail unless two edges keep the spacing of rule `what`."""
    if right - left < rule(what) - 1e-9:
        raise DrawError(f"{what}: {left} to {right} is closer than {rule(what)}")
