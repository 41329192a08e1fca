# ------------------------------------------------------------------------------
# tests/test_char.py   characteriser: side states, decks, reading runs
# ------------------------------------------------------------------------------

import pytest

from muthra import char, logic, spice

MAJ3 = char.Cell("maj3", ("X", "A", "B", "C", "VDD", "VSS"), ("A", "B", "C"),
                 {"X": "(A&B) | (A&C) | (B&C)"}, "maj3", False)
FA = char.Cell("fa", ("S", "CO", "A", "B", "CI", "VDD", "VSS"), ("A", "B", "CI"),
               {"S": "A ^ B ^ CI", "CO": "(A&B) | (A&CI) | (B&CI)"}, "fa", False)


# side-state grouping

def test_slower_state_is_taken_in_either_order():
    slow, fast = [0.120, 1.500], [0.100, 1.000]
    for screened in ({"B=0": slow, "B=1": fast}, {"B=1": fast, "B=0": slow}):
        groups = char.group(screened)
        assert groups == [("B=0", ["B=0"]), ("B=1", ["B=1"])]


def test_faster_table_carries_the_other_when():
    screened = {"B=0 C=1": [0.100, 1.000], "B=1 C=0": [0.130, 1.400]}
    groups = char.group(screened)
    assert groups[0] == ("B=1 C=0", ["B=1 C=0"])
    assert groups[1] == ("B=0 C=1", ["B=0 C=1"])
    whens = [logic.when([{"B": int(k[2]), "C": int(k[6])} for k in members]) for _, members in groups]
    assert whens == ["B&!C", "!B&C"]


def test_states_within_the_arcs_limit_share_one_table():
    screened = {"B=0": [0.1000, 1.000], "B=1": [0.1015, 0.960]}
    assert char.group(screened) == [("B=0", ["B=0", "B=1"])]


def test_share_limit_is_five_percent_or_two_ps():
    # 5 % of 1 ns is 50 ps; 2 ps governs below 40 ps
    assert char.within(0.9501, 1.000)
    assert not char.within(0.9499, 1.000)
    assert char.within(0.0181, 0.020)
    assert not char.within(0.0179, 0.020)


def test_one_point_past_the_limit_splits_the_group():
    screened = {"B=0": [0.100, 1.000], "B=1": [0.100, 0.9499]}
    assert len(char.group(screened)) == 2


def test_grouping_refuses_bad_delays():
    with pytest.raises(char.CharError):
        char.group({})
    with pytest.raises(char.CharError):
        char.group({"B=0": [0.1], "B=1": [0.1, 0.2]})
    with pytest.raises(char.CharError):
        char.group({"B=0": []})
    with pytest.raises(char.CharError, match="not a number"):
        char.group({"B=0": [0.1, float("nan")]})
    with pytest.raises(char.CharError, match="not a number"):
        char.group({"B=0": [0.1, "0.2"]})


def test_negative_delays_group_by_their_distance():
    # 5 % of a -0.1 ns delay is 5 ps, in either order of the two states
    for first, second in (("B=0", "B=1"), ("B=1", "B=0")):
        close = {first: [-0.100, 1.000], second: [-0.1049, 1.000]}
        assert char.group(close) == [(first, [first, second])]
        apart = {first: [-0.100, 1.000], second: [-0.1051, 1.000]}
        assert len(char.group(apart)) == 2


# sensitising side states

def test_majority_sides_are_the_unequal_pairs():
    found = char.sides(MAJ3, "A")
    assert [side for side, _ in found] == [{"B": 0, "C": 1}, {"B": 1, "C": 0}]
    assert all(senses == {"X": 1} for _, senses in found)


def test_adder_sum_sense_follows_parity():
    senses = {logic.key(side): found for side, found in char.sides(FA, "CI")}
    assert senses["A=0 B=0"] == {"S": 1, "CO": 0}
    assert senses["A=0 B=1"] == {"S": -1, "CO": 1}
    assert senses["A=1 B=1"] == {"S": 1, "CO": 0}


def test_edges_of_each_window():
    assert char.edge(1, 1) == "rise" and char.edge(1, 2) == "fall"
    assert char.edge(-1, 1) == "fall" and char.edge(-1, 2) == "rise"


# grid timing

def test_step_limit_is_one_value_under_truncation_control():
    # the step is set by the truncation error control within the limit, at every point
    for slew in (char.SLEWS[0], char.SLEWS[-1]):
        for load in (char.LOADS[0], char.LOADS[-1]):
            _, _, _, step = char.timing(slew, load)
            assert step == char.STEP_NS
    _, _, _, step = char.timing(char.SLEWS[-1], char.LOADS[-1], fine=True)
    assert step == char.FINE_STEP_NS


