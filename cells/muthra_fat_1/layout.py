# ------------------------------------------------------------------------------
# layout.py   muthra_fat_1, threshold full adder with pull-up stacks
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from muthra.draw import (Cell, DrawError, Row, grid_lines, load_sizing, pad_hangs, row_start,  # noqa: E402
                         snap_up, spaced, via_footprint)
from muthra.rules import rule, template  # noqa: E402
from muthra.sizing import fingers  # noqa: E402

NAME = "muthra_fat_1"
SITES = 27

# Stick diagram, pMOS row over nMOS row, one gate column each (| is a break):
#
#   pMOS  CO MPO VDD E1 N1 MPA VDD X1 f1 X2 N1 U3 u1 U1 VDD U2 u1 | Q MPQ VDD MPR COB |
#   nMOS  CO MNO VSS .  .  .   VSS MNB N1 MNC VSS .  .  .  .  .  . | Q MNQ VSS MNR COB |
#   gate     N1     VSS    A       B     CI     A     B      CI       N1      Q
#
#   pMOS  N2 Wa VDD Wb N2 V4 u2 V3 VDD V2 u2 V1 VDD Y1 f2 Y2 f3 Y3 N2 E2 VDD MPS S
#   nMOS  N2 SC VSS SA N2 SB VSS T3 t  T2 t  T1 N2  T1 t  T2 t  T3 VSS . VSS MNS S
#   gate     COB/CI COB/A COB/B CI     B     A      A     B     CI    VSS    N2
#
# E1 and E2 are the 0.3 um eps devices with their gates on VSS. Wa and Wb are the two
# fingers of MPW, and the nMOS under them take their own split gates from the A and CI
# tracks. The two A . B . CI stacks share the poly of the V and Y columns, so their
# inner nodes are plain diffusion. B runs in the poly bar under the nMOS, COB in a short
# bar over Wa, Wb and V4. Three Metal1 tracks cross the channel: N2 and Q (T1), A (T2)
# and CI (T3). N1 and N2 run in the lowest pMOS contact row (L1), u1 and u2 in the next
# (L2). Q, COB, N2 and the nMOS N1 cross the input tracks on Metal2.
ITEMS = [
    ("c", "co", 0), ("g", "g1", 0), ("c", "vdd1", 0), ("g", "g2", 0.03), ("c", "n1a", 0.03),
    ("g", "g3", 0), ("c", "vdd3", 0), ("g", "g4", 0), ("c", "f1", 0), ("g", "g5", 0),
    ("c", "n1b", 0), ("g", "g6", 0), ("c", "u1a", 0), ("g", "g7", 0), ("c", "vdd7", 0),
    ("g", "g8", 0), ("c", "u1b", 0), ("b", "break1", 0), ("c", "q", 0), ("g", "g9", 0),
    ("c", "vdd9", 0), ("g", "g10", 0), ("c", "cob", 0), ("b", "break2", 0), ("c", "n2a", 0),
    ("g", "g11", 0), ("c", "vdd11", 0), ("g", "g12", 0), ("c", "n2b", 0), ("g", "g13", 0),
    ("c", "u2a", 0), ("g", "g14", 0), ("c", "vdd14", 0), ("g", "g15", 0), ("c", "u2b", 0),
    ("g", "g16", 0), ("c", "vdd16", 0), ("g", "g17", 0), ("d", "f2", 0), ("g", "g18", 0),
    ("d", "f3", 0), ("g", "g19", 0), ("c", "n2c", 0), ("g", "g20", 0.03), ("c", "vdd20", 0.03),
    ("g", "g21", 0), ("c", "s", 0),
]

# nMOS and pMOS device on each gate column, None where the row has none
COLUMNS = {
    "g1": ("MNO", "MPO"), "g2": (None, "MPE1"), "g3": (None, "MPA"), "g4": ("MNB", "MPX1"),
    "g5": ("MNC", "MPX2"), "g6": (None, "MPU3"), "g7": (None, "MPU1"), "g8": (None, "MPU2"),
    "g9": ("MNQ", "MPQ"), "g10": ("MNR", "MPR"), "g11": ("MNSC", "MPW_1"), "g12": ("MNSA", "MPW_2"),
    "g13": ("MNSB", "MPV4"), "g14": ("MNT3_1", "MPV3"), "g15": ("MNT2_1", "MPV2"),
    "g16": ("MNT1_1", "MPV1"), "g17": ("MNT1_2", "MPY1"), "g18": ("MNT2_2", "MPY2"),
    "g19": ("MNT3_2", "MPY3"), "g20": (None, "MPE2"), "g21": ("MNS", "MPS"),
}
BAR_LOW = ("g4", "g7", "g13", "g15", "g18")
BAR_HIGH = ("g11", "g12", "g13")

