# ------------------------------------------------------------------------------
# tests/test_draw.py   row plan and pad primitives
# ------------------------------------------------------------------------------

import klayout.db as db
import pytest

from muthra.draw import (Cell, DrawError, Levels, Row, grid_pad, grid_row_above, pad_hangs, pin_pad,
                         spaced, via_footprint)
from muthra.mirror import Channel
from muthra.rules import rule

PLAN = [("c", "s", 0), ("g", "a", 0), ("d", "m", 0), ("g", "b", 0), ("c", "d", 0)]


def test_row_pitches():
    row = Row(0.1, PLAN)
    contact, gate, space = rule("Cnt.a"), rule("Gat.a"), rule("Cnt.f")
    assert row.x["s"] == (round(0.1 + rule("Cnt.c"), 3), round(0.1 + rule("Cnt.c") + contact, 3))
    assert row.x["a"][0] == round(row.x["s"][1] + space, 3)
    assert row.x["b"][0] == round(row.x["a"][1] + rule("Gat.b"), 3)
    assert row.x["d"][0] == round(row.x["b"][1] + space, 3)
    assert row.end == round(row.x["d"][1] + rule("Cnt.c"), 3)
    assert row.x["b"][1] - row.x["b"][0] == pytest.approx(gate)


def test_push_moves_the_item_and_the_rest():
    row = Row(0.1, PLAN)
    before = dict(row.x)
    row.push("b", round(before["b"][0] + 0.05, 3))
    assert row.x["s"] == before["s"] and row.x["a"] == before["a"]
    assert row.x["b"][0] == pytest.approx(before["b"][0] + 0.05)
    assert row.x["d"][0] == pytest.approx(before["d"][0] + 0.05)
    # the plain diffusion stretches to the moved gate
    assert row.x["m"] == (before["m"][0], row.x["b"][0])


def test_push_never_moves_left():
    row = Row(0.1, PLAN)
    before = dict(row.x)
    row.push("d", 0.0)
    assert row.x == before


def test_push_on_plain_diffusion_fails():
    with pytest.raises(DrawError, match="push the next gate"):
        Row(0.1, PLAN).push("m", 5.0)


def test_push_unknown_item_fails():
    with pytest.raises(DrawError, match="no row item"):
        Row(0.1, PLAN).push("z", 5.0)


def test_row_must_end_on_contacts():
    with pytest.raises(DrawError, match="starts and ends on a contact"):
        Row(0.1, PLAN[:-1])


def test_pin_pad_spans_lines_to_the_left():
    short, _ = via_footprint()
    one = pin_pad((0.9, 1.06), 1.46, 1.90)
    two = pin_pad((0.9, 1.06), 1.46, 1.90, lines=2)
    assert one[0] == pytest.approx(0.96 - short / 2)
    assert two[0] == pytest.approx(0.48 - short / 2)
    assert two[2] == one[2] == pytest.approx(0.96 + short / 2)


def test_pin_pad_lower_than_a_via_fails():
    with pytest.raises(DrawError, match="lower than a via"):
        pin_pad((0.9, 1.06), 1.5, 1.78)


def test_pin_pad_over_its_neighbour_fails():
    with pytest.raises(DrawError, match="crosses its left neighbour"):
        pin_pad((0.9, 1.06), 1.46, 1.90, left_limit=0.5, lines=2)


# ------------------------------------------------------------------------------
# Row heights and straps
# ------------------------------------------------------------------------------

def test_levels_of_the_row():
    levels = Levels(0.64, 0.96)
    assert levels.n_base == pytest.approx(0.71)
    assert levels.p_base == pytest.approx(2.06)
    assert levels.bar_high == (pytest.approx(3.38), pytest.approx(3.51))
    assert levels.n_inner == (pytest.approx(1.12), pytest.approx(1.28))


def test_levels_refuse_an_nmos_into_the_well():
    with pytest.raises(DrawError, match="reach the NWell"):
        Levels(0.74, 0.96)
    Levels(0.73, 0.96)


