# ------------------------------------------------------------------------------
# tests/test_block_report.py   figures of the routed block
# ------------------------------------------------------------------------------

import bisect
import json
import shutil
from pathlib import Path

import pytest

from muthra.block_report import (
    ReportError, clock_switching_hand, dumped_violations, findings, lef_signal_pins, metal2_tracks,
    parse_access, parse_routing, parse_timing, parse_violations, report, spef_wire_caps, under,
)
from muthra.check_leakage import Reader

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block_report"
TIMING = (CASES / "timing.txt").read_text()
ACCESS = (CASES / "access.txt").read_text()
RESULTS = ROOT / "build" / "block" / "results" / "ihp-sg13g2" / "muthra_demo" / "base"
TYP_LIB = ROOT / "lib" / "muthra_typ_1p20V_25C.lib"
LEF_PINS = lef_signal_pins(ROOT / "lef" / "muthra.lef")


def routing_case(tmp_path, **changes):
    metrics = json.loads((CASES / "route.json").read_text())
    metrics.update(changes)
    for key in [key for key, value in changes.items() if value is None]:
        del metrics[key]
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps(metrics))
    routing = parse_routing(path)
    routing.dumped = dumped_violations(CASES)
    return routing


def judged(tmp_path, timing_text=TIMING, access_text=ACCESS, **route):
    return findings(parse_timing(timing_text), routing_case(tmp_path, **route), parse_access(access_text),
                    LEF_PINS)


def without_lines(text, start):
    return "\n".join(line for line in text.splitlines() if not line.startswith(start))


# ------------------------------------------------------------------------------
# Hand calculations on the built block
# ------------------------------------------------------------------------------

def liberty_cell(path, name):
    top = Reader(path.read_text(), str(path)).read()
    for library in top.children("library"):
        for cell in library.children("cell"):
            if cell.arguments == [name]:
                return cell
    raise AssertionError(f"{name} not in {path}")


def interpolate(group, slew, load):
    """Bilinear in input slew and load, extrapolated at the edges as OpenSTA does."""
    attributes = {name: value for name, value, _ in group.attributes}
    rows_x = [float(value) for value in attributes["index_1"][0].split(",")]
    rows_y = [float(value) for value in attributes["index_2"][0].split(",")]
    values = [[float(value) for value in row.split(",")] for row in attributes["values"]]

    def bracket(axis, value):
        high = min(max(bisect.bisect_right(axis, value), 1), len(axis) - 1)
        return high - 1, high

    i0, i1 = bracket(rows_x, slew)
    j0, j1 = bracket(rows_y, load)
    tx = (slew - rows_x[i0]) / (rows_x[i1] - rows_x[i0])
    ty = (load - rows_y[j0]) / (rows_y[j1] - rows_y[j0])
    return ((1 - tx) * (1 - ty) * values[i0][j0] + tx * (1 - ty) * values[i1][j0]
            + (1 - tx) * ty * values[i0][j1] + tx * ty * values[i1][j1])


def hand_delay(cell, from_pin, to_pin, edge, slew, load):
    """Worst conditional arc, as STA takes it with no case analysis."""
    table = "cell_rise" if edge == "^" else "cell_fall"
    delays = []
    for pin in cell.children("pin"):
        if pin.arguments != [to_pin]:
            continue
        for timing in pin.children("timing"):
            related = [value for name, value, _ in timing.attributes if name == "related_pin"]
            if related == [from_pin]:
                delays += [interpolate(group, slew, load) for group in timing.children(table)]
    assert delays, f"no {table} arc {from_pin} to {to_pin}"
    return max(delays)


def test_worst_typ_path_arcs_equal_liberty_by_hand():
    timing = report(ROOT, "base", False)[0]
    cell = liberty_cell(TYP_LIB, "muthra_fa_1")
    arcs = timing.paths["typ"].arcs
    checked = 0
    for (in_pin, in_cell, _, slew, _, _), (out_pin, out_cell, edge, _, load, delay) in zip(arcs, arcs[1:]):
        same = in_pin.split("/")[0] == out_pin.split("/")[0]
        if not (same and in_cell == out_cell == "muthra_fa_1"):
            continue
        hand = hand_delay(cell, in_pin.split("/")[1], out_pin.split("/")[1], edge, slew, load)
        assert delay == pytest.approx(hand, rel=0.02), f"{in_pin} to {out_pin}"
        checked += 1
    assert checked >= 8


