# ------------------------------------------------------------------------------
# muthra/margin_bench.py   internal-node margin deck and its figures
# ------------------------------------------------------------------------------

import math
import statistics
from dataclasses import dataclass
from pathlib import Path

from muthra.margin import MarginError, node_margin
from muthra.study.decks import StudyError, crossing, read_wrdata

# Degraded input levels, one pair for all corners, above the envelope of the
# output levels, so that the closure rows make a chain as good as one cell.
D0 = 0.010
D1 = 0.010

STEPS = 4              # sweep points between two input states
TRIP_POINTS = 120      # sweep points of one input from 0 to VDD
SWITCH_FROM = 0.3      # reader sweep, as a share of VDD
SWITCH_TO = 0.7
SWITCH_STEP = 0.0025

# The wrdata files hold 7 significant digits.
INPUT_TOLERANCE = 1e-5

# An output reads right within 10 % of VDD of its rail, as signoff's logic.
READS = 0.1

LEVELS = "levels.txt"

MV = 1000.0
UA = 1e6


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

def _maj(a, b, c):
    return int(a + b + c >= 2)


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple            # order of the .subckt line
    inputs: tuple           # first input is the most significant bit of a state
    outputs: dict           # output port -> function of the input bits
    nodes: dict             # node net inside the cell -> function (the level it must read)
    readers: dict           # node -> ((output net, states in which it is swept), ...)

    def states(self):
        count = len(self.inputs)
        return [format(number, f"0{count}b") for number in range(2 ** count)]

    @staticmethod
    def bits(state):
        return tuple(int(bit) for bit in state)

    def expected(self, function, state):
        return int(function(*self.bits(state)))

    def sweep_states(self):
        found = []
        for readers in self.readers.values():
            for _, states in readers:
                found += [state for state in states if state not in found]
        return found


FAT = Cell(
    name="muthra_fat_1",
    ports=("S", "CO", "A", "B", "CI", "VDD", "VSS"),
    inputs=("A", "B", "CI"),
    outputs={"CO": _maj, "S": lambda a, b, c: a ^ b ^ c},
    nodes={"n1": lambda a, b, c: 1 - _maj(a, b, c), "n2": lambda a, b, c: 1 - (a ^ b ^ c)},
    # N1 is read by the CO inverter and by the private restore inverter (Q),
    # N2 by the S inverter. Each reader's output depends on its node alone.
    readers={"n1": (("co", ("000",)), ("xdut.q", ("000",))), "n2": (("s", ("000",)),)},
)

FA = Cell(
    name="muthra_fa_1",
    ports=("S", "CO", "A", "B", "CI", "VDD", "VSS"),
    inputs=("A", "B", "CI"),
    outputs={"CO": _maj, "S": lambda a, b, c: a ^ b ^ c},
    nodes={"xn": lambda a, b, c: 1 - _maj(a, b, c)},
    readers={"xn": (("co", ("000",)),)},
)

A21O = Cell(
    name="sg13g2_a21o_1",
    ports=("X", "A1", "A2", "B1", "VDD", "VSS"),
    inputs=("A1", "A2", "B1"),
    outputs={"X": lambda a1, a2, b1: (a1 & a2) | b1},
    nodes={"net1": lambda a1, a2, b1: 1 - ((a1 & a2) | b1)},
    readers={"net1": (("x", ("000",)),)},
)

# The inner node of the kit's XOR2 is NOR(A, B); the output stage reads it
# as an inverter only where A and B are not both 1, so it is swept in each
# of those states.
XOR2 = Cell(
    name="sg13g2_xor2_1",
    ports=("X", "A", "B", "VDD", "VSS"),
    inputs=("A", "B"),
    outputs={"X": lambda a, b: a ^ b},
    nodes={"net1": lambda a, b: 1 - (a | b)},
    readers={"net1": (("x", ("00", "01", "10")),)},
)

CELLS = {cell.name: cell for cell in (FAT, FA, A21O, XOR2)}


def cell_named(name):
    if name not in CELLS:
        raise BenchError(f"no margin description of cell {name}")
    return CELLS[name]


# ------------------------------------------------------------------------------
# Sweep plan
# ------------------------------------------------------------------------------

