# ------------------------------------------------------------------------------
# tests/test_sizing.py   sizing.json against the CDL and the extracted layout
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from muthra.sizing import SizingError, compare_layout, compare_schematic, fingers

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
        "sg13_lv_nmos w=0.73 l=0.13: 1 in sizing.json, 0 in the layout",
        "sg13_lv_nmos w=0.74 l=0.13: 0 in sizing.json, 1 in the layout",
    ]


# ------------------------------------------------------------------------------
# Fingers and stacks of muthra_fat_1
# ------------------------------------------------------------------------------

FAT = ROOT / "cells" / "muthra_fat_1"


def fat_cdl(tmp_path, old, new):
    sizing, cdl = cell_files(FAT)
    text = cdl.read_text()
    assert old in text, old
    changed = tmp_path / "changed.cdl"
    changed.write_text(text.replace(old, new))
    return sizing, changed


@pytest.mark.parametrize("model, width, expected", [
    ("sg13_lv_nmos", 0.74, (1, 0.74)),
    ("sg13_lv_nmos", 0.76, (2, 0.38)),
    ("sg13_lv_nmos", 0.9, (2, 0.45)),
    ("sg13_lv_pmos", 1.12, (1, 1.12)),
    ("sg13_lv_pmos", 1.14, (2, 0.57)),
    ("sg13_lv_pmos", 1.2, (2, 0.6)),
])
def test_finger_count_either_side_of_the_limit(model, width, expected):
    assert fingers(model, width) == expected


def test_fingers_off_the_grid_and_unknown_model_fail():
    with pytest.raises(SizingError, match="10 nm grid"):
        fingers("sg13_lv_nmos", 0.75)
    with pytest.raises(SizingError, match="no finger width"):
        fingers("nokit_nmos", 0.5)


def test_missing_finger_fails(tmp_path):
    sizing, changed = fat_cdl(tmp_path, "MPW_2  N2  COB VDD VDD sg13_lv_pmos w=0.6u  l=0.13u ng=1\n", "")
    assert compare_schematic(sizing, changed) == ["MPW_2 is in sizing.json but not in the CDL (MPW is 2 fingers)"]


def test_unequal_fingers_fail_in_either_order(tmp_path):
    for first, second in (("0.5", "0.7"), ("0.7", "0.5")):
        sizing, changed = fat_cdl(tmp_path, "MPW_1  N2  COB VDD VDD sg13_lv_pmos w=0.6u  l=0.13u ng=1\n"
                                  "MPW_2  N2  COB VDD VDD sg13_lv_pmos w=0.6u",
                                  f"MPW_1  N2  COB VDD VDD sg13_lv_pmos w={first}u  l=0.13u ng=1\n"
                                  f"MPW_2  N2  COB VDD VDD sg13_lv_pmos w={second}u")
        faults = compare_schematic(sizing, changed)
        assert [fault.split(":")[0] for fault in faults] == ["MPW_1", "MPW_2"]


def test_stack_device_width_fails(tmp_path):
    sizing, changed = fat_cdl(tmp_path, "MNT2_2 T3  B   T4  VSS sg13_lv_nmos w=0.45u",
                              "MNT2_2 T3  B   T4  VSS sg13_lv_nmos w=0.44u")
    assert compare_schematic(sizing, changed) == [
        "MNT2_2: sizing.json sg13_lv_nmos w=0.45 l=0.13 against CDL sg13_lv_nmos w=0.44 l=0.13"]


def test_eps_length_fails(tmp_path):
    sizing, changed = fat_cdl(tmp_path, "MPE2   N2  VSS VDD VDD sg13_lv_pmos w=0.15u l=0.3u",
                              "MPE2   N2  VSS VDD VDD sg13_lv_pmos w=0.15u l=0.13u")
    assert compare_schematic(sizing, changed) == [
        "MPE2: sizing.json sg13_lv_pmos w=0.15 l=0.3 against CDL sg13_lv_pmos w=0.15 l=0.13"]


def test_device_drawn_whole_instead_of_fingers_fails(tmp_path):
    sizing, changed = fat_cdl(tmp_path, "MPW_1  N2  COB VDD VDD sg13_lv_pmos w=0.6u  l=0.13u ng=1\n"
                              "MPW_2  N2  COB VDD VDD sg13_lv_pmos w=0.6u  l=0.13u ng=1\n",
                              "MPW    N2  COB VDD VDD sg13_lv_pmos w=1.2u  l=0.13u ng=1\n")
    assert compare_schematic(sizing, changed) == [
        "MPW_1 is in sizing.json but not in the CDL (MPW is 2 fingers)",
        "MPW_2 is in sizing.json but not in the CDL (MPW is 2 fingers)",
        "MPW is in the CDL but not among the fingers of sizing.json",
    ]


def test_device_without_length_fails(tmp_path):
    sizing, changed = fat_cdl(tmp_path, "MPE1   N1  VSS VDD VDD sg13_lv_pmos w=0.15u l=0.3u",
                              "MPE1   N1  VSS VDD VDD sg13_lv_pmos w=0.15u")
    with pytest.raises(SizingError, match="without w= and l="):
        compare_schematic(sizing, changed)


def test_layout_stack_finger_fails(tmp_path):
    extracted = ROOT / "build" / "extracted" / "muthra_fat_1.spice"
    assert extracted.exists(), f"{extracted} is missing: run make library first"
    text = extracted.read_text()
    lines = text.splitlines()
    stack = [index for index, line in enumerate(lines)
             if line.lower().startswith("x") and "sg13_lv_nmos" in line and "w=0.45u" in line.replace("w=450n", "w=0.45u")]
    assert len(stack) == 6, "the two A . B . CI stacks should extract as six 0.45 um nMOS"
    lines[stack[0]] = lines[stack[0]].replace("w=0.45u", "w=0.9u").replace("w=450n", "w=900n")
    changed = tmp_path / "fat.spice"
    changed.write_text("\n".join(lines) + "\n")
    assert compare_layout(FAT / "sizing.json", changed) == [
        "sg13_lv_nmos w=0.45 l=0.13: 6 in sizing.json, 5 in the layout",
        "sg13_lv_nmos w=0.9 l=0.13: 0 in sizing.json, 1 in the layout",
    ]
