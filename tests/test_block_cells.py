# ------------------------------------------------------------------------------
# tests/test_block_cells.py   muthra cells of the routed block
# ------------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import pytest

from muthra.block_cells import (
    STAGES, BlockCellsError, findings, library_cells, list_odb, main, netlist_instances, parse_listing,
    stage_findings,
)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block_cells"
ROUTED = (CASES / "routed.txt").read_text()
NETLIST = ROOT / "block" / "muthra_demo" / "muthra_demo.v"
CONFIG = ROOT / "signoff" / "muthra.toml"
ODB = ROOT / "build" / "block" / "results" / "ihp-sg13g2" / "muthra_demo" / "base" / "6_final.odb"


def judge(text):
    return findings(parse_listing(text), library_cells(CONFIG), netlist_instances(NETLIST))


def without_instance(text, name):
    return "\n".join(line for line in text.splitlines()
                     if line.split()[1:2] != [name]).replace("end 11 ", "end 10 ")


def renamed(text, old, new):
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words[1:2] == [old]:
            words[1] = new
        lines.append(" ".join(words))
    return "\n".join(lines)


def rewrite_odb(tmp_path, tcl):
    """A copy of the routed database changed by one openroad script."""
    if not ODB.is_file():
        pytest.fail(f"{ODB} missing: make block runs before the tests")
    copy = tmp_path / "6_final.odb"
    script = tmp_path / "change.tcl"
    script.write_text(f"read_db {ODB}\nset block [ord::get_db_block]\n{tcl}\nwrite_db {copy}\n")
    subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(script)],
                   check=True, capture_output=True)
    for stage in STAGES:
        (tmp_path / stage).symlink_to(ODB.with_name(stage))
    return copy


# ------------------------------------------------------------------------------
# Listings
# ------------------------------------------------------------------------------

def test_routed_listing_passes():
    assert judge(ROUTED) == []


def test_netlist_instances():
    found = netlist_instances(NETLIST)
    assert found["fa7"] == "muthra_fa_1"
    assert found["csum"] == "muthra_xor3_1"
    assert found["ccar"] == "muthra_maj3_1"
    assert len(found) == 11


def test_cell_missing_from_block():
    problems = judge(without_instance(ROUTED, "ccar"))
    assert "muthra_maj3_1: no placed instance in the block" in problems
    assert "6_final.odb: ccar (muthra_maj3_1) of the netlist is not there" in problems


def test_instance_renamed_by_flow():
    problems = judge(renamed(ROUTED, "fa3", "fa3_1"))
    assert problems == ["6_final.odb: fa3 (muthra_fa_1) of the netlist is not there",
                        "6_final.odb: fa3_1 (muthra_fa_1) is not in the netlist"]


def test_instance_of_other_cell():
    text = ROUTED.replace("inst fa5 muthra_fa_1", "inst fa5 muthra_xor3_1")
    assert "6_final.odb: fa5 is muthra_xor3_1, muthra_fa_1 in the netlist" in judge(text)


def test_dont_touch_lifted():
    text = ROUTED.replace("inst csum muthra_xor3_1 PLACED 1", "inst csum muthra_xor3_1 PLACED 0")
    assert judge(text) == ["6_final.odb: csum (muthra_xor3_1): dont_touch is not set"]


def test_supply_pin_off_its_net():
    text = ROUTED.replace("pin fa2 VSS GROUND VSS", "pin fa2 VSS GROUND -")
    assert judge(text) == ["fa2 (muthra_fa_1): VSS on net -, not VSS"]


def test_unplaced_instance():
    text = ROUTED.replace("inst ccar muthra_maj3_1 PLACED", "inst ccar muthra_maj3_1 UNPLACED")
    problems = judge(text)
    assert "muthra_maj3_1: no placed instance in the block" in problems
    assert "ccar (muthra_maj3_1): placement status UNPLACED" in problems


def test_instance_outside_die():
    text = ROUTED.replace("inst ccar muthra_maj3_1 PLACED 1 88320", "inst ccar muthra_maj3_1 PLACED 1 120000")
    assert "muthra_maj3_1: no placed instance in the block" in judge(text)


def test_earlier_step_without_dont_touch_fails():
    text = ROUTED.replace("inst fa4 muthra_fa_1 PLACED 1", "inst fa4 muthra_fa_1 PLACED 0")
    expected = netlist_instances(NETLIST)
    assert stage_findings(parse_listing(ROUTED), expected, "3_place.odb") == []
    assert stage_findings(parse_listing(text), expected, "3_place.odb") == [
        "3_place.odb: fa4 (muthra_fa_1): dont_touch is not set"]