def level_points(cell):
    """(st, state, mix) of every level point; mix bit i degrades input i."""
    count = len(cell.inputs)
    points = []
    for index, state in enumerate(cell.states()):
        for mix in range(2 ** count):
            number = index * 2 ** count + mix
            points.append((number * STEPS, state, format(mix, f"0{count}b")))
    return points


def trip_segments(cell):
    """(first st, input, side state of the others) of every trip sweep."""
    start = level_points(cell)[-1][0] + STEPS
    segments = []
    count = len(cell.inputs)
    for name in cell.inputs:
        for side in range(2 ** (count - 1)):
            segments.append((start, name, format(side, f"0{count - 1}b")))
            start += TRIP_POINTS + STEPS
    return segments


def input_level(bit, degraded, supply):
    """Level in V that the deck drives for one input bit."""
    if bit:
        return supply - D1 if degraded else supply
    return D0 if degraded else 0.0


def _level(bit, degraded):
    if bit:
        return "{vdd-d1}" if degraded else "{vdd}"
    return "{d0}" if degraded else "0"


def _side_state(cell, name, side, value):
    """Full state string with input name at value and the others from side."""
    bits = list(side)
    bits.insert(cell.inputs.index(name), str(value))
    return "".join(bits)


def input_corners(cell):
    """input -> [(st, level expression)] for the whole sweep."""
    corners = {name: [] for name in cell.inputs}
    for st, state, mix in level_points(cell):
        for position, name in enumerate(cell.inputs):
            corners[name].append((st, _level(int(state[position]), int(mix[position]))))
    for start, swept, side in trip_segments(cell):
        stop = start + TRIP_POINTS
        for position, name in enumerate(cell.inputs):
            if name == swept:
                corners[name] += [(start, "0"), (stop, "{vdd}")]
            else:
                level = _level(int(_side_state(cell, swept, side, 0)[position]), 0)
                corners[name] += [(start, level), (stop, level)]
    return corners


def sweep_end(cell):
    start, _, _ = trip_segments(cell)[-1]
    return start + TRIP_POINTS


def state_point(cell, state):
    """st of a state with every input at its rail."""
    for st, found, mix in level_points(cell):
        if found == state and "1" not in mix:
            return st
    raise BenchError(f"{cell.name}: no state {state}")


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def _probe(net):
    return f"v({net})"


def _node(net):
    return f"xdut.{net}"


def switch_file(state):
    return f"switch_{state}.txt"


