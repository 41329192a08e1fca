# ------------------------------------------------------------------------------
# tests/test_sizing.py   sizing.json against the CDL and the extracted layout
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from muthra.sizing import SizingError, compare_layout, compare_schematic

ROOT = Path(__file__).resolve().parent.parent
# A folder that holds only the study's sizing.json is a cell not drawn yet.
CELLS = sorted(path for path in (ROOT / "cells").iterdir()
               if (path / "layout.py").exists() or (path / f"{path.name}.cdl").exists())


def cell_files(cell_dir):
    return cell_dir / "sizing.json", cell_dir / f"{cell_dir.name}.cdl"


@pytest.mark.parametrize("cell_dir", CELLS, ids=lambda path: path.name)
def test_schematic_matches_sizing(cell_dir):
    sizing, cdl = cell_files(cell_dir)
    assert compare_schematic(sizing, cdl) == []


@pytest.mark.parametrize("cell_dir", CELLS, ids=lambda path: path.name)
def test_layout_matches_sizing(cell_dir):
    extracted = ROOT / "build" / "extracted" / f"{cell_dir.name}.spice"
    assert extracted.exists(), f"{extracted} is missing: run make library first"
    assert compare_layout(cell_dir / "sizing.json", extracted) == []


def test_one_grid_step_in_cdl_fails(tmp_path):
    sizing, cdl = cell_files(ROOT / "cells" / "muthra_maj3_1")
    text = cdl.read_text().replace("MN3 XN  C  N2  VSS sg13_lv_nmos w=0.64u", "MN3 XN  C  N2  VSS sg13_lv_nmos w=0.65u")
    assert "w=0.65u" in text
    changed = tmp_path / "changed.cdl"
    changed.write_text(text)
    faults = compare_schematic(sizing, changed)
    assert len(faults) == 1 and faults[0].startswith("MN3")


def test_nanometre_units_read_alike(tmp_path):
    sizing, cdl = cell_files(ROOT / "cells" / "muthra_maj3_1")
    text = cdl.read_text().replace("w=0.64u", "w=640n").replace("w=0.96u", "w=960.00n")
    changed = tmp_path / "nano.cdl"
    changed.write_text(text)
    assert compare_schematic(sizing, changed) == []


def test_missing_and_extra_devices_fail(tmp_path):
    sizing, cdl = cell_files(ROOT / "cells" / "muthra_maj3_1")
    lines = cdl.read_text().splitlines()
    dropped = tmp_path / "dropped.cdl"
    dropped.write_text("\n".join(line for line in lines if not line.startswith("MP6")))
    assert compare_schematic(sizing, dropped) == ["MP6 is in sizing.json but not in the CDL"]
    extra = tmp_path / "extra.cdl"
    extra.write_text("\n".join(lines + ["MP7 X XN VDD VDD sg13_lv_pmos w=1.12u l=0.13u"]))
    assert compare_schematic(sizing, extra) == ["MP7 is in the CDL but not in sizing.json"]


def test_garbled_width_fails(tmp_path):
    sizing, cdl = cell_files(ROOT / "cells" / "muthra_maj3_1")
    garbled = tmp_path / "garbled.cdl"
    garbled.write_text(cdl.read_text().replace("w=0.73u", "w=0.7.3u"))
    with pytest.raises(SizingError, match="cannot read length"):
        compare_schematic(sizing, garbled)


def test_missing_files_fail(tmp_path):
    sizing, cdl = cell_files(ROOT / "cells" / "muthra_maj3_1")
    with pytest.raises(SizingError):
        compare_schematic(tmp_path / "none.json", cdl)
    with pytest.raises(SizingError):
        compare_schematic(sizing, tmp_path / "none.cdl")


def test_layout_width_step_fails():
    sizing = ROOT / "cells" / "muthra_maj3_1" / "sizing.json"
    faults = compare_layout(sizing, ROOT / "tests" / "cases" / "maj3_wide_inverter.spice")
    assert faults == [
        "sg13_lv_nmos w=0.73: 1 in sizing.json, 0 in the layout",
        "sg13_lv_nmos w=0.74: 0 in sizing.json, 1 in the layout",
    ]
