# ------------------------------------------------------------------------------
# tests/test_margin.py   threshold-node margins and gaps
# ------------------------------------------------------------------------------

import math

import pytest

from muthra import spice
from muthra.study import dc, decks
from muthra.margin import MarginError, node_margin, worst
from muthra.spice import SpiceError

SUPPLY = 1.2
EXPECTED = {"00": 1, "01": 1, "10": 0, "11": 0}


def margin(levels, switches=None, expected=EXPECTED):
    return node_margin("n1", levels, expected, switches or {"xio": 0.6}, SUPPLY)


def test_margins_and_gap():
    result = margin({"00": 1.2, "01": 0.9, "10": 0.35, "11": 0.02})
    assert result.high == pytest.approx(0.3)
    assert result.low == pytest.approx(0.25)
    assert result.gap == pytest.approx(0.55)
    assert result.lowest_one == ("01", 0.9)
    assert result.highest_zero == ("10", 0.35)


def test_one_just_below_the_switching_point():
    result = margin({"00": 1.2, "01": 0.599, "10": 0.3, "11": 0.0})
    assert result.high == pytest.approx(-0.001)
    assert worst([result]) < 0


def test_zero_just_above_the_switching_point():
    result = margin({"00": 1.2, "01": 1.0, "10": 0.601, "11": 0.0})
    assert result.low == pytest.approx(-0.001)
    assert worst([result]) < 0


def test_just_inside_on_both_sides():
    result = margin({"00": 1.2, "01": 0.601, "10": 0.599, "11": 0.0})
    assert result.high == pytest.approx(0.001)
    assert result.low == pytest.approx(0.001)
    assert worst([result]) > 0


@pytest.mark.parametrize("order", [1, -1])
def test_levels_in_both_orders(order):
    levels = {"00": 0.8, "01": 1.1, "10": 0.45, "11": 0.2}
    result = margin(dict(list(levels.items())[::order]))
    assert result.lowest_one == ("00", 0.8)
    assert result.highest_zero == ("10", 0.45)
    assert result.high == pytest.approx(0.2)
    assert result.low == pytest.approx(0.15)


@pytest.mark.parametrize("order", [1, -1])
def test_readers_in_both_orders(order):
    # the high side is judged against the higher switching point, the low side against the lower
    readers = dict(list({"xio": 0.62, "xiq": 0.55}.items())[::order])
    result = margin({"00": 1.0, "01": 0.9, "10": 0.3, "11": 0.1}, readers)
    assert result.switch_high == ("xio", 0.62)
    assert result.switch_low == ("xiq", 0.55)
    assert result.high == pytest.approx(0.28)
    assert result.low == pytest.approx(0.25)


def test_missing_state_fails():
    with pytest.raises(MarginError, match="no level for state 11"):
        margin({"00": 1.2, "01": 0.9, "10": 0.3})


def test_unknown_state_fails():
    with pytest.raises(MarginError, match="unknown state"):
        margin({"00": 1.2, "01": 0.9, "10": 0.3, "11": 0.0, "12": 0.0})


@pytest.mark.parametrize("bad", [math.nan, math.inf, "0.3", None])
def test_garbled_level_fails(bad):
    with pytest.raises(MarginError):
        margin({"00": 1.2, "01": 0.9, "10": bad, "11": 0.0})


@pytest.mark.parametrize("point", [0.0, 1.2, -0.1, 1.5])
def test_switching_point_outside_the_supply_fails(point):
    with pytest.raises(MarginError, match="outside"):
        margin({"00": 1.2, "01": 0.9, "10": 0.3, "11": 0.0}, {"xio": point})


def test_level_outside_the_supply_fails():
    with pytest.raises(MarginError, match="outside the supply"):
        margin({"00": 1.2, "01": 0.9, "10": 0.3, "11": -0.5})


def test_node_that_never_reads_zero_fails():
    with pytest.raises(MarginError, match="both a 0 and a 1"):
        margin({"00": 1.2, "01": 0.9}, expected={"00": 1, "01": 1})


def test_garbled_ngspice_output_fails():
    with pytest.raises(SpiceError, match="garbled"):
        spice.parse("x1_011_n1 = 0.2.5\n")


def test_missing_figure_fails():
    figures = {f"x1_{state}_{net}": 0.5 for state in decks.FAT.states()
               for net in decks.FAT.recorded + decks.FAT.outputs}
    figures.update({f"x1_{state}_i": 1e-4 for state in decks.FAT.states()})
    figures.update({"vm_1_xio": 0.6, "vm_1_xiq": 0.6})
    with pytest.raises(decks.StudyError, match="vm_1_xis missing"):
        dc.read_dc(decks.FAT, figures, 1)


def test_cell_evaluation_picks_the_worst_node():
    states = decks.FAT.states()
    levels = {}
    for state in states:
        levels[state] = {
            "n1": 1.1 if decks.FAT.expected("n1", state) else 0.1,
            "n2": 0.7 if decks.FAT.expected("n2", state) else 0.4,
            "q": 0.0, "cob": 0.0, "co": 0.0, "s": 0.0,
        }
    result = {"levels": levels, "currents": {state: 1e-4 for state in states},
              "switches": {"n1": {"xio": 0.6, "xiq": 0.6}, "n2": {"xis": 0.6}}}
    evaluation = dc.evaluate(decks.FAT, result, SUPPLY)
    assert evaluation["margins"]["n1"]["high"] == pytest.approx(0.5)
    assert evaluation["margins"]["n2"]["high"] == pytest.approx(0.1)
    assert evaluation["worst"] == pytest.approx(0.1)