def deck(cell):
    """Deck body for signoff: a title line, no models, VDD from {vdd}."""
    lines = [f"* margin bench of {cell.name}: threshold nodes {', '.join(cell.nodes)}",
             "* Generated by benches/margin.py from muthra/margin_bench.py; do not edit.",
             "* Every input state with the inputs at the rails and at the degraded levels,",
             "* each input swept alone for its trip level, then the nodes forced through",
             "* a switch to sweep their readers' switching points on the extracted devices.",
             f".param d0={D0:g} d1={D1:g}",
             ".option rshunt=1e15",
             "vdd vdd 0 {vdd}",
             "vst st 0 0",
             "vsw sw 0 0",
             "vctl ctl 0 0",
             "bfrc frc 0 v={vdd}*v(sw)"]
    for name, corners in input_corners(cell).items():
        pairs = [f"{st}, {level}" for st, level in corners]
        lines.append(f"b{name.lower()} {name.lower()} 0 v=pwl(v(st),")
        for first in range(0, len(pairs), 8):
            tail = ")" if first + 8 >= len(pairs) else ","
            lines.append("+ " + ", ".join(pairs[first:first + 8]) + tail)
    ports = " ".join("vdd" if port == "VDD" else "0" if port == "VSS" else port.lower()
                     for port in cell.ports)
    lines.append(f"xdut {ports} {cell.name}")
    for index, node in enumerate(cell.nodes, 1):
        lines.append(f"sforce{index} {_node(node)} frc ctl 0 force")
    lines.append(".model force sw vt=0.5 vh=0 ron=0.01 roff=1e15")

    inputs = " ".join(_probe(name.lower()) for name in cell.inputs)
    nodes = " ".join(_probe(_node(node)) for node in cell.nodes)
    outputs = " ".join(_probe(name.lower()) for name in cell.outputs)
    readers = []
    for node, pairs in cell.readers.items():
        readers += [_probe(net) for net, _ in pairs if _probe(net) not in readers]
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=7",
              f"dc vst 0 {sweep_end(cell)} 1",
              f"wrdata {LEVELS} v(vdd) {inputs} {nodes} {outputs} i(vdd)",
              "alter vctl dc=1"]
    for state in cell.sweep_states():
        lines += [f"alter vst dc={state_point(cell, state)}",
                  f"dc vsw {SWITCH_FROM} {SWITCH_TO} {SWITCH_STEP}",
                  f"wrdata {switch_file(state)} v(frc) {' '.join(readers)}"]
    lines += ["let margin_bench_done = 1", "print margin_bench_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def _read(path):
    try:
        return read_wrdata(path)
    except StudyError as error:
        raise BenchError(str(error)) from None


def _column(columns, name, path):
    if name not in columns:
        raise BenchError(f"{path}: no column {name}")
    return columns[name]


def _at(positions, values, st, path):
    if st not in positions:
        raise BenchError(f"{path}: no sweep point at {st}")
    return values[positions[st]]


def read_run(cell, folder):
    """Levels, currents, trip levels and switching points of one run's files."""
    folder = Path(folder)
    path = folder / LEVELS
    columns = _read(path)
    sweep = _column(columns, "v-sweep", path)
    # the sweep steps by 1, so a point is found by its rounded value
    positions = {round(value): index for index, value in enumerate(sweep)
                 if abs(value - round(value)) < 1e-6}

    def value(net, st):
        return _at(positions, _column(columns, _probe(net), path), st, path)

    supply = value("vdd", 0)
    levels = {}
    for st, state, mix in level_points(cell):
        for position, name in enumerate(cell.inputs):
            wanted = input_level(int(state[position]), int(mix[position]), supply)
            found = value(name.lower(), st)
            if abs(found - wanted) > INPUT_TOLERANCE:
                raise BenchError(f"{path}: input {name} at {found:.6f} V in state {state}, "
                                 f"mix {mix}, where the deck sets {wanted:.6f} V")
        record = {net: value(_node(net), st) for net in cell.nodes}
        record.update({name: value(name.lower(), st) for name in cell.outputs})
        record["i"] = -_at(positions, _column(columns, "i(vdd)", path), st, path)
        levels[(state, mix)] = record

    trips, untripped = [], []
    for start, swept, side in trip_segments(cell):
        rows = [(st, index) for index, st in enumerate(sweep) if start - 1e-6 <= st <= start + TRIP_POINTS + 1e-6]
        if len(rows) != TRIP_POINTS + 1:
            raise BenchError(f"{path}: trip sweep of {swept} at {side} has {len(rows)} points")
        level = [_column(columns, _probe(swept.lower()), path)[index] for _, index in rows]
        for name in cell.outputs:
            out = [_column(columns, _probe(name.lower()), path)[index] for _, index in rows]
            before = cell.expected(cell.outputs[name], _side_state(cell, swept, side, 0))
            after = cell.expected(cell.outputs[name], _side_state(cell, swept, side, 1))
            if before == after:
                continue
            point = crossing(level, out, supply / 2, level[0], level[-1], after > before)
            if point is None:
                # The cell is wrong in this sweep: it does not read right, and
                # the trip figures are taken over the sweeps that do switch.
                untripped.append((swept, side, name))
            else:
                trips.append((point, swept, side, name))

    switches = {}
    for node, pairs in cell.readers.items():
        switches[node] = {}
        for net, states in pairs:
            for state in states:
                path = folder / switch_file(state)
                columns = _read(path)
                forced = _column(columns, "v(frc)", path)
                out = _column(columns, _probe(net), path)
                difference = [o - f for o, f in zip(out, forced)]
                point = crossing(forced, difference, 0.0, forced[0], forced[-1], False)
                if point is None:
                    raise BenchError(f"{path}: reader {net} of {node} does not switch "
                                     f"between {forced[0]:.3f} and {forced[-1]:.3f} V")
                switches[node][f"{net.replace('xdut.', '')}_{state}"] = point
    return {"supply": supply, "levels": levels, "trips": trips, "untripped": untripped,
            "switches": switches}


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def _margins(cell, run, supply, degraded):
    """node -> Margin, over the rail mix alone or the worst mix of each state."""
    count = len(cell.inputs)
    rails = "0" * count
    found = {}
    for node, function in cell.nodes.items():
        expected = {state: cell.expected(function, state) for state in cell.states()}
        levels = {}
        for state in cell.states():
            if degraded:
                values = [run["levels"][(state, format(mix, f"0{count}b"))][node]
                          for mix in range(2 ** count)]
                levels[state] = min(values) if expected[state] else max(values)
            else:
                levels[state] = run["levels"][(state, rails)][node]
        try:
            found[node] = node_margin(node, levels, expected, run["switches"][node], supply)
        except MarginError as error:
            raise BenchError(str(error)) from None
    return found


def _output_levels(cell, run, mixes):
    """output -> (highest 0, lowest 1) over the given mixes of every state."""
    found = {}
    for name, function in cell.outputs.items():
        zeros, ones = [], []
        for state in cell.states():
            for mix in mixes:
                level = run["levels"][(state, mix)][name]
                (ones if cell.expected(function, state) else zeros).append(level)
        found[name] = (max(zeros), min(ones))
    return found


def figures(cell, run):
    """name -> number, in the units of the names (mv, ua, uw, v)."""
    supply = run["supply"]
    if not 0.5 < supply < 2.0:
        raise BenchError(f"supply read as {supply} V")
    count = len(cell.inputs)
    rails = "0" * count
    mixes = [format(mix, f"0{count}b") for mix in range(2 ** count)]
    out = {}

    for degraded, suffix in ((False, ""), (True, "_deg")):
        for node, margin in _margins(cell, run, supply, degraded).items():
            out[f"{node}_high{suffix}_mv"] = margin.high * MV
            out[f"{node}_low{suffix}_mv"] = margin.low * MV
            # lowest 1 less highest 0, whatever reads the node
            out[f"{node}_gap{suffix}_mv"] = (margin.lowest_one[1] - margin.highest_zero[1]) * MV

    for node in cell.nodes:
        for state in cell.states():
            out[f"{node}_at_{state}_v"] = run["levels"][(state, rails)][node]
        for reader, point in run["switches"][node].items():
            out[f"vm_{reader}_v"] = point

    for name in cell.outputs:
        for state in cell.states():
            out[f"{name.lower()}_at_{state}_v"] = run["levels"][(state, rails)][name]

    right = 1
    for name, (zero, one) in _output_levels(cell, run, [rails]).items():
        out[f"{name.lower()}_zero_mv"] = zero * MV
        out[f"{name.lower()}_one_mv"] = (supply - one) * MV
        if zero > READS * supply or one < (1 - READS) * supply:
            right = 0
    if run["untripped"]:
        right = 0
    out["reads_right"] = right

    levels = _output_levels(cell, run, mixes)
    out["closure_zero_mv"] = max(zero for zero, _ in levels.values()) * MV
    out["closure_one_mv"] = max(supply - one for _, one in levels.values()) * MV

    currents = {state: run["levels"][(state, rails)]["i"] for state in cell.states()}
    for state, current in currents.items():
        out[f"i_{state}_ua"] = current * UA
    out["current_max_ua"] = max(currents.values()) * UA
    out["power_mean_uw"] = supply * statistics.fmean(currents.values()) * UA

    if not run["trips"]:
        raise BenchError(f"{cell.name}: no input trips an output")
    out["trip_low_mv"] = min(point for point, *_ in run["trips"]) * MV
    out["trip_high_mv"] = (supply - max(point for point, *_ in run["trips"])) * MV

    for name, value in out.items():
        if not math.isfinite(value):
            raise BenchError(f"figure {name} is not finite")
    return out


def trip_notes(cell, run):
    """Which input, side state and output set the two trip figures."""
    low = min(run["trips"])
    high = max(run["trips"])
    supply = run["supply"]
    notes = [f"{name} does not switch as {swept} rises with the others at {side}"
             for swept, side, name in run["untripped"]]
    return notes + [f"lowest trip: {low[1]} at {low[0] * MV:.1f} mV, others {low[2]}, output {low[3]}",
            f"highest trip: {high[1]} at {high[0] * MV:.1f} mV ({(supply - high[0]) * MV:.1f} mV "
            f"below VDD), others {high[2]}, output {high[3]}"]
