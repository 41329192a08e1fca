# ------------------------------------------------------------------------------
# tests/test_datasheet.py   cell datasheets against their views
# ------------------------------------------------------------------------------

import json
import re
import shutil
from pathlib import Path

import numpy
import pytest
from liberty.parser import parse_liberty

from muthra import char, datasheet, liberty, liberty_tables
from muthra.datasheet import Arc, DatasheetError
from muthra.liberty_tables import Table
from muthra.mc import MARGIN_HEADER, SUPPLY_HEADER

ROOT = Path(__file__).resolve().parent.parent
PAGES = ROOT / "doc" / "datasheets"
LIB = ROOT / "lib"
TYPICAL = "typ_1p20V_25C"
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")
MARGIN_CASES = ROOT / "tests" / "cases" / "datasheet"
KIT_BUILT = ROOT / "doc" / "datasheets" / "kit_built.json"


def page_table(page, intro_start):
    """Rows of the list-table whose intro starts with intro_start."""
    tables = datasheet.read_list_tables(PAGES / page)
    found = [rows for intro, rows in tables if intro.startswith(intro_start)]
    assert len(found) == 1, intro_start
    return found[0]


def liberty_cell(corner, name):
    library = parse_liberty((LIB / f"muthra_{corner}.lib").read_text())
    return [cell for cell in library.get_groups("cell") if str(cell.args[0]).strip('"') == name][0]


# ------------------------------------------------------------------------------
# Figures on the committed pages against the Liberty
# ------------------------------------------------------------------------------

def test_delay_matches_a_hand_interpolation():
    cell = liberty_cell(TYPICAL, "muthra_maj3_1")
    timing = [group for group in cell.get_groups("pin")[0].get_groups("timing")
              if str(group["related_pin"]).strip('"') == "A"]
    assert len(timing) == 1
    table = timing[0].get_groups("cell_rise")[0]
    slews = list(table.get_array("index_1")[0])
    loads = list(table.get_array("index_2")[0])
    values = table.get_array("values")

    # 50 ps and four inverter inputs, each between two index values
    slew = 0.05
    load = liberty_tables.reference_load()
    i = [k for k in range(len(slews) - 1) if slews[k] < slew < slews[k + 1]][0]
    j = [k for k in range(len(loads) - 1) if loads[k] < load < loads[k + 1]][0]
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    low = values[i][j] + v * (values[i][j + 1] - values[i][j])
    high = values[i + 1][j] + v * (values[i + 1][j + 1] - values[i + 1][j])
    hand = (low + u * (high - low)) * 1e3

    rows = page_table("muthra_maj3_1.rst", f"Delay / output transition in ps at {TYPICAL}")
    column = rows[0].index(f"50 ps, {load * 1e3:.1f} fF")
    row = [row for row in rows if row[0] == "A to X" and row[2] == "rise"][0]
    delay = float(row[column].split(" / ")[0])
    assert delay == pytest.approx(hand, rel=0.005)


def test_pin_capacitance_rise_and_fall_match_the_liberty():
    pin = [pin for pin in liberty_cell(TYPICAL, "muthra_fat_1").get_groups("pin")
           if str(pin.args[0]).strip('"') == "A"][0]
    rise, fall = float(pin["rise_capacitance"]) * 1e3, float(pin["fall_capacitance"]) * 1e3
    assert f"{rise:.3f}" != f"{fall:.3f}"
    rows = page_table("muthra_fat_1.rst", "Input capacitance")
    row = [row for row in rows if row[0] == "A"][0]
    assert (row[2], row[3]) == (f"{rise:.3f}", f"{fall:.3f}")


