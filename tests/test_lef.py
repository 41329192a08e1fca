# ------------------------------------------------------------------------------
# tests/test_lef.py   LEF writer against the kit's own cells
# ------------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from muthra import lef
from muthra.rules import kit_root

ROOT = Path(__file__).resolve().parent.parent


# ------------------------------------------------------------------------------
# Kit cells and LEF reading
# ------------------------------------------------------------------------------

def stdcell():
    return kit_root() / "libs.ref" / "sg13g2_stdcell"


@pytest.fixture(scope="module")
def kit():
    layout = db.Layout()
    layout.read(str(stdcell() / "gds" / "sg13g2_stdcell.gds"))
    return layout


def copy_cell(kit, name, folder, change=None):
    layout = db.Layout()
    layout.dbu = kit.dbu
    cell = layout.create_cell(name)
    cell.copy_tree(kit.cell(name))
    if change:
        change(layout, cell)
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def rects(text):
    region = db.Region()
    for numbers in re.findall(r"RECT ([-\d. ]+) ;", text):
        region.insert(db.Box(*(round(float(number) * 1000) for number in numbers.split())))
    return region


def on_metal1(text):
    return rects("".join(re.findall(r"(?s)LAYER Metal1 ;\n(.*?)(?=LAYER|$)", text)))


def read_macro(text, name):
    body = re.search(rf"(?ms)^MACRO {name}\n(.*?)^END {name}$", text)
    assert body, f"no MACRO {name}"
    body = body.group(1)
    pins = {}
    for pin, block in re.findall(r"(?s)  PIN (\S+)\n(.*?)  END \1\n", body):
        area = re.search(r"ANTENNAGATEAREA (\S+)", block)
        ports = "".join(re.findall(r"(?s)    PORT\n(.*?)    END\n", block))
        pins[pin] = (re.search(r"DIRECTION (\S+) ;", block).group(1), area and float(area.group(1)), on_metal1(ports))
    obstruction = re.search(r"(?s)  OBS\n(.*?)  END\n", body)
    blocked = on_metal1(obstruction.group(1) if obstruction else "")
    return re.search(r"SIZE (\S+) BY (\S+) ;", body).groups(), pins, blocked


# ------------------------------------------------------------------------------
# Abstract against the kit's LEF
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["sg13g2_inv_1", "sg13g2_xor2_1"])
def test_kit_cell(kit, tmp_path, name):
    written = lef.write_lef(copy_cell(kit, name, tmp_path))
    size, pins, blocked = read_macro(written, name)
    kit_size, kit_pins, kit_blocked = read_macro((stdcell() / "lef" / "sg13g2_stdcell.lef").read_text(), name)

    assert size == kit_size
    assert sorted(pins) == sorted(kit_pins)
    for pin, (direction, area, metal) in pins.items():
        assert direction == kit_pins[pin][0], pin
        assert area == kit_pins[pin][1], pin
        assert not metal.is_empty(), pin
        assert (metal ^ kit_pins[pin][2]).is_empty(), pin
    assert (blocked ^ kit_blocked).is_empty()

    drawn = db.Region(kit.cell(name).begin_shapes_rec(kit.find_layer(8, 0)))
    every = blocked + sum((metal for _, _, metal in pins.values()), db.Region())
    assert (every ^ drawn).is_empty()


def test_model_directions(kit, tmp_path):
    name = "sg13g2_mux2_1"
    path = copy_cell(kit, name, tmp_path)
    source = (stdcell() / "verilog" / "sg13g2_stdcell.v").read_text()
    model = re.search(rf"(?ms)^module {name} .*?^endmodule", source).group(0)
    folder = tmp_path / "cells" / name
    folder.mkdir(parents=True)

    # S is the select input, so the name rule alone gets it wrong.
    assert "PIN S\n    DIRECTION OUTPUT ;" in lef.write_lef(path, models=tmp_path / "none")
    (folder / f"{name}.v").write_text(model)
    assert "PIN S\n    DIRECTION INPUT ;" in lef.write_lef(path, models=tmp_path / "cells")
    assert "PIN X\n    DIRECTION OUTPUT ;" in lef.write_lef(path, directions={"A0": "input", "A1": "input",
                                                                                  "S": "input", "X": "output"})

    (folder / f"{name}.v").write_text(model.replace("input A0, A1, S;", "input A0, A1;"))
    with pytest.raises(lef.LefError, match="no direction for S"):
        lef.write_lef(path, models=tmp_path / "cells")


# ------------------------------------------------------------------------------
# Faults in the drawing
# ------------------------------------------------------------------------------

def label(text, x, y):
    def change(layout, cell):
        cell.shapes(layout.layer(8, 25)).insert(db.Text(text, x, y))
    return change


def island(via):
    def change(layout, cell):
        cell.shapes(layout.layer(8, 0)).insert(db.Box(1200, 1000, 1400, 1300))
        cell.shapes(layout.layer(8, 25)).insert(db.Text("A", 1300, 1150))
        cell.shapes(layout.layer(10, 0)).insert(db.Box(350, 1050, 1400, 1750))
        cell.shapes(layout.layer(19, 0)).insert(db.Box(400, 1600, 500, 1700))
        if via:
            cell.shapes(layout.layer(19, 0)).insert(db.Box(1250, 1100, 1350, 1200))
    return change


def unbounded(layout, cell):
    layout.clear_layer(layout.find_layer(189, 4))


@pytest.mark.parametrize("change, error", [
    (label("A", 625, 1700), None),
    (label("A", 626, 1700), "label A at \\(0.626, 1.7\\) has no Metal1"),
    (label("Y", 480, 1680), "labels A and Y share"),
    (island(via=True), None),
    (island(via=False), "labels A lie on unconnected Metal1"),
    (unbounded, "no prBoundary"),
])
def test_drawing_fault(kit, tmp_path, change, error):
    path = copy_cell(kit, "sg13g2_inv_1", tmp_path, change)
    if error:
        with pytest.raises(lef.LefError, match=error):
            lef.write_lef(path)
    else:
        written = lef.write_lef(path)
        pin = re.search(r"(?s)  PIN A\n.*?  END A\n", written).group(0)
        assert pin.count("PORT") == (2 if "LAYER Metal2" in written else 1)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def run(*arguments):
    return subprocess.run([sys.executable, "-m", "muthra.lef", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("content, error", [(None, "no such GDS file"), ("garbled\n", "not a readable GDS")])
def test_unreadable_file(tmp_path, content, error):
    path = tmp_path / "sg13g2_inv_1.gds"
    if content:
        path.write_text(content)
    result = run(path, "--out-dir", tmp_path / "lef")
    assert result.returncode != 0
    assert error in result.stderr
    assert not (tmp_path / "lef").exists()


def test_reproducible(kit, tmp_path):
    paths = [copy_cell(kit, name, tmp_path) for name in ("sg13g2_xor2_1", "sg13g2_inv_1")]
    written = []
    for attempt in ("first", "second"):
        folder = tmp_path / attempt
        result = run(*paths, "--out-dir", folder, "--library", folder / "muthra.lef")
        assert result.returncode == 0, result.stderr
        written.append({path.name: path.read_bytes() for path in sorted(folder.iterdir())})

    assert sorted(written[0]) == ["muthra.lef", "sg13g2_inv_1.lef", "sg13g2_xor2_1.lef"]
    assert written[0] == written[1]
    library = written[0]["muthra.lef"].decode()
    assert re.findall(r"^MACRO (\S+)", library, re.M) == ["sg13g2_inv_1", "sg13g2_xor2_1"]
    assert library.endswith("END LIBRARY\n")