# heights (um): nMOS base and output nMOS base, pMOS top, channel tracks and pMOS contact rows
N_BASE = 0.71
N_OUT_BASE = 0.48
P_TOP = 3.30
T1 = (1.145, 1.355)
T2 = (1.535, 1.695)
T3 = (1.875, 2.035)
L1 = (2.26, 2.42)
L2 = (2.60, 2.76)
TOP = 3.07
COB_PAD = 2.40
N_CONTACT = 0.78
E_CONTACT = 0.45
LANDING_LOW = 0.50
LANDING_HIGH = 2.855


def widths(sizing):
    """Width of each drawn device, a device wider than one finger as NAME_1 .. NAME_n."""
    found = {}
    for name, device in sizing["devices"].items():
        count, part = fingers(device["model"], device["w"])
        if count == 1:
            found[name] = device["w"]
        for index in range(1, count + 1 if count > 1 else 1):
            found[f"{name}_{index}"] = part
    return found


def build():
    sizing = load_sizing(HERE)
    width = widths(sizing)
    for column, devices in COLUMNS.items():
        for device in devices:
            if device is not None and device not in width:
                raise DrawError(f"{NAME}: sizing.json has no device {device} for column {column}; "
                                f"the columns take MPW and the A . B . CI stack as two fingers each")
    cell = Cell(NAME, SITES)
    cell.frame()

    cnt, enclosure, gate_space = rule("Cnt.a"), rule("Cnt.c"), rule("Gat.b")
    m1_space, m1_end = rule("M1.b"), rule("M1.c1")
    endcap, poly_activ = rule("Gat.c"), rule("Gat.d")
    short, long = via_footprint()
    hang_most, hang_centre = pad_hangs()
    pitch = template("pin_grid")["x_pitch"]
    tap_low = template("tap_activ")["low"][1]
    bar_low = (round(tap_low + poly_activ, 3), round(tap_low + poly_activ + rule("Gat.a"), 3))
    bar_high = (round(P_TOP + poly_activ, 3), round(P_TOP + poly_activ + rule("Gat.a"), 3))

    def n_range(column):
        device = COLUMNS[column][0]
        if device is None:
            return None
        base = N_OUT_BASE if column in ("g1", "g21") else N_BASE
        return (base, round(base + width[device], 3))

    def p_range(column):
        return (round(P_TOP - width[COLUMNS[column][1]], 3), P_TOP)

    # ---- horizontal plan, pushed left to right
    length = {column: sizing["devices"][COLUMNS[column][1]].get("l", sizing["l"]) for column in ("g2", "g20")}
    row = Row(row_start(), [item + ((length[item[1]],) if item[1] in length else ()) for item in ITEMS])

    # CO contacts under the first grid line right of the start
    line = grid_lines(round(row.x["co"][0] + short / 2, 3), 2)[0]
    row.push("co", round(line - cnt / 2, 3))
    co_strap = (round(line - short / 2, 3), round(line + short / 2, 3))

    # N1 leaves the g1 contact upwards, a Metal1 space right of the CO strap
    row.push("g1", round(co_strap[1] + m1_space - rule("Cnt.d"), 3))
    g1_contact = row.gate_contact("g1", 0)

    # A and B pins on two grid lines between the n1b strap and Q's Metal2: B on a
    # poly contact of g7 in the empty nMOS rows (y = 0.84), A under its track (y = 1.26).
    # The lines keep the router's via landings a Metal2 space from the cell's own Metal2.
    clear = round(rule("V1.a") / 2 + rule("V1.c1") + rule("Mn.b"), 3)
    n1b_strap_right = round(row.x["n1b"][1] + m1_end, 3)
    first = grid_lines(round(n1b_strap_right + m1_space + long / 2, 3), cell.width)[0]
    while first - row.centre("f1") < clear + short / 2:
        first = round(first + pitch, 3)
    while row.centre("g7") > round(first + pitch + long / 2 - cnt / 2, 3):
        first = round(first + pitch, 3)
    lines = (first, round(first + pitch, 3))
    row.push("g7", round(lines[0] - long / 2 + cnt / 2 - rule("Gat.a") / 2, 3))
    b_contact = row.gate_contact("g7", hang_centre)
    pin_b = (round(lines[0] - long / 2, 3), round(0.84 - short / 2, 3), round(lines[1] + long / 2, 3),
             round(0.84 + short / 2, 3))
    pin_a = (pin_b[0], round(1.26 - short / 2, 3), pin_b[2], T2[1])
    spaced(pin_b[3], pin_a[1], "M1.b")

    # Q's Metal2 lands across T1, clear of the router's vias on the A pin
    row.push("q", round(max(pin_b[2] + m1_space, lines[1] + clear + long / 2 - cnt / 2 + 0.005), 3))

    # CI pin on two grid lines right of the A track's end, before N2 rises at g21
    a_track_end = round(row.gate_contact("g16", hang_centre)[1] + m1_end, 3)
    ci_first = grid_lines(round(a_track_end + m1_space + long / 2, 3), cell.width + 5)[0]
    ci_last = round(ci_first + pitch, 3)
    pin_ci = (round(ci_first - long / 2, 3), round(1.68 - short / 2, 3), round(ci_last + long / 2, 3), T3[1])
    n2_rise = round(pin_ci[2] + m1_space, 3)
    row.push("g21", round(n2_rise + hang_most - rule("Cnt.d"), 3))
    # the g21 pad reaches left as far as the poly space to E2 allows, to keep S on its line
    g21_hang = round(row.x["g21"][0] - row.x["g20"][1] - gate_space, 3)
    g21_contact = row.gate_contact("g21", g21_hang)

    # S contacts under the first grid line right of g21, the strap clear of N2's rise
    first = max(round(row.x["g21"][1] + rule("Cnt.f") + cnt / 2, 3),
                round(g21_contact[1] + m1_space + short / 2, 3))
    line = grid_lines(first, cell.width + 5)[0]
    row.push("s", round(line - cnt / 2, 3))
    s_strap = (round(line - short / 2, 3), round(line + short / 2, 3))
    needed = round(row.end + rule("Act.b") / 2, 3)
    if needed > cell.width + 1e-9:
        raise DrawError(f"{NAME}: the row needs {needed} um, {SITES} sites give {cell.width}")

    # ---- diffusion and contacts
    row.segments(cell, {column: n_range(column) for column in COLUMNS})
    row.segments(cell, {column: p_range(column) for column in COLUMNS})

    # every diffusion contact carries its own Activ enclosure, for the 0.15 um eps devices
    def enclosed(box):
        cell.box("Activ", round(box[0] - enclosure, 3), round(box[1] - enclosure, 3),
                 round(box[2] + enclosure, 3), round(box[3] + enclosure, 3))
        return box

    def contact(name, y0):
        return enclosed(cell.contact(row.x[name][0], y0))

    def column_of(name, low, high):
        return [enclosed(box) for box in cell.contact_column(row.x[name][0], low, high)]

    # ---- gate poly, bars and pads
    n_low_end = {column: bar_low[0] if column in BAR_LOW else round(n_range(column)[0] - endcap, 3)
                 for column in COLUMNS if n_range(column)}
    poly_spans = {
        "g2": [(round(E_CONTACT - rule("Cnt.d"), 3), round(P_TOP + endcap, 3))],
        "g3": [(round(T2[0] - rule("Cnt.d"), 3), round(P_TOP + endcap, 3))],
        "g6": [(round(T2[0] - rule("Cnt.d"), 3), round(P_TOP + endcap, 3))],
        "g7": [(bar_low[0], round(P_TOP + endcap, 3))],
        "g8": [(round(T3[0] - rule("Cnt.d"), 3), round(P_TOP + endcap, 3))],
        "g11": [(n_low_end["g11"], round(T3[1] + rule("Cnt.d"), 3)),
                (round(COB_PAD - rule("Cnt.d"), 3), bar_high[1])],
        "g12": [(n_low_end["g12"], round(T2[1] + rule("Cnt.d"), 3)),
                (round(p_range("g12")[0] - endcap, 3), bar_high[1])],
        "g13": [(bar_low[0], round(n_range("g13")[1] + endcap, 3)),
                (round(p_range("g13")[0] - endcap, 3), bar_high[1])],
        "g20": [(round(E_CONTACT - rule("Cnt.d"), 3), round(P_TOP + endcap, 3))],
    }
    for column in COLUMNS:
        spans = poly_spans[column] if column in poly_spans else [(n_low_end[column], round(P_TOP + endcap, 3))]
        x0, x1 = row.x[column]
        for low, high in spans:
            cell.poly(x0, low, x1, high)
    cell.poly(row.x[BAR_LOW[0]][0], bar_low[0], row.x[BAR_LOW[-1]][1], bar_low[1])
    cell.poly(row.x[BAR_HIGH[0]][0], bar_high[0], row.x[BAR_HIGH[-1]][1], bar_high[1])

    # input contacts on the tracks; g17 takes A from g16 by a poly bridge under the track's end
    a_contacts = [row.gate_contact(column, hang_centre) for column in ("g3", "g6", "g12", "g16")]
    for span in a_contacts:
        cell.poly_contact(span[0], T2[0])
    cell.poly(a_contacts[3][0], round(T2[0] - rule("Cnt.d"), 3), row.x["g17"][1], round(T2[1] + rule("Cnt.d"), 3))
    ci_contacts = [row.gate_contact(column, hang_centre) for column in ("g5", "g8", "g11", "g14")]
    ci_contacts.append(row.gate_contact("g19", 0))
    for span in ci_contacts:
        cell.poly_contact(span[0], T3[0])
    t1_contact = round(T1[0] + (T1[1] - T1[0] - cnt) / 2, 3)
    g10_contact = row.gate_contact("g10", hang_centre)
    cell.poly_contact(g10_contact[0], t1_contact)
    g9_contact = row.gate_contact("g9", hang_centre)
    cell.poly_contact(g9_contact[0], L1[0])
    g11_cob = row.gate_contact("g11", hang_centre)
    cell.poly_contact(g11_cob[0], COB_PAD)
    cell.poly_contact(g1_contact[0], T3[0])
    cell.poly_contact(g21_contact[0], T3[0])
    cell.poly_contact(b_contact[0], N_CONTACT)
    e_contacts = {}
    for column in ("g2", "g20"):
        x0 = snap_up((row.x[column][0] + row.x[column][1] - cnt) / 2)
        e_contacts[column] = cell.poly_contact(x0, E_CONTACT)

    # tracks
    cell.metal(round(a_contacts[0][0] - m1_end, 3), T2[0], a_track_end, T2[1])
    cell.metal(round(ci_contacts[0][0] - m1_end, 3), T3[0], round(ci_contacts[4][1] + m1_end, 3), T3[1])
    cell.pin("A", *pin_a)
    cell.pin("B", *pin_b)
    cell.pin("CI", *pin_ci)

    # ---- supplies: single top contacts to VDD, bottom contacts to VSS
    for name in ("vdd1", "vdd3", "vdd7", "vdd9", "vdd11", "vdd14", "vdd16", "vdd20"):
        box = contact(name, TOP)
        cell.metal(round(box[0] - m1_end, 3), round(TOP - m1_end, 3), round(box[2] + m1_end, 3), cell.height)
    for name in ("vdd3", "n1b", "vdd9", "vdd11", "u2a", "n2c"):
        box = contact(name, N_CONTACT)
        cell.metal(round(box[0] - m1_end, 3), 0, round(box[2] + m1_end, 3), box[3])
    # MNS keeps one source contact, low, under the N2 track
    boxes = column_of("vdd1", round(N_OUT_BASE + enclosure, 3), round(n_range("g1")[1] - enclosure, 3))
    cell.metal(round(boxes[0][0] - m1_end, 3), 0, round(boxes[0][2] + m1_end, 3), boxes[-1][3])
    box = contact("vdd20", round(N_OUT_BASE + enclosure, 3))
    cell.metal(round(box[0] - m1_end, 3), 0, round(box[2] + m1_end, 3), box[3])

    # eps gates to VSS, joined to the neighbouring VSS straps
    left = e_contacts["g2"]
    cell.metal(round(row.x["vdd1"][0] - m1_end, 3), 0, round(left[2] + m1_end, 3), round(left[3] + m1_end, 3))
    right = e_contacts["g20"]
    cell.metal(round(row.x["n2c"][0] - m1_end, 3), 0, round(row.x["vdd20"][1] + m1_end, 3),
               round(right[3] + m1_end, 3))

    # ---- outputs
    for name, strap, column in (("CO", co_strap, "g1"), ("S", s_strap, "g21")):
        net = "co" if name == "CO" else "s"
        n_dev, p_dev = n_range(column), p_range(column)
        low = column_of(net, round(n_dev[0] + enclosure, 3), round(n_dev[1] - enclosure, 3))
        high = column_of(net, round(p_dev[0] + enclosure, 3), round(p_dev[1] - enclosure, 3))
        cell.pin(name, strap[0], round(low[0][1] - m1_end, 3), strap[1], round(high[-1][3] + m1_end, 3))

    # ---- N1: g1 contact up to L1, L1 to g9, the n1a top contact and n1b, nMOS by Metal2
    cell.metal(g1_contact[0], round(T3[0] - m1_end, 3), g1_contact[1], L1[1])
    cell.metal(g1_contact[0], L1[0], round(g9_contact[1] + m1_end, 3), L1[1])
    box = contact("n1a", TOP)
    cell.metal(box[0], L1[0], box[2], round(TOP + cnt + m1_end, 3))
    contact("n1b", L1[0])
    contact("f1", N_CONTACT)
    jumper(cell, row.centre("f1"), round(N_CONTACT + cnt / 2, 3), round((L1[0] + L1[1]) / 2, 3), top_across=True)
    grow(cell, row.centre("f1"), short / 2, LANDING_LOW, round(N_CONTACT + cnt / 2 + long / 2, 3))

    # ---- u1 and u2 on L2
    for first, last in (("u1a", "u1b"), ("u2a", "u2b")):
        contact(first, L2[0])
        contact(last, L2[0])
        cell.metal(round(row.x[first][0] - m1_end, 3), L2[0], round(row.x[last][1] + m1_end, 3), L2[1])

    # ---- Q: nMOS up to T1 and on to g10, pMOS by Metal2
    box = contact("q", N_CONTACT)
    t1_y = round((T1[0] + T1[1]) / 2, 3)
    cell.metal(box[0], round(N_CONTACT - m1_end, 3), box[2], T1[1])
    cell.metal(box[0], T1[0], round(g10_contact[1] + m1_end, 3), T1[1])
    box = contact("q", TOP)
    top_y = round(TOP + cnt / 2, 3)
    jumper(cell, row.centre("q"), t1_y, top_y, bottom_across=True)
    grow(cell, row.centre("q"), short / 2, LANDING_HIGH, round(top_y + long / 2, 3))

    # ---- COB: nMOS by Metal2 to the pMOS contact, down to the Wa gate pad
    box = contact("cob", N_CONTACT)
    cob_low = round(N_CONTACT + cnt / 2, 3)
    cob_y = round(P_TOP - width["MPR"] + enclosure, 3)
    contact("cob", cob_y)
    cob_high = round(cob_y + cnt / 2, 3)
    jumper(cell, row.centre("cob"), cob_low, cob_high, bottom_across=True)
    grow(cell, row.centre("cob"), long / 2, LANDING_LOW, round(cob_low + short / 2, 3))
    cell.metal(round(row.x["cob"][0] - m1_end, 3), COB_PAD, round(g11_cob[1] + m1_end, 3), round(COB_PAD + cnt, 3))
    wire = round(rule("V1.a") / 2 + rule("V1.c"), 3)
    cob_x = row.centre("cob")
    cell.metal(round(cob_x - wire, 3), COB_PAD, round(cob_x + wire, 3), round(cob_y + cnt, 3))

    # ---- N2: nMOS contacts up to T1, T1 to g21, pMOS n2a by Metal2, n2b and n2c on L1
    for name in ("n2a", "n2b", "vdd16"):
        box = contact(name, N_CONTACT)
        cell.metal(box[0], round(N_CONTACT - m1_end, 3), box[2], T1[1])
    cell.metal(round(row.x["n2a"][0] - m1_end, 3), T1[0], g21_contact[1], T1[1])
    contact("n2a", TOP)
    jumper(cell, row.centre("n2a"), t1_y, top_y, bottom_across=True)
    grow(cell, row.centre("n2a"), short / 2, LANDING_HIGH, round(top_y + long / 2, 3))
    box = contact("n2b", TOP)
    cell.metal(box[0], L1[0], box[2], round(TOP + cnt + m1_end, 3))
    contact("n2c", L1[0])
    cell.metal(row.x["n2b"][0], L1[0], g21_contact[1], L1[1])
    cell.metal(g21_contact[0], T1[0], g21_contact[1], L1[1])
    return cell


def grow(cell, x, half, low, high):
    """Metal1 under a lone via landing, for the Metal1 area."""
    cell.metal(round(x - half, 3), low, round(x + half, 3), high)


def jumper(cell, x, y_low, y_high, bottom_across=False, top_across=False):
    """Metal2 from a via at (x, y_low) up to a via at (x, y_high).

    An across landing lies long in x, to fit a Metal1 track 0.21 um high.
    """
    cell.via1(x, y_low, across=bottom_across)
    cell.via1(x, y_high, across=top_across)
    half_wire = round(rule("V1.a") / 2 + rule("V1.c"), 3)
    cell.metal2(round(x - half_wire, 3), round(y_low - half_wire, 3), round(x + half_wire, 3),
                round(y_high + half_wire, 3))


if __name__ == "__main__":
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else HERE.parent.parent / "build" / "gds" / f"{NAME}.gds"
    build().write(out)
    print(f"wrote {out}")
