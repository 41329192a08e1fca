# ------------------------------------------------------------------------------
# tests/test_margin_bench.py   the margin bench's deck, reader, figures and draw
# ------------------------------------------------------------------------------

import json
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from muthra import char, check_leakage, mc, spice
from muthra import margin_bench as mb

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
EXTRACTED = ROOT / "build" / "extracted"
SCRIPT = ROOT / "benches" / "margin.py"
LIBERTY = ROOT / "lib" / "muthra_typ_1p20V_25C.lib"

sys.path.insert(0, str(ROOT / "benches"))
import margin as bench  # noqa: E402

SUPPLY = 1.2
CELL = mb.FAT

# Node levels of muthra_fat_1 in each state (A B CI), near the extracted
# cell's at tt: N1 reads !maj, N2 reads !parity.
N1 = {"000": 1.2, "001": 0.96, "010": 0.96, "011": 0.15, "100": 1.2, "101": 0.04,
      "110": 0.04, "111": 0.02}
N2 = {"000": 1.2, "001": 0.04, "010": 0.04, "011": 0.91, "100": 0.04, "101": 0.91,
      "110": 0.91, "111": 0.21}
SWITCH = {"co": 0.605, "xdut.q": 0.603, "s": 0.605}


# ------------------------------------------------------------------------------
# Synthetic run files, written as the deck's wrdata writes them
# ------------------------------------------------------------------------------

def _out(cell, name, state):
    return SUPPLY * cell.expected(cell.outputs[name], state)


