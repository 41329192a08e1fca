# ------------------------------------------------------------------------------
# tests/test_liberty.py   Liberty writer on small made-up runs
# ------------------------------------------------------------------------------

import json

import pytest

from muthra import char, liberty, logic

NAND = char.Cell("tiny_nand2_1", ("Y", "A", "B", "VDD", "VSS"), ("A", "B"), {"Y": "!(A&B)"}, "nand2", True)
GRID = [(i, j) for i in range(len(char.SLEWS)) for j in range(len(char.LOADS))]
ROWS, COLUMNS = len(char.SLEWS), len(char.LOADS)


def record(delay, energy=0.002, charge=0.0024):
    return {"charge": {"rise": charge, "fall": -charge},
            "outputs": {"Y": {way: {"delay": delay, "slew": delay / 2, "energy": energy}
                              for way in ("rise", "fall")}}}


def grid(delay):
    return {f"{i},{j}": record(delay + 0.1 * i + 0.01 * j) for i, j in GRID}


def run(cell, tables, grids, leakage=None):
    index = [list(range(ROWS)), list(range(COLUMNS))]
    runs = {f"{pin} {logic.key(side)} {output}": index for pin in cell.inputs
            for side in logic.states([name for name in cell.inputs if name != pin]) for output in cell.outputs}
    return {"cell": cell.name, "corner": "typ_1p20V_25C", "vdd": 1.2, "temp": 25.0,
            "slews_ns": list(char.SLEWS), "loads_pf": list(char.LOADS), "runs": runs,
            "leakage_w": leakage or {logic.key(state): 1e-10 * (1 + index)
                                     for index, state in enumerate(logic.states(cell.inputs))},
            "tables": tables, "grids": grids}


@pytest.fixture
def lef_dir(tmp_path):
    (tmp_path / f"{NAND.name}.lef").write_text(f"MACRO {NAND.name}\n  SIZE 1.44 BY 3.78 ;\nEND {NAND.name}\n")
    return tmp_path


def nand_run():
    tables = [{"output": "Y", "pin": pin, "sense": -1, "edge": way, "state": f"{other}=1", "members": [f"{other}=1"]}
              for pin, other in (("A", "B"), ("B", "A")) for way in ("rise", "fall")]
    grids = {"A B=1": grid(0.05), "B A=1": grid(0.06)}
    return run(NAND, tables, grids)


# tables

def test_table_rows_are_slews_and_columns_loads():
    rows = liberty.table(grid(0.05), "Y", "rise", "delay")
    assert rows[0][0] == pytest.approx(0.05)
    assert rows[1][0] == pytest.approx(0.15)
    assert rows[0][1] == pytest.approx(0.06)


def test_point_past_the_last_index_fails():
    records = grid(0.05)
    records[f"{ROWS},0"] = records[f"{ROWS - 1},0"]
    with pytest.raises(liberty.LibertyError, match=f"{ROWS},0 lies outside"):
        liberty.table(records, "Y", "rise", "delay")
    records = grid(0.05)
    records[f"0,{COLUMNS}"] = records[f"0,{COLUMNS - 1}"]
    with pytest.raises(liberty.LibertyError, match=f"0,{COLUMNS} lies outside"):
        liberty.table(records, "Y", "rise", "delay")


def test_missing_point_fails():
    records = grid(0.05)
    del records["4,4"]
    with pytest.raises(liberty.LibertyError, match="4,4 was not run"):
        liberty.table(records, "Y", "rise", "delay")


def test_missing_figure_fails():
    records = grid(0.05)
    del records["2,3"]["outputs"]["Y"]["fall"]["slew"]
    with pytest.raises(liberty.LibertyError, match="2,3"):
        liberty.table(records, "Y", "fall", "slew")


# runs on disk

def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="no characterisation"):
        liberty.load_run(tmp_path / "char", "typ_1p20V_25C", NAND)


def test_run_of_another_grid_fails(tmp_path):
    data = nand_run()
    data["loads_pf"] = [0.001, 0.01, 0.05, 0.1, 0.2]
    folder = tmp_path / "typ_1p20V_25C"
    folder.mkdir()
    (folder / "tiny_nand2_1.json").write_text(json.dumps(data))
    with pytest.raises(liberty.LibertyError, match="grid differs"):
        liberty.load_run(tmp_path, "typ_1p20V_25C", NAND)


def test_garbled_run_fails(tmp_path):
    folder = tmp_path / "typ_1p20V_25C"
    folder.mkdir()
    (folder / "tiny_nand2_1.json").write_text('{"cell": "tiny_nand2_1", ')
    with pytest.raises(liberty.LibertyError):
        liberty.load_run(tmp_path, "typ_1p20V_25C", NAND)


# cell groups

