# ------------------------------------------------------------------------------
# tests/test_pins.py   signal pins hold a via on the routing grid
# ------------------------------------------------------------------------------

import os
from pathlib import Path

import klayout.db as db
import pytest

from muthra.pins import NEEDED, PinError, judge, listed, main, unreachable, via_positions

ROOT = Path(__file__).resolve().parent.parent
KIT_GDS = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
BUILT = sorted((ROOT / "cells").glob("*/layout.py"))


def pad_cell(path, box, label="A", label_at=None):
    """One Metal1 pin pad with a text label, as a drawn cell would carry it."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("pad")
    for layer, datatype in ((8, 0), (8, 2)):
        cell.shapes(layout.layer(layer, datatype)).insert(db.Box(*box))
    x, y = label_at or ((box[0] + box[2]) // 2, (box[1] + box[3]) // 2)
    cell.shapes(layout.layer(8, 25)).insert(db.Text(label, db.Trans(x, y)))
    layout.write(str(path))
    return path


def listed_misses():
    return listed(ROOT / "signoff" / "pending")


def built_pins():
    """(cell, pin) of every drawn cell; a missing GDS is one failing case."""
    cases = []
    for script in BUILT:
        cell = script.parent.name
        gds = ROOT / "build" / "gds" / f"{cell}.gds"
        if not gds.exists():
            cases.append(pytest.param(cell, None, id=f"{cell}-no-gds"))
            continue
        for pin in via_positions(gds):
            marks = [pytest.mark.xfail(strict=True, reason="listed in signoff/pending")] \
                if (cell, pin) in listed_misses() else []
            cases.append(pytest.param(cell, pin, marks=marks, id=f"{cell}-{pin}"))
    return cases


@pytest.mark.parametrize("cell, pin", built_pins())
def test_built_pins_offer_two_vias(cell, pin):
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    assert pin is not None, f"{gds} is missing: run make library first"
    assert via_positions(gds)[pin] >= NEEDED


# The kit's xor2_1 X pin reaches x = 2.835 um, 0.06 um short of a via on x = 2.88 um.
@pytest.mark.parametrize("name, counts", [
    ("sg13g2_inv_1", {"A": 1, "Y": 6}),
    ("sg13g2_xor2_1", {"A": 1, "B": 2, "X": 0}),
])
def test_kit_cells(tmp_path, name, counts):
    kit = db.Layout()
    kit.read(str(KIT_GDS))
    single = db.Layout()
    single.dbu = kit.dbu
    single.create_cell(name).copy_tree(kit.cell(name))
    path = tmp_path / f"{name}.gds"
    single.write(str(path))
    assert via_positions(path) == counts
    assert unreachable(path) == [pin for pin, count in counts.items() if count == 0]


def test_pad_at_the_limit(tmp_path):
    # a 0.21 x 0.29 um pad centred on the crossing x = 0.48, y = 1.68
    exact = pad_cell(tmp_path / "exact.gds", (375, 1535, 585, 1825))
    assert via_positions(exact) == {"A": 1}


@pytest.mark.parametrize("box", [(380, 1535, 585, 1825), (375, 1535, 580, 1825), (375, 1540, 585, 1825)])
def test_pad_one_step_short(tmp_path, box):
    short = pad_cell(tmp_path / "short.gds", box)
    assert unreachable(short) == ["A"]


def test_pad_turned_holds_a_via(tmp_path):
    turned = pad_cell(tmp_path / "turned.gds", (335, 1575, 625, 1785))
    assert unreachable(turned) == []


# ------------------------------------------------------------------------------
# Two positions
# ------------------------------------------------------------------------------

def test_bar_exactly_long_enough_for_two(tmp_path):
    # 0.21 um high, so each via lies long side across: x = 0.48 and 0.96
    bar = pad_cell(tmp_path / "bar.gds", (335, 1575, 1105, 1785))
    assert via_positions(bar) == {"A": 2}


@pytest.mark.parametrize("box", [(335, 1575, 1100, 1785), (340, 1575, 1105, 1785)])
def test_bar_just_short_of_two(tmp_path, box):
    bar = pad_cell(tmp_path / "bar.gds", box)
    assert via_positions(bar) == {"A": 1}


def test_bar_one_grid_step_short(tmp_path):
    bar = pad_cell(tmp_path / "bar.gds", (335, 1575, 625, 1785))
    assert via_positions(bar) == {"A": 1}


def test_upright_pad_holds_two(tmp_path):
    # x = 2.40 um, y = 1.68 and 2.10 um
    upright = pad_cell(tmp_path / "upright.gds", (2295, 1535, 2505, 2245))
    assert via_positions(upright) == {"A": 2}


def test_pad_off_the_grid(tmp_path):
    # 0.34 x 0.34 um, room for a via, but no grid line crosses it far enough inside
    off = pad_cell(tmp_path / "off.gds", (600, 1500, 940, 1840), label_at=(770, 1670))
    assert via_positions(off) == {"A": 0}


def test_judge_lists_and_faults():
    counts = {"A": 2, "B": 1, "C": 1}
    lines, faults = judge("cell", counts, {("cell", "C")})
    assert faults == ["cell B: 1 via positions"]
    assert "listed in signoff/pending" in lines[2]


def test_judge_listed_pin_that_meets_fails():
    _, faults = judge("cell", {"A": 2}, {("cell", "A")})
    assert faults == ["cell A: listed in signoff/pending with 2 via positions"]


def test_judge_listed_pin_that_does_not_exist_fails():
    _, faults = judge("cell", {"A": 2}, {("cell", "Z")})
    assert faults == ["cell Z: listed in signoff/pending but not a pin"]


def test_garbled_pending_row_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("todo:pins:muthra_maj3_1   no pin named\n")
    with pytest.raises(PinError, match="cannot read pin row"):
        listed(pending)


def test_missing_pending_fails(tmp_path):
    with pytest.raises(PinError, match="no such file"):
        listed(tmp_path / "pending")


def test_main_fails_on_a_short_pin(tmp_path, capsys):
    short = pad_cell(tmp_path / "short.gds", (335, 1575, 625, 1785))
    pending = tmp_path / "pending"
    pending.write_text("")
    assert main([str(short), "--pending", str(pending)]) == 1
    assert "fault: short A: 1 via positions" in capsys.readouterr().out


def test_label_off_the_pad_fails(tmp_path):
    stray = pad_cell(tmp_path / "stray.gds", (375, 1535, 585, 1825), label_at=(1000, 1000))
    with pytest.raises(PinError, match="no Metal1 pin shape"):
        unreachable(stray)


def test_missing_file_fails(tmp_path):
    with pytest.raises(PinError, match="no such file"):
        unreachable(tmp_path / "none.gds")


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02not a stream file")
    with pytest.raises(PinError, match="cannot read"):
        via_positions(garbled)


def with_metal2(path, box):
    layout = db.Layout()
    layout.read(str(path))
    layout.top_cell().shapes(layout.layer(10, 0)).insert(db.Box(*box))
    layout.write(str(path))
    return path


# Via1 half 0.095 + landing end 0.05 + Metal2 space 0.21 = 0.355 um from a crossing
def test_own_metal2_takes_a_position(tmp_path):
    path = pad_cell(tmp_path / "jumper.gds", (335, 1575, 1105, 1785))
    with_metal2(path, (1310, 1000, 1520, 2500))
    assert via_positions(path) == {"A": 1}


def test_metal2_just_out_of_reach_leaves_both(tmp_path):
    path = pad_cell(tmp_path / "jumper.gds", (335, 1575, 1105, 1785))
    with_metal2(path, (1315, 1000, 1525, 2500))
    assert via_positions(path) == {"A": 2}


def test_main_fails_on_a_row_for_a_cell_not_given(tmp_path, capsys):
    good = pad_cell(tmp_path / "good.gds", (335, 1575, 1105, 1785))
    pending = tmp_path / "pending"
    pending.write_text("todo:pins:other.A   a cell that was not given\n")
    assert main([str(good), "--pending", str(pending)]) == 1
    assert "other A: listed in signoff/pending but the cell was not given" in capsys.readouterr().out