def test_levels_refuse_a_pmos_over_the_bar():
    with pytest.raises(DrawError, match="upper poly bar"):
        Levels(0.64, 1.02)
    Levels(0.64, 1.01)


def test_strap_ends():
    cell = Cell("strap", 2)
    end = rule("M1.c1")
    box = cell.strap(0.2, 0.78, 1.28, ends=("end", "flush"))
    assert box == (0.2, pytest.approx(0.78 - end), pytest.approx(0.36), pytest.approx(1.28))
    rail = cell.strap(0.6, 0.78, 1.28, count=1, ends=(0, "flush"), wide=True)
    assert rail == (pytest.approx(0.6 - end), 0, pytest.approx(0.76 + end), pytest.approx(0.94))


def test_strap_end_on_the_wrong_side_fails():
    with pytest.raises(DrawError, match="strap end"):
        Cell("strap", 2).strap(0.2, 0.78, 1.28, ends=(1.0, "end"))


# ------------------------------------------------------------------------------
# Diffusion breaks
# ------------------------------------------------------------------------------

BROKEN = [("c", "s", 0), ("g", "a", 0), ("c", "q1", 0), ("b", "gap", 0),
          ("c", "q2", 0), ("g", "b", 0), ("c", "d", 0)]


def activ_pieces(row, cut):
    cell = Cell("broken", 4)
    row.diffusion(cell, 0.71, {"a": 0.5, "b": 0.5}, upward=True, cut=cut)
    region = db.Region(cell.top.shapes(cell.layers["Activ"])).merged()
    return sorted((box.left, box.right) for box in (polygon.bbox() for polygon in region.each()))


def test_break_spacing():
    row = Row(0.1, BROKEN)
    assert row.x["gap"][0] == pytest.approx(row.x["q1"][1] + rule("Cnt.c"))
    assert row.x["gap"][1] - row.x["gap"][0] == pytest.approx(rule("Act.b"))
    assert row.x["q2"][0] == pytest.approx(row.x["gap"][1] + rule("Cnt.c"))


def test_cut_break_leaves_two_diffusions():
    row = Row(0.1, BROKEN)
    pieces = activ_pieces(row, cut=("gap",))
    left, right = row.x["gap"]
    assert pieces == [(100, round(left * 1000)), (round(right * 1000), round(row.end * 1000))]


def test_bridged_break_leaves_one_diffusion():
    row = Row(0.1, BROKEN)
    assert activ_pieces(row, cut=()) == [(100, round(row.end * 1000))]


def test_cut_of_a_missing_break_fails():
    with pytest.raises(DrawError, match="no break"):
        activ_pieces(Row(0.1, BROKEN), cut=("q1",))


def test_break_beside_a_gate_fails():
    with pytest.raises(DrawError, match="must follow a contact"):
        Row(0.1, [("c", "s", 0), ("g", "a", 0), ("b", "gap", 0), ("c", "d", 0)])
    with pytest.raises(DrawError, match="followed by a contact"):
        Row(0.1, [("c", "s", 0), ("b", "gap", 0), ("g", "a", 0), ("c", "d", 0)])


# ------------------------------------------------------------------------------
# Gate contacts and grid pads
# ------------------------------------------------------------------------------

def test_gate_contact_hangs():
    row = Row(0.1, PLAN)
    most, centre = pad_hangs()
    gate = row.x["a"]
    flush_right = row.gate_contact("a", most)
    centred = row.gate_contact("a", centre)
    flush_left = row.gate_contact("a", 0)
    assert round(flush_right[1] + rule("Cnt.d"), 3) == pytest.approx(gate[1])
    assert (centred[0] + centred[1]) / 2 == pytest.approx((gate[0] + gate[1]) / 2)
    assert round(flush_left[0] - rule("Cnt.d"), 3) == pytest.approx(gate[0])


