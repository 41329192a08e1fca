# ------------------------------------------------------------------------------
# layout.py   muthra_maj3_1, mirror carry and output inverter
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from muthra.draw import Cell, Row, load_sizing, pin_pad, snap_up, strap_on_grid  # noqa: E402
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
    cnt, cnt_space, enclosure = rule("Cnt.a"), rule("Cnt.b"), rule("Cnt.c")
    m1_space, m1_end = rule("M1.b"), rule("M1.c1")
    gate, poly_space, endcap, poly_activ = rule("Gat.a"), rule("Gat.b"), rule("Gat.c"), rule("Gat.d")
    tap_low = template("tap_activ")["low"][1]
    tap_high = template("tap_activ")["high"][0]
    well = template("nwell")["y"][0]

    bar_b_low = round(tap_low + poly_activ, 3)
    bar_b_high = round(bar_b_low + gate, 3)
    poly_bottom = round(bar_b_high + poly_space, 3)
    n_base = round(poly_bottom + endcap, 3)
    p_base = round(well + rule("NW.c"), 3)
    n_top = round(n_base + width["MN1"], 3)
    p_top = round(p_base + width["MP1"], 3)
    n_top_x = round(n_base + width["MN6"], 3)
    p_top_x = round(p_base + width["MP6"], 3)
    assert n_top_x <= round(well - rule("NW.d"), 3), "output nMOS too wide for the row"
    bar_a_low = round(p_top + endcap + poly_space, 3)
    bar_a_high = round(bar_a_low + gate, 3)
    assert bar_a_high <= round(tap_high - poly_activ, 3), "mirror pMOS too wide for the A bar"

    # horizontal plan
    start = snap_up(max(rule("Act.b") / 2, rule("pSD.c") - template("psd_pmos")["overhang"]))
    row = Row(start, [
        ("c", "n2", 0), ("g", "a1", 0), ("c", "rail1", 0), ("g", "b1", 0),
        ("c", "n2b", 0), ("g", "c", 0), ("c", "xn", 0), ("g", "b2", 0),
        ("d", "n1", 0), ("g", "a2", 0), ("c", "rail2", 0), ("g", "x", 0), ("c", "out", 0),
    ])

    # input pads sit in the middle channel on a Metal1 track
    y_grid = template("pin_grid")["y_pitch"]
    y_pin = round(round(((n_top + p_base) / 2) / y_grid) * y_grid, 3)
    contact_y = round(y_pin - cnt / 2, 3)
    channel_low = round(n_top - enclosure + m1_space, 3)
    channel_high = round(p_base + enclosure - m1_space, 3)
    half = min(y_pin - channel_low, channel_high - y_pin)
    pad_low, pad_high = round(y_pin - half, 3), round(y_pin + half, 3)
    pads = {}
    for column in ("a1", "b1", "c"):
        x0 = round(row.centre(column) - cnt / 2, 3)
        pads[column] = (x0, round(x0 + cnt, 3))
    pin_a = pin_pad(pads["a1"], pad_low, pad_high)
    pin_b = pin_pad(pads["b1"], pad_low, pad_high, left_limit=round(pin_a[2] + m1_space, 3))
    pin_c = pin_pad(pads["c"], pad_low, pad_high, left_limit=round(pin_b[2] + m1_space, 3))

    # shift the !X column clear of the C pad, and the output column onto a track
    xn_min = round(pin_c[2] + m1_space, 3)
    shift_xn = max(0, round(xn_min - row.x["xn"][0], 3))
    row = Row(start, [
        ("c", "n2", 0), ("g", "a1", 0), ("c", "rail1", 0), ("g", "b1", 0),
        ("c", "n2b", 0), ("g", "c", 0), ("c", "xn", shift_xn), ("g", "b2", 0),
        ("d", "n1", 0), ("g", "a2", 0), ("c", "rail2", 0), ("g", "x", 0), ("c", "out", 0),
    ])
    x_gate_right = row.x["x"][1]
    x_contact = round(x_gate_right - rule("Cnt.d") - cnt, 3)
    xn_wire_end = round(x_contact + cnt + m1_end, 3)
    out_strap = strap_on_grid(round(xn_wire_end + m1_space, 3))
    shift_out = round(out_strap[0] - row.x["out"][0], 3)
    row = Row(start, [
        ("c", "n2", 0), ("g", "a1", 0), ("c", "rail1", 0), ("g", "b1", 0),
        ("c", "n2b", 0), ("g", "c", 0), ("c", "xn", shift_xn), ("g", "b2", 0),
        ("d", "n1", 0), ("g", "a2", 0), ("c", "rail2", 0), ("g", "x", 0), ("c", "out", shift_out),
    ])
    assert row.end + rule("Act.b") / 2 <= cell.width + 1e-9, "row does not fit the cell"

    # diffusion
    row.diffusion(cell, n_base, {col: width[n] for col, (n, _) in COLUMNS.items()}, upward=True)
    row.diffusion(cell, p_base, {col: width[p] for col, (_, p) in COLUMNS.items()}, upward=True)

    # gate poly
    for column in row.gates():
        x0, x1 = row.x[column]
        top = p_top_x if column == "x" else p_top
        low = n_base - endcap
        high = round(top + endcap, 3)
        if column in ("b1", "b2"):
            low = bar_b_low
        if column in ("a1", "a2"):
            high = bar_a_high
        cell.poly(x0, round(low, 3), x1, high)
    cell.poly(row.x["b1"][0], bar_b_low, row.x["b2"][1], bar_b_high)
    cell.poly(row.x["a1"][0], bar_a_low, row.x["a2"][1], bar_a_high)

    # input pins
    for column in ("a1", "b1", "c"):
        cell.poly_contact(pads[column][0], contact_y)
    cell.pin("A", *pin_a)
    cell.pin("B", *pin_b)
    cell.pin("C", *pin_c)

    # contact rows
    n_low = round(n_base + enclosure, 3)
    n_high = round(n_top - enclosure, 3)
    p_low = round(p_base + enclosure, 3)
    p_high = round(p_top - enclosure, 3)
    n_bar = (round(n_high - cnt, 3), n_high)
    p_bar = (p_low, round(p_low + cnt, 3))

    # N2 and P2: a bar along the inner edge of each diffusion
    for column in ("n2", "n2b"):
        x0 = row.x[column][0]
        for y_low, y_high in ((n_low, n_high), (p_low, p_high)):
            inner_top = y_low == n_low
            boxes = cell.contact_column(x0, y_low, y_high, count=2,
                                        anchor="high" if inner_top else "low")
            if inner_top:
                cell.metal(x0, round(boxes[0][1] - m1_end, 3), round(x0 + cnt, 3), boxes[-1][3])
            else:
                cell.metal(x0, boxes[0][1], round(x0 + cnt, 3), round(boxes[-1][3] + m1_end, 3))
    for y_low, y_high in (n_bar, p_bar):
        cell.metal(round(row.x["n2"][0] - m1_end, 3), y_low,
                   round(row.x["n2b"][1] + m1_end, 3), y_high)

    # supply straps
    half_rail = template("rail_width") / 2
    for column, n_limit, p_limit, count in (
            ("rail1", round(n_bar[0] - m1_space, 3), round(p_bar[1] + m1_space, 3), 1),
            ("rail2", n_high, p_low, None)):
        x0 = row.x[column][0]
        strap_x0, strap_x1 = round(x0 - m1_end, 3), round(x0 + cnt + m1_end, 3)
        boxes = cell.contact_column(x0, n_low, n_limit, count=count, anchor="low")
        cell.metal(strap_x0, 0, strap_x1, boxes[-1][3])
        boxes = cell.contact_column(x0, p_limit, p_high, count=count, anchor="high")
        cell.metal(strap_x0, boxes[0][1], strap_x1, cell.height)

    # !X: both diffusions to the output gate
    x0 = row.x["xn"][0]
    low = cell.contact_column(x0, n_low, n_high)
    high = cell.contact_column(x0, p_low, p_high)
    cell.metal(x0, round(low[0][1] - m1_end, 3), round(x0 + cnt, 3), round(high[-1][3] + m1_end, 3))
    cell.poly_contact(x_contact, contact_y)
    cell.poly(round(x_contact - rule("Cnt.d"), 3), round(contact_y - rule("Cnt.d"), 3),
              x_gate_right, round(contact_y + cnt + rule("Cnt.d"), 3))
    cell.metal(x0, contact_y, xn_wire_end, round(contact_y + cnt, 3))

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
