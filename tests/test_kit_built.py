# ------------------------------------------------------------------------------
# tests/test_kit_built.py   kit-built comparison bench and its committed report
# ------------------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from muthra import char, kit_built, liberty_tables

ROOT = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "doc" / "datasheets" / "kit_built.json"
CORNER = char.Corner("typ_1p20V_25C", "tt", 1.2, 25.0)

# The characteriser drives the same straight ramp into the same netlist. The
# Liberty's worst at this point is a bilinear read between index points, which
# the reads rows of signoff/muthra.toml hold to 5 % or 2 ps of the slowest state,
# and the bench loads the other output of an adder with 11.47 fF, not 1 fF.
LIBERTY_TOLERANCE = 0.06

# The characteriser met the kit's Liberty within 0.83 to 1.21 at single points,
# so a kit-built figure is held to 0.8 to 1.25 of the hand sum, which still
# catches a factor of 2. A swapped edge is caught by the nearer of the two edges.
HAND_RANGE = (0.8, 1.25)


def committed():
    return json.loads(COMMITTED.read_text())


# ------------------------------------------------------------------------------
# Subcircuits, widths and decks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("function, sites", [("kit_maj3", 13), ("kit_fa", 25), ("kit_xor3", 16)])
def test_kit_widths_from_the_lef(function, sites):
    assert kit_built.lef_sites(kit_built.kit_cells(function)) == sites


def test_deck_loads_and_times_every_output():
    cell_ = char.cell("muthra_fa_1")
    kit = kit_built.subjects([cell_])["kit_fa"][0]
    text, expect = kit_built.deck(kit, CORNER, 0.0114698, ["sg13g2_xor2_1.spice", "sg13g2_inv_1.spice"])
    # 12 copies, 3 levels on both outputs, first and last crossing of both edges on
    # S everywhere and on CO in the 6 copies whose side inputs differ
    assert len(expect) == 12 * 2 * 3 + (12 + 6) * 2 * 2
    assert "xci_a1b0 ci_a1b0_s ci_a1b0_co vdd 0 in vdd 0 kit_fa" in text
    assert "cci_a1b0_co ci_a1b0_co 0 0.0114698p" in text
    assert ".subckt kit_fa S CO A B CI VDD VSS" in text
    # 50 ps from 20 to 80 % is an 83.3 ps ramp
    assert "pwl(0 0 0.1n 0 0.183333n 1.2 2.1n 1.2 2.18333n 0)" in text
    assert "meas tran ci_a1b0_s_rise trig v(in) val=0.6 fall=1 targ v(ci_a1b0_s) val=0.6 rise=1" in text


@pytest.mark.parametrize("name, text, message", [
    ("sg13g2_nand2_1", None, "not extracted: .*sg13g2_nand2_1.spice"),
    ("sg13g2_o21ai_1", ".subckt sg13g2_o21ai_1 Y B1 A1 A2 VDD VSS\n.ends\n", "need Y A1 A2 B1 VDD VSS"),
])
def test_missing_or_reordered_netlist_fails(tmp_path, name, text, message):
    if text is not None:
        (tmp_path / f"{name}.spice").write_text(text)
    with pytest.raises(kit_built.KitBuiltError, match=message):
        kit_built.netlist(name, tmp_path)


# ------------------------------------------------------------------------------
# Reading a run
# ------------------------------------------------------------------------------

def figures_of(cell_, delay=1e-10):
    vdd = CORNER.vdd
    figures = {}
    for pin in cell_.inputs:
        for side, senses in char.sides(cell_, pin):
            for output in cell_.outputs:
                node = f"{kit_built.stem(pin, side)}_{output.lower()}"
                expression = cell_.expression(output)
                for label, value in (("in0", 0), ("in1", 1), ("end", 0)):
                    figures[f"{node}_{label}"] = expression.value({**side, pin: value}) * vdd
                if senses[output]:
                    for edge in ("rise", "fall"):
                        figures[f"{node}_{edge}"] = figures[f"{node}_{edge}_last"] = delay
    return figures


def test_worst_picks_the_larger_in_either_order():
    small = {"pin": "A", "output": "X", "edge": "rise", "side": "B=0 C=1", "delay": 1.2e-10}
    large = {"pin": "C", "output": "X", "edge": "fall", "side": "A=1 B=0", "delay": 2.5e-10}
    assert kit_built.worst([small, large]) is large
    assert kit_built.worst([large, small]) is large
    assert kit_built.entry(large) == {"delay_ps": 250.0, "arc": "C to X", "edge": "fall", "side": "A=1 B=0"}
    with pytest.raises(kit_built.KitBuiltError, match="no delays"):
        kit_built.worst([])


def test_worst_of_a_run_names_its_arc():
    cell_ = char.cell("muthra_fa_1")
    figures = figures_of(cell_)
    figures["b_a1ci0_s_fall"] = figures["b_a1ci0_s_fall_last"] = 3.5e-10
    found = kit_built.worst(kit_built.delays(cell_, CORNER, figures))
    assert kit_built.entry(found) == {"delay_ps": 350.0, "arc": "B to S", "edge": "fall", "side": "A=1 CI=0"}