def test_arc_deck_sets_the_charge_tolerance_below_a_femtofarads_charge():
    deck, _ = char.arc_deck(FA, TYP, "A", {"B": 0, "CI": 1}, [(0, 0)], "fa.spice", loaded="S")
    options = [line for line in deck.splitlines() if line.startswith(".option")]
    assert options == [char.ACCURACY]
    chgtol = float(char.ACCURACY.split("chgtol=")[1].split()[0])
    # 1 fF at 1 mV holds 1e-18 C, a hundred times the tolerance; the default 1e-14 C
    # is ten times what 1 fF holds at VDD
    assert chgtol * 100 <= 1e-15 * 1e-3 * (1 + 1e-9)
    assert deck.index(char.ACCURACY) < deck.index(".control")


def test_ramp_is_the_slew_over_sixty_percent():
    ramp, window, stop, _ = char.timing(0.06, 0.0, rate=10.0)
    assert ramp == pytest.approx(0.1)
    assert window == pytest.approx(0.1 + char.SETTLE_NS)
    assert stop > char.START_NS + 2 * window


# budget

def test_budget_fails_one_transient_past_the_cap():
    budget = char.Budget(cap=10)
    budget.claim("typ", 6)
    budget.claim("typ", 4)
    with pytest.raises(char.CharError, match="above the cap"):
        budget.claim("typ", 1)
    budget.claim("slow", 10)


# reading runs

def _figures(points, values):
    figures = {}
    for index, _ in enumerate(points):
        tag = f"p{index}"
        figures.update({f"{tag}_e1": -1e-14, f"{tag}_e2": -2e-14, f"{tag}_q1": -6e-15, f"{tag}_q2": 6e-15})
        for window, level in ((1, 1.2), (2, 0.0)):
            figures[f"{tag}_x_w{window}_end"] = level
            figures[f"{tag}_x_w{window}_delay"] = values["delay"]
            figures[f"{tag}_x_w{window}_slew"] = values["slew"]
    return figures


LEAK = {logic.key(state): 1e-10 for state in logic.states(("A", "B", "C"))}
TYP = char.Corner("typ", "tt", 1.2, 25)


def test_read_arc_converts_units():
    points = [(0, 0)]
    records = char.read_arc(MAJ3, TYP, "A", {"B": 0, "C": 1}, points,
                            _figures(points, {"delay": 80e-12, "slew": 20e-12}), LEAK)
    record = records["0,0"]
    assert record["outputs"]["X"]["rise"]["delay"] == pytest.approx(0.080)
    assert record["charge"]["rise"] == pytest.approx(0.006)
    # supply energy less the load's C V^2 and the static power over the window
    _, window, _, _ = char.timing(char.SLEWS[0], char.LOADS[0])
    expected = 1e-14 * 1.2 * 1e12 - 0.001 * 1.44 - 1e-10 * window * 1e-9 * 1e12
    assert record["outputs"]["X"]["rise"]["energy"] == pytest.approx(expected)


def test_static_power_splits_at_the_input_crossing():
    # A threshold cell's states differ by hundreds of uW, so the split point matters
    points = [(0, 0)]
    side = {"B": 0, "C": 1}
    low = logic.key({"A": 0, **side})
    high = logic.key({"A": 1, **side})
    ramp, window, _, _ = char.timing(char.SLEWS[0], char.LOADS[0])
    delay = 0.080
    crossing = ramp * char.THRESHOLD
    for before, after in ((1e-4, 3e-4), (3e-4, 1e-4)):
        leak = {**LEAK, low: before, high: after}
        record = char.read_arc(MAJ3, TYP, "A", side, points,
                               _figures(points, {"delay": delay * 1e-9, "slew": 20e-12}), leak)["0,0"]
        rising = 1e-14 * 1.2 * 1e12 - 0.001 * 1.44 - (before * crossing + after * (window - crossing)) * 1e3
        falling = 2e-14 * 1.2 * 1e12 - (after * crossing + before * (window - crossing)) * 1e3
        assert record["outputs"]["X"]["rise"]["energy"] == pytest.approx(rising)
        assert record["outputs"]["X"]["fall"]["energy"] == pytest.approx(falling)


def test_output_left_short_of_its_rail_fails():
    points = [(0, 0)]
    figures = _figures(points, {"delay": 80e-12, "slew": 20e-12})
    figures["p0_x_w1_end"] = 1.2 * (1 - char.RAIL) - 0.01
    with pytest.raises(char.CharError, match="ends at"):
        char.read_arc(MAJ3, TYP, "A", {"B": 0, "C": 1}, points, figures, LEAK)