def test_earlier_step_with_instance_swapped_fails():
    text = renamed(ROUTED, "csum", "csum_1")
    assert stage_findings(parse_listing(text), netlist_instances(NETLIST), "1_synth.odb") == [
        "1_synth.odb: csum (muthra_xor3_1) of the netlist is not there",
        "1_synth.odb: csum_1 (muthra_xor3_1) is not in the netlist",
    ]


@pytest.mark.parametrize("text, says", [
    (ROUTED.replace("inst fa0 muthra_fa_1 PLACED 1 60960", "inst fa0 muthra_fa_1 PLACED 1 6O960"),
     "cannot read"),
    (ROUTED.replace("pin fa0 A SIGNAL", "pin fa0 A"), "cannot read"),
    (ROUTED.replace("PLACED 1 88320", "PLACED yes 88320"), "dont_touch flag"),
    ("\n".join(ROUTED.splitlines()[:-1]), "no end line"),
    (ROUTED.replace("end 11", "end 12"), "counts 12"),
    ("\n".join(ROUTED.splitlines()[1:]), "no die line"),
    (ROUTED + "\ninst late muthra_fa_1 PLACED 1 0 0", "after the end line"),
])
def test_garbled_listing_fails(text, says):
    with pytest.raises(BlockCellsError, match=says):
        parse_listing(text)


def test_library_without_cells_fails(tmp_path):
    config = tmp_path / "nokit.toml"
    config.write_text('kit = "nokit"\n')
    with pytest.raises(BlockCellsError, match="no \\[library\\] cells"):
        library_cells(config)


# ------------------------------------------------------------------------------
# Routed database
# ------------------------------------------------------------------------------

def test_routed_block_passes():
    if not ODB.is_file():
        pytest.fail(f"{ODB} missing: make block runs before the tests")
    assert main(["--odb", str(ODB), "--netlist", str(NETLIST), "--config", str(CONFIG)]) == 0


def test_missing_database_fails(tmp_path):
    with pytest.raises(BlockCellsError, match="no such database"):
        list_odb(tmp_path / "6_final.odb")


def test_garbled_database_fails(tmp_path):
    garbled = tmp_path / "6_final.odb"
    garbled.write_bytes(b"not a database\n" * 64)
    with pytest.raises(BlockCellsError, match="block_cells.tcl failed"):
        list_odb(garbled)


def test_cut_database_fails(tmp_path):
    if not ODB.is_file():
        pytest.fail(f"{ODB} missing: make block runs before the tests")
    cut = tmp_path / "6_final.odb"
    cut.write_bytes(ODB.read_bytes()[: ODB.stat().st_size // 2])
    with pytest.raises(BlockCellsError, match="block_cells.tcl failed"):
        list_odb(cut)


def test_every_step_database_is_read(tmp_path):
    copy = rewrite_odb(tmp_path, "")
    (tmp_path / "4_cts.odb").unlink()
    assert main(["--odb", str(copy), "--netlist", str(NETLIST), "--config", str(CONFIG)]) == 1
    (tmp_path / "4_cts.odb").write_bytes(b"garbled")
    assert main(["--odb", str(copy), "--netlist", str(NETLIST), "--config", str(CONFIG)]) == 1
    (tmp_path / "4_cts.odb").unlink()
    (tmp_path / "4_cts.odb").symlink_to(ODB.with_name("4_cts.odb"))
    assert main(["--odb", str(copy), "--netlist", str(NETLIST), "--config", str(CONFIG)]) == 0


def test_database_with_instance_renamed_fails(tmp_path):
    copy = rewrite_odb(tmp_path, "[$block findInst fa3] rename fa3_1")
    assert main(["--odb", str(copy), "--netlist", str(NETLIST), "--config", str(CONFIG)]) == 1
    assert "6_final.odb: fa3 (muthra_fa_1) of the netlist is not there" in findings(
        list_odb(copy), library_cells(CONFIG), netlist_instances(NETLIST))


def test_database_with_cell_removed_fails(tmp_path):
    copy = rewrite_odb(tmp_path, "set inst [$block findInst ccar]\n$inst setDoNotTouch 0\nodb::dbInst_destroy $inst")
    problems = findings(list_odb(copy), library_cells(CONFIG), netlist_instances(NETLIST))
    assert "muthra_maj3_1: no placed instance in the block" in problems