@pytest.mark.parametrize("corner", CORNERS)
def test_leakage_state_matches_its_when(corner):
    groups = liberty_cell(corner, "muthra_maj3_1").get_groups("leakage_power")
    values = {str(group["when"]).strip('"'): float(group["value"]) for group in groups}
    rows = page_table("muthra_maj3_1.rst", "Leakage of every input state")
    column = [index for index, title in enumerate(rows[0]) if title.startswith(corner)][0]
    scale = {"pW": 1.0, "nW": 1e3, "uW": 1e6}[rows[0][column].split("(")[1].rstrip(")")]
    found = {row[0].strip("`"): float(row[column]) * scale for row in rows[1:] if row[0] != "mean"}
    assert len(set(values.values())) == len(values)
    for when, value in values.items():
        assert found[when] == pytest.approx(value, rel=5e-4), when


def test_leakage_follows_the_state_not_the_order(views):
    # the first two states of muthra_maj3_1 change places in the slow file only
    path = views / "lib" / "muthra_slow_1p08V_125C.lib"
    text = path.read_text()
    start = text.index("cell (muthra_maj3_1)")
    first = text.index("leakage_power ()", start)
    second = text.index("leakage_power ()", first + 1)
    third = text.index("leakage_power ()", second + 1)
    path.write_text(text[:first] + text[second:third] + text[first:second] + text[third:])
    sheets = build_from(views)
    swapped = sheets[0].leakage["slow_1p08V_125C"]
    committed = datasheet.collect()[0][0].leakage["slow_1p08V_125C"]
    assert [value for _, value in swapped] == [value for _, value in committed]
    assert swapped[0][0] == "!A&!B&!C"


def test_readme_cell_table_agrees_with_the_index():
    sheets = datasheet.collect()[0]
    expected = [(row[0], row[1], row[2], row[6] + (", `dont_use`" if row[7] == "yes" else ""))
                for row in datasheet.index_rows(sheets)]
    text = (ROOT / "README.md").read_text()
    rows = re.findall(r"^\| (muthra_\w+) \| (.+?) \| (\d+) \| (.+?) \|$", text, re.MULTILINE)
    assert rows == expected
    assert "doc/datasheets/index.rst" in text


# ------------------------------------------------------------------------------
# Worst, least and greatest in both orders
# ------------------------------------------------------------------------------

def flat(value):
    index = numpy.array([0.01, 1.0])
    return Table(index, index, numpy.full((2, 2), value), "case")


def delays(first, second):
    return {"cell_rise": flat(first), "cell_fall": flat(second),
            "rise_transition": flat(0.02), "fall_transition": flat(0.02)}


def sheet_with(arcs):
    return datasheet.Sheet(name="case", family="static", summary="", footprint="x", dont_use=False,
                           inputs=["A", "B"], outputs={"X": "A&B"}, elements=[], width=0.96, height=3.78,
                           site=0.48, loads=(0.003, 0.0115, 0.046), inputs_cap={}, max_cap={},
                           arcs=arcs, corners=[TYPICAL], leakage={TYPICAL: []}, mean_leakage={})


@pytest.mark.parametrize("a_delay, b_delay, slowest, fastest", [
    (0.30, 0.20, ("A", "rise"), ("B", "fall")),
    (0.20, 0.30, ("B", "rise"), ("A", "fall")),
])
def test_slowest_and_fastest_arc_in_either_order(a_delay, b_delay, slowest, fastest):
    arcs = {("A", "X"): Arc("A", "X", timing=[[delays(a_delay, a_delay - 0.05)]]),
            ("B", "X"): Arc("B", "X", timing=[[delays(b_delay, b_delay - 0.05)]])}
    sheet = sheet_with(arcs)
    arc, edge, _ = datasheet.extreme_arc(sheet, TYPICAL, 0.05, 0.0115)
    assert (arc.pin, edge) == slowest
    arc, edge, _ = datasheet.extreme_arc(sheet, TYPICAL, 0.05, 0.0115, pick=min)
    assert (arc.pin, edge) == fastest


@pytest.mark.parametrize("first, second", [(0.25, 0.31), (0.31, 0.25)])
def test_slowest_timing_group_in_either_order(first, second):
    groups = [delays(first, 0.1), delays(second, 0.1)]
    assert datasheet.worst_of(groups, "cell_rise", 0.05, 0.0115) == pytest.approx(0.31)


