# ------------------------------------------------------------------------------
# tests/test_study.py   implementability study: figures against second runs
# ------------------------------------------------------------------------------

import json
import shutil
from pathlib import Path

import pytest

from muthra import spice
from muthra.study import dc, decks, report, run, transient
from muthra.study.decks import StudyError

ROOT = Path(__file__).resolve().parent.parent
REPORT = json.loads((ROOT / "study" / "report.json").read_text())
CELLS = {name: decks.CELLS[name] for name in REPORT["cells"]}


def chosen(name):
    return REPORT["cells"][name]["chosen"]


# ------------------------------------------------------------------------------
# reduced sweep: the chosen sizings' margins at two corners
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(CELLS))
def test_chosen_margins_reproduce(tmp_path, name):
    cell = CELLS[name]
    record = REPORT["cells"][name]
    names = sorted({"tt_1p20V_25C", record["worst_condition"]})
    for condition_name in names:
        condition = decks.condition_named(condition_name)
        results, _ = dc.run_dc(cell, condition, [(decks.parameters(cell, chosen(name)), None)],
                                  tmp_path / condition_name)
        evaluation = dc.evaluate(cell, results[0], condition.supply)
        for node, margins in record["margins"][condition_name].items():
            for side in ("high", "low"):
                assert evaluation["margins"][node][side] == pytest.approx(
                    margins[side], abs=5e-4), f"{node} {side} at {condition_name}"


@pytest.mark.parametrize("name", sorted(CELLS))
def test_committed_sizing_is_the_chosen_one(tmp_path, name):
    cell = CELLS[name]
    path = tmp_path / "sizing.json"
    report.write_sizing(cell, chosen(name), path, REPORT["cells"][name]["status"])
    committed = ROOT / "cells" / name / "sizing.json"
    assert json.loads(path.read_text()) == json.loads(committed.read_text())


def test_committed_tables_are_the_reports():
    text = (ROOT / "doc" / "implementability_tables.rst").read_text()
    assert text == report.tables(REPORT)


# ------------------------------------------------------------------------------
# figures against a second computation
# ------------------------------------------------------------------------------

def test_slope_against_square_law(tmp_path):
    # A factor of 2 in the bench or a swapped sense shows as a ratio far from 1.
    point = dc.slope_point(chosen("muthra_fat_1"), tmp_path)
    assert point["estimate"] < 0 and point["simulated"] < 0
    assert 0.75 < point["ratio"] < 1.33
    # the balance width against the betas of the same devices catches a width error
    assert 0.75 < point["width_ratio"] < 1.33
    assert point["simulated"] == pytest.approx(REPORT["slope"]["simulated"], rel=1e-3)


def test_square_law_with_equal_thresholds_is_the_papers():
    # Both devices in the linear region: (4 dV Vdd - Vdd^2) / (16 dV - 8 Vdd).
    supply, threshold = 5.0, 0.8
    over = supply - threshold
    level, slope = dc.square_law(supply, threshold, -threshold)
    assert level == pytest.approx(supply / 2, abs=1e-6)
    assert -slope == pytest.approx((4 * over * supply - supply ** 2) / (16 * over - 8 * supply),
                                   rel=1e-3)


SUPPLY_DECK = """\
* supply current of one state against its device currents
.lib cornerMOSlv.lib mos_tt
.temp 25
.include implementability.sp
VDD vdd 0 1.2
VLNK lnk 0 1.2
VBRK brk 0 0
VFRC frc 0 0
VA a 0 {a}
VB b 0 {b}
VC ci 0 {ci}
V1 vdd vdd_1 0
X1 a b ci co_1 s_1 vdd_1 0 lnk brk frc fat_study {params}
.control
set num_threads=1
option numdgt=7
op
let supply = i(V1)
print supply
{prints}
.endc
.end
"""

PULL_UPS = ["xmpa", "xmpe1", "xmpr", "xmpw", "xmpe2", "xio.xmp", "xiq.xmp", "xis.xmp"]