def test_cell_group_holds_every_state_and_dont_use(lef_dir):
    text = "\n".join(liberty.cell_group(NAND, nand_run(), lef_dir))
    assert "dont_use : true;" in text
    assert 'cell_footprint : "nand2";' in text
    assert "area : 5.4432;" in text
    for state in logic.states(("A", "B")):
        assert f'when : "{logic.term(state)}";' in text
    # 1, 2, 3 and 4 x 100 pW: the mean is 250 pW
    assert "cell_leakage_power : 250;" in text
    assert text.count("timing_type : combinational;") == 2
    assert 'sdf_cond : "B";' in text
    assert "timing_sense : negative_unate;" in text
    # 2.4 fC over 1.2 V
    assert "rise_capacitance : 0.002;" in text


def test_static_cell_has_no_dont_use(lef_dir):
    data = nand_run()
    cell = char.Cell(NAND.name, NAND.ports, NAND.inputs, NAND.functions, "nand2", False)
    assert "dont_use" not in "\n".join(liberty.cell_group(cell, data, lef_dir))


def test_missing_leakage_state_fails(lef_dir):
    data = nand_run()
    del data["leakage_w"]["A=1 B=1"]
    with pytest.raises(liberty.LibertyError, match="leakage states"):
        liberty.cell_group(NAND, data, lef_dir)


def test_table_state_without_grid_fails(lef_dir):
    data = nand_run()
    del data["grids"]["B A=1"]
    with pytest.raises(liberty.LibertyError, match="no grid run"):
        liberty.cell_group(NAND, data, lef_dir)


def test_grouped_when_covers_its_members(lef_dir):
    data = nand_run()
    data["tables"][0]["members"] = ["B=1", "B=0"]
    data["tables"][1]["members"] = ["B=1", "B=0"]
    data["grids"]["A B=0"] = grid(0.04)
    text = "\n".join(liberty.cell_group(NAND, data, lef_dir))
    assert 'when : "(!B) | (B)";' in text
    assert 'sdf_cond : "(!B) || (B)";' in text


def test_missing_lef_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="no LEF"):
        liberty.area("tiny_nand2_1", tmp_path)


def test_shared_table_takes_the_slower_member_at_every_point(lef_dir):
    data = nand_run()
    data["tables"][0]["members"] = ["B=1", "B=0"]
    faster, slower = grid(0.05), grid(0.05)
    faster["0,0"]["outputs"]["Y"]["rise"]["delay"] = 0.01
    slower["4,4"]["outputs"]["Y"]["rise"]["delay"] = 0.01
    for first, second in ((faster, slower), (slower, faster)):
        data["grids"]["A B=1"], data["grids"]["A B=0"] = first, second
        rows = liberty.slowest(NAND, data, "A", "Y", "rise", ["B=1", "B=0"], "delay")
        assert rows[0][0] == pytest.approx(0.05)
        assert rows[4][4] == pytest.approx(0.05 + 0.4 + 0.04)


def test_internal_power_per_side_state_and_their_mean(lef_dir):
    data = nand_run()
    for member in ("B=1", "B=0"):
        data["grids"][f"A {member}"] = grid(0.05)
    for entry in data["tables"][:2]:
        entry["members"] = ["B=1", "B=0"]
    for point in data["grids"]["A B=0"].values():
        point["outputs"]["Y"]["rise"]["energy"] = 0.004
    text = "\n".join(liberty.power_groups(NAND, data, "Y"))
    groups = text.split("internal_power () {")[1:]
    a_groups = [group for group in groups if 'related_pin : "A"' in group]
    assert [('when : "!B"' in group, 'when : "B"' in group) for group in a_groups] == \
        [(True, False), (False, True), (False, False)]
    rise = [group.split("rise_power")[1].split("fall_power")[0] for group in a_groups]
    assert '"0.004, 0.004' in rise[0] and '"0.002, 0.002' in rise[1] and '"0.003, 0.003' in rise[2]


def test_power_with_one_edge_fails(lef_dir):
    data = nand_run()
    data["tables"] = [entry for entry in data["tables"] if entry["edge"] == "rise"]
    with pytest.raises(liberty.LibertyError, match="one edge only"):
        liberty.power_groups(NAND, data, "Y")


def test_states_split_where_rise_and_fall_groups_differ(lef_dir):
    data = nand_run()
    data["grids"]["A B=0"] = grid(0.04)
    data["tables"][0]["members"] = ["B=1", "B=0"]
    data["tables"][1]["members"] = ["B=1"]
    data["tables"].insert(2, {"output": "Y", "pin": "A", "sense": -1, "edge": "fall", "state": "B=0",
                              "members": ["B=0"]})
    classes = [item for item in liberty.arc_classes(NAND, data, "Y") if item["pin"] == "A"]
    assert [item["states"] for item in classes] == [["B=0"], ["B=1"]]
    # each class's rise table is its own state's, not the shared group's greatest
    assert classes[0]["tables"]["rise"]["delay"][0][0] == pytest.approx(0.04)
    assert classes[1]["tables"]["rise"]["delay"][0][0] == pytest.approx(0.05)


def test_state_in_two_groups_of_one_edge_fails(lef_dir):
    data = nand_run()
    data["tables"].append(dict(data["tables"][0]))
    with pytest.raises(liberty.LibertyError, match="2 rise groups"):
        liberty.arc_classes(NAND, data, "Y")


