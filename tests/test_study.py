# ------------------------------------------------------------------------------
# tests/test_study.py   implementability study: figures against second runs
# ------------------------------------------------------------------------------

import json
import math
from pathlib import Path

import pytest

from muthra import spice
from muthra.study import dc, decks, report, run, transient
from muthra.study.decks import StudyError

from test_stacks import subckt_lines

ROOT = Path(__file__).resolve().parent.parent
REPORT = json.loads((ROOT / "study" / "report.json").read_text())
STUDIED = {cell.key: cell for cell in run.STUDIED}
CHOSEN = {name: STUDIED[choice["key"]] for name, choice in REPORT["choice"].items()}
FAT = CHOSEN["muthra_fat_1"]


def chosen(name):
    return REPORT["choice"][name]["sizing"]


# ------------------------------------------------------------------------------
# the chosen sizings' margins at two conditions
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", sorted(CHOSEN))
def test_chosen_margins_reproduce(tmp_path, name):
    cell = CHOSEN[name]
    record = REPORT["cells"][cell.key]
    assert record["chosen"] == chosen(name)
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


@pytest.mark.parametrize("name", sorted(CHOSEN))
def test_committed_sizing_is_the_chosen_one(tmp_path, name):
    path = tmp_path / "sizing.json"
    report.write_sizing(CHOSEN[name], chosen(name), path, REPORT["choice"][name]["status"])
    committed = ROOT / "cells" / name / "sizing.json"
    assert json.loads(path.read_text()) == json.loads(committed.read_text())


def test_committed_tables_are_the_reports():
    text = (ROOT / "doc" / "implementability_tables.rst").read_text()
    assert text == report.tables(REPORT)


def test_choice_is_the_least_product_of_the_variants():
    products = {key: min(item["product"] for item in REPORT["cells"][key]["front"])
                for key in (decks.FAT_STACK.key, decks.FAT_EXTRA.key)
                if REPORT["cells"][key]["front"]}
    if REPORT["choice"]["muthra_fat_1"]["status"] == "implementable":
        assert FAT.key == min(products, key=lambda key: (products[key], key))
        assert REPORT["choice"]["muthra_fat_1"]["product"] == pytest.approx(products[FAT.key])


# ------------------------------------------------------------------------------
# figures against a second computation
# ------------------------------------------------------------------------------

def test_slope_against_square_law(tmp_path):
    # A factor of 2 in the bench or a swapped sense shows as a ratio far from 1.
    point = dc.slope_point(FAT, chosen("muthra_fat_1"), tmp_path)
    assert point["estimate"] < 0 and point["simulated"] < 0
    assert 0.75 < point["ratio"] < 1.33
    # the balance width against the betas of the same devices catches a width error
    assert 0.75 < point["width_ratio"] < 1.33
    assert point["simulated"] == pytest.approx(REPORT["slope"]["simulated"], rel=1e-3)
    assert point["scale"] == REPORT["slope"]["scale"]


def test_slope_point_needs_the_least_unit_width():
    least = dc.SLOPE_LEAST_WIDTH
    assert dc.wide_enough(least)
    assert dc.wide_enough(least * 1.01)
    assert not dc.wide_enough(least * 0.99)
    for garbled in (0.0, -0.1, float("nan")):
        with pytest.raises(dc.StudyError):
            dc.wide_enough(garbled)


def test_square_law_with_equal_thresholds_is_the_papers():
    # Both devices in the linear region: (4 dV Vdd - Vdd^2) / (16 dV - 8 Vdd).
    supply, threshold = 5.0, 0.8
    over = supply - threshold
    level, slope = dc.square_law(supply, threshold, -threshold)
    assert level == pytest.approx(supply / 2, abs=1e-6)
    assert -slope == pytest.approx((4 * over * supply - supply ** 2) / (16 * over - 8 * supply),
                                   rel=1e-3)


