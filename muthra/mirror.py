# ------------------------------------------------------------------------------
# muthra/mirror.py   mirror carry stage shared by the adder cells
# ------------------------------------------------------------------------------

from muthra.draw import grid_lines, grid_pad, pad_hangs, spaced, strap_on_grid, via_footprint
from muthra.rules import rule, template


class Channel:
    """The pin row between the nMOS and pMOS rows, and the pad height it leaves."""

    def __init__(self, levels, n_top):
        size, enclosure, space = rule("Cnt.a"), rule("Cnt.c"), rule("M1.b")
        y_grid = template("pin_grid")["y_pitch"]
        self.y_grid = y_grid
        self.y_pin = round(round(((n_top + levels.p_base) / 2) / y_grid) * y_grid, 3)
        self.contact_y = round(self.y_pin - size / 2, 3)
        low = round(n_top - enclosure + space, 3)
        high = round(levels.p_base + enclosure - space, 3)
        half = min(self.y_pin - low, high - self.y_pin)
        self.pad = (round(self.y_pin - half, 3), round(self.y_pin + half, 3))


def carry_tail(cell, row, channel, a_column, gate_column, out_column, xn="xn", b_column="b2"):
    """Places the A pad upright on the carry's second A gate, right of the XN strap, then
    the output inverter's gate contact and its output strap on the grid.

    Returns the A pad, the gate contact's left edge and the output strap.
    """
    size, space, poly_space = rule("Cnt.a"), rule("M1.b"), rule("Gat.b")
    short, long = via_footprint()
    centre = pad_hangs()[1]

    line = grid_lines(round(row.x[xn][1] + space + short / 2, 3), cell.width)[0]
    row.push(a_column, round(row.x[b_column][1] + poly_space + centre, 3))
    a_contact = row.gate_contact(a_column, centre)
    y_pin, contact_y = channel.y_pin, channel.contact_y
    pin_a = grid_pad((a_contact[0], contact_y, a_contact[1], round(contact_y + size, 3)), [line], y_pin,
                     upright=True, y_high=round(y_pin + channel.y_grid + long / 2, 3))
    spaced(row.x[xn][1], pin_a[0], "M1.b")

    a_poly_right = round(a_contact[1] + rule("Cnt.d"), 3)
    row.push(gate_column, round(a_poly_right + poly_space + centre, 3))
    gate_contact = row.gate_contact(gate_column, centre)[0]
    spaced(pin_a[2], gate_contact, "M1.b")
    out_strap = strap_on_grid(round(gate_contact + size + space, 3))
    row.push(out_column, out_strap[0])
    return pin_a, gate_contact, out_strap


def draw_xn(cell, row, levels, channel, gate_contact, xn="xn"):
    """XN on both diffusions, then along the nMOS inner edge up to the inverter gate contact."""
    size, end = rule("Cnt.a"), rule("M1.c1")
    x0 = row.x[xn][0]
    low = cell.contact_column(x0, levels.n_low, levels.n_high)
    high = cell.contact_column(x0, levels.p_low, levels.p_high)
    cell.metal(x0, round(low[0][1] - end, 3), round(x0 + size, 3), round(high[-1][3] + end, 3))
    inner = levels.n_inner
    cell.metal(x0, inner[0], round(gate_contact + size, 3), inner[1])
    cell.metal(gate_contact, inner[0], round(gate_contact + size, 3), round(channel.contact_y + size + end, 3))
    cell.poly_contact(gate_contact, channel.contact_y)


def output_pin(cell, name, levels, x0, strap, n_width, p_width):
    """Output drain contacts of an inverter and the pin strap over them."""
    enclosure, end = rule("Cnt.c"), rule("M1.c1")
    low = cell.contact_column(x0, levels.n_low, round(levels.n_top(n_width) - enclosure, 3))
    high = cell.contact_column(x0, levels.p_low, round(levels.p_top(p_width) - enclosure, 3))
    cell.pin(name, strap[0], round(low[0][1] - end, 3), strap[1], round(high[-1][3] + end, 3))