def test_swapped_edge_is_told_apart():
    cell = liberty_cell(TYP_LIB, "muthra_fa_1")
    fall = hand_delay(cell, "CI", "CO", "v", 0.05, 0.0095)
    rise = hand_delay(cell, "CI", "CO", "^", 0.05, 0.0095)
    assert abs(rise - fall) > 0.03 * fall


def test_clock_switching_equals_cv2f_by_hand():
    timing = report(ROOT, "base", False)[0]
    hand = clock_switching_hand(timing, spef_wire_caps(RESULTS / "6_final.spef"), 1.2)
    assert timing.power_w["Clock"][1] == pytest.approx(hand, rel=0.02)


def test_area_equals_sum_of_masters():
    timing = parse_timing(TIMING)
    summed = sum(count * area for count, area in timing.masters.values())
    assert timing.area_um2 == pytest.approx(summed, rel=0.01)


# ------------------------------------------------------------------------------
# Limits of the report's own checks
# ------------------------------------------------------------------------------

def test_committed_case_passes(tmp_path):
    assert judged(tmp_path) == []


def test_setup_slack_just_below_zero_fails(tmp_path):
    text = TIMING.replace("slack setup 0.5487", "slack setup -0.0001")
    assert judged(tmp_path, text) == ["setup slack -0.000 ns is negative"]
    assert judged(tmp_path, TIMING.replace("slack setup 0.5487", "slack setup 0.0000")) == []


def test_hold_slack_just_below_zero_fails(tmp_path):
    text = TIMING.replace("slack hold 0.1814", "slack hold -0.0001")
    assert judged(tmp_path, text) == ["hold slack -0.000 ns is negative"]


def test_route_ending_with_a_violation_fails(tmp_path):
    problems = judged(tmp_path, **{"detailedroute__route__drc_errors__iter:3": 1})
    assert problems[0] == "detailed route ends with 1 violations"


def test_antenna_violation_fails(tmp_path):
    assert judged(tmp_path, **{"detailedroute__antenna__violating__nets": 1}) == [
        "antenna check: 1 nets, 0 pins violate"]


def test_muthra_pin_without_access_fails(tmp_path):
    text = ACCESS.replace("access muthra_maj3_1 C ccar 3", "access muthra_maj3_1 C ccar 0")
    assert judged(tmp_path, access_text=text) == ["muthra_maj3_1.C: an instance has no access point"]


def test_kit_pin_without_access_is_only_listed(tmp_path):
    line = next(line for line in ACCESS.splitlines() if line.startswith("access sg13g2_buf_1 A "))
    assert judged(tmp_path, access_text=ACCESS.replace(line, line.rsplit(" ", 1)[0] + " 0")) == []


def test_dumped_count_off_the_log_fails(tmp_path):
    assert judged(tmp_path, **{"detailedroute__route__drc_errors__iter:2": 2}) == [
        "router's report of iteration 2 holds 1 violations, its log another count"]


def test_violation_boxes_and_the_cells_they_touch():
    boxes = parse_violations(CASES / "5_route_drc.rpt-1.rpt")
    assert boxes == [(48.61, 36.86, 48.62, 37.105, "Metal2")]
    outlines = parse_timing(TIMING).outlines
    assert under(boxes[0], outlines) == ["sg13g2_buf_1"]
    assert under((0.0, 0.0, 1.0, 1.0), outlines) == []
    left = [("a", "muthra_fa_1", 10.0, 0.0, 18.16, 3.78), ("b", "sg13g2_inv_1", 18.16, 0.0, 20.08, 3.78)]
    assert under((18.16, 1.0, 18.16, 1.2), left) == ["muthra_fa_1", "sg13g2_inv_1"]
    assert under((18.17, 1.0, 18.2, 1.2), left) == ["sg13g2_inv_1"]