def write_run(folder, n1=N1, n2=N2, switch=SWITCH, degrade=0.002, outputs=None,
              drop_point=None, garble=None, trip_at=0.5, off_input=None):
    """Files of one run; degraded mixes move each node 2 mV towards its threshold."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    names = ["v(vdd)", "v(a)", "v(b)", "v(ci)", "v(xdut.n1)", "v(xdut.n2)", "v(co)", "v(s)", "i(vdd)"]
    rows = []
    for st, state, mix in mb.level_points(CELL):
        if st == drop_point:
            continue
        shift = degrade * mix.count("1")
        nodes = []
        for levels, node in ((n1, "n1"), (n2, "n2")):
            one = CELL.expected(CELL.nodes[node], state)
            nodes.append(levels[state] - shift if one else levels[state] + shift)
        outs = dict((name, _out(CELL, name, state)) for name in CELL.outputs)
        if outputs:
            outs.update(outputs.get(state, {}))
        inputs = [mb.input_level(int(bit), int(degraded), SUPPLY) for bit, degraded in zip(state, mix)]
        if st == off_input:
            inputs[0] += 0.001
        rows.append([st, SUPPLY, *inputs, *nodes, outs["CO"], outs["S"], -1e-4])
    for start, swept, side in mb.trip_segments(CELL):
        for step in range(mb.TRIP_POINTS + 1):
            level = SUPPLY * step / mb.TRIP_POINTS
            bits = {name: int(bit) for name, bit in zip(
                [n for n in CELL.inputs if n != swept], side)}
            bits[swept] = int(level > trip_at * SUPPLY)
            state = "".join(str(bits[name]) for name in CELL.inputs)
            inputs = [level if name == swept else SUPPLY * bits[name] for name in CELL.inputs]
            rows.append([start + step, SUPPLY, *inputs, N1[state], N2[state],
                         _out(CELL, "CO", state), _out(CELL, "S", state), -1e-4])
    lines = [" ".join(["v-sweep", *names])]
    lines += [" ".join(f"{value:.7e}" for value in row) for row in rows]
    if garble:
        lines[garble] = lines[garble].replace("e", "x", 1)
    (folder / mb.LEVELS).write_text("\n".join(lines) + "\n")

    for state in CELL.sweep_states():
        forced = [SUPPLY * (mb.SWITCH_FROM + i * mb.SWITCH_STEP)
                  for i in range(round((mb.SWITCH_TO - mb.SWITCH_FROM) / mb.SWITCH_STEP) + 1)]
        lines = ["v-sweep v(frc) v(co) v(xdut.q) v(s)"]
        for index, value in enumerate(forced):
            # A steep inverter: its output equals its input at the switching point.
            outs = [max(0.0, min(SUPPLY, value + 20 * (switch[net] - value)))
                    for net in ("co", "xdut.q", "s")]
            lines.append(" ".join(f"{v:.7e}" for v in [value / SUPPLY, value, *outs]))
        (folder / mb.switch_file(state)).write_text("\n".join(lines) + "\n")
    return folder


def figures_of(folder):
    return mb.figures(CELL, mb.read_run(CELL, folder))


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_committed_deck_equals_its_generator():
    assert (ROOT / "benches" / "margin.sp").read_text() == mb.deck(mb.FAT)


def test_deck_drives_every_state_and_mix():
    points = mb.level_points(CELL)
    assert len(points) == 64
    assert len({(state, mix) for _, state, mix in points}) == 64
    corners = mb.input_corners(CELL)
    # state 101, mix 010: A at VDD, B at D0, CI at VDD
    st = next(st for st, state, mix in points if state == "101" and mix == "010")
    found = {name: dict(corners[name])[st] for name in CELL.inputs}
    assert found == {"A": "{vdd}", "B": "{d0}", "CI": "{vdd}"}


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_margins_of_a_plain_run(tmp_path):
    got = figures_of(write_run(tmp_path))
    assert got["n1_high_mv"] == pytest.approx((0.96 - 0.605) * 1000, abs=0.05)
    assert got["n1_low_mv"] == pytest.approx((0.603 - 0.15) * 1000, abs=0.05)
    assert got["n2_high_mv"] == pytest.approx((0.91 - 0.605) * 1000, abs=0.05)
    assert got["n2_low_mv"] == pytest.approx((0.605 - 0.21) * 1000, abs=0.05)
    # the gap is the node's own: its two readers switch 2 mV apart
    assert got["n1_gap_mv"] == pytest.approx((0.96 - 0.15) * 1000, abs=0.05)
    assert got["n1_gap_mv"] == pytest.approx(got["n1_high_mv"] + got["n1_low_mv"] + 2, abs=0.05)
    # the worst mix of state 001 has all three inputs degraded: 6 mV
    assert got["n1_high_deg_mv"] == pytest.approx(got["n1_high_mv"] - 6, abs=0.05)
    assert got["reads_right"] == 1
    assert got["current_max_ua"] == pytest.approx(100)
    assert got["power_mean_uw"] == pytest.approx(120)
    assert got["trip_low_mv"] == pytest.approx(600, abs=10)


def test_a_one_just_below_the_switching_point(tmp_path):
    n1 = dict(N1, **{"010": 0.604})
    got = figures_of(write_run(tmp_path, n1=n1))
    assert -1.1 < got["n1_high_mv"] < 0


def test_a_zero_just_above_the_switching_point(tmp_path):
    n2 = dict(N2, **{"111": 0.6055})
    got = figures_of(write_run(tmp_path, n2=n2))
    assert -1.1 < got["n2_low_mv"] < 0


@pytest.mark.parametrize("low, high", [(0.90, 0.95), (0.95, 0.90)])
def test_the_lowest_one_is_taken_in_either_order(tmp_path, low, high):
    n1 = dict(N1, **{"001": low, "010": high})
    got = figures_of(write_run(tmp_path, n1=n1))
    assert got["n1_high_mv"] == pytest.approx((0.90 - 0.605) * 1000, abs=0.05)


@pytest.mark.parametrize("first, second", [(0.15, 0.25), (0.25, 0.15)])
def test_the_highest_zero_is_taken_in_either_order(tmp_path, first, second):
    n1 = dict(N1, **{"011": first, "101": second})
    got = figures_of(write_run(tmp_path, n1=n1))
    assert got["n1_low_mv"] == pytest.approx((0.603 - 0.25) * 1000, abs=0.05)


@pytest.mark.parametrize("co, q", [(0.59, 0.62), (0.62, 0.59)])
def test_the_readers_on_each_side_are_taken_in_either_order(tmp_path, co, q):
    got = figures_of(write_run(tmp_path, switch=dict(SWITCH, co=co, **{"xdut.q": q})))
    assert got["n1_high_mv"] == pytest.approx((0.96 - 0.62) * 1000, abs=0.05)
    assert got["n1_low_mv"] == pytest.approx((0.59 - 0.15) * 1000, abs=0.05)


def test_a_reader_that_never_switches_fails(tmp_path):
    # switching point outside the swept 0.3 to 0.7 of VDD
    with pytest.raises(mb.BenchError, match="does not switch"):
        figures_of(write_run(tmp_path, switch=dict(SWITCH, s=0.95)))


def test_a_switching_point_outside_the_supply_fails(tmp_path):
    folder = write_run(tmp_path)
    run = mb.read_run(CELL, folder)
    run["switches"]["n1"]["co_000"] = 1.3
    with pytest.raises(mb.BenchError, match="outside 0 to"):
        mb.figures(CELL, run)


def test_a_missing_state_fails(tmp_path):
    st = mb.state_point(CELL, "011")
    with pytest.raises(mb.BenchError, match=f"no sweep point at {st}"):
        figures_of(write_run(tmp_path, drop_point=st))


def test_an_input_off_its_level_fails(tmp_path):
    st = next(st for st, state, mix in mb.level_points(CELL) if state == "100" and mix == "100")
    with pytest.raises(mb.BenchError, match="input A at 1.191"):
        figures_of(write_run(tmp_path, off_input=st))


def test_closure_and_output_rows_hold_the_degraded_levels():
    config = tomllib.loads((ROOT / "signoff" / "muthra.toml").read_text())
    limits = {row["figure"]: row["max"] for row in config["spec"] if "max" in row}
    for name in ("co_zero_mv", "s_zero_mv", "closure_zero_mv"):
        assert limits[f"margin.{name}"] == pytest.approx(mb.D0 * 1000)
    for name in ("co_one_mv", "s_one_mv", "closure_one_mv"):
        assert limits[f"margin.{name}"] == pytest.approx(mb.D1 * 1000)


def test_a_garbled_number_fails(tmp_path):
    with pytest.raises(mb.BenchError, match="garbled"):
        figures_of(write_run(tmp_path, garble=5))


@pytest.mark.parametrize("name", [mb.LEVELS, mb.switch_file("000")])
def test_a_missing_file_fails(tmp_path, name):
    folder = write_run(tmp_path)
    (folder / name).unlink()
    with pytest.raises(mb.BenchError):
        figures_of(folder)


def test_a_truncated_file_fails(tmp_path):
    folder = write_run(tmp_path)
    path = folder / mb.LEVELS
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:40]) + "\n")
    with pytest.raises(mb.BenchError):
        figures_of(folder)


def test_an_output_wrong_in_one_state_does_not_read_right(tmp_path):
    got = figures_of(write_run(tmp_path, outputs={"011": {"S": 0.6}}))
    assert got["reads_right"] == 0
    assert got["s_zero_mv"] == pytest.approx(600)


def test_post_without_its_folder_fails(tmp_path):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    done = subprocess.run([sys.executable, str(SCRIPT), "post"], env=env, capture_output=True, text=True)
    assert done.returncode != 0 and "SIGNOFF_DIR" in done.stderr


def test_post_prints_the_figures(tmp_path):
    folder = write_run(tmp_path)
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, str(SCRIPT), "post"], env=env, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert float(printed["n1_high_mv"]) == pytest.approx(355, abs=0.05)


def test_post_of_a_garbled_run_fails(tmp_path):
    folder = write_run(tmp_path, garble=3)
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, str(SCRIPT), "post"], env=env, capture_output=True, text=True)
    assert done.returncode != 0 and "garbled" in done.stderr


# ------------------------------------------------------------------------------
# The bench against a second deck written by hand, and against the Liberty
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    corner = char.corners()["typ_1p20V_25C"]
    folder = tmp_path_factory.mktemp("margin_typ")
    values, _ = bench.run(CELL, corner, folder)
    return values


@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    netlist = EXTRACTED / "muthra_fat_1.spice"
    folder = tmp_path_factory.mktemp("margin_hand")
    result = spice.run(CASES.joinpath("margin_hand.sp"), folder, files=[netlist],
                       expect=["hand_n1_level", "hand_current_ua", "hand_co", "hand_s", "hand_vm_co",
                               "hand_trip_a"],
                       analyses=4)
    return result.figures


def test_high_margin_of_n1_against_the_hand_deck(typical, hand):
    # The bench's lowest 1 of N1 is state 001 (tied with 010), and of the
    # two readers of N1 the CO inverter switches higher.
    assert typical["vm_co_000_v"] > typical["vm_q_000_v"]
    by_hand = (hand["hand_n1_level"] - hand["hand_vm_co"]) * 1000
    assert typical["n1_high_mv"] == pytest.approx(by_hand, abs=0.5)


def test_state_current_against_the_hand_deck(typical, hand):
    assert typical["i_001_ua"] == pytest.approx(hand["hand_current_ua"], rel=0.001)


def test_output_levels_against_the_hand_deck(typical, hand):
    assert typical["co_at_001_v"] == pytest.approx(hand["hand_co"], abs=1e-6)
    assert typical["s_at_001_v"] == pytest.approx(hand["hand_s"], abs=1e-6)
    # the rows take the highest 0 and the lowest 1 over all states
    assert typical["co_zero_mv"] >= hand["hand_co"] * 1000
    assert typical["s_one_mv"] >= (SUPPLY - hand["hand_s"]) * 1000


def test_trip_level_of_a_against_the_hand_deck(typical, hand):
    # the bench samples A every 10 mV; the hand deck every 1 mV
    assert typical["trip_low_mv"] == pytest.approx(hand["hand_trip_a"] * 1000, abs=5)


def test_state_currents_against_the_liberty(typical):
    """Every state's current times VDD against the characteriser's leakage, a second simulation."""
    library = check_leakage.read_library(LIBERTY)
    states = {when: value * library.unit for when, value, _ in library.cells["muthra_fat_1"].states}
    assert len(states) == 8
    for state in CELL.states():
        when = "&".join(name if bit == "1" else f"!{name}" for name, bit in zip(CELL.inputs, state))
        assert states[when] == pytest.approx(typical[f"i_{state}_ua"] * 1e-6 * SUPPLY, rel=0.01, abs=1e-12)


# ------------------------------------------------------------------------------
# The draw
# ------------------------------------------------------------------------------

def sample(tmp_path, seed, **kwargs):
    folder = write_run(tmp_path / f"s{seed}", **kwargs)
    return figures_of(folder)


def test_one_wrong_output_in_one_state_fails_the_sample(tmp_path):
    samples = {seed: sample(tmp_path, seed) for seed in mc.seeds(4)}
    samples[3] = sample(tmp_path, 33, outputs={"110": {"CO": 0.5}})
    record = mc.corner_report(samples, 4)
    assert record["passes"] == 3 and record["failing_seeds"] == [3]


def test_a_missing_sample_fails_the_draw(tmp_path):
    samples = {seed: sample(tmp_path, seed) for seed in mc.seeds(4)}
    del samples[2]
    with pytest.raises(mc.McError, match="missing"):
        mc.corner_report(samples, 4)


def test_a_sample_without_its_figure_fails(tmp_path):
    samples = {seed: sample(tmp_path, seed) for seed in mc.seeds(3)}
    del samples[1]["reads_right"]
    with pytest.raises(mc.McError):
        mc.corner_report(samples, 3)


def test_yield_bound_of_300_of_300():
    assert mc.yield_lower_bound(300, 300) == pytest.approx(0.05 ** (1 / 300), abs=1e-6)
    assert mc.yield_lower_bound(300, 300) > 0.990
    assert mc.yield_lower_bound(299, 300) < mc.yield_lower_bound(300, 300)


def test_implied_failure_of_five_sigma():
    assert mc.normal_tail(5) == pytest.approx(2.8665e-7, rel=1e-3)
    record = mc.spread([90.0, 110.0])
    assert record["mean_over_sigma"] == pytest.approx(100 / 14.1421356, rel=1e-6)


def test_reduced_draw_report_form(tmp_path):
    """CI's draw of 10 samples: the report's form, not its yield."""
    out = tmp_path / "mc"
    done = subprocess.run([sys.executable, str(SCRIPT), "mc", "--samples", "10", "--jobs", "2",
                           "--out", str(out)], capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2"))
    assert done.returncode == 0, done.stderr
    assert "mc: 20 of 20 runs done" in done.stdout
    report = json.loads((out / "report.json").read_text())
    assert report["samples"] == 10 and report["target_met"] is None
    assert set(report["corners"]) == set(bench.MC_CORNERS)
    for record in report["corners"].values():
        assert record["samples"] == 10 and 0 <= record["passes"] <= 10
        assert set(record["margins"]) == set(mc.MARGINS)
        assert set(record["closure"]) == set(mc.CLOSURE)
        for spread in record["margins"].values():
            assert spread["sigma"] > 0 and spread["least"] <= spread["mean"] <= spread["greatest"]
    text = (out / "report.rst").read_text()
    assert text.startswith(".. Generated by") and "fs_1p08V_25C" in text