def test_delay_outside_the_window_fails():
    points = [(0, 0)]
    with pytest.raises(char.CharError, match="outside"):
        char.read_arc(MAJ3, TYP, "A", {"B": 0, "C": 1}, points,
                      _figures(points, {"delay": 5e-9, "slew": 20e-12}), LEAK)


def test_output_ahead_of_a_slow_input_is_read_until_the_ramp_start():
    # a threshold cell switches before a 2.5 ns input reaches half VDD
    threshold = char.Cell(MAJ3.name, MAJ3.ports, MAJ3.inputs, MAJ3.functions, MAJ3.footprint, True)
    last = len(char.SLEWS) - 1
    points = [(last, 0)]
    ramp, _, _, _ = char.timing(char.SLEWS[last], char.LOADS[0])
    earliest = -ramp * char.THRESHOLD
    records = char.read_arc(threshold, TYP, "A", {"B": 0, "C": 1}, points,
                            _figures(points, {"delay": (earliest + 0.001) * 1e-9, "slew": 0.5e-9}), LEAK)
    assert records[f"{last},0"]["outputs"]["X"]["rise"]["delay"] == pytest.approx(earliest + 0.001)
    with pytest.raises(char.CharError, match="outside"):
        char.read_arc(threshold, TYP, "A", {"B": 0, "C": 1}, points,
                      _figures(points, {"delay": (earliest - 0.001) * 1e-9, "slew": 0.5e-9}), LEAK)


def test_static_cell_output_ahead_of_its_input_fails():
    points = [(len(char.SLEWS) - 1, 0)]
    with pytest.raises(char.CharError, match="outside"):
        char.read_arc(MAJ3, TYP, "A", {"B": 0, "C": 1}, points,
                      _figures(points, {"delay": -0.001e-9, "slew": 0.5e-9}), LEAK)


def test_negative_slew_fails():
    points = [(0, 0)]
    with pytest.raises(char.CharError, match="outside"):
        char.read_arc(MAJ3, TYP, "A", {"B": 0, "C": 1}, points,
                      _figures(points, {"delay": 80e-12, "slew": -1e-12}), LEAK)


def test_missing_measure_fails():
    points = [(0, 0)]
    figures = _figures(points, {"delay": 80e-12, "slew": 20e-12})
    del figures["p0_x_w2_slew"]
    with pytest.raises(char.CharError, match="p0_x_w2_slew"):
        char.read_arc(MAJ3, TYP, "A", {"B": 0, "C": 1}, points, figures, LEAK)


def test_garbled_measure_line_fails():
    with pytest.raises(spice.SpiceError, match="garbled"):
        spice.parse("p0_x_w1_delay      =  1.2e-10x targ= 3e-10\n")


def test_arc_deck_measures_both_windows_of_every_output():
    deck, expect = char.arc_deck(FA, TYP, "A", {"B": 0, "CI": 1}, [(0, 0), (len(char.SLEWS) - 1, len(char.LOADS) - 1)], "fa.spice")
    assert "alterparam load=0.3p" in deck and deck.count("reset") == 2
    for output in ("s", "co"):
        for window in (1, 2):
            assert f"p1_{output}_w{window}_delay" in expect
    assert "xdut s co a b ci vdd 0 fa" in deck


# runs on the extracted netlist

def test_output_that_never_crosses_half_fails(tmp_path, extracted):
    # a majority cell described as a buffer of A: with B = C = 0 the real X stays low
    wrong = char.Cell("muthra_maj3_1", MAJ3.ports, MAJ3.inputs, {"X": "A | (B&C)"}, "maj3", False)
    leak = {key: 0.0 for key in LEAK}
    with pytest.raises((char.CharError, spice.SpiceError)):
        char.run_arc(wrong, TYP, "A", {"B": 0, "C": 0}, [(0, 0)], tmp_path / "arc", leak)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(char.CharError, match="not extracted"):
        char.netlist_of("muthra_maj3_1", extracted=tmp_path)


@pytest.fixture
def extracted():
    path = char.EXTRACTED / "muthra_maj3_1.spice"
    if not path.is_file():
        pytest.fail(f"{path} missing: run make library first")
    return path


# cell descriptions

def describe(tmp_path, text):
    folder = tmp_path / "cells" / "muthra_maj3_1"
    folder.mkdir(parents=True)
    (folder / "cell.toml").write_text(text)
    return char.cell("muthra_maj3_1", cells_dir=tmp_path / "cells")


FUNCTION = '[function]\nX = "(A&B) | (A&C) | (B&C)"\n'


def test_threshold_family_is_dont_use(tmp_path):
    found = describe(tmp_path, 'family = "threshold"\nfootprint = "maj3"\n' + FUNCTION)
    assert found.dont_use and found.inputs == ("A", "B", "C")


