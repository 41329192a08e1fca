# ------------------------------------------------------------------------------
# layout.py   muthra_xor3_1, two cross-paired static XOR2 stages
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from muthra.draw import (Cell, Levels, Row, contact_at, contact_metal, grid_lines, grid_pad,  # noqa: E402
                         grid_row_above, load_sizing, row_start, spaced, via_footprint)
from muthra.rules import rule, template  # noqa: E402

NAME = "muthra_xor3_1"
SITES = 13

# gate columns, left to right, with the nMOS and pMOS device on each
COLUMNS = {
    "a1": ("MN1", "MP1"),
    "b1": ("MN2", "MP2"),
    "n1": ("MN3", "MP3"),
    "a2": ("MN4", "MP4"),
    "b2": ("MN5", "MP5"),
    "p1": ("MN6", "MP6"),
    "c1": ("MN7", "MP7"),
    "n2": ("MN8", "MP8"),
    "c2": ("MN9", "MP9"),
    "p2": ("MN10", "MP10"),
}

# input of each poly bar and the columns it joins
TOP_BARS = {"A": ("a1", "a2"), "C": ("c1", "c2")}
LOW_BARS = {"B": ("b1", "b2"), "P": ("p1", "p2")}


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def build():
    sizing = load_sizing(HERE)
    width = {name: device["w"] for name, device in sizing["devices"].items()}
    n_width = {col: width[n] for col, (n, _) in COLUMNS.items()}
    p_width = {col: width[p] for col, (_, p) in COLUMNS.items()}
    wn, wp = max(n_width.values()), max(p_width.values())
    cell = Cell(NAME, SITES)
    cell.frame()

    # vertical plan
    cnt, enclosure, pad_enclosure = rule("Cnt.a"), rule("Cnt.c"), rule("Cnt.d")
    cnt_activ, cnt_pitch = rule("Cnt.e"), round(rule("Cnt.a") + rule("Cnt.b"), 3)
    m1_space, m1_end = rule("M1.b"), rule("M1.c1")
    poly_space, endcap = rule("Gat.b"), rule("Gat.c")
    levels = Levels(wn, wp)

    # the nMOS row is raised so that a poly contact fits between it and the lower bar
    under_y = round(levels.bar_low[1] + poly_space + pad_enclosure, 3)
    n_base = round(under_y + cnt + cnt_activ, 3)
    n_top = round(n_base + wn, 3)
    assert n_top <= template("nwell")["y"][0] - rule("NW.d") + 1e-9, "nMOS reach the NWell"
    p_base, p_top = levels.p_base, levels.p_top(wp)
    vdd_rail_bottom = round(template("cell_height") - template("rail_width") / 2, 3)
    vss_rail_top = round(template("rail_width") / 2, 3)
    spaced(vss_rail_top, under_y, "M1.b")

    n_low_row = round(n_base + enclosure, 3)
    n_inner = round(n_top - enclosure - cnt, 3)
    channel = round(n_top + cnt_activ, 3)
    assert channel + cnt + cnt_activ <= p_base + 1e-9, "no poly contact fits between the rows"
    p_inner = round(p_base + enclosure, 3)
    p_mid = round(p_inner + cnt_pitch, 3)
    top_y = round(vdd_rail_bottom - m1_space - cnt, 3)
    assert top_y >= p_top + cnt_activ - 1e-9, "no poly contact fits above the pMOS"
    spaced(round(p_inner + cnt, 3), p_mid, "M1.b")

    # horizontal plan: one pMOS break between the stages
    row = Row(row_start(), [
        ("c", "s0", 0), ("g", "a1", 0), ("d", "k1", 0), ("g", "b1", 0), ("c", "s2", 0),
        ("g", "n1", 0), ("c", "s3", 0), ("g", "a2", 0), ("c", "s4", 0), ("g", "b2", 0),
        ("c", "s5", 0), ("b", "gap", 0), ("c", "s6", 0), ("g", "p1", 0), ("c", "s7", 0),
        ("g", "c1", 0), ("c", "s8", 0), ("g", "n2", 0), ("c", "s9", 0), ("g", "c2", 0),
        ("d", "k2", 0), ("g", "p2", 0), ("c", "s11", 0),
    ])
    pitch = template("pin_grid")["x_pitch"]
    y_pitch = template("pin_grid")["y_pitch"]
    short, long = via_footprint()

    # B pad under the nMOS, between the VSS straps of s3 and s6
    b_contact = contact_at(row.centre("b2"), under_y)
    b_lines = [line for line in grid_lines(row.centre("b2"), row.centre("b2") + 2 * pitch)][:2]
    b_line_y = grid_row_above(round(under_y + long / 2, 3))
    pin_b = grid_pad(contact_metal(b_contact), b_lines, b_line_y, upright=True)
    spaced(row.x["s3"][1], pin_b[0], "M1.b")
    spaced(pin_b[3], n_inner, "M1.b")
    row.push("s6", round(pin_b[2] + m1_space, 3))

    # A and C pads over the pMOS, fed from poly contacts on the upper bars; the columns
    # right of each pad are pushed clear of it
    top_line_y = round((top_y + cnt - short / 2) // y_pitch * y_pitch, 3)
    m1_wide = rule("M1.c1")

    def top_pad(column, low, high):
        contact = contact_at(row.centre(column), top_y)
        lines = grid_lines(round(row.centre(column) + low, 3), round(row.centre(column) + high, 3))[:2]
        return contact, grid_pad(contact_metal(contact), lines, top_line_y, upright=False)

    a_contact, pin_a = top_pad("a2", 0, 2 * pitch)
    row.push("a2", round(row.x["a2"][0] + row.x["s2"][1] + m1_wide + m1_space - pin_a[0], 3))
    a_contact, pin_a = top_pad("a2", 0, 2 * pitch)
    c_contact, pin_c = top_pad("c1", -pitch, pitch)
    row.push("c1", round(row.x["c1"][0] + pin_a[2] + m1_space - pin_c[0], 3))
    c_contact, pin_c = top_pad("c1", -pitch, pitch)
    row.push("s9", round(pin_c[2] + m1_space + m1_wide, 3))

    # X pad on the grid row below the pMOS, the k2 gap pushed clear of it
    x_lines = grid_lines(round(row.centre("s9") - 1.5 * pitch, 3), round(row.centre("s9") + pitch / 2, 3))[-2:]
    x_line_y = grid_row_above(round(channel + cnt + m1_end + m1_space + short / 2, 3))
    pin_x = grid_pad((row.x["s9"][0], x_line_y, row.x["s9"][1], round(p_inner + cnt, 3)),
                     x_lines, x_line_y, upright=False)
    k2_half = rule("M1.a") / 2
    row.push("c2", round(row.x["c2"][0] + pin_x[2] + m1_space + k2_half - row.centre("k2"), 3))
    assert row.end + rule("Act.b") / 2 <= cell.width + 1e-9, "row does not fit the cell"

    # diffusion, the pMOS cut between the stages
    row.diffusion(cell, n_base, n_width, upward=True)
    row.diffusion(cell, p_base, p_width, upward=True, cut=("gap",))

    # gate poly
    top_bar_columns = {col for pair in TOP_BARS.values() for col in pair}
    low_bar_columns = {col for pair in LOW_BARS.values() for col in pair}
    plain_low = round(n_base - endcap, 3)
    plain_high = round(p_top + endcap, 3)
    under_pad = round(under_y - pad_enclosure, 3)
    for column in row.gates():
        x0, x1 = row.x[column]
        low = levels.bar_low[0] if column in low_bar_columns else plain_low
        if column in ("n1", "n2"):
            low = under_pad
        high = levels.bar_high[1] if column in top_bar_columns else plain_high
        cell.poly(x0, low, x1, high)
    for first, last in TOP_BARS.values():
        cell.poly(row.x[first][0], levels.bar_high[0], row.x[last][1], levels.bar_high[1])
    for first, last in LOW_BARS.values():
        cell.poly(row.x[first][0], levels.bar_low[0], row.x[last][1], levels.bar_low[1])
    spaced(plain_high, levels.bar_high[0], "Gat.b")
    spaced(levels.bar_low[1], under_pad, "Gat.b")

    def poly_contact(contact):
        cell.poly_contact(contact[0], contact[1])

    # supply straps: VSS from the low contact row, VDD from the middle pMOS row
    for column in ("s0", "s3", "s6", "s8", "s11"):
        cell.strap(row.x[column][0], n_low_row, round(n_low_row + cnt, 3), count=1, ends=(0, "end"))
    vdd = {}
    for column in ("s2", "s9"):
        vdd[column] = cell.strap(row.x[column][0], p_mid, round(p_top - enclosure, 3),
                                 ends=("flush", template("cell_height")), wide=True)

    def n_contact(column, across=False):
        box = cell.contact(row.x[column][0], n_inner)
        return contact_metal(box, across)

    def p_contact(column, y0):
        return cell.contact(row.x[column][0], y0)

    # q1 and q2 along the middle pMOS contact row
    for left, right in (("s3", "s5"), ("s6", "s8")):
        p_contact(left, p_mid)
        p_contact(right, p_mid)
        cell.metal(round(row.x[left][0] - m1_end, 3), p_mid, round(row.x[right][1] + m1_end, 3),
                   round(p_mid + cnt, 3))

    # N1: top of s0, down the k1 gap, under the nMOS to n1, n1 in the channel to s4
    s0 = cell.strap(row.x["s0"][0], p_inner, round(p_top - enclosure, 3), ends=(channel, "end"))
    k1 = round(row.centre("k1") - rule("M1.a") / 2, 3), round(row.centre("k1") + rule("M1.a") / 2, 3)
    cell.metal(s0[0], channel, k1[1], round(channel + cnt, 3))
    cell.metal(k1[0], under_y, k1[1], round(channel + cnt, 3))
    n1_under = contact_at(row.centre("n1"), under_y,
                          shift=round(row.x["s3"][0] - m1_space - cnt - (row.centre("n1") - cnt / 2), 3))
    poly_contact(n1_under)
    cell.metal(k1[0], under_y, n1_under[2], round(under_y + cnt, 3))
    cell.metal(*contact_metal(n1_under, across=False))
    spaced(n1_under[2], row.x["s3"][0], "M1.b")
    n1_channel = contact_at(row.centre("n1"), channel,
                            shift=round(row.x["s2"][1] + m1_space - (row.centre("n1") - cnt / 2), 3))
    poly_contact(n1_channel)
    cell.metal(*contact_metal(n1_channel, across=False))
    s4 = n_contact("s4", across=True)
    cell.metal(*s4)
    cell.metal(row.x["s4"][0], n_inner, row.x["s4"][1], round(channel + cnt, 3))
    cell.metal(n1_channel[0], channel, row.x["s4"][1], round(channel + cnt, 3))

    # P: s2 nMOS up to the pMOS inner row, along it to s4 and on to the p1 channel contact
    cell.metal(*n_contact("s2"))
    p_contact("s4", p_inner)
    p1_channel = contact_at(row.centre("p1"), channel,
                            shift=round(row.x["s7"][0] - m1_end - m1_space - cnt - (row.centre("p1") - cnt / 2), 3))
    poly_contact(p1_channel)
    cell.metal(*contact_metal(p1_channel, across=False))
    cell.metal(row.x["s2"][0], n_inner, row.x["s2"][1], round(p_inner + cnt, 3))
    cell.metal(row.x["s2"][0], p_inner, p1_channel[2], round(p_inner + cnt, 3))
    cell.metal(p1_channel[0], channel, p1_channel[2], round(p_inner + cnt, 3))
    spaced(round(p_inner + cnt, 3), vdd["s2"][1], "M1.b")

    # N2: s7 in the channel to n2, n2 under the nMOS, up the k2 gap to the top of s11
    cell.metal(*n_contact("s7"))
    cell.metal(row.x["s7"][0], n_inner, row.x["s7"][1], round(channel + cnt, 3))
    n2_channel = contact_at(row.centre("n2"), channel,
                            shift=round(row.x["s9"][0] - m1_space - cnt - (row.centre("n2") - cnt / 2), 3))
    poly_contact(n2_channel)
    cell.metal(*contact_metal(n2_channel, across=False))
    cell.metal(row.x["s7"][0], channel, n2_channel[2], round(channel + cnt, 3))
    n2_under = contact_at(row.centre("n2"), under_y,
                          shift=round(row.x["s8"][1] + m1_space - (row.centre("n2") - cnt / 2), 3))
    poly_contact(n2_under)
    cell.metal(*contact_metal(n2_under, across=False))
    k2 = round(row.centre("k2") - rule("M1.a") / 2, 3), round(row.centre("k2") + rule("M1.a") / 2, 3)
    cell.metal(n2_under[0], under_y, k2[1], round(under_y + cnt, 3))
    cell.metal(k2[0], under_y, k2[1], round(channel + cnt, 3))
    s11 = cell.strap(row.x["s11"][0], p_inner, round(p_top - enclosure, 3), ends=(channel, "end"))
    cell.metal(k2[0], channel, s11[2], round(channel + cnt, 3))

    # X: s9 nMOS up to the pMOS inner row and back to s7, the pin on the grid row below it
    spaced(round(channel + cnt + m1_end, 3), pin_x[1], "M1.b")
    spaced(p1_channel[2], round(row.x["s7"][0] - m1_end, 3), "M1.b")
    spaced(pin_x[2], k2[0], "M1.b")
    cell.metal(*n_contact("s9"))
    cell.metal(row.x["s9"][0], n_inner, pin_x[2], round(p_inner + cnt, 3))
    p_contact("s7", p_inner)
    cell.metal(round(row.x["s7"][0] - m1_end, 3), p_inner, pin_x[2], round(p_inner + cnt, 3))
    cell.pin("X", *pin_x)

    # A and C pads
    spaced(round(p_mid + cnt, 3), round(top_line_y - short / 2, 3), "M1.b")
    spaced(vdd["s2"][2], pin_a[0], "M1.b")
    spaced(pin_a[2], pin_c[0], "M1.b")
    spaced(pin_c[2], vdd["s9"][0], "M1.b")

    for contact, name, pad in ((a_contact, "A", pin_a), (b_contact, "B", pin_b), (c_contact, "C", pin_c)):
        poly_contact(contact)
        cell.pin(name, *pad)
    return cell


if __name__ == "__main__":
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else HERE.parent.parent / "build" / "gds" / f"{NAME}.gds"
    build().write(out)
    print(f"wrote {out}")