def threshold_sheet(tmp_path, case):
    tables = datasheet.read_list_tables(MARGIN_CASES / case)
    margins = datasheet.margin_table(tables, MARGIN_HEADER)
    supply = datasheet.margin_table(tables, SUPPLY_HEADER)
    sheet = sheet_with({})
    sheet.family = "threshold"
    sheet.elements = [{"name": "carry", "node": "N1", "reads": "CO", "form": "f", "pull_up": "u",
                       "pull_down": "d"}]
    sheet.margins, sheet.supply = margins, supply
    return sheet


@pytest.mark.parametrize("case, least, highest", [
    ("margins_first.rst", "301.5 (typ_1p20V_25C)", "540.2 uA (fast_1p32V_m40C)"),
    ("margins_second.rst", "301.5 (fast_1p32V_m40C)", "540.2 uA (typ_1p20V_25C)"),
])
def test_least_margin_and_highest_current_in_either_order(tmp_path, case, least, highest):
    text = "\n".join(datasheet.threshold_section(threshold_sheet(tmp_path, case)))
    assert f"- {least}" in text
    assert f"highest state current is {highest}" in text


def test_garbled_margin_report_fails(tmp_path):
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.margin_table(datasheet.read_list_tables(MARGIN_CASES / "margins_garbled.rst"), MARGIN_HEADER)
    with pytest.raises(DatasheetError, match="no single table headed"):
        datasheet.margin_table(datasheet.read_list_tables(MARGIN_CASES / "margins_first.rst"),
                               ["Corner", "nokit"])
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet.read_list_tables(tmp_path / "margins_tables.rst")


# ------------------------------------------------------------------------------
# Bad views fail and write nothing
# ------------------------------------------------------------------------------

@pytest.fixture
def views(tmp_path):
    shutil.copytree(LIB, tmp_path / "lib")
    shutil.copy(ROOT / "lef" / "muthra.lef", tmp_path / "muthra.lef")
    return tmp_path


def build_from(views):
    return datasheet.build(out=views / "out", lib_dir=views / "lib", lef=views / "muthra.lef", plots=False)


def edit(path, old, new, count=1):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, count))


def test_copied_views_build(views):
    assert len(build_from(views)) == 4
    assert (views / "out" / "muthra_fa_1.rst").is_file()


def test_cell_missing_from_the_liberty_fails(views):
    edit(views / "lib" / f"muthra_{TYPICAL}.lib", "cell (muthra_xor3_1)", "cell (nokit_xor3_1)")
    with pytest.raises(DatasheetError, match=rf"muthra_{TYPICAL}.lib: no cell muthra_xor3_1"):
        build_from(views)
    assert not (views / "out").exists()


def test_table_without_an_index_fails(views):
    # from one table and from its template, which would otherwise stand in
    path = views / "lib" / "muthra_slow_1p08V_125C.lib"
    index = f'index_2 ("{liberty.numbers(char.LOADS)}");'
    text = path.read_text()
    at = text.index(index, text.index("cell (muthra_fa_1)"))
    text = text[:at] + text[at + len(index):]
    at = text.index("index_2", text.index(f"lu_table_template ({liberty.template('delay')})"))
    path.write_text(text[:at] + text[text.index(";", at) + 1:])
    with pytest.raises(DatasheetError, match=r"muthra_slow_1p08V_125C.lib: muthra_fa_1 A to S .* no index_2"):
        build_from(views)
    assert not (views / "out").exists()


def test_table_with_a_missing_value_fails(views):
    path = views / "lib" / f"muthra_{TYPICAL}.lib"
    text = path.read_text()
    start = text.index("cell (muthra_maj3_1)")
    at = text.index("values (", start)
    end = text.index(");", at)
    body = text[at:end]
    first_row = re.search(r'"([^"]+)"', body).group(1)
    shorter = first_row.rsplit(",", 1)[0]
    path.write_text(text[:at] + body.replace(first_row, shorter, 1) + text[end:])
    with pytest.raises(DatasheetError, match=r"muthra_maj3_1 A to X timing .* cell_rise: values"):
        build_from(views)
    assert not (views / "out").exists()


