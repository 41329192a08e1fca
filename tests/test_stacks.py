# ------------------------------------------------------------------------------
# tests/test_stacks.py   pull-up stacks of muthra_fat_1, read from the bench
# ------------------------------------------------------------------------------

import itertools
import re

import pytest

from muthra import spice
from muthra.study import decks
from muthra.study.decks import BENCH, FAT_EXTRA, FAT_STACK, StudyError, majority

SUPPLY = 1.2
LOAD = "100k"


def subckt_lines(name, text=None):
    """Lines of one subcircuit of the bench, continuation lines joined."""
    text = BENCH.read_text() if text is None else text
    match = re.search(rf"^\.subckt {name}\b.*?^\.ends {name}\b", text, re.M | re.S)
    if not match:
        raise StudyError(f"no subcircuit {name} in the bench")
    lines = []
    for line in match.group(0).splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def devices_of(subckt, names, text=None):
    found = {}
    for line in subckt_lines(subckt, text):
        words = line.split()
        if words and words[0].upper() in names:
            found[words[0].upper()] = line
    missing = sorted(set(names) - set(found))
    if missing:
        raise StudyError(f"{subckt} has no device {', '.join(missing)}")
    return [found[name] for name in names]


# ------------------------------------------------------------------------------
# each stack alone against a resistor, in every input state
# ------------------------------------------------------------------------------

def n1_reads_one(a, b, c):
    return 1 - majority(a, b, c)


def n2_reads_one(a, b, c):
    return 1 - (a ^ b ^ c)


# stack: (subcircuit, its devices, the node it drives, the states in which the
# plan has it conduct, the function its node must read)
STACKS = {
    "n1 stack": ("fat_stack_study", ("XMPU1", "XMPU2", "XMPU3"), "n1",
                 {"000", "001", "010"}, n1_reads_one),
    "n2 stack": ("fat_stack_study", ("XMPV1", "XMPV2", "XMPV3", "XMPV4"), "n2",
                 {"011", "101", "110"}, n2_reads_one),
    "n1 term": ("fat_extra_study", ("XMPX1", "XMPX2"), "n1", {"000", "100"}, n1_reads_one),
    "n2 term": ("fat_extra_study", ("XMPY1", "XMPY2", "XMPY3"), "n2", {"000"}, n2_reads_one),
}

STATES = ["".join(bits) for bits in itertools.product("01", repeat=3)]