def test_metal2_tracks_of_the_global_router(tmp_path):
    assert metal2_tracks(CASES / "grt_resources.txt") == 4447
    cut = tmp_path / "5_1_grt.log"
    cut.write_text((CASES / "grt_resources.txt").read_text().replace("Metal2", "Metal9"))
    with pytest.raises(ReportError, match="no Metal2 line"):
        metal2_tracks(cut)


def test_garbled_violation_report_fails(tmp_path):
    report_file = tmp_path / "5_route_drc.rpt-1.rpt"
    report_file.write_text((CASES / "5_route_drc.rpt-1.rpt").read_text().replace("(48.6100, ", "(48.61x, "))
    with pytest.raises(ReportError, match="cannot read"):
        parse_violations(report_file)
    report_file.write_text("violation type: Metal Spacing\n\tsrcs: net:net9\n")
    with pytest.raises(ReportError, match="1 violations but 0 boxes"):
        parse_violations(report_file)
    with pytest.raises(ReportError, match="no violation report"):
        dumped_violations(tmp_path / "absent")


def test_area_off_the_masters_fails(tmp_path):
    text = TIMING.replace("Design area 2435", "Design area 2470")
    assert judged(tmp_path, text) == ["design area 2470 um2 against 2435 um2 summed from the masters"]


@pytest.mark.parametrize("counts", [(3, 9, 5), (9, 5, 3)])
def test_access_least_and_most_in_either_order(counts):
    text = "\n".join(f"access muthra_fa_1 B fa{number} {count}" for number, count in enumerate(counts))
    access = parse_access("track Metal2 420 420 420 420\n" + text + "\naccess end")
    assert access.points == {("muthra_fa_1", "B"): (3, 3, 9)}


def test_preferred_points_off_the_metal2_tracks():
    text = "\n".join([
        "track Metal2 420 420 420 420",
        "prefer muthra_maj3_1 C u1 89670 66240 Metal1",
        "prefer muthra_maj3_1 C u2 89880 66240 Metal1",
        "prefer muthra_maj3_1 C u3 89460 66240 Metal1",
        "prefer muthra_maj3_1 C u3 89461 66240 Metal1",
        "access muthra_maj3_1 C u1 3",
        "access end",
    ])
    assert parse_access(text).off_track == {("muthra_maj3_1", "C"): (3, 2)}
    block = parse_access(ACCESS)
    assert block.off_track[("muthra_maj3_1", "C")] == (1, 1)
    assert sum(off for (master, _), (_, off) in block.off_track.items() if master.startswith("muthra_")) == 10


def test_muthra_pin_missing_from_the_listing_fails(tmp_path):
    text = without_lines(ACCESS, "access muthra_fa_1 A ")
    assert judged(tmp_path, access_text=text) == [
        "muthra_fa_1.A: 0 instances with access points and 9 with a preferred point listed, 9 placed"]
    text = without_lines(ACCESS, "prefer muthra_xor3_1 ")
    assert len(judged(tmp_path, access_text=text)) == 4
    text = "\n".join(line for line in ACCESS.splitlines() if "muthra_" not in line)
    assert len(judged(tmp_path, access_text=text)) == 13


def test_cell_missing_from_the_lef_fails(tmp_path):
    problems = findings(parse_timing(TIMING), routing_case(tmp_path), parse_access(ACCESS),
                        {cell: pins for cell, pins in LEF_PINS.items() if cell != "muthra_xor3_1"})
    assert problems == ["muthra_xor3_1: not in the library's LEF"]


def test_lef_signal_pins():
    assert LEF_PINS["muthra_fa_1"] == ["A", "B", "CI", "CO", "S"]
    assert LEF_PINS["muthra_maj3_1"] == ["A", "B", "C", "X"]


