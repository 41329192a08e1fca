# ------------------------------------------------------------------------------
# layout.py   muthra_maj3_1, mirror carry and output inverter
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from muthra.draw import (Cell, Levels, Row, grid_lines, load_sizing, pin_pad, snap_up,  # noqa: E402
                         strap_on_grid, via_footprint)
from muthra.rules import rule, template  # noqa: E402

NAME = "muthra_maj3_1"
SITES = 8

# gate columns, left to right, with the nMOS and pMOS device on each
COLUMNS = {
    "a1": ("MN1", "MP1"),
    "b1": ("MN2", "MP2"),
    "c":  ("MN3", "MP3"),
    "b2": ("MN4", "MP4"),
    "a2": ("MN5", "MP5"),
    "x":  ("MN6", "MP6"),
}


def build():
    sizing = load_sizing(HERE)
    width = {name: device["w"] for name, device in sizing["devices"].items()}
    cell = Cell(NAME, SITES)
    cell.frame()

    # vertical plan
    cnt, enclosure = rule("Cnt.a"), rule("Cnt.c")
    m1_space, m1_end = rule("M1.b"), rule("M1.c1")
    poly_space, endcap = rule("Gat.b"), rule("Gat.c")
    levels = Levels(width["MN1"], width["MP1"])
    levels.check(width["MN6"], width["MP6"])
    n_base, p_base = levels.n_base, levels.p_base
    n_top, p_top = levels.n_top(width["MN1"]), levels.p_top(width["MP1"])
    n_top_x, p_top_x = levels.n_top(width["MN6"]), levels.p_top(width["MP6"])

    # horizontal plan: B and C pads in the channel on the left, A pad upright on a2
    start = snap_up(max(rule("Act.b") / 2, rule("pSD.c") - template("psd_pmos")["overhang"]))
    row = Row(start, [
        ("c", "n2", 0), ("g", "a1", 0), ("c", "rail1", 0), ("g", "b1", 0),
        ("c", "n2b", 0), ("g", "c", 0), ("c", "xn", 0), ("g", "b2", 0),
        ("d", "n1", 0), ("g", "a2", 0), ("c", "rail2", 0), ("g", "x", 0), ("c", "out", 0),
    ])
    y_grid = template("pin_grid")["y_pitch"]
    y_pin = round(round(((n_top + p_base) / 2) / y_grid) * y_grid, 3)
    contact_y = round(y_pin - cnt / 2, 3)
    channel_low = round(n_top - enclosure + m1_space, 3)
    channel_high = round(p_base + enclosure - m1_space, 3)
    half = min(y_pin - channel_low, channel_high - y_pin)
    pad_low, pad_high = round(y_pin - half, 3), round(y_pin + half, 3)
    poly_pad = round(cnt + 2 * rule("Cnt.d"), 3)
    short, long = via_footprint()

    hang_most = round(poly_pad - rule("Gat.a"), 3)
    hang_centre = round(hang_most / 2, 3)

    def contact_on(column, hang=hang_centre):
        """Poly contact on a gate column, its pad reaching `hang` left of the column."""
        x0 = round(row.x[column][0] - hang + rule("Cnt.d"), 3)
        return (x0, round(x0 + cnt, 3))

    # b1 and c contacts lean left, so the !X strap and the A pad fit before x
    pin_b = pin_pad(contact_on("b1", hang_most), pad_low, pad_high, lines=2)
    pin_c = pin_pad(contact_on("c", hang_most), pad_low, pad_high, left_limit=round(pin_b[2] + m1_space, 3))
    row.push("xn", round(pin_c[2] + m1_space, 3))

    # a2 takes the A pad, upright on the grid line right of the !X strap
    line = grid_lines(round(row.x["xn"][1] + m1_space + short / 2, 3), cell.width)[0]
    row.push("a2", round(row.x["b2"][1] + poly_space + hang_centre, 3))
    a_contact = contact_on("a2")
    pin_a = (min(round(line - short / 2, 3), a_contact[0]), round(y_pin - long / 2, 3),
             max(round(line + short / 2, 3), a_contact[1]), round(y_pin + y_grid + long / 2, 3))
    assert pin_a[0] >= row.x["xn"][1] + m1_space - 1e-9, "A pad meets the !X strap"

    # x gate contact clear of the a2 poly pad and the A pad; X strap on the next grid line
    a_poly_right = round(a_contact[1] + rule("Cnt.d"), 3)
    row.push("x", round(a_poly_right + poly_space + hang_centre, 3))
    x_contact = contact_on("x")[0]
    assert x_contact >= pin_a[2] + m1_space - 1e-9, "x gate contact meets the A pad"
    out_strap = strap_on_grid(round(x_contact + cnt + m1_space, 3))
    row.push("out", out_strap[0])
    assert row.end + rule("Act.b") / 2 <= cell.width + 1e-9, "row does not fit the cell"

    # diffusion
    row.diffusion(cell, n_base, {col: width[n] for col, (n, _) in COLUMNS.items()}, upward=True)
    row.diffusion(cell, p_base, {col: width[p] for col, (_, p) in COLUMNS.items()}, upward=True)

    # gate poly
    for column in row.gates():
        x0, x1 = row.x[column]
        top = p_top_x if column == "x" else p_top
        low = round(n_base - endcap, 3)
        high = round(top + endcap, 3)
        if column in ("b1", "b2"):
            low = levels.bar_low[0]
        if column in ("a1", "a2"):
            high = levels.bar_high[1]
        cell.poly(x0, low, x1, high)
    cell.poly(row.x["b1"][0], levels.bar_low[0], row.x["b2"][1], levels.bar_low[1])
    cell.poly(row.x["a1"][0], levels.bar_high[0], row.x["a2"][1], levels.bar_high[1])

    # input pins
    for column, hang in (("b1", hang_most), ("c", hang_most), ("a2", hang_centre)):
        cell.poly_contact(contact_on(column, hang)[0], contact_y)
    cell.pin("A", *pin_a)
    cell.pin("B", *pin_b)
    cell.pin("C", *pin_c)

    # contact rows
    n_low, n_high, p_low, p_high = levels.n_low, levels.n_high, levels.p_low, levels.p_high
    n_bar, p_bar = levels.n_inner, levels.p_inner

    # N2 and P2: a bar along the inner edge of each diffusion
    for column in ("n2", "n2b"):
        x0 = row.x[column][0]
        cell.strap(x0, n_low, n_high, count=2, anchor="high", ends=("end", "flush"))
        cell.strap(x0, p_low, p_high, count=2, anchor="low", ends=("flush", "end"))
    for y_low, y_high in (n_bar, p_bar):
        cell.metal(round(row.x["n2"][0] - m1_end, 3), y_low,
                   round(row.x["n2b"][1] + m1_end, 3), y_high)

    # supply straps
    for column, n_limit, p_limit, count in (
            ("rail1", round(n_bar[0] - m1_space, 3), round(p_bar[1] + m1_space, 3), 1),
            ("rail2", round(n_bar[0] - m1_space, 3), max(p_low, round(pin_a[3] + m1_space, 3)), None)):
        x0 = row.x[column][0]
        cell.strap(x0, n_low, n_limit, count=count, anchor="low", ends=(0, "flush"), wide=True)
        cell.strap(x0, p_limit, p_high, count=count, anchor="high", ends=("flush", cell.height), wide=True)

    # !X: both diffusions, then along the nMOS inner edge to the output gate
    x0 = row.x["xn"][0]
    low = cell.contact_column(x0, n_low, n_high)
    high = cell.contact_column(x0, p_low, p_high)
    cell.metal(x0, round(low[0][1] - m1_end, 3), round(x0 + cnt, 3), round(high[-1][3] + m1_end, 3))
    cell.metal(x0, n_bar[0], round(x_contact + cnt, 3), n_bar[1])
    cell.metal(x_contact, n_bar[0], round(x_contact + cnt, 3), round(contact_y + cnt + m1_end, 3))
    cell.poly_contact(x_contact, contact_y)

    # X output
    x0 = row.x["out"][0]
    low = cell.contact_column(x0, n_low, round(n_top_x - enclosure, 3))
    high = cell.contact_column(x0, p_low, round(p_top_x - enclosure, 3))
    cell.pin("X", out_strap[0], round(low[0][1] - m1_end, 3), out_strap[1], round(high[-1][3] + m1_end, 3))
    return cell


if __name__ == "__main__":
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else HERE.parent.parent / "build" / "gds" / f"{NAME}.gds"
    build().write(out)
    print(f"wrote {out}")
