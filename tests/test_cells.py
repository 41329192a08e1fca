# ------------------------------------------------------------------------------
# tests/test_cells.py   row plans of the drawn cells
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

from muthra.draw import Row, row_start
from muthra.rules import rule, template

ROOT = Path(__file__).resolve().parent.parent


def layout_module(cell):
    spec = importlib.util.spec_from_file_location(f"{cell}_layout", ROOT / "cells" / cell / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def built_row_end(monkeypatch, module):
    """The drawn cell and its row's end after the last push."""
    ends = []
    original = Row.push

    def push(row, name, x_min):
        result = original(row, name, x_min)
        ends.append(row.end)
        return result

    monkeypatch.setattr(Row, "push", push)
    cell = module.build()
    return cell, ends[-1]


def test_full_adder_row_floor(monkeypatch):
    """The unplaced row of muthra_fa_1 and what its pins and straps add."""
    module = layout_module("muthra_fa_1")
    bare = Row(row_start(), module.ITEMS).end
    assert bare == pytest.approx(7.46)

    cell, end = built_row_end(monkeypatch, module)
    assert end - bare == pytest.approx(0.29)
    edge = rule("Act.b") / 2
    assert bare + edge <= 16 * template("site_width")
    assert end + edge > 16 * template("site_width")
    assert cell.sites == 17


def test_threshold_adder_row_floor(monkeypatch):
    """The row of muthra_fat_1 at minimum pitch, with its eps devices, and as placed."""
    module = layout_module("muthra_fat_1")
    plain = Row(row_start(), [(kind, name, 0) for kind, name, _ in module.ITEMS]).end
    assert plain == pytest.approx(11.74)
    eps = Row(row_start(), [item + ((0.3,) if item[1] in ("g2", "g20") else ()) for item in module.ITEMS]).end
    assert eps - plain == pytest.approx(0.46)

    cell, end = built_row_end(monkeypatch, module)
    assert end - eps == pytest.approx(0.43)
    edge = rule("Act.b") / 2
    assert end + edge > 26 * template("site_width")
    assert cell.sites == 27


def test_threshold_adder_finger_count_change_fails(monkeypatch):
    module = layout_module("muthra_fat_1")
    sizing = module.load_sizing(module.HERE)
    sizing["devices"]["MNT2"]["w"] = 0.7
    monkeypatch.setattr(module, "load_sizing", lambda folder: sizing)
    with pytest.raises(module.DrawError, match="MNT2_1"):
        module.build()