def test_worst_path_is_the_reported_one():
    timing = parse_timing(TIMING)
    assert (timing.paths["typ"].start, timing.paths["typ"].end) == ("ra0/Q", "rs7/D")
    assert timing.paths["slow"].slack_ns == pytest.approx(0.548709)


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, says", [
    (TIMING.replace("report end", ""), "cut off"),
    ("\n".join(line for line in TIMING.splitlines() if not line.startswith("path slow")), "at slow"),
    (TIMING.replace("slack setup 0.5487", "slack setup n/a"), "cannot read"),
    (TIMING.replace("path typ 1.482185 1.614350 ra0/Q rs7/D", "path typ 1.482185 ra0/Q rs7/D"), "cannot read"),
    ("\n".join(line for line in TIMING.splitlines() if not line.startswith("Total")), "no total or clock power"),
    ("\n".join(line for line in TIMING.splitlines() if not line.startswith("Design area")), "no design area"),
    ("\n".join(line for line in TIMING.splitlines() if not line.startswith("clocknet")), "clock nets"),
    ("", "cut off"),
])
def test_garbled_timing_fails(text, says):
    with pytest.raises(ReportError, match=says):
        parse_timing(text)


@pytest.mark.parametrize("text, says", [
    (ACCESS.replace("access end", ""), "cut off"),
    (ACCESS.replace("access muthra_maj3_1 C ccar 3", "access muthra_maj3_1 C ccar three"), "cannot read"),
    (ACCESS.replace("track Metal2 420 420", "track Metal2 420 0"), "cannot read"),
    (without_lines(ACCESS, "track Metal2"), "no Metal2 tracks"),
    (ACCESS.replace("prefer muthra_maj3_1 C ccar 89670", "prefer muthra_maj3_1 C ccar 89.67"), "cannot read"),
    ("track Metal2 420 420 420 420\naccess end", "no pin listed"),
])
def test_garbled_access_fails(text, says):
    with pytest.raises(ReportError, match=says):
        parse_access(text)


def test_routing_without_figures_fails(tmp_path):
    with pytest.raises(ReportError, match="wirelength"):
        routing_case(tmp_path, **{"detailedroute__route__wirelength": None})
    (tmp_path / "5_2_route.json").write_text("{ not json")
    with pytest.raises(ReportError):
        parse_routing(tmp_path / "5_2_route.json")
    with pytest.raises(ReportError):
        parse_routing(tmp_path / "absent.json")


def test_spef_without_unit_fails(tmp_path):
    spef = tmp_path / "6_final.spef"
    spef.write_text("*D_NET clknet_0_clk 0.019\n")
    with pytest.raises(ReportError, match="cannot read"):
        spef_wire_caps(spef)


def test_clock_net_without_parasitics_fails():
    timing = parse_timing(TIMING)
    with pytest.raises(ReportError, match="no parasitics"):
        clock_switching_hand(timing, {}, 1.2)


def test_liberty_lacking_a_cell_at_one_corner_fails(tmp_path):
    """OpenSTA would time the cell at slow with another corner's tables."""
    results = tmp_path / "build" / "block" / "results" / "ihp-sg13g2" / "muthra_demo"
    results.mkdir(parents=True)
    (results / "base").symlink_to(RESULTS)
    for folder in ("logs", "reports"):
        (tmp_path / "build" / "block" / folder / "ihp-sg13g2").mkdir(parents=True)
        (tmp_path / "build" / "block" / folder / "ihp-sg13g2" / "muthra_demo").symlink_to(
            ROOT / "build" / "block" / folder / "ihp-sg13g2" / "muthra_demo")
    shutil.copytree(ROOT / "build" / "lib", tmp_path / "build" / "lib")
    slow = tmp_path / "build" / "lib" / "muthra_slow_1p08V_125C.lib"
    slow.write_text(slow.read_text().replace("cell (muthra_fa_1)", "cell (muthra_fa_2)"))
    with pytest.raises(ReportError, match="no Liberty cell muthra_fa_1 among the slow files"):
        report(tmp_path, "base", False)


def test_missing_run_fails(tmp_path):
    with pytest.raises(ReportError, match="run make block first"):
        report(tmp_path, "base", False)
