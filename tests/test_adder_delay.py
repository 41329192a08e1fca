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
