# ------------------------------------------------------------------------------
# layout.py   muthra_maj3_1, mirror carry and output inverter
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from muthra.draw import Cell, Levels, Row, load_sizing, pad_hangs, pin_pad, row_start  # noqa: E402
from muthra.mirror import Channel, carry_tail, draw_xn, output_pin  # noqa: E402
from muthra.rules import rule  # noqa: E402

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
    m1_space, endcap = rule("M1.b"), rule("Gat.c")
    levels = Levels(width["MN1"], width["MP1"])
    levels.check(width["MN6"], width["MP6"])
    n_base, p_base = levels.n_base, levels.p_base
    n_top, p_top = levels.n_top(width["MN1"]), levels.p_top(width["MP1"])
    p_top_x = levels.p_top(width["MP6"])

    # horizontal plan: B and C pads in the channel on the left, A pad upright on a2
    row = Row(row_start(), [
        ("c", "n2", 0), ("g", "a1", 0), ("c", "rail1", 0), ("g", "b1", 0),
        ("c", "n2b", 0), ("g", "c", 0), ("c", "xn", 0), ("g", "b2", 0),
        ("d", "n1", 0), ("g", "a2", 0), ("c", "rail2", 0), ("g", "x", 0), ("c", "out", 0),
    ])
    channel = Channel(levels, n_top)
    pad_low, pad_high = channel.pad
    contact_y = channel.contact_y
    hang_most, hang_centre = pad_hangs()

    # b1 and c contacts lean left, so the !X strap and the A pad fit before x
    pin_b = pin_pad(row.gate_contact("b1", hang_most), pad_low, pad_high, lines=2)
    pin_c = pin_pad(row.gate_contact("c", hang_most), pad_low, pad_high, left_limit=round(pin_b[2] + m1_space, 3))
    row.push("xn", round(pin_c[2] + m1_space, 3))

    # A pad upright on a2, then the x gate contact and the X strap on the grid
    pin_a, x_contact, out_strap = carry_tail(cell, row, channel, "a2", "x", "out")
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
        cell.poly_contact(row.gate_contact(column, hang)[0], contact_y)
    cell.pin("A", *pin_a)
    cell.pin("B", *pin_b)
    cell.pin("C", *pin_c)

    # contact rows
    n_low, p_low, p_high = levels.n_low, levels.p_low, levels.p_high
    n_bar, p_bar = levels.n_inner, levels.p_inner

    # N2 and P2: a bar along the inner edge of each diffusion
    cell.inner_bars(levels, row.x["n2"][0], row.x["n2b"][0], count=2)

    # supply straps
    for column, n_limit, p_limit, count in (
            ("rail1", round(n_bar[0] - m1_space, 3), round(p_bar[1] + m1_space, 3), 1),
            ("rail2", round(n_bar[0] - m1_space, 3), max(p_low, round(pin_a[3] + m1_space, 3)), None)):
        x0 = row.x[column][0]
        cell.strap(x0, n_low, n_limit, count=count, anchor="low", ends=(0, "flush"), wide=True)
        cell.strap(x0, p_limit, p_high, count=count, anchor="high", ends=("flush", cell.height), wide=True)

    # !X to the output gate, and the X output
    draw_xn(cell, row, levels, channel, x_contact)
    output_pin(cell, "X", levels, row.x["out"][0], out_strap, width["MN6"], width["MP6"])
    return cell


if __name__ == "__main__":
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else HERE.parent.parent / "build" / "gds" / f"{NAME}.gds"
    build().write(out)
    print(f"wrote {out}")