def test_lef_without_the_cell_fails(views):
    edit(views / "muthra.lef", "MACRO muthra_fat_1", "MACRO nokit_fat_1")
    edit(views / "muthra.lef", "END muthra_fat_1", "END nokit_fat_1")
    with pytest.raises(DatasheetError, match="no MACRO muthra_fat_1 in the LEF"):
        build_from(views)
    assert not (views / "out").exists()


def test_liberty_in_other_units_fails(views):
    edit(views / "lib" / "muthra_fast_1p32V_m40C.lib", 'leakage_power_unit : "1pW";', 'leakage_power_unit : "1nW";')
    with pytest.raises(DatasheetError, match=r"muthra_fast_1p32V_m40C.lib: leakage_power_unit 1nW, not 1pW"):
        build_from(views)
    assert not (views / "out").exists()


def test_template_with_swapped_variables_fails(views):
    path = views / "lib" / f"muthra_{TYPICAL}.lib"
    edit(path, "variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;",
         "variable_1 : total_output_net_capacitance;\n    variable_2 : input_net_transition;")
    with pytest.raises(DatasheetError, match="template variables total_output_net_capacitance, input_net_transition"):
        build_from(views)


def test_garbled_kit_built_report_fails(views):
    report = json.loads(KIT_BUILT.read_text())
    del report["cells"]["muthra_xor3_1"]["worst"]["slow_1p08V_125C"]["kit_built"]["delay_ps"]
    path = views / "kit_built.json"
    path.write_text(json.dumps(report))
    with pytest.raises(DatasheetError, match=rf"{path}: muthra_xor3_1 entry lacks 'delay_ps'"):
        datasheet.build(out=views / "out", lib_dir=views / "lib", lef=views / "muthra.lef", kit_built=path,
                        plots=False)
    assert not (views / "out").exists()


def test_unreadable_gds_fails_before_any_page(views):
    gds = views / "gds"
    gds.mkdir()
    for name in datasheet.library_cells():
        (gds / f"{name}.gds").write_bytes(b"nokit")
    with pytest.raises(DatasheetError, match=r"muthra_maj3_1.gds: not a readable GDS"):
        datasheet.build(out=views / "out", lib_dir=views / "lib", lef=views / "muthra.lef", gds_dir=gds)
    assert not (views / "out").exists()


def test_summary_naming_another_output_fails(views):
    cells = views / "cells"
    shutil.copytree(ROOT / "cells", cells)
    edit(cells / "muthra_xor3_1" / "cell.toml", 'summary   = "X = A ^ B ^ C"', 'summary   = "Y = A ^ B ^ C"')
    with pytest.raises(DatasheetError, match="muthra_xor3_1: cell.toml summary names Y"):
        datasheet.build(out=views / "out", lib_dir=views / "lib", lef=views / "muthra.lef", cells_dir=cells,
                        plots=False)


def test_cell_without_a_kit_built_figure_is_an_open_row():
    sheets = datasheet.collect()[0]
    pending = (ROOT / "signoff" / "pending").read_text()
    for sheet in sheets:
        row = datasheet.open_row(sheet.name)
        assert (sheet.kit is None) == (re.search(rf"^{re.escape(row)}\s", pending, re.MULTILINE) is not None)
    sheet = sheets[0]
    sheet.kit = None
    assert datasheet.open_row(sheet.name) in "\n".join(datasheet.kit_section(sheet, {}))


def test_missing_liberty_file_fails(views):
    (views / "lib" / f"muthra_{TYPICAL}.lib").unlink()
    with pytest.raises(DatasheetError, match="no such Liberty file"):
        build_from(views)