def test_state_current_against_device_currents(tmp_path):
    # State 011 at tt: every path from VDD runs through one of the pMOS devices.
    params = " ".join(f"{key}={value:g}"
                      for key, value in decks.parameters(decks.FAT, chosen("muthra_fat_1")).items())
    prints = []
    for device in PULL_UPS:
        name = device.replace(".", "_")
        prints += [f"let {name} = @n.x1.{device}.nsg13_lv_pmos[ids]", f"print {name}"]
    deck = SUPPLY_DECK.format(a=0, b=1.2, ci=1.2, params=params, prints="\n".join(prints))
    shutil.copyfile(decks.BENCH, tmp_path / decks.BENCH.name)
    result = spice.run(deck, tmp_path / "run", files=[decks.BENCH], analyses=1,
                       expect=["supply"] + [device.replace(".", "_") for device in PULL_UPS])
    total = sum(result.figures[device.replace(".", "_")] for device in PULL_UPS)
    assert result.figures["supply"] > 1e-6
    assert total == pytest.approx(result.figures["supply"], rel=0.01)
    reported = REPORT["cells"]["muthra_fat_1"]["corners"]["typ_1p20V_25C"]["currents"]["011"]
    assert result.figures["supply"] == pytest.approx(reported, rel=0.005)


SWITCH_DECK = """\
* switching point of the sum inverter, by itself
.lib cornerMOSlv.lib mos_tt
.temp 25
VDD vdd 0 1.2
VIN in 0 {point}
XMN out in 0 0 sg13_lv_nmos w={wn}u l=0.13u
XMP out in vdd vdd sg13_lv_pmos w={wp}u l=0.13u
.control
set num_threads=1
option numdgt=7
op
let out = v(out)
print out
.endc
.end
"""


def test_switching_point_against_an_operating_point(tmp_path):
    # At the reported switching point the inverter's output equals its input.
    params = decks.parameters(decks.FAT, chosen("muthra_fat_1"))
    point = REPORT["cells"]["muthra_fat_1"]["corners"]["typ_1p20V_25C"]["switches"]["n2"]["xis"]
    deck = SWITCH_DECK.format(point=point, wn=params["wno"], wp=params["wpo"])
    result = spice.run(deck, tmp_path, expect=["out"], analyses=1)
    assert result.figures["out"] == pytest.approx(point, abs=0.002)


MEASURE_DECK = """\
* one delay of the walk by ngspice's own measure
.lib cornerMOSlv.lib mos_tt
.temp 25
.include implementability.sp
.include sg13g2_inv_1.spice
VDD vdd 0 1.2
VLNK lnk 0 1.2
VBRK brk 0 0
VFRC frc 0 0
VA ra 0 pwl(0 0 {start:.4e} 0 {end:.4e} 1.2)
VB rb 0 1.2
VC rci 0 1.2
{drivers}
V1 vdd vdd_1 0
X1 a b ci co_1 s_1 vdd_1 0 lnk brk frc fat_study {params}
Cs s_1 0 {load:.4e}
Cc co_1 0 {load:.4e}
.control
set num_threads=1
option numdgt=7
tran {step} {stop:.4e} 0 {step}
meas tran delay trig v(a) val=0.6 fall=1 targ v(s_1) val=0.6 fall=1
.endc
.end
"""


def test_walk_delay_against_measure(tmp_path):
    # A falling from state 100 drops S: the study's crossing against ngspice's measure.
    sizing = chosen("muthra_fat_1")
    params = decks.parameters(decks.FAT, sizing, direct=1)
    load = transient.kit_load("typ_1p20V_25C")
    records, _, _ = transient.transients(decks.FAT, "typ_1p20V_25C", [params], tmp_path / "walk")
    driver = transient.driver_file()
    drivers = "\n".join(transient._kit_instance(f"XD{pin}", "sg13g2_inv_1",
                                             {"A": f"r{pin}", "Y": pin, "VDD": "vdd", "VSS": "0"},
                                             driver) for pin in ("a", "b", "ci"))
    values = " ".join(f"{key}={value:g}" for key, value in params.items())
    deck = MEASURE_DECK.format(start=transient.HOLD, end=transient.HOLD + transient.RAMP, params=values,
                               drivers=drivers, load=load, step=f"{transient.STEP:.1e}",
                               stop=3 * transient.HOLD)
    result = spice.run(deck, tmp_path / "measure", files=[decks.BENCH, driver],
                       expect=["delay"], analyses=1)

    _, sequence, _ = transient.tran_deck(decks.FAT, decks.condition_named("typ_1p20V_25C"),
                                     [params], load=load)
    columns = decks.read_wrdata(tmp_path / "walk" / "walk.txt")
    arcs = transient.walk_delays(decks.FAT, columns, sequence, 1.2, 1)
    arc = next(arc for arc in arcs if arc["from"] == "a" and arc["to"] == "s"
               and arc["state"] == "100")
    assert arc["edge"] == "fall"
    assert arc["delay"] == pytest.approx(result.figures["delay"], rel=0.02)
    assert records[0]["worst_delay"] >= arc["delay"]