def hand_margin(cell, result, node, side):
    """A node's margin read straight off one run's levels and switching points."""
    levels = [(result["levels"][state][node], cell.expected(node, state))
              for state in cell.states()]
    switches = result["switches"][node].values()
    if side == "high":
        return min(level for level, value in levels if value) - max(switches)
    return min(switches) - max(level for level, value in levels if not value)


def test_stack_gain_against_a_hand_reading(tmp_path):
    # each stack's reported least margins, with it and cut, at the conditions the report names;
    # at tt neither may lie below the least
    record = REPORT["cells"][FAT.key]["stacks"]
    assert set(record) == set(FAT.cuts)
    sizing = chosen("muthra_fat_1")
    runs = {}
    for switch, stack in record.items():
        for side, row in stack["sides"].items():
            for cut, where, figure in (((), row["with_at"], row["with"]),
                                       ((switch,), row["cut_at"], row["cut"])):
                if (cut, where) not in runs:
                    condition = decks.condition_named(where)
                    results, _ = dc.run_dc(decks.without(FAT, cut), condition,
                                           [(decks.parameters(FAT, sizing, cut=cut), None)],
                                           tmp_path / f"{'_'.join(cut) or 'whole'}_{where}")
                    runs[(cut, where)] = results[0]
                hand = hand_margin(decks.without(FAT, cut), runs[(cut, where)], stack["node"],
                                   side)
                assert hand == pytest.approx(figure, abs=1e-3), f"{switch} {side} {cut}"
            assert row["gain"] == pytest.approx(row["with"] - row["cut"], abs=1e-3)
            typical = REPORT["cells"][FAT.key]["margins"]["tt_1p20V_25C"][stack["node"]][side]
            assert typical >= row["with"] - 1e-6


def pull_ups_from_vdd(subckt, text):
    """Paths of every pMOS of a bench subcircuit whose source is on vdd, readers included."""
    found = []
    for line in subckt_lines(subckt, text):
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        if "sg13_lv_pmos" in words and words[3] == "vdd":
            found.append(words[0].lower())
        elif "study_reader" in words:
            found += [f"{words[0].lower()}.{inner}"
                      for inner in pull_ups_from_vdd("study_reader", text)]
    return sorted(set(found))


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
X1 a b ci co_1 s_1 vdd_1 0 lnk brk frc {subckt} {params}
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


def test_state_current_against_device_currents(tmp_path):
    # State 011 at tt: the supply current is the sum over every pMOS with its source on VDD.
    text = decks.BENCH.read_text()
    pull_ups = pull_ups_from_vdd(FAT.subckt, text)
    assert {"xio.xmp", "xmpa", "xmpv1", "xmpv2", "xmpv3"} <= set(pull_ups)
    params = " ".join(f"{key}={value:g}"
                      for key, value in decks.parameters(FAT, chosen("muthra_fat_1")).items())
    prints = []
    for device in pull_ups:
        name = device.replace(".", "_")
        prints += [f"let {name} = @n.x1.{device}.nsg13_lv_pmos[ids]", f"print {name}"]
    deck = SUPPLY_DECK.format(a=0, b=1.2, ci=1.2, subckt=FAT.subckt, params=params,
                              prints="\n".join(prints))
    result = spice.run(deck, tmp_path / "run", files=[decks.BENCH], analyses=1,
                       expect=["supply"] + [device.replace(".", "_") for device in pull_ups])
    currents = {device: result.figures[device.replace(".", "_")] for device in pull_ups}
    assert result.figures["supply"] > 1e-6
    assert sum(currents.values()) == pytest.approx(result.figures["supply"], rel=0.01)
    # the N2 stack carries a share that a fixed list of the plain cell's pull-ups would miss
    stack = sum(currents[device] for device in ("xmpv1", "xmpv2", "xmpv3"))
    assert stack > 0.1 * result.figures["supply"]
    reported = REPORT["cells"][FAT.key]["corners"]["typ_1p20V_25C"]["currents"]["011"]
    assert result.figures["supply"] == pytest.approx(reported, rel=0.005)


