# ------------------------------------------------------------------------------
# layout.py   muthra_fa_1, mirror full adder
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from muthra.draw import (Cell, Levels, Row, grid_lines, load_sizing, pad_hangs, pin_pad,  # noqa: E402
                         row_start, strap_on_grid, via_footprint)
from muthra.mirror import Channel, carry_tail, draw_xn, output_pin  # noqa: E402
from muthra.rules import rule, template  # noqa: E402

NAME = "muthra_fa_1"
SITES = 17

# Stick diagram, nMOS row (the pMOS row is its mirror, with VDD for VSS):
#
#   carry                                             | sum
#   N2 A VSS B N2 CI XN B (N1) A VSS XN CO  |gap|  VSS XN M A SN B M CI SN CI (S2) B (S1) A VSS SN S
#
# A joins its columns by the poly bar over the pMOS, B by the bar under the nMOS.
# XN reaches the CO inverter as in muthra_maj3_1 and the sum's XN gate by a poly
# jog under the CO strap. CI crosses from the carry to the sum on one Metal2 jumper.
ITEMS = [
    ("c", "n2", 0), ("g", "a1", 0), ("c", "rail1", 0), ("g", "b1", 0), ("c", "n2b", 0),
    ("g", "c1", 0), ("c", "xn", 0), ("g", "b2", 0), ("d", "n1", 0), ("g", "a2", 0),
    ("c", "rail2", 0), ("g", "co", 0), ("c", "co_out", 0), ("b", "gap", 0),
    ("c", "rail3", 0), ("g", "xs", 0), ("c", "m1", 0), ("g", "sa", 0), ("c", "sn1", 0),
    ("g", "sb", 0), ("c", "m2", 0), ("g", "sc", 0), ("c", "sn2", 0), ("g", "sc2", 0),
    ("d", "s2", 0), ("g", "sb2", 0), ("d", "s1", 0), ("g", "sa2", 0), ("c", "rail4", 0),
    ("g", "si", 0), ("c", "s_out", 0),
]

# gate columns with the nMOS and pMOS device on each
COLUMNS = {
    "a1": ("MN1", "MP1"), "b1": ("MN2", "MP2"), "c1": ("MN3", "MP3"), "b2": ("MN4", "MP4"),
    "a2": ("MN5", "MP5"), "co": ("MN13", "MP13"), "xs": ("MN6", "MP6"), "sa": ("MN7", "MP7"),
    "sb": ("MN8", "MP8"), "sc": ("MN9", "MP9"), "sc2": ("MN10", "MP10"), "sb2": ("MN11", "MP11"),
    "sa2": ("MN12", "MP12"), "si": ("MN14", "MP14"),
}
BAR_HIGH = ("a1", "a2", "sa", "sa2")
BAR_LOW = ("b1", "b2", "sb", "sb2")


