# ------------------------------------------------------------------------------
# tests/test_pins.py   signal pins hold a via on the routing grid
# ------------------------------------------------------------------------------

import os
from pathlib import Path

import klayout.db as db
import pytest

from muthra.pins import PinError, unreachable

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


@pytest.mark.parametrize("layout_script", BUILT, ids=lambda path: path.parent.name)
def test_built_cells_hold_a_via(layout_script):
    gds = ROOT / "build" / "gds" / f"{layout_script.parent.name}.gds"
    assert gds.exists(), f"{gds} is missing: run make library first"
    assert unreachable(gds) == []


# The kit's xor2_1 X pin reaches x = 2.835 um, 0.06 um short of a via on x = 2.88 um.
@pytest.mark.parametrize("name, missed", [("sg13g2_inv_1", []), ("sg13g2_xor2_1", ["X"])])
def test_kit_cells(tmp_path, name, missed):
    kit = db.Layout()
    kit.read(str(KIT_GDS))
    single = db.Layout()
    single.dbu = kit.dbu
    single.create_cell(name).copy_tree(kit.cell(name))
    path = tmp_path / f"{name}.gds"
    single.write(str(path))
    assert unreachable(path) == missed


def test_pad_at_the_limit(tmp_path):
    # a 0.21 x 0.29 um pad centred on the crossing x = 0.48, y = 1.68
    exact = pad_cell(tmp_path / "exact.gds", (375, 1535, 585, 1825))
    assert unreachable(exact) == []


@pytest.mark.parametrize("box", [(380, 1535, 585, 1825), (375, 1535, 580, 1825), (375, 1540, 585, 1825)])
def test_pad_one_step_short(tmp_path, box):
    short = pad_cell(tmp_path / "short.gds", box)
    assert unreachable(short) == ["A"]


def test_pad_turned_holds_a_via(tmp_path):
    turned = pad_cell(tmp_path / "turned.gds", (335, 1575, 625, 1785))
    assert unreachable(turned) == []


def test_label_off_the_pad_fails(tmp_path):
    stray = pad_cell(tmp_path / "stray.gds", (375, 1535, 585, 1825), label_at=(1000, 1000))
    with pytest.raises(PinError, match="no Metal1 pin shape"):
        unreachable(stray)


def test_missing_file_fails(tmp_path):
    with pytest.raises(PinError, match="no such file"):
        unreachable(tmp_path / "none.gds")
