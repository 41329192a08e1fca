# ------------------------------------------------------------------------------
# tests/test_rules.py   rule table extraction and lookup
# ------------------------------------------------------------------------------

import importlib.util
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from muthra import rules as table

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "rules" / "extract_rules.py"
CASE = ROOT / "tests" / "cases" / "drc"
DRC = Path("ihp-sg13g2/libs.tech/klayout/tech/drc")


def load_script():
    spec = importlib.util.spec_from_file_location("extract_rules", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


extract_rules = load_script()


@pytest.fixture
def kit(tmp_path, monkeypatch):
    """A kit tree under a scratch PDK_ROOT holding the hand-written case deck."""
    shutil.copytree(CASE, tmp_path / DRC)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return tmp_path / DRC / "rule_decks"


def run(capsys, *arguments):
    code = extract_rules.main(list(arguments))
    return code, capsys.readouterr().err


# ------------------------------------------------------------------------------
# Committed table
# ------------------------------------------------------------------------------

def test_committed_table_equals_fresh_extraction(tmp_path):
    out = tmp_path / "rules.json"
    result = subprocess.run([sys.executable, str(SCRIPT), "--out", str(out)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    fresh = json.loads(out.read_text())
    committed = table.load()
    assert fresh["rules"] == committed["rules"]
    assert fresh["unused"] == committed["unused"]
    assert fresh["kit"] == committed["kit"] == "ihp-sg13g2"


def test_rules_by_deck_name():
    assert table.rule("Gat.a") == 0.13
    assert table.rule("Cnt.b") == 0.18
    assert table.rule("NW.f1.digibnd") == 0.24
    entry = table.load()["rules"]["Gat.a"]
    assert entry == {"deck": "feol/5_8_gatpoly.drc", "key": "Gat_a", "unit": "um", "value": 0.13}


def test_rule_the_deck_checks_otherwise_fails():
    entry = table.load()["rules"]["AFil.b"]
    assert entry["value"] != entry["deck_value"]
    with pytest.raises(table.RuleError, match="AFil.b"):
        table.rule("AFil.b")


def test_unknown_rule_fails():
    with pytest.raises(table.RuleError, match="Gat.zz"):
        table.rule("Gat.zz")
    with pytest.raises(table.RuleError):
        table.rule("Gat_a")


# ------------------------------------------------------------------------------
# Case deck
# ------------------------------------------------------------------------------

def test_case_deck(kit, tmp_path, capsys):
    out = tmp_path / "rules.json"
    out.write_text(json.dumps({"template": {"cell_height": 3.78}, "rules": {"Old.a": {}}}))
    code, error = run(capsys, "--out", str(out))
    assert code == 0, error
    written = json.loads(out.read_text())
    assert written["template"] == {"cell_height": 3.78}
    assert "do not edit by hand" in written["generated"].lower()
    assert "rules/extract_rules.py" in written["generated"]
    assert written["rules"] == {
        "Act.c":     {"deck": "sg13g2_maximal.drc", "deck_value": 0.23, "key": "Act_c",
                      "unit": "um", "value": 0.25},
        "Act.d":     {"deck": "sg13g2_maximal.drc", "key": "Act_d", "unit": "um2", "value": 0.122},
        "Gat.a":     {"deck": "feol/gatpoly.drc", "key": "Gat_a", "unit": "um", "value": 0.13},
        "Gat.g":     {"deck": "feol/gatpoly.drc", "key": "Gat_g", "unit": "um", "value": 0.16},
        "Gat_g_min": {"deck": "feol/gatpoly.drc", "key": "Gat_g_min", "of": ["Gat.g"],
                      "parameter": True, "unit": "um", "value": 0.39},
        "M1.j":      {"deck": "density.drc", "key": "M1_j", "unit": "", "value": 0.35},
        "NW.c":      {"deck": "sg13g2_maximal.drc", "key": "NW_c", "unit": "um", "value": 0.31},
    }
    assert sorted(written["unused"]) == ["Pad_i", "Seal_z", "grid"]


def edit_values(kit, change):
    path = kit / "sg13g2_tech_default.json"
    data = json.loads(path.read_text())
    change(data["drc_rules"])
    path.write_text(json.dumps(data))


@pytest.mark.parametrize("damage, message", [
    (lambda kit: (kit / "sg13g2_tech_default.json").unlink(), "is missing"),
    (lambda kit: (kit / "sg13g2_tech_default.json").write_text("{\"drc_rules\": {"), "not valid JSON"),
    (lambda kit: (kit / "sg13g2_tech_default.json").write_text("{\"rules\": {}}"), "no 'drc_rules'"),
    (lambda kit: edit_values(kit, lambda values: values.update(Gat_a="0.13 um")), "Gat_a .* not a number"),
    (lambda kit: edit_values(kit, lambda values: values.update(Gat_g_min=True)), "Gat_g_min .* not a number"),
    (lambda kit: edit_values(kit, lambda values: values.update(NW_c=None)), "NW_c .* not a number"),
    (lambda kit: shutil.rmtree(kit), "deck folder .* is missing"),
    (lambda kit: (kit / "feol" / "gatpoly.drc").unlink(), "feol/gatpoly.drc included by ihp-sg13g2.drc is missing"),
    (lambda kit: (kit.parent / "ihp-sg13g2.drc").unlink(), "no main DRC deck"),
    (lambda kit: (kit.parent / "ihp-sg13g2.drc").write_text("source($input)\n"), "includes no rule deck"),
])
def test_broken_deck_fails(kit, tmp_path, capsys, damage, message):
    damage(kit)
    code, error = run(capsys, "--out", str(tmp_path / "rules.json"))
    assert code != 0
    assert re.search(message, error), error
    assert not (tmp_path / "rules.json").exists()


def test_key_without_deck_name_fails(kit, tmp_path, capsys):
    edit_values(kit, lambda values: values.update(Foo_q=1.0))
    (kit / "feol" / "extra.drc").write_text("foo_q_value = drc_rules['Foo_q'].to_f\n")
    code, error = run(capsys, "--out", str(tmp_path / "rules.json"))
    assert code != 0
    assert "Foo_q" in error and "no rule name" in error


def test_unreadable_unit_fails(kit, tmp_path, capsys):
    edit_values(kit, lambda values: values.update(Foo_b=2))
    (kit / "feol" / "extra.drc").write_text(
        "# Rule Foo.b: Foo count\n"
        "foo_b_value = drc_rules['Foo_b'].to_i\n"
        "foo_b.output('Foo.b', \"Foo.b : Foo limit #{foo_b_value}\")\n")
    code, error = run(capsys, "--out", str(tmp_path / "rules.json"))
    assert code != 0
    assert "unit of rule Foo.b" in error


def test_unknown_kit_fails(tmp_path, capsys):
    code, error = run(capsys, "--kit", "nokit", "--out", str(tmp_path / "rules.json"))
    assert code != 0
    assert "nokit" in error
    result = subprocess.run([sys.executable, str(SCRIPT), "--kit", "nokit",
                             "--out", str(tmp_path / "rules.json")], capture_output=True, text=True)
    assert result.returncode != 0 and "nokit" in result.stderr
