# ------------------------------------------------------------------------------
# tests/test_reads.py   Liberty reads between the index points against ngspice
# ------------------------------------------------------------------------------

import io
from pathlib import Path

import pytest

from muthra import char, liberty_tables, reads, spice
from muthra.liberty_tables import TableError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
COARSE = CASES / "reads_fat_coarse.lib"
HAND_DECK = CASES / "reads_fat_a_co.sp"
COMMITTED = ROOT / "lib" / "muthra_typ_1p20V_25C.lib"
NETLIST = ROOT / "build" / "extracted" / "muthra_fat_1.spice"

FAT = char.cell("muthra_fat_1")
TYP = char.corners()["typ_1p20V_25C"]
POINT = (0.0966, 0.006)


def need_netlist():
    if not NETLIST.is_file():
        pytest.fail(f"not extracted: {NETLIST} (run make extract)")


def models(tmp_path):
    path = tmp_path / "models.spice"
    path.write_text(".lib cornerMOSlv.lib mos_tt\n.temp 25\n")
    return path


# ------------------------------------------------------------------------------
# Read points
# ------------------------------------------------------------------------------

def test_points_lie_between_the_index_points_of_every_interval():
    index_1, index_2 = (1.0, 2.0, 8.0), (10.0, 20.0, 40.0, 80.0)
    points = reads.between(index_1, index_2)
    assert len(points) == 3
    for axis, index in ((0, index_1), (1, index_2)):
        intervals = set()
        for point in points:
            inside = [k for k in range(len(index) - 1) if index[k] < point[axis] < index[k + 1]]
            assert len(inside) == 1, point
            intervals.add(inside[0])
        assert intervals == set(range(len(index) - 1))
    # geometric middles: 2 between 1 and 4, not the arithmetic 2.5
    assert reads.middle(1.0, 4.0) == pytest.approx(2.0)
    assert points[1] == pytest.approx((4.0, 28.2843), rel=1e-5)


def test_points_read_the_arithmetic_middles_too():
    points = reads.read_points((1.0, 2.0, 8.0), (10.0, 20.0, 40.0), fixed=[])
    assert (1.5, 15.0) in points and (5.0, 30.0) in points
    assert points[0] == pytest.approx((2 ** 0.5, 200 ** 0.5))
    # a fixed read within 0.1 % of a middle is the middle's
    assert len(reads.read_points((1.0, 2.0, 8.0), (10.0, 20.0, 40.0), fixed=[(1.5005, 15.0)])) == len(points)
    assert len(reads.read_points((1.0, 2.0, 8.0), (10.0, 20.0, 40.0), fixed=[(1.5025, 15.0)])) == len(points) + 1
    # the 7 x 5 grid's middles that read furthest off are read in every table
    for point in [(1.8852, 0.0147), (0.9315, 0.0035), (0.4647, 0.1824)]:
        assert point in reads.FIXED
        assert any(abs(s - point[0]) < 1e-9 and abs(l - point[1]) < 1e-9
                   for s, l in reads.between(char.SLEWS, char.LOADS, reads.centre))


def test_points_need_two_index_values():
    with pytest.raises(reads.ReadsError, match="two values"):
        reads.between((1.0,), (1.0, 2.0))


def test_read_points_hold_the_datasheet_and_the_fixed_points():
    index_1, index_2 = char.SLEWS, char.LOADS
    points = reads.read_points(index_1, index_2)
    unit = liberty_tables.reference_load() / liberty_tables.FANOUT
    for slew in (0.05, 0.2):
        for fanout in (1, 4, 16):
            assert any(abs(s - slew) < 1e-12 and abs(l - fanout * unit) < 1e-12 for s, l in points)
    for point in reads.FIXED:
        assert any(abs(s / point[0] - 1) <= reads.SAME and abs(l / point[1] - 1) <= reads.SAME for s, l in points)
    assert len(points) == len(set(points))


def test_read_outside_the_index_fails():
    with pytest.raises(reads.ReadsError, match="outside the index"):
        reads.read_points((0.0186, 0.0966), (0.001, 0.0234), fixed=[(0.0966, 0.03)])


# ------------------------------------------------------------------------------
# Limit and the slowest state
# ------------------------------------------------------------------------------

def read(ngspice_ps, liberty_ps):
    return reads.Read("A to CO (!B&CI)", "rise", "delay", 0.0966, 0.006, ngspice_ps * 1e-3, liberty_ps * 1e-3)


@pytest.mark.parametrize("ngspice, liberty, inside", [
    (100.0, 104.99, True), (100.0, 105.01, False),     # 5 % of 100 ps
    (100.0, 95.01, True), (100.0, 94.99, False),
    (20.0, 21.99, True), (20.0, 22.01, False),          # 2 ps where 5 % is less
    (-60.0, -62.99, True), (-60.0, -63.01, False),      # a negative delay by its size
])
def test_limit_is_five_percent_or_two_picoseconds(ngspice, liberty, inside):
    assert (read(ngspice, liberty).ratio <= 1) == inside


def groups_of_coarse():
    return reads.groups(liberty_tables.read(COARSE), FAT)


def records_for(states, delays, edge="rise", output="CO"):
    """Runs of two states at one read point, in the given order of delays (ns)."""
    found = {}
    for side, delay in zip(states, delays):
        found[("A", " ".join(f"{k}={v}" for k, v in side.items()), output)] = {
            "0,0": {"outputs": {output: {edge: {"delay": delay, "slew": 0.05},
                                         "fall" if edge == "rise" else "rise": {"delay": 0.1, "slew": 0.05}}}}}
    return found


