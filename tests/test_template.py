# ------------------------------------------------------------------------------
# tests/test_template.py   row template measured from kit cells
# ------------------------------------------------------------------------------

import importlib.util
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from muthra import rules as table

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "rules" / "measure_template.py"
CELLS = ("sg13g2_inv_1", "sg13g2_xor2_1")


def load_script():
    spec = importlib.util.spec_from_file_location("measure_template", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


measure_template = load_script()


def kit_file(relative):
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / relative


def run(capsys, tmp_path, *arguments):
    code = measure_template.main(["--out", str(tmp_path / "rules.json"), *arguments])
    return code, capsys.readouterr().err


# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------

def test_committed_template_equals_fresh_measurement(tmp_path):
    out = tmp_path / "rules.json"
    result = subprocess.run([sys.executable, str(SCRIPT), "--out", str(out)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert json.loads(out.read_text())["template"] == table.load()["template"]


def test_substrate_tap_psd(tmp_path, capsys):
    code, error = run(capsys, tmp_path)
    assert code == 0, error
    template = json.loads((tmp_path / "rules.json").read_text())["template"]
    assert template["psd_tap"] == {"y": [-0.18, 0.18], "overhang": 0.07}
    assert table.template("psd_tap") == {"y": [-0.18, 0.18], "overhang": 0.07}
    assert template["tap_activ"] == {"low": [-0.15, 0.15], "high": [3.63, 3.93]}
    assert template["cell_height"] == 3.78 and template["site_width"] == 0.48


def test_rules_section_is_kept(tmp_path, capsys):
    (tmp_path / "rules.json").write_text(json.dumps({"rules": {"Gat.a": {"value": 0.13}}}))
    code, error = run(capsys, tmp_path)
    assert code == 0, error
    assert json.loads((tmp_path / "rules.json").read_text())["rules"] == {"Gat.a": {"value": 0.13}}


def test_unknown_template_value_fails():
    with pytest.raises(table.RuleError, match="row_height"):
        table.template("row_height")


# ------------------------------------------------------------------------------
# Missing inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("arguments, message", [
    (["--cells", "sg13g2_inv_1", "sg13g2_nocell_1"], "cell sg13g2_nocell_1 is not in the GDS"),
    (["--gds", "none.gds"], "GDS file .*none.gds is missing"),
    (["--lef", "none.lef"], "LEF file .*none.lef is missing"),
    (["--tech-lef", "none.lef"], "LEF file .*none.lef is missing"),
    (["--kit", "nokit"], "kit 'nokit' not found"),
])
def test_missing_input_fails(tmp_path, capsys, arguments, message):
    arguments = [str(tmp_path / word) if word.startswith("none.") else word for word in arguments]
    code, error = run(capsys, tmp_path, *arguments)
    assert code != 0
    assert re.search(message, error), error
    assert not (tmp_path / "rules.json").exists()


# ------------------------------------------------------------------------------
# Disagreeing cells
# ------------------------------------------------------------------------------

def write_gds(path, move=None, step=5):
    """The two kit cells, with the substrate-tap pSD of cell `move` extended down by `step` dbu."""
    source = db.Layout()
    source.read(str(kit_file(measure_template.GDS)))
    target = db.Layout()
    target.dbu = source.dbu
    for name in CELLS:
        target.create_cell(name).copy_tree(source.cell(name))
    if move:
        layer = target.find_layer(db.LayerInfo(14, 0))
        for shape in target.cell(move).shapes(layer).each():
            box = shape.box
            if box.bottom < 0:
                shape.box = db.Box(box.left, box.bottom - step, box.right, box.top)
    target.write(str(path))
    return path


def test_rewritten_gds_still_agrees(tmp_path, capsys):
    code, error = run(capsys, tmp_path, "--gds", str(write_gds(tmp_path / "cells.gds")))
    assert code == 0, error


@pytest.mark.parametrize("move", CELLS)
def test_disagreeing_cells_fail(tmp_path, capsys, move):
    code, error = run(capsys, tmp_path, "--gds", str(write_gds(tmp_path / "cells.gds", move)))
    assert code != 0
    assert "disagree on psd_tap" in error


# ------------------------------------------------------------------------------
# LEF edits
# ------------------------------------------------------------------------------

def write_lef(path, old, new):
    text = kit_file(measure_template.LEF).read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("left, passes", [("0.48", True), ("0.485", False)])
def test_pin_grid_crossing(tmp_path, capsys, left, passes):
    # inv_1 pin A spans x 0.31 to 0.625, so the Metal2 track at x = 0.48 is its only crossing
    lef = write_lef(tmp_path / "cells.lef", "RECT 0.31 1.52 0.625 1.85 ;",
                    f"RECT {left} 1.52 0.625 1.85 ;")
    code, error = run(capsys, tmp_path, "--lef", str(lef))
    assert (code == 0) == passes, error
    if not passes:
        assert "signal pin A covers no pin grid crossing" in error


def test_lef_size_against_boundary_fails(tmp_path, capsys):
    old = "FOREIGN sg13g2_inv_1 0 0 ;\n  SIZE 1.44 BY 3.78 ;"
    lef = write_lef(tmp_path / "cells.lef", old, old.replace("3.78", "3.785"))
    code, error = run(capsys, tmp_path, "--lef", str(lef))
    assert code != 0
    assert "differs from LEF SIZE" in error


def test_garbled_lef_fails(tmp_path, capsys):
    lef = write_lef(tmp_path / "cells.lef", "END sg13g2_inv_1\n", "END sg13g2_inv_2\n")
    code, error = run(capsys, tmp_path, "--lef", str(lef))
    assert code != 0
    assert "closes MACRO sg13g2_inv_1" in error
