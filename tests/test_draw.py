# ------------------------------------------------------------------------------
# tests/test_draw.py   row plan and pad primitives
# ------------------------------------------------------------------------------

import pytest

from muthra.draw import DrawError, Row, pin_pad, via_footprint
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
