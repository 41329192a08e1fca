# ------------------------------------------------------------------------------
# tests/test_char_hand.py   leakage and pin capacitance against hand figures
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from muthra import char, liberty, logic, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
LIBERTY = ROOT / "lib" / "muthra_typ_1p20V_25C.lib"

CELL = "muthra_maj3_1"
CORNER = "typ_1p20V_25C"
LEAK_STATE = {"A": 1, "B": 0, "C": 0}
PIN = "A"
SIDE = {"B": 1, "C": 0}
# 96.6 ps and 23.4 fF, the hand deck's ramp and load
AXES = ((0.0966,), (0.0234,))

# the hand deck is written for this corner only
DECK = CASES / "pin_cap_maj3.sp"
DECK_CORNER = ("tt", 1.2, 25.0)

LEAK_TOLERANCE = 0.02
CAP_TOLERANCE = 0.10

KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")


def close(value, reference, tolerance):
    return abs(value - reference) <= tolerance * abs(reference)


# ------------------------------------------------------------------------------
# Netlist and Liberty readers
# ------------------------------------------------------------------------------

def device_lines(netlist):
    """(device, model, {terminal: net}) of every kit transistor, and the subcircuit's ports."""
    devices, ports = [], []
    inside = False
    for number, line in enumerate(Path(netlist).read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        word = fields[0].lower()
        if word == ".subckt":
            inside, ports = True, fields[2:]
        elif word == ".ends":
            inside = False
        elif inside and word.startswith("x"):
            if len(fields) < 6 or fields[5] not in KIT_DEVICES:
                pytest.fail(f"{netlist}:{number}: not a kit transistor: {line.strip()}")
            devices.append((word, fields[5], dict(zip("dgsb", fields[1:5]))))
        elif inside and not word.startswith("c"):
            pytest.fail(f"{netlist}:{number}: unexpected line: {line.strip()}")
    if not devices or not ports:
        pytest.fail(f"{netlist}: no subcircuit or no kit transistor")
    return devices, ports


def terminals_on(netlist, net):
    """(device, model, terminal) of every kit transistor with a terminal on net."""
    return [(device, model, terminal) for device, model, ends in device_lines(netlist)[0]
            for terminal, node in ends.items() if node == net]


def block(text, head):
    match = re.search(head + r"\s*\{", text)
    if not match:
        pytest.fail(f"no {head} group")
    depth = 0
    for position in range(match.end() - 1, len(text)):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0:
            return text[match.end():position]
    pytest.fail(f"{head} group is not closed")


def rise_capacitance(text, cell_name, pin):
    if not re.search(r"capacitive_load_unit\s*\(\s*1\s*,\s*pf\s*\)", text):
        pytest.fail("Liberty capacitance unit is not 1 pF")
    body = block(block(text, rf"cell\s*\(\s*\"?{cell_name}\"?\s*\)"), rf"pin\s*\(\s*\"?{pin}\"?\s*\)")
    values = re.findall(r"^\s*rise_capacitance\s*:\s*([^;\s]+)\s*;", body, re.MULTILINE)
    if len(values) != 1:
        pytest.fail(f"{cell_name} pin {pin}: {len(values)} rise_capacitance values")
    return float(values[0])


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def maj3():
    return char.cell(CELL), char.corners()[CORNER], char.netlist_of(CELL)


@pytest.fixture(scope="module")
def leakage(maj3, tmp_path_factory):
    """Leakage deck with every terminal current drawn from VDD or a high input printed after the chosen state."""
    cell_, corner, netlist = maj3
    states = logic.states(cell_.inputs)
    index = states.index(LEAK_STATE)
    terminals = terminals_on(netlist, "VDD")
    if not any(model == "sg13_lv_pmos" and terminal in "ds" for _, model, terminal in terminals):
        pytest.fail(f"{netlist}: no pMOS source or drain on VDD")

    # an input held high feeds gate current, which the state's figure counts
    for pin in (name for name, value in LEAK_STATE.items() if value):
        gates = terminals_on(netlist, pin)
        if not gates or any(terminal != "g" for _, _, terminal in gates):
            pytest.fail(f"{netlist}: input {pin} must reach gates only")
        terminals += gates

    # PSP reports a pMOS terminal current with the nMOS sign, that is times
    # its ctype of -1, so ctype is printed as well to turn it into the
    # current flowing into the terminal.
    extra = []
    for device, model, terminal in terminals:
        instance = f"@n.xdut.{device}.n{model}"
        extra += [f"let type_{device} = {instance}[ctype]",
                  f"let i_{device}_{terminal} = {instance}[i{terminal}e]"]
    names = [line.split()[1] for line in extra]
    extra.append(f"print {' '.join(dict.fromkeys(names))}")

    deck, expect = char.leakage_deck(cell_, corner, netlist)
    lines = deck.splitlines()
    at = lines.index(f"print leak_{index}") + 1
    deck = "\n".join(lines[:at] + extra + lines[at:]) + "\n"
    result = spice.run(deck, tmp_path_factory.mktemp("leakage"), expect=expect + names,
                       files=[netlist], analyses=len(states))

    figures = result.figures
    current = sum(figures[f"type_{device}"] * figures[f"i_{device}_{terminal}"]
                  for device, _, terminal in terminals)
    powers = char.read_leakage(cell_, corner, figures)
    return {"char": powers[logic.key(states[index])], "hand": corner.vdd * current,
            "states": powers}


@pytest.fixture(scope="module")
def pin_cap(maj3, leakage, tmp_path_factory):
    """Rise capacitance of pin A (pF) from the characteriser and from the hand deck."""
    cell_, corner, netlist = maj3
    if (corner.process, corner.vdd, corner.temp) != DECK_CORNER:
        pytest.fail(f"{CORNER} is {corner}, the hand deck assumes {DECK_CORNER}")

    result = spice.run(DECK, tmp_path_factory.mktemp("pin_cap"), expect=["cap_a_rise", "x_end"],
                       files=[netlist], analyses=1)
    if not close(result.figures["x_end"], corner.vdd, char.RAIL):
        pytest.fail(f"hand deck: X ends at {result.figures['x_end']:.3f} V, not at VDD")
    hand = result.figures["cap_a_rise"] * 1e12

    if LIBERTY.is_file():
        return {"char": rise_capacitance(LIBERTY.read_text(), CELL, PIN), "hand": hand}
    records, _ = char.run_arc(cell_, corner, PIN, SIDE, [(0, 0)], tmp_path_factory.mktemp("arc"),
                              leakage["states"], axes=AXES)
    data = {"vdd": corner.vdd, "grids": {f"{PIN} {logic.key(SIDE)}": records}}
    return {"char": liberty.capacitances(cell_, data, PIN)["rise"][0], "hand": hand}


# ------------------------------------------------------------------------------
# Leakage
# ------------------------------------------------------------------------------

def test_leakage_matches_device_currents(leakage):
    assert leakage["hand"] > 0
    assert close(leakage["char"], leakage["hand"], LEAK_TOLERANCE), \
        f"char {leakage['char']:.4e} W, hand {leakage['hand']:.4e} W"


def test_leakage_without_vdd_factor_fails(leakage, maj3):
    vdd = maj3[1].vdd
    assert not close(leakage["char"] / vdd, leakage["hand"], LEAK_TOLERANCE)


# ------------------------------------------------------------------------------
# Pin capacitance
# ------------------------------------------------------------------------------

def test_pin_capacitance_matches_hand_deck(pin_cap):
    assert pin_cap["hand"] > 0
    assert close(pin_cap["char"], pin_cap["hand"], CAP_TOLERANCE), \
        f"char {pin_cap['char']:.5f} pF, hand {pin_cap['hand']:.5f} pF"


def test_half_pin_capacitance_fails(pin_cap):
    assert not close(pin_cap["char"] / 2, pin_cap["hand"], CAP_TOLERANCE)


# ------------------------------------------------------------------------------
# Leakage of muthra_fat_1: the zero-current state and the highest state
# ------------------------------------------------------------------------------

FAT = "muthra_fat_1"
FAT_ZERO = {"A": 0, "B": 0, "CI": 0}


@pytest.fixture(scope="module")
def fat_leakage(tmp_path_factory):
    """Characteriser and hand figures (W) of every state of muthra_fat_1, from one run.

    The hand figure is VDD times the current into every kit terminal on VDD and
    on each input held high, printed after each state's operating point.
    """
    cell_, corner = char.cell(FAT), char.corners()[CORNER]
    netlist = char.netlist_of(FAT)
    devices, ports = device_lines(netlist)
    nets = char.nets_of(cell_)

    def node(net):
        return nets[net] if net in ports else f"xdut.{net.lower()}"

    states = logic.states(cell_.inputs)
    deck, expect = char.leakage_deck(cell_, corner, netlist)
    lines = deck.splitlines()
    plans = {}
    for index, state in enumerate(states):
        feeds = {"VDD"} | {pin for pin, value in state.items() if value}
        terminals = [(device, model, terminal, ends) for device, model, ends in devices
                     for terminal, net in ends.items() if net in feeds]
        if not any(model == "sg13_lv_pmos" and terminal in "ds" and ends[terminal] == "VDD"
                   for _, model, terminal, ends in terminals):
            pytest.fail(f"{netlist}: no pMOS source or drain on VDD")
        extra = []
        for device, model, terminal, ends in terminals:
            instance = f"@n.xdut.{device}.n{model}"
            extra.append(f"let s{index}_type_{device} = {instance}[ctype]")
            for name in ("d", "s") if terminal in "ds" else (terminal,):
                extra.append(f"let s{index}_i_{device}_{name} = {instance}[i{name}e]")
            if terminal in "ds":
                for name in "ds":
                    voltage = "0" if node(ends[name]) == "0" else f"v({node(ends[name])})"
                    extra.append(f"let s{index}_v_{device}_{name} = {voltage}")
        names = list(dict.fromkeys(line.split()[1] for line in extra))
        extra.append(f"print {' '.join(names)}")
        at = lines.index(f"print leak_{index}") + 1
        lines[at:at] = extra
        expect += names
        plans[index] = terminals
    result = spice.run("\n".join(lines) + "\n", tmp_path_factory.mktemp("fat_leakage"), expect=expect,
                       files=[netlist], analyses=len(states))
    figures = result.figures
    powers = char.read_leakage(cell_, corner, figures)

    # PSP takes a pMOS's higher drain or source, or an nMOS's lower, as its
    # source, so the netlist's d and s are read the other way round where it swaps them
    hand = {}
    for index, terminals in plans.items():
        current = 0.0
        for device, model, terminal, ends in terminals:
            sign = figures[f"s{index}_type_{device}"]
            if terminal in "ds":
                other = "s" if terminal == "d" else "d"
                here, there = figures[f"s{index}_v_{device}_{terminal}"], figures[f"s{index}_v_{device}_{other}"]
                source = here >= there if sign < 0 else here <= there
                read = "s" if source else "d"
            else:
                read = terminal
            current += sign * figures[f"s{index}_i_{device}_{read}"]
        hand[logic.key(states[index])] = corner.vdd * current
    return {"char": powers, "hand": hand}


def liberty_leakage(text, cell_name):
    """State key -> leakage_power (W) of one cell, read by its when."""
    unit = re.search(r'leakage_power_unit\s*:\s*"?1\s*pW"?\s*;', text)
    if not unit:
        pytest.fail("Liberty leakage unit is not 1 pW")
    body = block(text, rf"cell\s*\(\s*\"?{cell_name}\"?\s*\)")
    found = {}
    for value, when in re.findall(r'leakage_power\s*\(\s*\)\s*\{\s*value\s*:\s*([^;\s]+)\s*;\s*when\s*:\s*"([^"]+)"', body):
        state = {}
        for term in when.split("&"):
            name = term.lstrip("!")
            state[name] = 0 if term.startswith("!") else 1
        key = logic.key(state)
        if key in found:
            pytest.fail(f"{cell_name}: state {when} given twice")
        found[key] = float(value) * 1e-12
    return found


@pytest.fixture(scope="module")
def fat_liberty():
    if not LIBERTY.is_file():
        pytest.fail(f"{LIBERTY} missing")
    return liberty_leakage(LIBERTY.read_text(), FAT)


def test_fat_zero_state_matches_device_currents(fat_leakage, fat_liberty):
    zero = logic.key(FAT_ZERO)
    assert fat_leakage["hand"][zero] > 0
    for source, figure in (("char", fat_leakage["char"][zero]), ("Liberty", fat_liberty[zero])):
        assert close(figure, fat_leakage["hand"][zero], LEAK_TOLERANCE), \
            f"{zero}: {source} {figure:.4e} W, hand {fat_leakage['hand'][zero]:.4e} W"


def test_fat_highest_state_matches_device_currents(fat_leakage, fat_liberty):
    highest = max(fat_leakage["hand"], key=fat_leakage["hand"].get)
    assert highest == max(fat_liberty, key=fat_liberty.get)
    for source, figure in (("char", fat_leakage["char"][highest]), ("Liberty", fat_liberty[highest])):
        assert close(figure, fat_leakage["hand"][highest], LEAK_TOLERANCE), \
            f"{highest}: {source} {figure:.4e} W, hand {fat_leakage['hand'][highest]:.4e} W"


def test_fat_swapped_states_or_missing_vdd_fail(fat_leakage, fat_liberty):
    zero = logic.key(FAT_ZERO)
    highest = max(fat_leakage["hand"], key=fat_leakage["hand"].get)
    vdd = char.corners()[CORNER].vdd
    assert not close(fat_liberty[zero], fat_leakage["hand"][highest], LEAK_TOLERANCE)
    assert not close(fat_liberty[highest], fat_leakage["hand"][zero], LEAK_TOLERANCE)
    assert not close(fat_liberty[highest] / vdd, fat_leakage["hand"][highest], LEAK_TOLERANCE)


def test_liberty_leakage_reader_refuses_a_state_given_twice():
    text = ('leakage_power_unit : "1pW";\ncell (x) {\n'
            '  leakage_power () {\n    value : 1;\n    when : "A&!B";\n  }\n'
            '  leakage_power () {\n    value : 2;\n    when : "A&!B";\n  }\n}\n')
    with pytest.raises(pytest.fail.Exception, match="given twice"):
        liberty_leakage(text, "x")


# ------------------------------------------------------------------------------
# Internal energy of muthra_fat_1 against the window length
# ------------------------------------------------------------------------------

ENERGY_TOLERANCE_PJ = 0.002


def test_fat_energy_does_not_follow_the_window(tmp_path):
    """Once an edge has settled, a longer window adds only the end state's static energy,
    which the characteriser takes away, so the internal energy stays the same."""
    cell_, corner = char.cell(FAT), char.corners()[CORNER]
    leakage, _ = char.run_leakage(cell_, corner, tmp_path / "leakage")
    side = {"B": 0, "CI": 1}
    point = (0, len(char.LOADS) - 1)
    energies = []
    for rate in (20.0, 40.0):
        records, _ = char.run_arc(cell_, corner, "A", side, [point], tmp_path / f"rate_{rate:g}",
                                  leakage, rate=rate, loaded="S")
        outputs = records[f"{point[0]},{point[1]}"]["outputs"]["S"]
        energies.append({way: outputs[way]["energy"] for way in ("rise", "fall")})
    for way in ("rise", "fall"):
        assert abs(energies[0][way] - energies[1][way]) <= ENERGY_TOLERANCE_PJ, \
            f"S {way}: {energies[0][way]:.4f} pJ at a 20 ns/pF window, {energies[1][way]:.4f} pJ at 40"
    # the average of the two states over the window, which this replaced, moves by hundreds of fJ
    before = leakage[logic.key({"A": 0, **side})]
    after = leakage[logic.key({"A": 1, **side})]
    moved = abs(after - before) / 2 * 20.0 * char.LOADS[point[1]] * 1e-9 * 1e12
    assert moved > 100 * ENERGY_TOLERANCE_PJ
