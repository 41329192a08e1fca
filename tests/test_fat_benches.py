# ------------------------------------------------------------------------------
# tests/test_fat_benches.py   muthra_fat_1 S delay and chain benches
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import fat_bench as bench  # noqa: E402
import fat_chain as chain  # noqa: E402
import fat_s_delay as s_delay  # noqa: E402
from muthra import char, spice  # noqa: E402
from muthra.char import Corner  # noqa: E402

CDL = ROOT / "cells" / "muthra_fat_1" / "muthra_fat_1.cdl"
TYP = Corner("typ_1p20V_25C", "tt", 1.20, 25)
VDD = TYP.vdd
LIMIT = bench.LEVEL * VDD


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def test_ports_follow_the_subckt_line():
    assert bench.subckt_ports(".subckt muthra_fat_1 S CO A B CI VDD VSS\n") == bench.PORTS
    text = "* x\n.SUBCKT muthra_fat_1 CO S A\n+ B CI vdd VSS\nM1 a b c d e\n.ENDS\n"
    assert bench.subckt_ports(text) == ("CO", "S", "A", "B", "CI", "VDD", "VSS")


@pytest.mark.parametrize("text", [
    "",
    ".subckt muthra_fa_1 S CO A B CI VDD VSS",
    ".subckt muthra_fat_1 S CO A B CI VDD",
    ".subckt muthra_fat_1 S CO A B CI VDD VSS VSS",
    ".subckt muthra_fat_1 S CO A B C VDD VSS",
])
def test_wrong_subckt_fails(text):
    with pytest.raises(bench.BenchError):
        bench.subckt_ports(text)


def test_cdl_cards_become_instances():
    text = bench.to_spice("MPA N1 A VDD VDD sg13_lv_pmos w=0.42u\nX0 a b c d sg13_lv_nmos\n\n.ENDS")
    assert text.splitlines() == ["XMPA N1 A VDD VDD sg13_lv_pmos w=0.42u",
                                 "X0 a b c d sg13_lv_nmos", "", ".ENDS"]


def test_schematic_reads_with_sum_first():
    ports, text = bench.read_netlist(CDL)
    assert ports == bench.PORTS
    assert not any(line[:1] in ("M", "m") for line in text.splitlines())


def test_instance_maps_ports_by_name():
    nets = {"S": "s", "CO": "co", "A": "in", "B": "vdd", "CI": "0", "VDD": "vdd", "VSS": "0"}
    swapped = ("CO", "S", "A", "B", "CI", "VDD", "VSS")
    assert bench.instance("t", swapped, nets) == "xt co s in vdd 0 vdd 0 muthra_fat_1"