def test_grid_pad_lying_and_upright():
    short, long = via_footprint()
    lying = grid_pad((1.0, 2.9, 1.16, 3.06), [0.96, 1.44], 2.94, upright=False)
    assert lying == (pytest.approx(0.96 - long / 2), pytest.approx(2.94 - short / 2),
                     pytest.approx(1.44 + long / 2), pytest.approx(3.06))
    upright = grid_pad((2.3, 1.6, 2.46, 1.76), [2.40], 1.68, upright=True, y_high=2.245)
    assert upright == (pytest.approx(2.40 - short / 2), pytest.approx(1.68 - long / 2),
                       pytest.approx(2.40 + short / 2), 2.245)


def test_grid_row_above():
    assert grid_row_above(2.94) == pytest.approx(2.94)
    assert grid_row_above(2.945) == pytest.approx(3.36)


def test_spaced():
    spaced(1.0, 1.18, "M1.b")
    with pytest.raises(DrawError, match="M1.b"):
        spaced(1.0, 1.175, "M1.b")


def test_inner_bars_stay_out_of_the_channel():
    levels = Levels(0.64, 0.96)
    cell = Cell("bars", 4)
    cell.inner_bars(levels, 0.2, 1.2, count=2)
    metal = db.Region(cell.top.shapes(cell.layers["Metal1"])).merged()
    channel = db.Region(db.Box(0, round(levels.n_inner[1] * 1000) + 1, 2000, round(levels.p_inner[0] * 1000) - 1))
    assert (metal & channel).is_empty()
    # one piece on each side: the two columns are joined
    inside = metal & db.Region(db.Box(0, 500, 2000, 3300))
    assert inside.count() == 2


def test_channel_of_the_mirror_row():
    levels = Levels(0.64, 0.96)
    channel = Channel(levels, levels.n_top(0.64))
    assert channel.y_pin == pytest.approx(1.68)
    assert channel.pad == (pytest.approx(1.46), pytest.approx(1.90))


# ------------------------------------------------------------------------------
# Activ of rows with devices of different heights
# ------------------------------------------------------------------------------

SEGMENTS = [("c", "s", 0), ("g", "a", 0), ("c", "m", 0), ("g", "b", 0), ("c", "n", 0),
            ("g", "e", 0, 0.3), ("c", "d", 0)]


def activ_boxes(cell):
    boxes = [shape.bbox() for shape in cell.top.shapes(cell.layers["Activ"]).each()]
    return sorted((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000) for box in boxes)


def test_gate_length_is_the_fourth_field():
    row = Row(0.1, SEGMENTS)
    assert row.x["e"][1] - row.x["e"][0] == pytest.approx(0.3)
    assert row.x["b"][1] - row.x["b"][0] == pytest.approx(rule("Gat.a"))


def test_wider_device_keeps_its_extension_in_either_order():
    for first, second in (((0.71, 1.01), (0.71, 1.16)), ((0.71, 1.16), (0.71, 1.01))):
        row = Row(0.1, SEGMENTS)
        cell = Cell("segments", 8)
        row.segments(cell, {"a": first, "b": second, "e": None})
        boxes = activ_boxes(cell)
        wide, narrow = ("b", "a") if second[1] > first[1] else ("a", "b")
        wide_box = [box for box in boxes if box[3] == 1.16][0]
        reach = round(row.x[wide][0] - rule("Act.c"), 3) if wide == "b" else round(row.x[wide][1] + rule("Act.c"), 3)
        assert reach in (wide_box[0], wide_box[2])
        # beyond the absent device the Activ ends Cnt.c past the contact
        assert max(box[2] for box in boxes) == round(row.x["n"][1] + rule("Cnt.c"), 3)


def test_plain_diffusion_between_unequal_devices_fails():
    row = Row(0.1, PLAN)
    cell = Cell("segments", 8)
    with pytest.raises(DrawError, match="unequal height"):
        row.segments(cell, {"a": (0.71, 1.01), "b": (0.71, 1.16)})
    with pytest.raises(DrawError, match="no device beyond"):
        row.segments(cell, {"a": (0.71, 1.01), "b": None})
