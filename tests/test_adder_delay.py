# ------------------------------------------------------------------------------
# tests/test_adder_delay.py   review bench of the adder cells' delays
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("adder_delay", ROOT / "benches" / "review" / "adder_delay.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def test_deck_measures_both_sides_of_every_arc():
    text = bench.deck("tt", 10)
    names = [line.split()[2] for line in text.splitlines() if line.startswith("meas tran")]
    assert len(names) == len(bench.ARCS) * 2 * 2
    assert "muthra_fa_ci_co_rise" in names and "kit_fa_ci_co_fall" in names
    # A = 1, B = 0 on the adder, CI switching
    assert "xmuthra_fa_ci_co muthra_fa_ci_co_s muthra_fa_ci_co_co vdd 0 in vdd 0 muthra_fa_1" in text


def test_missing_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "EXTRACTED", tmp_path)
    with pytest.raises(bench.DelayError, match="not extracted"):
        bench.measure("tt", 10)


def test_no_delay_fails(monkeypatch):
    figures = {f"{side}_{kind}_{arc.split()[1].lower()}_{output}_{edge}": 1e-10
               for arc, (kind, _, output) in bench.ARCS.items()
               for side in ("muthra", "kit") for edge in ("rise", "fall")}
    figures["kit_xor3_a_x_fall"] = -1e-12
    monkeypatch.setattr(bench, "measure", lambda corner, load: figures)
    with pytest.raises(bench.DelayError, match="kit xor3 A to X fall"):
        bench.main([])


# ------------------------------------------------------------------------------
# Full adders on every input
# ------------------------------------------------------------------------------

def adder_figures(corner="tt", delay=1e-10):
    vdd = bench.CORNERS[corner][1]
    figures = {}
    for cell in bench.ADDERS:
        for pin in bench.INPUTS:
            for output in bench.OUTPUTS:
                tag = bench.adder_tag(cell, pin, output)
                low, high = bench.levels(pin, output)
                for edge in ("rise", "fall"):
                    figures[f"{tag}_{edge}"] = figures[f"{tag}_{edge}_last"] = delay
                figures[f"{tag}_at1"], figures[f"{tag}_at0"] = high * vdd, low * vdd
    return figures


def test_adder_deck_switches_both_outputs_on_every_input():
    for pin in bench.INPUTS:
        assert bench.levels(pin, "S") == (1, 0) and bench.levels(pin, "CO") == (0, 1)
    text = bench.adder_deck("ss", 10)
    names = [line.split()[2] for line in text.splitlines() if line.startswith("meas tran")]
    assert len(names) == len(bench.ADDERS) * len(bench.INPUTS) * len(bench.OUTPUTS) * 6
    assert "xfat_a fat_a_s fat_a_co in vdd 0 vdd 0 muthra_fat_1" in text
    assert "xkit_b kit_b_s kit_b_co vdd in 0 vdd 0 kit_fa" in text
    # S rises after the input falls
    assert "meas tran fat_b_s_rise trig v(in) val=0.54 fall=1 targ v(fat_b_s) val=0.54 rise=1" in text


def test_worst_picks_the_larger_in_either_order():
    small = {"rise": 1.2e-10, "fall": 1.1e-10}
    large = {"rise": 0.9e-10, "fall": 2.5e-10}
    assert bench.worst({("A", "S"): small, ("CI", "CO"): large}) == (("CI", "CO"), "fall", 2.5e-10)
    assert bench.worst({("CI", "CO"): large, ("A", "S"): small}) == (("CI", "CO"), "fall", 2.5e-10)
    assert bench.worst({("A", "S"): large, ("CI", "CO"): small}) == (("A", "S"), "fall", 2.5e-10)
    with pytest.raises(bench.DelayError, match="no arcs"):
        bench.worst({})


@pytest.mark.parametrize("name, value, message", [
    ("fat_b_co_fall", None, "fat_b_co_fall missing"),
    ("kit_ci_s_rise", "garbled", "not a number"),
    ("fa_a_co_rise_last", float("nan"), "not a number"),
    ("fat_ci_s_fall", -2e-11, "no delay"),
    ("fat_a_s_rise_last", 3e-10, "crosses 50 % more than once"),
    ("fat_a_co_at1", 0.9, "off its rail"),
])
def test_bad_adder_measure_fails(name, value, message):
    figures = adder_figures()
    if value is None:
        del figures[name]
    else:
        figures[name] = value
    with pytest.raises(bench.DelayError, match=message):
        bench.adder_delays(figures, "tt")


def test_worst_line_names_the_arc(monkeypatch, capsys):
    def adders(corner, load):
        figures = adder_figures(corner)
        figures["fat_b_s_fall"] = figures["fat_b_s_fall_last"] = 3.5e-10
        return figures

    old = {f"{side}_{kind}_{arc.split()[1].lower()}_{output}_{edge}": 1e-10
           for arc, (kind, _, output) in bench.ARCS.items()
           for side in ("muthra", "kit") for edge in ("rise", "fall")}
    monkeypatch.setattr(bench, "measure", lambda corner, load: old)
    monkeypatch.setattr(bench, "measure_adders", adders)
    assert bench.main([]) == 0
    assert "worst at ss 10 fF, fat_1: B to S fall, 350.0 ps" in capsys.readouterr().out