@pytest.mark.parametrize("name, value, message", [
    ("a_b1ci0_co_rise", None, "a_b1ci0_co_rise missing"),
    ("ci_a0b0_s_fall", "garbled", "not a number"),
    ("b_a0ci1_co_fall_last", float("nan"), "not a number"),
    ("ci_a1b0_co_in1", 0.0, "CO does not switch"),
    ("a_b0ci0_s_end", 0.3, "off its rail"),
    ("a_b0ci0_co_in1", 0.2, "off its rail"),
    ("b_a1ci1_s_rise", -2e-11, "no delay"),
    ("b_a1ci1_s_rise_last", 3e-10, "crosses 50 % more than once"),
])
def test_bad_measure_fails(name, value, message):
    cell_ = char.cell("muthra_fa_1")
    figures = figures_of(cell_)
    assert name in figures
    if value is None:
        del figures[name]
    else:
        figures[name] = value
    with pytest.raises(kit_built.KitBuiltError, match=message):
        kit_built.delays(cell_, CORNER, figures)


# ------------------------------------------------------------------------------
# Committed report against the Liberty
# ------------------------------------------------------------------------------

def liberty_worst(library, name, slew, load):
    cell_group = liberty_tables.cell(library, name)
    found = []
    for pin in cell_group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            for kind in ("cell_rise", "cell_fall"):
                found.append(liberty_tables.table(library, timing, kind, name).at(slew, load))
    return max(found)


@pytest.mark.parametrize("corner", kit_built.CORNERS)
def test_cell_figures_match_the_committed_liberty(corner):
    report = committed()
    library = liberty_tables.read(ROOT / "lib" / f"muthra_{corner}.lib")
    for name, record in report["cells"].items():
        expected = liberty_worst(library, name, report["slew_ps"] * 1e-3, report["load_pf"]) * 1e3
        measured = record["worst"][corner]["cell"]["delay_ps"]
        assert abs(measured / expected - 1) <= LIBERTY_TOLERANCE, (name, measured, expected)


def xor2_stage(library, pin, other, edge, slew, load):
    """Delay and output transition (ns) of sg13g2_xor2_1 from pin, the other input held at other."""
    cell_group = liberty_tables.cell(library, "sg13g2_xor2_1")
    when = ("" if other else "!") + ("B" if pin == "A" else "A")
    groups = [timing for timing in liberty_tables.pin(cell_group, "X", "sg13g2_xor2_1").get_groups("timing")
              if liberty_tables.text(timing["related_pin"]) == pin
              and liberty_tables.text(timing.get("when", "")) == when]
    assert len(groups) == 1
    where = f"sg13g2_xor2_1 {pin} when {when}"
    return (liberty_tables.table(library, groups[0], f"cell_{edge}", where).at(slew, load),
            liberty_tables.table(library, groups[0], f"{edge}_transition", where).at(slew, load))


def hand_xor3(library, arc, edge, side, slew, load):
    """X = (A ^ B) ^ C through two xor2_1: the first drives the second's A pin."""
    pin = arc.split()[0]
    state = {name: int(value) for name, value in (item.split("=") for item in side.split())}
    if pin == "C":
        return xor2_stage(library, "B", state["A"] ^ state["B"], edge, slew, load)[0]
    other = {"A": "B", "B": "A"}[pin]
    middle = edge if state["C"] == 0 else {"rise": "fall", "fall": "rise"}[edge]
    first, transition = xor2_stage(library, pin, state[other], middle, slew,
                                   liberty_tables.input_capacitance(library, "sg13g2_xor2_1", "A"))
    second, _ = xor2_stage(library, "A", state["C"], edge, transition, load)
    return first + second


def test_kit_built_xor3_matches_a_hand_sum_from_the_kit_liberty():
    report = committed()
    worst = report["cells"]["muthra_xor3_1"]["worst"]["typ_1p20V_25C"]["kit_built"]
    library = liberty_tables.read(liberty_tables.kit_liberty("typ_1p20V_25C"))
    slew = report["slew_ps"] * 1e-3
    hand = {edge: hand_xor3(library, worst["arc"], edge, worst["side"], slew, report["load_pf"]) * 1e3
            for edge in ("rise", "fall")}
    measured = worst["delay_ps"]
    assert HAND_RANGE[0] <= measured / hand[worst["edge"]] <= HAND_RANGE[1], (measured, hand)
    assert min(hand, key=lambda edge: abs(hand[edge] - measured)) == worst["edge"], (measured, hand)


def test_committed_report_is_generated():
    report = committed()
    assert report["generated"] == kit_built.GENERATED
    assert report["corners"] == list(kit_built.CORNERS)
    assert report["load_pf"] == pytest.approx(liberty_tables.reference_load(), rel=1e-6)
    assert set(report["cells"]) == set(char.library_cells())