def test_static_family_is_usable(tmp_path):
    assert not describe(tmp_path, 'family = "static"\nfootprint = "maj3"\n' + FUNCTION).dont_use


@pytest.mark.parametrize("text, message", [
    ('footprint = "maj3"\n' + FUNCTION, "family"),
    ('family = "dynamic"\nfootprint = "maj3"\n' + FUNCTION, "family"),
    ('family = "static"\n' + FUNCTION, "footprint"),
    ('family = "static"\nfootprint = "maj3"\n[function]\nX = "A & D"\n', "not an input"),
    ('family = "static"\nfootprint = "maj3"\n[function]\nX = "A & (B"\n', "parenthesis|ends early"),
    ('family = "static"\nfootprint = "maj3\n', "cell.toml"),
])
def test_incomplete_or_garbled_description_fails(tmp_path, text, message):
    with pytest.raises((char.CharError, logic.LogicError), match=message):
        describe(tmp_path, text)


INDEX = """
[[index]]
pin    = "A"
state  = "B=0 C=1"
output = "X"
slews  = [1.6, 0.9]
loads  = [0.012]
"""


def test_index_entry_adds_points_to_its_run_only(tmp_path):
    found = describe(tmp_path, 'family = "static"\nfootprint = "maj3"\n' + FUNCTION + INDEX)
    slews, loads = char.axes(found)
    assert slews == tuple(sorted(char.SLEWS + (0.9, 1.6))) and loads == tuple(sorted(char.LOADS + (0.012,)))
    rows, columns = char.run_axes(found, "A", {"B": 0, "C": 1}, "X")
    assert [slews[i] for i in rows] == list(slews) and [loads[j] for j in columns] == list(loads)
    rows, columns = char.run_axes(found, "A", {"B": 1, "C": 0}, "X")
    assert [slews[i] for i in rows] == list(char.SLEWS) and [loads[j] for j in columns] == list(char.LOADS)
    assert [(slews[i], loads[j]) for i, j in char.base_points(found)] == [
        (slew, load) for slew in char.SLEWS for load in char.LOADS]


@pytest.mark.parametrize("old, new, message", [
    ('output = "X"\n', 'output = "X"\nwhen = "B"\n', "exactly"),
    ('pin    = "A"', 'pin    = "D"', "no such input"),
    ('state  = "B=0 C=1"', 'state  = "B=1 C=1"', "does not sensitise"),
    ("[1.6, 0.9]", "[1.6, 3.0]", "not a new point"),
    ("[1.6, 0.9]", "[1.6, 0.16]", "not a new point"),
    ("[1.6, 0.9]", "[1.6, 1.6]", "not a new point"),
    ("[0.012]", '["12f"]', "lists of numbers"),
    (INDEX, INDEX + INDEX, "given twice"),
])
def test_garbled_index_entry_fails(tmp_path, old, new, message):
    with pytest.raises(char.CharError, match=message):
        describe(tmp_path, 'family = "static"\nfootprint = "maj3"\n' + FUNCTION + INDEX.replace(old, new))


def test_loaded_output_is_timed_and_the_other_carries_the_least_load():
    deck, expect = char.arc_deck(FA, TYP, "A", {"B": 0, "CI": 1}, [(0, 0)], "fa.spice", loaded="S")
    assert "cls s 0 {load}" in deck
    assert f"clco co 0 {char.LOADS[0]}p" in deck
    assert "p0_s_w1_delay" in expect and "p0_co_w1_delay" not in expect
    # the other output's end level is still judged
    assert "p0_co_w1_end" in expect


def test_energy_of_a_window_that_switches_two_outputs_is_split():
    points = [(0, 1)]
    figures = {"p0_e1": -3e-14, "p0_e2": -1e-14, "p0_q1": -6e-15, "p0_q2": 6e-15,
               "p0_s_w1_end": 0.0, "p0_s_w2_end": 1.2, "p0_co_w1_end": 1.2, "p0_co_w2_end": 0.0,
               "p0_s_w1_delay": 1e-10, "p0_s_w2_delay": 1e-10, "p0_s_w1_slew": 5e-11, "p0_s_w2_slew": 5e-11}
    leak = {logic.key(state): 0.0 for state in logic.states(("A", "B", "CI"))}
    records = char.read_arc(FA, TYP, "A", {"B": 0, "CI": 1}, points, figures, leak, loaded="S")
    outputs = records["0,1"]["outputs"]
    assert set(outputs) == {"S"}
    # window 1: S falls and CO rises into the least load, so only CO's C V^2 leaves the supply's share
    expected = (3e-14 * 1.2 * 1e12 - char.LOADS[0] * 1.44) / 2
    assert outputs["S"]["fall"]["energy"] == pytest.approx(expected)