def build():
    sizing = load_sizing(HERE)
    width = {name: device["w"] for name, device in sizing["devices"].items()}
    n_width = {column: width[n] for column, (n, _) in COLUMNS.items()}
    p_width = {column: width[p] for column, (_, p) in COLUMNS.items()}
    cell = Cell(NAME, SITES)
    cell.frame()

    # vertical plan
    cnt = rule("Cnt.a")
    m1_space, m1_end = rule("M1.b"), rule("M1.c1")
    endcap = rule("Gat.c")
    levels = Levels(width["MN1"], width["MP1"])
    under_bar = [item[1] for item in ITEMS if item[0] == "g"]
    under_bar = under_bar[under_bar.index("a1"):under_bar.index("sa2") + 1]
    for column in COLUMNS:
        levels.check(n_width[column], p_width[column])
        if column in under_bar:
            assert p_width[column] <= width["MP1"], f"{column} pMOS blocks the A bar"
    n_base, p_base = levels.n_base, levels.p_base
    n_top = levels.n_top(width["MN1"])
    n_low, n_high, p_low, p_high = levels.n_low, levels.n_high, levels.p_low, levels.p_high
    n_bar, p_bar = levels.n_inner, levels.p_inner

    channel = Channel(levels, n_top)
    y_pin, y_grid, contact_y = channel.y_pin, channel.y_grid, channel.contact_y
    pad_low, pad_high = channel.pad
    short, _ = via_footprint()
    hang_most, hang_centre = pad_hangs()

    row = Row(row_start(), ITEMS)

    # ---- carry: B pad on the left, CI landing for the jumper, A pad upright on a2
    pin_b = pin_pad(row.gate_contact("b1", hang_most), pad_low, pad_high, lines=2)
    ci_contact = row.gate_contact("c1", hang_most)
    ci_centre = round((ci_contact[0] + ci_contact[1]) / 2, 3)
    ci_landing_right = round(ci_centre + rule("V1.a") / 2 + rule("V1.c"), 3)
    assert ci_contact[0] - rule("V1.c") >= pin_b[2] + m1_space - 1e-9, "CI landing meets the B pad"
    row.push("xn", round(max(ci_landing_right, ci_contact[1]) + m1_space, 3))

    pin_a, co_contact, co_strap = carry_tail(cell, row, channel, "a2", "co", "co_out")
    row.push("rail3", round(co_strap[1] + m1_space + m1_end, 3))

    # ---- sum: CI pad over three grid lines in the channel, the jumper lands on the first
    first = grid_lines(round(co_strap[1] + m1_space + short / 2, 3), cell.width)[0]
    last = round(first + 2 * template("pin_grid")["x_pitch"], 3)
    row.push("sc", round(last + short / 2 + m1_space - rule("Cnt.f") - rule("Gat.a"), 3))
    sn2_left = row.x["sn2"][0]
    last = grid_lines(first, round(sn2_left - m1_space - short / 2, 3))[-1]
    # the pad runs over a micron beside the M and PM bars, so it keeps the wide-line space
    ci_low, ci_high = round(n_bar[1] + rule("M1.e"), 3), round(p_bar[0] - rule("M1.e"), 3)
    pin_ci = pin_pad(row.gate_contact("sc", hang_most), ci_low, ci_high, lines=3, last=last)
    assert pin_ci[0] >= co_strap[1] + m1_space - 1e-9, "CI pad meets the CO strap"
    jumper_x = round(pin_ci[0] + short / 2, 3)

    # S inverter contact and the S strap on the grid
    si_contact = row.gate_contact("si", hang_centre)[0]
    s_strap = strap_on_grid(round(si_contact + cnt + m1_space, 3))
    row.push("s_out", s_strap[0])
    assert row.end + rule("Act.b") / 2 <= cell.width + 1e-9, f"row ends at {row.end}, past the cell"

    # diffusion
    row.diffusion(cell, n_base, n_width, upward=True, cut=("gap",))
    row.diffusion(cell, p_base, p_width, upward=True, cut=("gap",))

    # gate poly and the two input bars
    for column in row.gates():
        x0, x1 = row.x[column]
        low = levels.bar_low[0] if column in BAR_LOW else round(n_base - endcap, 3)
        high = levels.bar_high[1] if column in BAR_HIGH else round(levels.p_top(p_width[column]) + endcap, 3)
        cell.poly(x0, low, x1, high)
    cell.poly(row.x["b1"][0], levels.bar_low[0], row.x["sb2"][1], levels.bar_low[1])
    cell.poly(row.x["a1"][0], levels.bar_high[0], row.x["sa2"][1], levels.bar_high[1])

    # poly jogs in the channel: XN from the CO inverter to the sum, CI across SN
    jog = (contact_y, round(contact_y + rule("Gat.a"), 3))
    cell.poly(row.x["co"][0], jog[0], row.x["xs"][1], jog[1])
    cell.poly(row.x["sc"][0], jog[0], row.x["sc2"][1], jog[1])

    # input pins and contacts
    for column, hang in (("b1", hang_most), ("c1", hang_most), ("a2", hang_centre), ("sc", hang_most)):
        cell.poly_contact(row.gate_contact(column, hang)[0], contact_y)
    cell.pin("A", *pin_a)
    cell.pin("B", *pin_b)
    cell.pin("CI", *pin_ci)

    # CI jumper: up from the carry's CI contact, over the pMOS, down onto the CI pad
    landing = cell.via1(ci_centre, y_pin)
    cell.metal(landing[0], pad_low, landing[2], pad_high)
    cell.via1(jumper_x, y_pin)
    jumper_y = round(template("cell_height") - template("rail_width") / 2 - y_grid, 3)
    half_wire = round(landing[2] - ci_centre, 3)
    cell.metal2(landing[0], landing[1], landing[2], round(jumper_y + half_wire, 3))
    cell.metal2(landing[0], round(jumper_y - half_wire, 3), round(jumper_x + half_wire, 3),
                round(jumper_y + half_wire, 3))
    cell.metal2(round(jumper_x - half_wire, 3), landing[1], round(jumper_x + half_wire, 3),
                round(jumper_y + half_wire, 3))

    # N2 and P2 along the inner edges, and M and PM the same along the sum over SN's first contact
    cell.inner_bars(levels, row.x["n2"][0], row.x["n2b"][0], count=2)
    cell.inner_bars(levels, row.x["m1"][0], row.x["m2"][0], count=1)

    # SN: first contact joined to the second along the outer contact rows
    sn1 = row.x["sn1"][0]
    low = cell.contact_column(sn1, n_low, round(n_bar[0] - m1_space, 3), count=1, anchor="low")
    high = cell.contact_column(sn1, round(p_bar[1] + m1_space, 3), p_high, count=1, anchor="high")
    sn2 = row.x["sn2"][0]
    cell.metal(round(sn1 - m1_end, 3), low[0][1], round(sn2 + cnt, 3), low[0][3])
    cell.metal(round(sn1 - m1_end, 3), high[0][1], round(sn2 + cnt, 3), high[0][3])
    track_top = high[0][3]
    low = cell.contact_column(sn2, n_low, n_high)
    high = cell.contact_column(sn2, p_low, p_high)
    top = max(round(high[-1][3] + m1_end, 3), track_top)
    cell.metal(sn2, round(low[0][1] - m1_end, 3), round(sn2 + cnt, 3), top)
    cell.metal(sn2, contact_y, round(si_contact + cnt, 3), round(contact_y + cnt, 3))
    cell.metal(si_contact, round(contact_y - m1_end, 3), round(si_contact + cnt, 3),
               round(contact_y + cnt + m1_end, 3))
    cell.poly_contact(si_contact, contact_y)

    # supply straps
    for column in ("rail1", "rail2", "rail3", "rail4"):
        x0 = row.x[column][0]
        n_limit = round(n_bar[0] - m1_space, 3) if column in ("rail1", "rail2") else n_high
        p_limit = p_low
        count = None
        if column == "rail1":
            p_limit, count = round(p_bar[1] + m1_space, 3), 1
        if column == "rail2":
            p_limit = max(p_low, round(pin_a[3] + m1_space, 3))
        cell.strap(x0, n_low, n_limit, count=count, anchor="low", ends=(0, "flush"), wide=True)
        cell.strap(x0, p_limit, p_high, count=count, anchor="high", ends=("flush", cell.height), wide=True)

    # XN to the CO inverter gate, and the outputs
    draw_xn(cell, row, levels, channel, co_contact)
    output_pin(cell, "CO", levels, row.x["co_out"][0], co_strap, n_width["co"], p_width["co"])
    output_pin(cell, "S", levels, row.x["s_out"][0], s_strap, n_width["si"], p_width["si"])
    return cell


if __name__ == "__main__":
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else HERE.parent.parent / "build" / "gds" / f"{NAME}.gds"
    build().write(out)
    print(f"wrote {out}")