SWITCH_DECK = """\
* switching point of the sum inverter, by itself
.lib cornerMOSlv.lib mos_tt
.temp 25
VDD vdd 0 1.2
VIN in 0 {point}
XMN out in 0 0 sg13_lv_nmos w={wn}u l=0.13u ng={nn}
XMP out in vdd vdd sg13_lv_pmos w={wp}u l=0.13u ng={np}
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
    params = decks.parameters(FAT, chosen("muthra_fat_1"))
    point = REPORT["cells"][FAT.key]["corners"]["typ_1p20V_25C"]["switches"]["n2"]["xis"]
    fingers = {model: max(1, math.ceil(params[key] / decks.FINGER[model] - 1e-6))
               for model, key in (("sg13_lv_nmos", "wno"), ("sg13_lv_pmos", "wpo"))}
    deck = SWITCH_DECK.format(point=point, wn=params["wno"], wp=params["wpo"],
                              nn=fingers["sg13_lv_nmos"], np=fingers["sg13_lv_pmos"])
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
VA ra 0 pwl(0 1.2 {rise:.4e} 1.2 {risen:.4e} 0 {start:.4e} 0 {end:.4e} 1.2)
VB rb 0 1.2
VC rci 0 1.2
{drivers}
V1 vdd vdd_1 0
X1 a b ci co_1 s_1 vdd_1 0 lnk brk frc {subckt} {params}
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
    # The walk enters 100 from 000 one hold before, and the deck here does the same:
    # the inner nodes of the stacks are still settling then, and a deck that starts
    # in 100 gives a delay 2.6 % longer.
    sizing = chosen("muthra_fat_1")
    params = decks.parameters(FAT, sizing, direct=1)
    load = transient.kit_load("typ_1p20V_25C")
    records, _, _ = transient.transients(FAT, "typ_1p20V_25C", [params], tmp_path / "walk")
    driver = transient.driver_file()
    drivers = "\n".join(transient._kit_instance(f"XD{pin}", "sg13g2_inv_1",
                                                 {"A": f"r{pin}", "Y": pin, "VDD": "vdd",
                                                  "VSS": "0"}, driver)
                        for pin in ("a", "b", "ci"))
    values = " ".join(f"{key}={value:g}" for key, value in params.items())
    hold, ramp = transient.HOLD, transient.RAMP
    deck = MEASURE_DECK.format(rise=hold, risen=hold + ramp, start=2 * hold, end=2 * hold + ramp,
                               subckt=FAT.subckt, params=values, drivers=drivers, load=load,
                               step=f"{transient.STEP:.1e}", stop=3 * transient.HOLD)
    result = spice.run(deck, tmp_path / "measure", files=[decks.BENCH, driver],
                       expect=["delay"], analyses=1)

    _, sequence, _ = transient.tran_deck(FAT, decks.condition_named("typ_1p20V_25C"),
                                         [params], load=load)
    assert sequence[:3] == [0, 4, 0]
    columns = decks.read_wrdata(tmp_path / "walk" / "walk.txt")
    arcs = transient.walk_delays(FAT, columns, sequence, 1.2, 1)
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
    items = [run.candidate(0, 2e-4, 3e-10, 20), run.candidate(1, 1e-4, 5e-10, 20),
             run.candidate(2, 3e-4, 4e-10, 20),
             # beaten on current and delay, but narrower: the least product
             run.candidate(3, 1.1e-4, 5.5e-10, 12)]
    front = run.pareto(items[::order])
    assert [item["index"] for item in front] == [3, 1, 0]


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
    path.write_text("time v(a)\n0 0\n1e-9 nan\n2e-9 1\n")
    with pytest.raises(StudyError, match="not finite"):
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


# ------------------------------------------------------------------------------
# three seeds, choice, stacks and references
# ------------------------------------------------------------------------------

def side(remaining, sigma):
    return {"remaining": remaining, "sigma": sigma, "mean": 0.25, "pair": ["011", "xio"],
            "condition": "fs_1p08V_25C"}


def spread(remaining, seed, failures=0):
    return {"samples": 30, "seeds": [seed], "conditions": ["fs_1p08V_25C"], "failures": failures,
            "sides": {("n1", "high"): side(remaining, 0.03), ("n1", "low"): side(0.2, 0.02)}}


def spreads(value=0.05):
    return {seed: spread(value, seed) for seed in decks.SEEDS}


@pytest.mark.parametrize("order", [1, -1])
def test_least_over_seeds_in_both_orders(order):
    values = [0.05, -0.01, 0.03][::order]
    least = dc.least_over_seeds({seed: spread(value, seed)
                                 for seed, value in zip(decks.SEEDS, values)})
    record = least["sides"][("n1", "high")]
    assert record["remaining"] == -0.01
    assert record["seed"] == decks.SEEDS[values.index(-0.01)]
    assert least["seeds"] == list(decks.SEEDS)


def test_least_over_seeds_sums_failures():
    runs = spreads()
    runs[decks.SEEDS[2]]["failures"] = 1
    assert dc.least_over_seeds(runs)["failures"] == 1


def test_missing_seed_fails():
    runs = spreads()
    del runs[decks.SEEDS[2]]
    with pytest.raises(StudyError, match=str(decks.SEEDS[2])):
        dc.least_over_seeds(runs)


def test_extra_seed_fails():
    runs = spreads()
    runs[1] = spread(-0.5, 1)
    with pytest.raises(StudyError, match="extra seed"):
        dc.least_over_seeds(runs)


@pytest.mark.parametrize("garble", [
    lambda record: record["sides"][("n1", "high")].update(remaining="0.05"),
    lambda record: record["sides"][("n1", "high")].update(remaining=float("nan")),
    lambda record: record["sides"][("n1", "high")].update(sigma=None),
    lambda record: record["sides"][("n1", "high")].pop("pair"),
    lambda record: record["sides"].pop(("n1", "low")),
    lambda record: record.pop("failures"),
    lambda record: record.update(failures=-1),
    lambda record: record.update(samples=29),
    # one seed's run filed under another
    lambda record: record.update(seeds=[decks.SEEDS[0]]),
])
def test_garbled_seed_fails(garble):
    runs = spreads()
    garble(runs[decks.SEEDS[1]])
    with pytest.raises(StudyError, match="seed"):
        dc.least_over_seeds(runs)


def result_of(cell, candidates, chosen=0, remaining=None):
    return {"cell": cell, "candidates": candidates, "chosen": chosen,
            "remaining": {chosen: remaining} if remaining else {},
            "table": {chosen: {"tt_1p20V_25C": {"worst": -0.1}}}}


@pytest.mark.parametrize("order", [1, -1])
def test_choice_takes_the_least_product_in_both_orders(order):
    stacked = result_of(decks.FAT_STACK, [run.candidate(3, 2e-4, 5e-10, 20)])
    extra = result_of(decks.FAT_EXTRA, [run.candidate(7, 2e-4, 3e-10, 34)])
    result, index, status = run.choose([stacked, extra][::order])
    assert (result["cell"], index, status) == (decks.FAT_STACK, 3, "implementable")
    # the width term alone turns the choice
    extra["candidates"] = [run.candidate(7, 2e-4, 3e-10, 33)]
    stacked["candidates"] = [run.candidate(3, 2e-4, 5e-10, 19)]
    assert run.choose([stacked, extra][::order])[0]["cell"] is decks.FAT_STACK
    extra["candidates"] = [run.candidate(7, 2e-4, 3e-10, 31)]
    stacked["candidates"] = [run.candidate(3, 2e-4, 5e-10, 19)]
    assert run.choose([stacked, extra][::order])[0]["cell"] is decks.FAT_EXTRA


@pytest.mark.parametrize("order", [1, -1])
def test_choice_without_an_implementable_sizing_keeps_the_closest(order):
    stacked = result_of(decks.FAT_STACK, [], 4, {("n1", "high"): -0.02, ("n2", "low"): 0.1})
    extra = result_of(decks.FAT_EXTRA, [], 9, {("n1", "high"): -0.05, ("n2", "low"): 0.1})
    result, index, status = run.choose([stacked, extra][::order])
    assert (result["cell"], index, status) == (decks.FAT_STACK, 4, "not implementable")
    # a sizing never sampled for mismatch ranks behind one that was, whatever its nominal margin
    stacked = result_of(decks.FAT_STACK, [], 4)
    stacked["table"][4]["tt_1p20V_25C"]["worst"] = 0.02
    result, index, status = run.choose([stacked, extra][::order])
    assert (result["cell"], index) == (decks.FAT_EXTRA, 9)


def chosen_any():
    return {"wn": 0.4, "wpc": 0.56, "we": 0.15, "le": 0.3, "wpw": 1.6, "ws": 1.2,
            "ratio": 1.5, "wq": 1.5, "wr": 2.0}


def test_cut_of_an_unknown_stack_fails():
    with pytest.raises(StudyError, match="xq"):
        decks.parameters(decks.FAT_STACK, chosen_any(), cut=("xq",))


def test_cut_stack_nodes_are_not_recorded():
    cell = decks.without(decks.FAT_EXTRA, ("pq", "xr"))
    assert "u1" not in cell.recorded and "f2" not in cell.recorded and "f3" not in cell.recorded
    assert "u2" in cell.recorded and "f1" in cell.recorded
    params = decks.parameters(decks.FAT_EXTRA, chosen_any(), cut=("pq", "xr"))
    assert (params["pq"], params["xr"], params["pr"], params["xq"], params["stack"]) == (
        0, 0, 1, 1, 1)


def test_stacked_devices_are_split_into_inverter_fingers():
    params = decks.parameters(decks.FAT_STACK, chosen_any())
    assert (params["fn"], params["fp"]) == (0.74, 1.12)
    columns = decks.columns(decks.FAT_STACK, dict(chosen_any(), wq=1.13, wr=1.12))
    fewer = decks.columns(decks.FAT_STACK, dict(chosen_any(), wq=1.12, wr=1.12))
    # three N1 stack devices each take a second finger just past 1.12 um
    assert columns["pmos"] - fewer["pmos"] == 3


def test_hazard_free_pairs():
    cell = decks.FAT_STACK
    assert transient.hazard_free(cell, "n1", "111", "011")
    assert transient.hazard_free(cell, "n1", "100", "000")
    # 101 to 011 passes 001, where N1 reads 1
    assert not transient.hazard_free(cell, "n1", "101", "011")
    assert not transient.hazard_free(cell, "n2", "001", "111")


def test_joining_pairs_turn_the_series_device_on():
    pairs = transient.joining_pairs(decks.FAT_STACK, "u1")
    assert len(pairs) == 16
    assert all(first & 4 and not second & 4 for first, second in pairs)
    pairs = transient.joining_pairs(decks.FAT_STACK, "u2")
    assert all(not decks.majority(*map(int, decks.bits(first, 3)))
               and decks.majority(*map(int, decks.bits(second, 3))) for first, second in pairs)


@pytest.mark.parametrize("order", [1, -1])
def test_excursion_takes_the_move_past_both_ends(order):
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    bump = [0.30, 0.42, 0.35, 0.05, 0.05][::order]
    # a node that must read 0 moving from 0.30 down to 0.05 with a bump to 0.42
    assert transient.excursion(times, bump, 0.0, 4.0, 0) == pytest.approx(0.12)
    falling = [0.30, 0.2, 0.1, 0.05, 0.05]
    assert transient.excursion(times, falling, 0.0, 4.0, 0) == 0.0
    dip = [1.08, 0.95, 1.08, 1.08, 1.08]
    assert transient.excursion(times, dip, 0.0, 4.0, 1) == pytest.approx(0.13)


def test_excursion_outside_the_waveform_fails():
    with pytest.raises(StudyError):
        transient.excursion([0.0, 1.0], [0.0, 0.1], 2.0, 3.0, 0)


def test_netlist_devices_of_a_garbled_netlist_fail(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell A Y VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos w=0.74u\n.ends\n")
    with pytest.raises(StudyError, match="without w= and l="):
        transient.netlist_devices(path)
    for count in ("m=2", "nf=2", "ng=x"):
        path.write_text(".subckt cell A Y VDD VSS\n"
                        f"X0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u {count}\n.ends\n")
        with pytest.raises(StudyError, match=count.split("=")[0]):
            transient.netlist_devices(path)
    path.write_text(".subckt cell A Y VDD VSS\nR0 Y A 1k\n.ends\n")
    with pytest.raises(StudyError, match="no MOS"):
        transient.netlist_devices(path)
    path.write_text(".subckt cell A Y VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n"
                    "X1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n.ends\n")
    assert transient.netlist_devices(path) == [("sg13_lv_nmos", 0.74, 0.13),
                                               ("sg13_lv_pmos", 1.12, 0.13)]


def test_kit_cell_width_in_sites():
    assert transient.lef_sites("sg13g2_xor2_1") == 8
    assert transient.lef_sites("muthra_fa_1") == 17
    with pytest.raises(StudyError, match="no SIZE"):
        transient.lef_sites("sg13g2_nokit_1")


# ------------------------------------------------------------------------------
# the study's comparison of built outputs with the committed ones
# ------------------------------------------------------------------------------

@pytest.fixture
def outputs(tmp_path, monkeypatch):
    """Built and committed copies of the committed study outputs, in tmp_path."""
    built, committed = {}, {}
    for key, path in run.COMMITTED.items():
        for side, table in (("built", built), ("committed", committed)):
            copy = tmp_path / side / f"{key}{path.suffix}"
            copy.parent.mkdir(exist_ok=True)
            copy.write_text(path.read_text())
            table[key] = copy
    monkeypatch.setattr(run, "BUILT", built)
    monkeypatch.setattr(run, "COMMITTED", committed)
    monkeypatch.setattr(run, "ROOT", tmp_path)
    return built, committed


def test_compare_passes_equal_outputs(outputs):
    assert run.compare() == []


def test_compare_finds_a_changed_margin(outputs):
    built, _ = outputs
    changed = json.loads(built["report"].read_text())
    side = changed["cells"][FAT.key]["mismatch"]["sides"]["n2.high"]
    side["remaining"] += 1e-3
    built["report"].write_text(json.dumps(changed))
    faults = run.compare()
    assert len(faults) == 1
    assert faults[0].startswith(f"report /cells/{FAT.key}/mismatch/sides/n2.high/remaining: ")


def test_compare_finds_a_missing_sizing(outputs):
    built, _ = outputs
    built["muthra_fat_1"].unlink()
    assert run.compare() == [f"{built['muthra_fat_1']} not built"]


def test_compare_fails_a_committed_report_without_its_tables(outputs):
    # a committed report of another layout, with no cell records, is a fault and not a crash
    built, committed = outputs
    for path in (built["report"], committed["report"]):
        changed = json.loads(path.read_text())
        del changed["cells"]
        path.write_text(json.dumps(changed))
    assert any("gives no tables" in fault for fault in run.compare())


def test_compare_fails_a_garbled_report(outputs):
    _, committed = outputs
    committed["report"].write_text("{ not json")
    assert any(fault.startswith("report:") for fault in run.compare())