def stack_deck(subckt, names):
    """Every state in a copy of its own, the stack's node loaded by a resistor to ground."""
    params = decks.parameters(FAT_STACK if subckt == "fat_stack_study" else FAT_EXTRA,
                              {"wn": 0.4, "wpc": 0.72, "we": 0.15, "le": 0.3, "wpw": 1.6,
                               "ws": 1.2, "ratio": 1.5, "wq": 1.5, "wr": 2.0})
    body = devices_of(subckt, names)
    values = " ".join(f"{key}={value:g}" for key, value in params.items())
    lines = ["* one stack alone", ".lib cornerMOSlv.lib mos_tt", ".temp 25",
             f".subckt alone n1 n2 a b ci cob vdd vss {values}", *body, ".ends alone",
             f"VDD vdd 0 {SUPPLY}"]
    for state in STATES:
        a, b, c = (int(bit) for bit in state)
        cob = 1 - majority(a, b, c)
        lines += [f"VA{state} a{state} 0 {SUPPLY * a}", f"VB{state} b{state} 0 {SUPPLY * b}",
                  f"VC{state} c{state} 0 {SUPPLY * c}", f"VQ{state} q{state} 0 {SUPPLY * cob}",
                  f"X{state} m{state} p{state} a{state} b{state} c{state} q{state} vdd 0 alone",
                  f"RM{state} m{state} 0 {LOAD}", f"RP{state} p{state} 0 {LOAD}"]
    lines += [".control", "set num_threads=1", "option numdgt=7", "op"]
    names_ = []
    for state in STATES:
        lines += [f"let n1_{state} = v(m{state})", f"let n2_{state} = v(p{state})"]
        names_ += [f"n1_{state}", f"n2_{state}"]
    lines += ["print " + " ".join(names_[start:start + 8]) for start in range(0, len(names_), 8)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names_


@pytest.fixture(scope="module")
def stack_levels(tmp_path_factory):
    found = {}
    for name, (subckt, names, node, _, _) in STACKS.items():
        deck, expect = stack_deck(subckt, names)
        result = spice.run(deck, tmp_path_factory.mktemp(name.replace(" ", "_")),
                           expect=expect, analyses=1)
        found[name] = {state: result.figures[f"{node}_{state}"] for state in STATES}
    return found


@pytest.mark.parametrize("name,state", [(name, state) for name in STACKS for state in STATES])
def test_stack_conducts_in_the_plan_states_only(stack_levels, name, state):
    _, _, _, conducting, reads_one = STACKS[name]
    level = stack_levels[name][state]
    assert (level > SUPPLY / 2) == (state in conducting), f"{name} in {state}: {level:.3f} V"
    # a stack never conducts where its node must read 0
    if state in conducting:
        assert reads_one(*(int(bit) for bit in state))


@pytest.mark.parametrize("name,inside,outside", [
    ("n1 stack", "010", "011"),
    ("n2 stack", "011", "111"),
    ("n1 term", "100", "101"),
    ("n2 term", "000", "001"),
])
def test_stack_just_inside_and_just_outside(stack_levels, name, inside, outside):
    # one input apart: the stack drives its node high in one state and not in the other
    assert stack_levels[name][inside] > 0.9 * SUPPLY
    assert stack_levels[name][outside] < 0.1 * SUPPLY


def test_missing_stack_device_fails():
    text = BENCH.read_text().replace("XMPU3", "XMPZ3")
    with pytest.raises(StudyError, match="XMPU3"):
        devices_of("fat_stack_study", ("XMPU1", "XMPU2", "XMPU3"), text)


def test_missing_subcircuit_fails():
    with pytest.raises(StudyError, match="no subcircuit"):
        subckt_lines("fat_nokit_study")


# ------------------------------------------------------------------------------
# the bench's switches, joins and fingers against the study's tables
# ------------------------------------------------------------------------------

# switch -> the devices that the plan puts under it
SWITCHED = {
    "stack": {"XMNT1", "XMNT2", "XMNT3"},
    "pq": {"XMPU1", "XMPU2", "XMPU3"},
    "pr": {"XMPV1", "XMPV2", "XMPV3", "XMPV4"},
    "xq": {"XMPX1", "XMPX2"},
    "xr": {"XMPY1", "XMPY2", "XMPY3"},
}


def switched(subckt, text=None):
    """switch -> names of the devices inside its .if block."""
    found, inside = {}, None
    for line in subckt_lines(subckt, text):
        match = re.match(r"^\.if \((\w+) == 1\)", line)
        if match:
            inside = match.group(1)
        elif line.startswith(".endif"):
            inside = None
        elif inside and line.split():
            found.setdefault(inside, set()).add(line.split()[0].upper())
    return found


@pytest.mark.parametrize("cell", [FAT_STACK, FAT_EXTRA], ids=lambda cell: cell.variant)
def test_each_switch_holds_exactly_its_stack(cell):
    found = switched(cell.subckt)
    assert set(found) == set(cell.cuts)
    for switch in cell.cuts:
        assert found[switch] == SWITCHED[switch], switch


def test_a_device_out_of_its_block_fails():
    text = BENCH.read_text()
    start = text.index(".subckt fat_stack_study")
    moved = text[:start] + text[start:].replace("XMPU3", "XMPV9", 1)
    assert switched("fat_stack_study", moved)["pq"] != SWITCHED["pq"]


def channel(line):
    words = line.split()
    return words[0].upper(), words[1], words[2], words[3]


@pytest.mark.parametrize("cell", [FAT_STACK, FAT_EXTRA], ids=lambda cell: cell.variant)
def test_joins_follow_the_bench(cell):
    # walk from each inner node to the node it serves; every gate on the way must be low
    from muthra.study.transient import JOINS
    devices = [channel(line) for line in subckt_lines(cell.subckt)
               if "sg13_lv_pmos" in line.split()]
    for inner in cell.start:
        served, conducts = JOINS[inner]
        gates, node = [], inner
        while node != served:
            step = [(drain, gate, source) for _, drain, gate, source in devices
                    if source == node and drain != "vdd"]
            assert len(step) == 1, f"{inner}: {len(step)} devices onwards from {node}"
            node, gate, _ = step[0]
            gates.append(gate)
        for state in STATES:
            a, b, c = (int(bit) for bit in state)
            level = {"a": a, "b": b, "ci": c, "cob": 1 - majority(a, b, c)}
            assert conducts(a, b, c) == all(level[gate] == 0 for gate in gates), (inner, state)


@pytest.mark.parametrize("cell", [FAT_STACK, FAT_EXTRA], ids=lambda cell: cell.variant)
def test_fingers_follow_the_device_type(cell):
    # ng of every device that is split comes from its own width and its own type's finger
    for line in subckt_lines(cell.subckt):
        words = line.split()
        model = next((word for word in words if word.startswith("sg13_lv_")), None)
        fingers = re.search(r"ng=\{max\(1,ceil\((\w+)/(\w+)-1e-6\)\)\}", line)
        if model is None or fingers is None:
            continue
        width = re.search(r"w=\{(\w+)\*1u\}", line).group(1)
        assert fingers.group(1) == width, words[0]
        assert fingers.group(2) == ("fp" if model == "sg13_lv_pmos" else "fn"), words[0]