# ------------------------------------------------------------------------------
# pieces
# ------------------------------------------------------------------------------

def test_walk_takes_every_edge_once():
    path = transient.walk(3)
    edges = list(zip(path, path[1:]))
    assert path[0] == path[-1] == 0
    assert len(edges) == 24 == len(set(edges))
    assert all(bin(a ^ b).count("1") == 1 for a, b in edges)


def test_kit_load_is_four_inverter_inputs():
    assert transient.kit_load("typ_1p20V_25C") == pytest.approx(4 * 2.86745e-15)


def test_kit_load_of_a_missing_kit_fails(monkeypatch):
    monkeypatch.setattr(transient, "kit_root", lambda: Path("/nonexistent/nokit"))
    with pytest.raises(StudyError):
        transient.kit_load("typ_1p20V_25C")


def test_unknown_condition_fails():
    with pytest.raises(StudyError):
        decks.condition_named("nokit_1p20V_25C")


def test_every_plan_corner_is_a_condition():
    names = {condition.corner for condition in decks.conditions()} - {None}
    assert names == set(decks.CORNERS)
    assert len(decks.conditions()) == 45


@pytest.mark.parametrize("order", [1, -1])
def test_front_in_both_orders(order):
    items = [{"index": 0, "current": 2e-4, "delay": 3e-10},
             {"index": 1, "current": 1e-4, "delay": 5e-10},
             {"index": 2, "current": 3e-4, "delay": 4e-10}]
    front = run.pareto(items[::order])
    assert [item["index"] for item in front] == [1, 0]


def test_crossing_interpolates_and_keeps_the_sense():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 0.0, 1.0]
    assert decks.crossing(times, values, 0.5, 0.0, 3.0, True) == pytest.approx(0.5)
    assert decks.crossing(times, values, 0.5, 0.0, 3.0, False) == pytest.approx(1.5)
    assert decks.crossing(times, values, 0.5, 1.6, 2.2, True) is None


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "walk.txt"
    path.write_text("time v(a)\n0 0\n1e-9 x\n2e-9 1\n")
    with pytest.raises(StudyError, match="garbled"):
        decks.read_wrdata(path)
    path.write_text("time v(a)\n0 0\n1e-9\n2e-9 1\n")
    with pytest.raises(StudyError, match="columns"):
        decks.read_wrdata(path)
    with pytest.raises(StudyError):
        decks.read_wrdata(tmp_path / "missing.txt")


def test_unsettled_output_fails():
    # S never leaves 0, so the first edge that must raise it fails.
    sequence = transient.walk(3)
    times = [index * transient.HOLD / 4 for index in range(4 * len(sequence) + 1)]
    columns = {"time": times}
    for position, pin in enumerate(decks.FAT.inputs):
        columns[f"v({pin}_1)"] = [
            1.2 * int(decks.bits(sequence[min(max(int((t - 1e-12) / transient.HOLD), 0),
                                              len(sequence) - 1)], 3)[position])
            for t in times]
    columns["v(co_1)"] = [0.0] * len(times)
    columns["v(s_1)"] = [0.0] * len(times)
    with pytest.raises(StudyError, match="not settled"):
        transient.walk_delays(decks.FAT, columns, sequence, 1.2, 1)


def test_report_comparison():
    base = {"margins": {"tt": {"n1": {"high": 0.2}}}, "currents": {"000": 1e-4}}
    close = {"margins": {"tt": {"n1": {"high": 0.200005}}}, "currents": {"000": 1.00001e-4}}
    far = {"margins": {"tt": {"n1": {"high": 0.201}}}, "currents": {"000": 1e-4}}
    current = {"margins": {"tt": {"n1": {"high": 0.2}}}, "currents": {"000": 2e-4}}
    assert report.differences(base, close, 5e-4) == []
    assert report.differences(base, far, 5e-4)
    assert report.differences(far, base, 5e-4)
    assert report.differences(base, current, 5e-4)
    assert report.differences(base, {"margins": base["margins"]}, 5e-4)


# ------------------------------------------------------------------------------
# the sum element fed from N1 (design review finding 1), a listed miss
# ------------------------------------------------------------------------------

@pytest.mark.xfail(strict=True, reason="listed miss: the weight-2 gate on N1 gives no positive "
                                       "sum margin at any width (design review finding 1)")
def test_n1_fed_variant_is_implementable():
    rows = REPORT["n1_fed"]
    assert any(row["sum_worst"] > 0 and row["sum_worst_low"] > 0 and not row["wrong_tt"]
               for row in rows)