@pytest.mark.parametrize("order", [(0.060, 0.070), (0.070, 0.060)])
def test_slowest_allowed_state_is_the_reference(order):
    group = reads.Group("A", "CO", 1, "!B&CI | B&!CI", [{"B": 0, "CI": 1}, {"B": 1, "CI": 0}],
                        groups_of_coarse()[0].tables)
    found = reads.judge([group], [POINT], records_for(group.states, order))
    delay = [item for item in found if item.edge == "rise" and item.figure == "delay"]
    assert len(delay) == 1 and delay[0].ngspice == pytest.approx(0.070)


def test_missing_state_run_fails():
    group = groups_of_coarse()[0]
    with pytest.raises(reads.ReadsError, match="no rise delay"):
        reads.judge([group], [POINT], {})


def test_state_in_two_groups_fails(tmp_path):
    group = groups_of_coarse()[0]
    twice = reads.Group(group.pin, group.output, group.sense, "B&CI", group.states, group.tables)
    with pytest.raises(reads.ReadsError, match="lies in two timing groups"):
        reads.simulate(FAT, TYP, [group, twice], {group.name: [POINT], twice.name: [POINT]},
                       NETLIST, models(tmp_path), tmp_path / "runs", 1)


def test_points_follow_each_group():
    first, second = groups_of_coarse()[0], reads.Group("B", "CO", 1, "A&!CI", [{"A": 1, "CI": 0}], {})
    found = reads.judge([first, second], {first.name: [POINT], second.name: []},
                        records_for(first.states, [0.06]))
    assert {item.group for item in found} == {first.name} and len(found) == 4


def test_report_prints_the_worst_ratio_and_fails_on_no_read():
    out = io.StringIO()
    worst = reads.report([read(100.0, 101.0), read(20.0, 23.0), read(100.0, 103.0)], out)
    assert worst == pytest.approx(1.5)
    text = out.getvalue()
    assert "3 reads, 1 beyond the limit" in text
    assert text.rstrip().endswith(f"{reads.FIGURE} = 1.5000")
    with pytest.raises(reads.ReadsError, match="no read"):
        reads.report([], io.StringIO())


# ------------------------------------------------------------------------------
# Timing groups
# ------------------------------------------------------------------------------

def test_when_gives_the_side_states_of_the_group():
    (group,) = groups_of_coarse()
    assert (group.pin, group.output, group.sense) == ("A", "CO", 1)
    assert group.states == [{"B": 0, "CI": 1}]
    assert group.tables["rise"][0].at(0.0966, 0.001) == pytest.approx(0.0439844)


@pytest.mark.parametrize("old, new, message", [
    ('when : "!B&CI";', 'when : "B&CI";', "allows no side state"),
    ('        when : "!B&CI";\n', "", "no when"),
    ("timing_sense : positive_unate;", "timing_sense : non_unate;", "not a unate one"),
    ('related_pin : "A";', 'related_pin : "D";', "not an input"),
    ('when : "!B&CI";', 'when : "!B&&CI";', "when|expression|token"),
])
def test_garbled_group_fails(tmp_path, old, new, message):
    text = COARSE.read_text()
    assert old in text
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(reads.ReadsError, match=message):
        reads.groups(liberty_tables.read(path), FAT)


def test_missing_or_unreadable_liberty_fails(tmp_path):
    with pytest.raises(TableError, match="no such Liberty"):
        liberty_tables.read(tmp_path / "nokit.lib")
    path = tmp_path / "cut.lib"
    path.write_text(COARSE.read_text()[:3000])
    with pytest.raises(TableError, match="cannot read"):
        liberty_tables.read(path)


def test_main_without_a_corner_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert reads.main(["--cell", "muthra_fat_1"]) == 1
    assert "no SIGNOFF_CORNER" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Simulated reads
# ------------------------------------------------------------------------------

def simulated(tmp_path, lib, point=POINT):
    need_netlist()
    library = liberty_tables.read(lib)
    groups = [group for group in reads.groups(library, FAT)
              if (group.pin, group.output, group.when) == ("A", "CO", "!B&CI")]
    assert len(groups) == 1
    records = reads.simulate(FAT, TYP, groups, {group.name: [point] for group in groups}, NETLIST,
                             models(tmp_path), tmp_path / "runs", 1)
    return {(item.edge, item.figure): item for item in reads.judge(groups, [point], records)}


def test_coarse_load_index_misses_between_one_and_23_femtofarads(tmp_path):
    found = simulated(tmp_path, COARSE)
    rise = found[("rise", "delay")]
    assert rise.liberty == pytest.approx(0.0630, abs=2e-4)
    assert rise.ngspice == pytest.approx(0.0689, abs=5e-4)
    assert rise.ratio > 1


def test_committed_typical_liberty_holds_the_same_read(tmp_path):
    found = simulated(tmp_path, COMMITTED)
    assert all(item.ratio <= 1 for item in found.values()), [item.line() for item in found.values()]


def test_bench_delay_equals_a_hand_deck(tmp_path):
    """A second simulation of one read: the hand deck's A to CO rise at 96.6 ps and 6 fF."""
    need_netlist()
    result = spice.run(HAND_DECK.read_text(), tmp_path / "hand", expect=["co_rise", "co_end"], files=[NETLIST])
    assert result.figures["co_end"] == pytest.approx(1.2, abs=0.06)
    hand = result.figures["co_rise"]
    found = simulated(tmp_path, COARSE)
    assert found[("rise", "delay")].ngspice == pytest.approx(hand * 1e9, rel=0.01)
    # the fall edge of the same read is far from it, so a swapped edge fails
    assert abs(found[("fall", "delay")].ngspice - hand * 1e9) > 0.2 * hand * 1e9