# ------------------------------------------------------------------------------
# Failures of the run
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("module", [s_delay, chain])
def test_missing_netlist_fails(module, tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(module, "BUILD", tmp_path)
    assert module.main([str(tmp_path / "absent.spice")]) == 1
    assert "netlist not found" in capsys.readouterr().err


@pytest.mark.parametrize("module", [s_delay, chain])
def test_missing_ngspice_fails(module, tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(module, "BUILD", tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))
    assert module.main([str(CDL)]) == 1
    assert "ngspice not found" in capsys.readouterr().err


@pytest.mark.parametrize("module", [s_delay, chain])
def test_failed_simulation_fails(module, tmp_path, capsys, monkeypatch):
    def failed(*args, **kwargs):
        raise spice.SpiceError("ngspice exit code 1")

    monkeypatch.setattr(module, "BUILD", tmp_path)
    monkeypatch.setattr(bench, "check_tools", lambda: None)
    monkeypatch.setattr(bench.spice, "run", failed)
    assert module.main([str(CDL)]) == 1
    assert "ngspice exit code 1" in capsys.readouterr().err


def test_extra_analysis_fails(monkeypatch, tmp_path):
    result = spice.Result({}, tmp_path, 2, 0.0, 0.0, "")
    monkeypatch.setattr(bench.spice, "run", lambda *args, **kwargs: result)
    with pytest.raises(bench.BenchError, match="2 analyses"):
        bench.simulate("* deck\n", tmp_path, [])


def test_garbled_ngspice_line_fails():
    _, expect = s_delay.deck(TYP, bench.PORTS, "B")
    with pytest.raises(spice.SpiceError, match="garbled"):
        spice.parse(f"{expect[0]} = nothing\n", expect)


# ------------------------------------------------------------------------------
# S delay bench
# ------------------------------------------------------------------------------

def level_of(name):
    output, end = name.split("_")[:2]
    high = (output == "co") == (end == "end1")
    return VDD if high else 0.0


def s_figures(pin="B", value=300e-12):
    _, expect = s_delay.deck(TYP, bench.PORTS, pin)
    return {name: level_of(name) if "_end" in name else value for name in expect}


def s_results(values):
    """Side tag -> edge -> load -> S and CO delay, S from values[tag][edge] by load."""
    return {tag: {edge: {load: {"s": delays[index], "co": 100e-12}
                         for index, load in enumerate(s_delay.CO_LOADS_FF)}
                  for edge, delays in edges.items()}
            for tag, edges in values.items()}


def test_reader_takes_what_the_deck_measures():
    results = s_delay.read(s_figures("CI"), "CI", VDD)
    assert sorted(results) == ["ci01", "ci10"]
    assert results["ci10"]["fall"][100] == {"s": 300e-12, "co": 300e-12}


def test_missing_delay_fails():
    figures = s_figures()
    del figures["s_rise_b10_20"]
    with pytest.raises(bench.BenchError, match="s_rise_b10_20 missing"):
        s_delay.read(figures, "B", VDD)


@pytest.mark.parametrize("value", [float("nan"), "3.1e-10", None, True])
def test_garbled_delay_fails(value):
    figures = s_figures()
    figures["s_fall_b01_100"] = value
    with pytest.raises(bench.BenchError, match="not a number"):
        s_delay.read(figures, "B", VDD)


@pytest.mark.parametrize("value", [0.0, -5e-12, s_delay.WINDOW_NS * 1e-9])
def test_delay_outside_its_window_fails(value):
    figures = s_figures()
    figures["co_fall_b10_0"] = value
    with pytest.raises(bench.BenchError, match="outside"):
        s_delay.read(figures, "B", VDD)


def test_second_crossing_fails():
    figures = s_figures()
    figures["s_fall_b10_100_last"] = 900e-12
    with pytest.raises(bench.BenchError, match="more than once"):
        s_delay.read(figures, "B", VDD)


@pytest.mark.parametrize("name, level", [
    ("s_end1_b10_0", LIMIT + 1e-4),
    ("s_end2_b10_0", VDD - LIMIT - 1e-4),
    ("co_end1_b01_20", VDD - LIMIT - 1e-4),
    ("co_end2_b01_20", LIMIT + 1e-4),
])
def test_level_just_past_the_limit_fails(name, level):
    figures = s_figures()
    figures[name] = level
    with pytest.raises(bench.BenchError, match="more than 10%"):
        s_delay.read(figures, "B", VDD)


def test_level_just_inside_the_limit_reads():
    figures = s_figures()
    figures["s_end1_b10_0"] = LIMIT - 1e-4
    figures["co_end1_b01_20"] = VDD - LIMIT + 1e-4
    s_delay.read(figures, "B", VDD)


@pytest.mark.parametrize("first, second, slow", [(310e-12, 300e-12, "a10"), (300e-12, 310e-12, "b10")])
def test_slowest_arc_in_both_orders(first, second, slow):
    results = s_results({"a10": {"fall": [first] * 3, "rise": [1e-10] * 3},
                         "b10": {"fall": [second] * 3, "rise": [1e-10] * 3}})
    assert s_delay.slowest(results, "fall") == slow


@pytest.mark.parametrize("first, second, worst", [(12e-12, 4e-12, ("a10", "fall")),
                                                  (4e-12, 12e-12, ("b10", "fall"))])
def test_largest_change_in_both_orders(first, second, worst):
    results = s_results({"a10": {"fall": [300e-12, 300e-12, 300e-12 - first], "rise": [3e-10] * 3},
                         "b10": {"fall": [300e-12, 300e-12 + second, 300e-12], "rise": [3e-10] * 3}})
    assert bench.worst(s_delay.s_changes(results)) == worst


@pytest.mark.parametrize("reference, step, outside", [
    (300e-12, 15.1e-12, True), (300e-12, 14.9e-12, False),
    (20e-12, 2.1e-12, True), (20e-12, 1.9e-12, False),
])
def test_co_load_disturbs_s_past_the_arcs_limit(reference, step, outside):
    results = s_results({"b10": {"fall": [reference, reference, reference + step],
                                 "rise": [reference, reference - step, reference]}})
    found = s_delay.disturbed(results)
    assert found == ([("b10", "fall", 100), ("b10", "rise", 20)] if outside else [])


def test_disturbed_s_gives_failure(monkeypatch, tmp_path, capsys):
    values = {s_delay.arc_tag(pin, side): {"fall": [3e-10, 3e-10, 3.3e-10], "rise": [3e-10] * 3}
              for pin, side in s_delay.arcs()}
    monkeypatch.setattr(s_delay, "BUILD", tmp_path)
    monkeypatch.setattr(s_delay, "measure", lambda *args: s_results(values))
    assert s_delay.main([str(CDL)]) == 1
    assert "FAILED" in capsys.readouterr().err
    values = {tag: {"fall": [3e-10] * 3, "rise": [3e-10] * 3} for tag in values}
    assert s_delay.main([str(CDL)]) == 0


# ------------------------------------------------------------------------------
# Chain bench
# ------------------------------------------------------------------------------

STEP = 5e-12
STOP = (bench.START_NS + 2 * chain.WINDOW_NS) * 1e-9


def chain_levels():
    return {name: VDD * value for name, value in chain.expected_levels().items()}


def chain_waves(rise_step=100e-12, fall_step=150e-12):
    """c0 to c6 ramping over 10 ps, centred on a 5 ps grid point."""
    times = [index * STEP for index in range(int(round(STOP / STEP)) + 1)]
    columns = {"time": times}
    for stage in range(chain.STAGES + 1):
        rise = 250e-12 + stage * rise_step
        fall = 5250e-12 + stage * fall_step

        def level(moment):
            up = min(max((moment - rise + STEP) / (2 * STEP), 0.0), 1.0)
            down = min(max((moment - fall + STEP) / (2 * STEP), 0.0), 1.0)
            return VDD * (up - down)

        columns[f"v(c{stage})"] = [level(moment) for moment in times]
    return columns


def test_deck_measures_every_expected_level():
    text, expect = chain.deck(TYP, bench.PORTS)
    assert sorted(expect) == sorted(chain.expected_levels())
    assert "x1 s1 c1 c0 vdd 0 vdd 0 muthra_fat_1" in text
    assert "x7 s7 c7 c6 vdd 0 vdd 0 muthra_fat_1" in text
    assert "v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6)" in text


def test_chain_reads_delays():
    record = chain.read(chain_levels(), chain_waves(), VDD)
    assert record["right"]
    assert record["total"]["rise"] == pytest.approx(600e-12)
    assert record["total"]["fall"] == pytest.approx(900e-12)
    assert record["stages"]["fall"] == pytest.approx([150e-12] * 6)


def test_crossings_interpolate():
    found = chain.crossings([0, 1, 2, 3], [0, 1, 1, 0], 0.5, 0, 3)
    assert found == [(0.5, True), (2.5, False)]
    assert chain.crossings([0, 1, 2, 3], [0, 1, 1, 0], 0.5, 1, 2) == []


@pytest.mark.parametrize("name, level", [
    ("c3_end1", VDD - LIMIT - 1e-4), ("c6_end2", LIMIT + 1e-4),
    ("s1_end1", LIMIT + 1e-4), ("s4_end2", VDD - LIMIT - 1e-4),
])
def test_chain_level_just_past_the_limit_reads_wrong(name, level):
    levels = chain_levels()
    levels[name] = level
    record = chain.read(levels, {}, VDD)
    assert not record["right"]
    assert record["wrong"] == [name]
    assert "total" not in record


def test_chain_level_just_inside_the_limit_reads_right():
    levels = chain_levels()
    levels["c3_end1"] = VDD - LIMIT + 1e-4
    levels["s4_end2"] = VDD - LIMIT + 1e-4
    assert chain.read(levels, chain_waves(), VDD)["right"]


def test_chain_missing_level_fails():
    levels = chain_levels()
    del levels["s6_end2"]
    with pytest.raises(bench.BenchError, match="s6_end2 missing"):
        chain.read(levels, chain_waves(), VDD)


def test_chain_garbled_level_fails():
    levels = chain_levels()
    levels["c2_end1"] = float("inf")
    with pytest.raises(bench.BenchError, match="not a number"):
        chain.read(levels, chain_waves(), VDD)


@pytest.mark.parametrize("first, second, worst", [(2e-3, 1e-3, "c2_end1"), (1e-3, 2e-3, "c5_end2")])
def test_chain_worst_level_in_both_orders(first, second, worst):
    levels = chain_levels()
    levels["c2_end1"] = VDD - first
    levels["c5_end2"] = second
    assert chain.read(levels, chain_waves(), VDD)["worst"]["co"]["measure"] == worst


def test_chain_missing_wave_fails():
    columns = chain_waves()
    del columns["v(c4)"]
    with pytest.raises(bench.BenchError, match=r"no column v\(c4\)"):
        chain.read(chain_levels(), columns, VDD)


def test_chain_glitch_fails():
    columns = chain_waves()
    times = columns["time"]
    columns["v(c3)"] = [0.0 if 3e-9 < moment < 3.1e-9 else value
                        for moment, value in zip(times, columns["v(c3)"])]
    with pytest.raises(bench.BenchError, match="c3 crosses 50 % 3 times in window 1"):
        chain.read(chain_levels(), columns, VDD)


def test_chain_stage_that_never_switches_fails():
    columns = chain_waves()
    columns["v(c5)"] = [0.0] * len(columns["time"])
    with pytest.raises(bench.BenchError, match="c5 crosses 50 % 0 times"):
        chain.read(chain_levels(), columns, VDD)


def test_chain_slower_than_half_the_window_fails():
    with pytest.raises(bench.BenchError, match="beyond half"):
        chain.read(chain_levels(), chain_waves(rise_step=450e-12), VDD)


def test_garbled_wave_file_fails(tmp_path):
    path = tmp_path / chain.WAVES
    with pytest.raises(bench.BenchError, match="not written"):
        chain.read_waves(path)
    path.write_text(" time v(c0)\n 0 0\n 1e-12 zero\n 2e-12 0\n")
    with pytest.raises(bench.BenchError, match="garbled"):
        chain.read_waves(path)


def test_wrong_chain_gives_failure(monkeypatch, tmp_path, capsys):
    levels = chain_levels()
    right = chain.read(levels, chain_waves(), VDD)
    levels["c4_end2"] = 0.5
    wrong = chain.read(levels, {}, VDD)
    corners = bench.locked_corners()
    monkeypatch.setattr(chain, "BUILD", tmp_path)
    monkeypatch.setattr(chain, "measure", lambda netlist, found, jobs: {
        name: wrong if name == "fs_1p08V_25C" else right for name in found})
    assert chain.main([str(CDL)]) == 1
    out = capsys.readouterr()
    assert "fs_1p08V_25C: wrong at c4_end2" in out.out and "FAILED" in out.err
    monkeypatch.setattr(chain, "measure", lambda netlist, found, jobs: {name: right for name in found})
    assert chain.main([str(CDL)]) == 0
    assert len(corners) == 8


# ------------------------------------------------------------------------------
# The bench against the characteriser, at one grid point
# ------------------------------------------------------------------------------

def liberty_table(text, output, pin, when, table):
    """index_1, index_2 and values of one muthra_fat_1 table."""
    cell = text[text.index("cell (muthra_fat_1)"):]
    block = cell[cell.index(f"pin ({output})"):]
    for group in re.split(r"\n\s*timing \(\) \{", block)[1:]:
        group = group.split("\n    pin (")[0]
        if f'related_pin : "{pin}";' in group and f'when : "{when}";' in group:
            body = group[group.index(f"{table} ("):]
            indices = [[float(v) for v in re.search(rf'{name} \("([^"]*)"\)', body).group(1).split(",")]
                       for name in ("index_1", "index_2")]
            values = body[body.index("values ("):]
            rows = [[float(v) for v in row.split(",")] for row in re.findall(r'"([^"]*)"', values[:values.index(");")])]
            return indices[0], indices[1], rows
    pytest.fail(f"no {output} timing group from {pin} with when {when}")


def liberty_delay(text, pin, when, table, point):
    """One entry of muthra_fat_1's S timing group from pin with this when."""
    return liberty_table(text, "S", pin, when, table)[2][point[0]][point[1]]


def test_s_delay_agrees_with_the_liberty(tmp_path, monkeypatch):
    netlist = ROOT / "build" / "extracted" / "muthra_fat_1.spice"
    lib = ROOT / "lib" / "muthra_typ_1p20V_25C.lib"
    for path in (netlist, lib):
        if not path.is_file():
            pytest.fail(f"{path} missing: run make library first")

    # the characteriser's grid point (56.6 ps, 23.4 fF) with 1 fF on CO
    point = (char.SLEWS.index(0.0566), char.LOADS.index(0.0234))
    monkeypatch.setattr(bench, "RAMP_NS", char.SLEWS[point[0]] / (char.SLEW_HIGH - char.SLEW_LOW))
    monkeypatch.setattr(bench, "S_LOAD_FF", round(char.LOADS[point[1]] * 1000, 3))
    monkeypatch.setattr(s_delay, "CO_LOADS_FF", (1,))
    corner = char.corners()["typ_1p20V_25C"]
    ports, netlist_text = bench.read_netlist(netlist)
    body, expect = s_delay.deck(corner, ports, "B")
    figures = bench.simulate(body, bench.run_folder(tmp_path / "b", netlist_text), expect).figures
    edges = s_delay.read(figures, "B", corner.vdd)[s_delay.arc_tag("B", {"A": 1, "CI": 0})]

    text = lib.read_text()
    fall = liberty_delay(text, "B", "A&!CI", "cell_fall", point)
    rise = liberty_delay(text, "B", "A&!CI", "cell_rise", point)
    assert abs(rise - fall) > 0.1 * fall, "rise and fall too close for a swapped edge to show"
    assert edges["fall"][1]["s"] * 1e9 == pytest.approx(fall, rel=0.05)
    assert edges["rise"][1]["s"] * 1e9 == pytest.approx(rise, rel=0.05)


def interpolate(axis_1, axis_2, rows, x, y):
    i = max(index for index in range(len(axis_1) - 1) if axis_1[index] <= x)
    j = max(index for index in range(len(axis_2) - 1) if axis_2[index] <= y)
    u = (x - axis_1[i]) / (axis_1[i + 1] - axis_1[i])
    v = (y - axis_2[j]) / (axis_2[j + 1] - axis_2[j])
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


def slew_of(times, values, low, high, start, stop, rising):
    first = chain.crossings(times, values, low if rising else high, start, stop)
    second = chain.crossings(times, values, high if rising else low, start, stop)
    assert len(first) == len(second) == 1
    return second[0][0] - first[0][0]


def test_chain_stage_agrees_with_the_liberty(tmp_path):
    netlist = ROOT / "build" / "extracted" / "muthra_fat_1.spice"
    lib = ROOT / "lib" / "muthra_typ_1p20V_25C.lib"
    for path in (netlist, lib):
        if not path.is_file():
            pytest.fail(f"{path} missing: run make library first")
    corner = char.corners()["typ_1p20V_25C"]
    ports, netlist_text = bench.read_netlist(netlist)
    folder = bench.run_folder(tmp_path / "chain", netlist_text)
    body, expect = chain.deck(corner, ports)
    figures = bench.simulate(body, folder, expect).figures
    columns = chain.read_waves(folder / chain.WAVES)
    record = chain.read(figures, columns, corner.vdd)
    assert record["right"]

    # stage 6 is A to CO of one cell with B = 1, CI = 0, driven by c5 and loading the seventh cell's A
    text = lib.read_text()
    pin = text[text.index("cell (muthra_fat_1)"):]
    pin = pin[pin.index("pin (A)"):]
    times, c5 = columns["time"], columns["v(c5)"]
    start, middle = bench.START_NS * 1e-9, (bench.START_NS + chain.WINDOW_NS) * 1e-9
    windows = {"rise": (start, middle), "fall": (middle, middle + chain.WINDOW_NS * 1e-9)}
    found = {}
    for edge, (begin, end) in windows.items():
        load = float(re.search(rf"{edge}_capacitance : ([0-9.e-]+);", pin).group(1))
        slew = slew_of(times, c5, char.SLEW_LOW * corner.vdd, char.SLEW_HIGH * corner.vdd, begin, end,
                       edge == "rise") * 1e9
        axis_1, axis_2, rows = liberty_table(text, "CO", "A", "B&!CI", f"cell_{edge}")
        found[edge] = interpolate(axis_1, axis_2, rows, slew, load)
    assert abs(found["rise"] - found["fall"]) > 0.2 * found["rise"], "edges too close to tell apart"
    for edge in ("rise", "fall"):
        assert record["stages"][edge][-1] * 1e9 == pytest.approx(found[edge], rel=0.10), \
            f"{edge}: chain {record['stages'][edge][-1] * 1e9:.4f} ns, Liberty {found[edge]:.4f} ns"
