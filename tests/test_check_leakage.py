# ------------------------------------------------------------------------------
# tests/test_check_leakage.py   Liberty leakage check
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from muthra import check_leakage
from muthra.check_leakage import LeakageError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "leakage"
EXTRACTED = ROOT / "build" / "extracted"
INVERTER = {"sg13g2_inv_1": ("Y", "A", "VDD", "VSS")}
PICOWATT = 1e-12


def measured(figures):
    """Stand-in for the ngspice run: fixed figures in pW."""
    def measure(name, ports, inputs, corner, extracted, out):
        return {state: value * PICOWATT for state, value in figures.items()}
    return measure


def run(case, tmp_path, figures=None, extracted=EXTRACTED):
    measure = measured(figures) if figures else check_leakage.fresh
    return check_leakage.check([CASES / case], ports=INVERTER, extracted=extracted,
                               out=tmp_path, measure=measure)


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("factor", [1.09, 0.91])
def test_nine_percent_passes(tmp_path, factor):
    lines, passed = run("inv_typ.lib", tmp_path, {"A=0": 37.9 / factor, "A=1": 78.5})
    assert passed, lines
    assert lines == [f"sg13g2_inv_1 typ_1p20V_25C: worst !A {factor - 1:+.1%} (ok)"]


@pytest.mark.parametrize("factor", [1.11, 0.89])
def test_eleven_percent_fails(tmp_path, factor):
    lines, passed = run("inv_typ.lib", tmp_path, {"A=0": 37.9, "A=1": 78.5 / factor})
    assert not passed
    assert lines[0] == f"sg13g2_inv_1 typ_1p20V_25C: worst A {factor - 1:+.1%} (FAIL)"
    assert lines[1] == (f"leakage mismatch: sg13g2_inv_1 typ_1p20V_25C A liberty 78.5 pW "
                        f"fresh {78.5 / factor:.4g} pW")


@pytest.mark.parametrize("low, high, worst", [(1.05, 1.08, "A"), (1.08, 1.05, "!A")])
def test_worst_state_is_the_furthest_in_either_order(tmp_path, low, high, worst):
    lines, passed = run("inv_typ.lib", tmp_path, {"A=0": 37.9 / low, "A=1": 78.5 / high})
    assert passed
    assert lines[0].startswith(f"sg13g2_inv_1 typ_1p20V_25C: worst {worst} ")


def test_compare_needs_a_positive_fresh_figure():
    with pytest.raises(LeakageError, match="not positive"):
        check_leakage.compare({"A=0": 1e-11}, {"A=0": 0.0})


# ------------------------------------------------------------------------------
# Liberty reader and states
# ------------------------------------------------------------------------------

def test_reader_skips_nested_when_and_values():
    library = check_leakage.read_library(CASES / "inv_typ.lib")
    assert library.name == "muthra_typ_1p20V_25C"
    assert library.unit == PICOWATT
    cell = library.cells["sg13g2_inv_1"]
    assert cell.inputs == ("A",)
    assert check_leakage.coverage(library, cell) == {"A=0": 37.9 * PICOWATT, "A=1": 78.5 * PICOWATT}


@pytest.mark.parametrize("case, message", [
    ("inv_missing_state.lib", r"inv_missing_state.lib:32: sg13g2_inv_1: no leakage_power for A$"),
    ("inv_repeated_state.lib", r"inv_repeated_state.lib:43: sg13g2_inv_1: state !A given twice"),
    ("inv_bad_value.lib", r"inv_bad_value.lib:40: leakage value '53.2 pW' is not a number"),
    ("inv_no_unit.lib", r"inv_no_unit.lib:5: library has no leakage_power_unit"),
    ("inv_nokit.lib", r"inv_nokit.lib: unknown corner nokit_1p20V_25C"),
])
def test_unreadable_or_incomplete_liberty_fails(tmp_path, case, message):
    lines, passed = run(case, tmp_path, {"A=0": 37.9, "A=1": 78.5})
    assert not passed
    assert len(lines) == 1 and lines[0].startswith("leakage error: ")
    assert re.search(message, lines[0]), lines[0]


def test_missing_netlist_fails(tmp_path):
    lines, passed = run("inv_typ.lib", tmp_path, extracted=tmp_path)
    assert not passed
    assert "sg13g2_inv_1.spice missing" in lines[0]


def test_command_line_fails_on_a_missing_file(tmp_path, capsys):
    assert check_leakage.main([str(tmp_path / "muthra_typ_1p20V_25C.lib")]) == 1
    assert "no such file" in capsys.readouterr().out


# ------------------------------------------------------------------------------
# Fresh ngspice run
# ------------------------------------------------------------------------------

def test_fresh_run_on_the_kit_inverter(tmp_path):
    lines, passed = run("inv_typ.lib", tmp_path)
    assert passed, lines
    deck = (tmp_path / "typ_1p20V_25C" / "sg13g2_inv_1" / "deck.sp").read_text()
    assert ".lib cornerMOSlv.lib mos_tt" in deck
    assert deck.count("\nop\n") == 2