# run indices

def widened(data, key, slews=(0.9,), loads=(0.012,)):
    """Adds points to one run of nand_run's data, its records at delay 0.07 plus 0.1 i plus 0.01 j."""
    all_slews = sorted(set(data["slews_ns"]) | set(slews))
    all_loads = sorted(set(data["loads_pf"]) | set(loads))
    move = lambda axis, old, new: [new.index(value) for value in old]
    for name, records in data["grids"].items():
        rows, columns = move(0, data["slews_ns"], all_slews), move(1, data["loads_pf"], all_loads)
        data["grids"][name] = {f"{rows[int(point.split(',')[0])]},{columns[int(point.split(',')[1])]}": record
                               for point, record in records.items()}
    for run, (rows, columns) in data["runs"].items():
        data["runs"][run] = [[all_slews.index(data["slews_ns"][i]) for i in rows],
                             [all_loads.index(data["loads_pf"][j]) for j in columns]]
    data["slews_ns"], data["loads_pf"] = all_slews, all_loads
    data["runs"][key] = [list(range(len(all_slews))), list(range(len(all_loads)))]
    pin, state = key.split()[:2]
    data["grids"][f"{pin} {state}"] = {f"{i},{j}": record(0.07 + 0.1 * i + 0.01 * j)
                                       for i in range(len(all_slews)) for j in range(len(all_loads))}
    return data


def test_table_of_a_run_with_added_points_carries_its_own_index(lef_dir):
    data = widened(nand_run(), "A B=1 Y")
    text = "\n".join(liberty.cell_group(NAND, data, lef_dir))
    assert text.count("cell_rise (delay_8x6) {") == 1 and text.count("cell_rise (delay_7x5) {") == 1
    # four timing tables, and two power tables each for the state and for the mean
    assert text.count(f'index_1 ("{liberty.numbers(data["slews_ns"])}");') == 8
    templates = liberty.templates(liberty.cell_group(NAND, data, lef_dir))
    assert "  lu_table_template (delay_8x6) {" in templates and "  power_lut_template (power_7x5) {" in templates
    # the mean power of pin A's states is taken on the points both runs hold
    data = widened(nand_run(), "A B=1 Y")
    data["tables"] += [{"output": "Y", "pin": "A", "sense": -1, "edge": way, "state": "B=0", "members": ["B=0"]}
                       for way in ("rise", "fall")]
    data["grids"]["A B=0"] = {point: record(0.05) for point in data["grids"]["B A=1"]}
    text = "\n".join(liberty.power_groups(NAND, data, "Y"))
    # pin A: B=1 on its own points, B=0 and the mean on the grid; pin B: A=1 and the mean
    assert text.count("rise_power (power_8x6) {") == 1 and text.count("rise_power (power_7x5) {") == 4


def test_pin_capacitance_counts_the_grid_points_only():
    data = widened(nand_run(), "A B=1 Y")
    added = [point for point in data["grids"]["A B=1"]
             if data["slews_ns"][int(point.split(",")[0])] not in char.SLEWS
             or data["loads_pf"][int(point.split(",")[1])] not in char.LOADS]
    assert len(added) == 8 * 6 - ROWS * COLUMNS
    for point in added:
        data["grids"]["A B=1"][point] = {**data["grids"]["A B=1"][point], "charge": {"rise": 0.03, "fall": -0.03}}
    found = liberty.capacitances(NAND, data, "A")
    assert len(found["rise"]) == ROWS * COLUMNS and found["rise"][0] == pytest.approx(0.002)


def test_missing_or_garbled_run_index_fails(lef_dir):
    data = nand_run()
    del data["runs"]["A B=1 Y"]
    with pytest.raises(liberty.LibertyError, match="no index of the run A B=1 Y"):
        liberty.cell_group(NAND, data, lef_dir)
    data = nand_run()
    data["runs"]["A B=1 Y"] = [[0, 2, 1], [0, 1]]
    with pytest.raises(liberty.LibertyError, match="garbled index"):
        liberty.cell_group(NAND, data, lef_dir)
    data = nand_run()
    data["runs"]["A B=1 Y"] = [[0, ROWS], [0, 1]]
    with pytest.raises(liberty.LibertyError, match="garbled index"):
        liberty.cell_group(NAND, data, lef_dir)


def test_shared_table_of_runs_with_other_points_fails(lef_dir):
    data = widened(nand_run(), "A B=1 Y")
    data["tables"][0]["members"] = data["tables"][1]["members"] = ["B=1", "B=0"]
    data["grids"]["A B=0"] = {point: record(0.05) for point in data["grids"]["B A=1"]}
    with pytest.raises(liberty.LibertyError, match="whose runs hold different points"):
        liberty.cell_group(NAND, data, lef_dir)


def test_values_that_do_not_fit_the_index_fail():
    with pytest.raises(liberty.LibertyError, match="7 x 5"):
        liberty.lut("", "cell_rise", "delay", [[0.1] * 5] * 6)
