# ------------------------------------------------------------------------------
# tests/test_cells.py   row plans of the drawn cells
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

from muthra.draw import Row, snap_up
from muthra.rules import rule, template

ROOT = Path(__file__).resolve().parent.parent


def layout_module(cell):
    spec = importlib.util.spec_from_file_location(f"{cell}_layout", ROOT / "cells" / cell / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_full_adder_row_floor(monkeypatch):
    """The unplaced row of muthra_fa_1 and what its pins and straps add."""
    module = layout_module("muthra_fa_1")
    start = snap_up(max(rule("Act.b") / 2, rule("pSD.c") - template("psd_pmos")["overhang"]))
    bare = Row(start, module.ITEMS).end
    assert bare == pytest.approx(7.46)

    ends = []
    original = Row.push

    def push(row, name, x_min):
        result = original(row, name, x_min)
        ends.append(row.end)
        return result

    monkeypatch.setattr(Row, "push", push)
    cell = module.build()
    assert ends[-1] - bare == pytest.approx(0.29)
    edge = rule("Act.b") / 2
    assert bare + edge <= 16 * template("site_width")
    assert ends[-1] + edge > 16 * template("site_width")
    assert cell.sites == 17
