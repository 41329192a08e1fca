# ------------------------------------------------------------------------------
# muthra/study/transient.py   input walk, delays, disturbance and references
# ------------------------------------------------------------------------------

import itertools
import re
import shutil
from pathlib import Path

from muthra import spice
from muthra.rules import RuleError, kit_root
from muthra.sizing import SizingError, read_geometry
from muthra.study.decks import (
    BENCH, EXTRACTED, KIT_LIBERTY, ROOT, STEPS, StudyError, _sources, bits, condition_named,
    crossing, gate_columns, majority, parameters, read_wrdata)


# ------------------------------------------------------------------------------
# Transients
# ------------------------------------------------------------------------------

HOLD = 5e-9
RAMP = 100e-12
STEP = 10e-12


def walk(count):
    """A closed walk through every directed edge of the count-cube, from state 0."""
    states = 2 ** count
    unused = {state: [state ^ (1 << bit) for bit in reversed(range(count))]
              for state in range(states)}
    stack, path = [0], []
    while stack:
        state = stack[-1]
        if unused[state]:
            stack.append(unused[state].pop(0))
        else:
            path.append(stack.pop())
    return path[::-1]


def kit_load(corner):
    """4 x the input capacitance of sg13g2_inv_1 from the kit's Liberty (F)."""
    try:
        path = kit_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / KIT_LIBERTY[corner]
        text = path.read_text()
    except (RuleError, OSError, KeyError) as error:
        raise StudyError(f"kit Liberty for {corner}: {error}") from None
    cell = re.search(r"cell \(sg13g2_inv_1\) \{(.*?)\n  \}", text, re.S)
    pin = cell and re.search(r"pin \(A\) \{.*?\bcapacitance : ([0-9.eE+-]+);", cell.group(1), re.S)
    if not pin:
        raise StudyError(f"no input capacitance of sg13g2_inv_1 in {path}")
    return 4 * float(pin.group(1)) * 1e-12


# Functions that each threshold cell is compared with: subcircuit name and the
# extracted netlists that it is built from
REFERENCES = {
    "muthra_fat_1": {
        "kit-built": ("kit_fa", ["sg13g2_xor2_1", "sg13g2_xor2_1", "sg13g2_a22oi_1",
                                 "sg13g2_inv_1"]),
        "muthra_fa_1": ("own_fa", ["muthra_fa_1"]),
    },
    "muthra_cla2t_1": {
        "kit-built": ("kit_cla", ["sg13g2_a21o_1"]),
    },
}
KIT = "kit-built"
LEFS = {"sg13g2": ("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef"),
        "muthra": ("lef", "muthra.lef")}
SITE = 0.48


def _ports(path):
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt":
            return words[1], words[2:]
    raise StudyError(f"no .subckt line in {path}")


def _kit_instance(name, cell, pins, path):
    subckt, ports = _ports(path)
    if subckt != cell:
        raise StudyError(f"{path} holds {subckt}, not {cell}")
    missing = [port for port in ports if port not in pins]
    if missing:
        raise StudyError(f"{cell}: no net for pin {', '.join(missing)}")
    return f"{name} {' '.join(pins[port] for port in ports)} {cell}"


def reference_subckt(cell, reference=KIT):
    """A reference function, as subcircuit lines on extracted cells."""
    try:
        name, parts = REFERENCES[cell.name][reference]
    except KeyError:
        raise StudyError(f"no reference {reference} for {cell.name}") from None
    paths = {part: EXTRACTED / f"{part}.spice" for part in parts}
    for part, path in paths.items():
        if not path.is_file():
            raise StudyError(f"{path} not found; run signoff extract for {part}")
    supply = {"VDD": "vdd", "VSS": "vss"}
    if name == "own_fa":
        lines = [f".subckt {name} a b ci co s vdd vss",
                 _kit_instance("XF", "muthra_fa_1",
                               {"A": "a", "B": "b", "CI": "ci", "S": "s", "CO": "co", **supply},
                               paths["muthra_fa_1"])]
    elif name == "kit_fa":
        lines = [f".subckt {name} a b ci co s vdd vss",
                 _kit_instance("XP", "sg13g2_xor2_1", {"A": "a", "B": "b", "X": "p", **supply},
                               paths["sg13g2_xor2_1"]),
                 _kit_instance("XS", "sg13g2_xor2_1", {"A": "p", "B": "ci", "X": "s", **supply},
                               paths["sg13g2_xor2_1"]),
                 _kit_instance("XC", "sg13g2_a22oi_1",
                               {"A1": "a", "A2": "b", "B1": "p", "B2": "ci", "Y": "y", **supply},
                               paths["sg13g2_a22oi_1"]),
                 _kit_instance("XO", "sg13g2_inv_1", {"A": "y", "Y": "co", **supply},
                               paths["sg13g2_inv_1"])]
    else:
        lines = [f".subckt {name} g1 p1 g0 x vdd vss",
                 _kit_instance("XA", "sg13g2_a21o_1",
                               {"A1": "p1", "A2": "g0", "B1": "g1", "X": "x", **supply},
                               paths["sg13g2_a21o_1"])]
    lines.append(f".ends {name}")
    return name, lines, list(paths.values())


def driver_file():
    path = EXTRACTED / "sg13g2_inv_1.spice"
    if not path.is_file():
        raise StudyError(f"{path} not found; run signoff extract for sg13g2_inv_1")
    return path


def tran_deck(cell, condition, instances, reference=None, load=None, sequence=None,
              probes=()):
    """Transient through a sequence of input states, each held HOLD.

    The sequence is the walk through every single-input change unless one is
    given. Every instance has its inputs driven by sg13g2_inv_1 of its own,
    from ideal ramps, so its input capacitance loads a kit driver.
    instances: list of params (threshold cell) or a count of reference copies.
    probes: inner nets of every threshold instance to record.
    """
    supply = condition.supply
    count = len(cell.inputs)
    sequence = walk(count) if sequence is None else sequence
    lines = [f"* walk {cell.name} {condition.name}",
             f".lib cornerMOSlv.lib mos_{condition.model}",
             f".temp {condition.temperature}"]
    driver = driver_file()
    files = [driver]
    if reference:
        name, subckt, kit_files = reference_subckt(cell, reference)
        files = sorted(set(kit_files) | {driver})
        lines += [f".include {path.name}" for path in files] + subckt
        total = instances
    else:
        lines += [f".include {BENCH.name}", f".include {driver.name}"]
        files = [BENCH, driver]
        total = len(instances)
    lines += [f"VDD vdd 0 {supply}", f"VLNK lnk 0 {supply}", "VBRK brk 0 0", "VFRC frc 0 0"]

    # The ramps are inverted, so the drivers give the walk's levels.
    for position, pin in enumerate(cell.inputs):
        points = []
        level = supply * (1 - int(bits(sequence[0], count)[position]))
        points.append((0.0, level))
        for step, state in enumerate(sequence):
            value = supply * (1 - int(bits(state, count)[position]))
            start = step * HOLD
            if value != level:
                points += [(start, level), (start + RAMP, value)]
                level = value
        text = " ".join(f"{time:.4e} {value:g}" for time, value in points)
        lines.append(f"V{pin.upper()} r{pin} 0 pwl({text})")

    for index in range(1, total + 1):
        ins = [f"{pin}_{index}" for pin in cell.inputs]
        for pin, net in zip(cell.inputs, ins):
            lines.append(_kit_instance(f"XD{index}{pin}", "sg13g2_inv_1",
                                       {"A": f"r{pin}", "Y": net, "VDD": "vdd", "VSS": "0"},
                                       driver))
        lines.append(f"V{index} vdd vdd_{index} 0")
        outs = [f"{net}_{index}" for net in cell.outputs]
        if reference:
            lines.append(f"X{index} {' '.join(ins)} {' '.join(outs)} vdd_{index} 0 {name}")
        else:
            values = " ".join(f"{key}={value:g}" for key, value in instances[index - 1].items())
            lines.append(f"X{index} {' '.join(ins)} {' '.join(outs)} vdd_{index} 0 "
                         f"lnk brk frc {cell.subckt} {values}")
        for out in outs:
            lines.append(f"C{out} {out} 0 {load:.4e}")

    stop = len(sequence) * HOLD
    vectors = []
    for index in range(1, total + 1):
        vectors += [f"v({pin}_{index})" for pin in cell.inputs]
        vectors += [f"v({net}_{index})" for net in cell.outputs] + [f"i(V{index})"]
        vectors += [f"v(x{index}.{net})" for net in probes]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=7", f"save {' '.join(vectors)}",
              f"tran {STEP:.1e} {stop:.4e} 0 {STEP:.1e}",
              f"wrdata walk.txt {' '.join(vectors)}",
              "let done = 1", "print done", ".endc", ".end"]
    return "\n".join(lines) + "\n", sequence, files


def value_at(times, values, moment):
    for index in range(1, len(times)):
        if times[index] >= moment:
            span = times[index] - times[index - 1]
            fraction = 0.0 if span == 0 else (moment - times[index - 1]) / span
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    raise StudyError(f"time {moment} past the end of the waveform")


def walk_delays(cell, columns, sequence, supply, index):
    """Every 50 % delay of one instance along the walk, with settling checked."""
    times = columns.get("time")
    if not times:
        raise StudyError("waveform without time")
    count = len(cell.inputs)
    half = supply / 2
    arcs = []
    for step in range(1, len(sequence)):
        before, after = bits(sequence[step - 1], count), bits(sequence[step], count)
        position = next(p for p in range(count) if before[p] != after[p])
        pin = cell.inputs[position]
        start = step * HOLD
        end = start + HOLD
        rising_in = after[position] == "1"
        moment_in = crossing(times, columns[f"v({pin}_{index})"], half, start, end, rising_in)
        if moment_in is None:
            raise StudyError(f"input {pin} never crosses 50 % at step {step}")
        for net in cell.outputs:
            wave = columns[f"v({net}_{index})"]
            old = cell.expected(net, before)
            new = cell.expected(net, after)
            settled = value_at(times, wave, end - 1e-12)
            if abs(settled - new * supply) > 0.1 * supply:
                raise StudyError(f"{net}_{index} not settled at step {step} "
                                 f"({settled:.3f} V, expected {new * supply:g} V)")
            if old == new:
                continue
            moment_out = crossing(times, wave, half, start, end, new == 1)
            if moment_out is None:
                raise StudyError(f"{net}_{index} never crosses 50 % at step {step}")
            arcs.append({"from": pin, "to": net, "edge": "rise" if new else "fall",
                         "state": before, "delay": moment_out - moment_in})
    return arcs


def walk_current(columns, index):
    times = columns["time"]
    current = columns[f"i(V{index})"]
    start = HOLD
    total = 0.0
    for step in range(1, len(times)):
        if times[step] <= start:
            continue
        left = max(times[step - 1], start)
        total += (times[step] - left) * (current[step] + current[step - 1]) / 2
    return total / (times[-1] - start)


def transients(cell, corner, items, folder, reference=None):
    """Worst delay and walk current of each instance at one timed corner."""
    condition = condition_named(corner)
    load = kit_load(corner)
    deck, sequence, files = tran_deck(cell, condition, items, reference, load)
    shutil.rmtree(folder, ignore_errors=True)
    result = spice.run(deck, folder, expect=["done"], files=files, analyses=1)
    columns = read_wrdata(Path(folder) / "walk.txt")
    total = items if reference else len(items)
    records = []
    for index in range(1, total + 1):
        # An output that does not settle within HOLD has no delay to report.
        try:
            arcs = walk_delays(cell, columns, sequence, condition.supply, index)
        except StudyError as error:
            records.append({"worst_delay": None, "worst_arc": {"error": str(error)},
                            "walk_current": walk_current(columns, index), "arcs": 0})
            continue
        worst = max(arcs, key=lambda arc: arc["delay"])
        records.append({"worst_delay": worst["delay"], "worst_arc": worst,
                        "walk_current": walk_current(columns, index), "arcs": len(arcs)})
    return records, result.cpu_seconds, load


# ------------------------------------------------------------------------------
# References
# ------------------------------------------------------------------------------

def reference_dc(cell, corner, folder, reference=KIT):
    """Supply current of a reference function in every input state."""
    condition = condition_named(corner)
    name, subckt, files = reference_subckt(cell, reference)
    supply = condition.supply
    lines = [f"* {reference} {cell.name} {condition.name}",
             f".lib cornerMOSlv.lib mos_{condition.model}",
             f".temp {condition.temperature}"]
    lines += [f".include {path.name}" for path in files] + subckt
    lines += _sources(cell, supply, switching=False)
    lines += ["V1 vdd vdd_1 0",
              f"X1 {' '.join(cell.inputs)} {' '.join(f'{net}_1' for net in cell.outputs)} "
              f"vdd_1 0 {name}"]
    states = cell.states()
    lines += [".control", "set num_threads=1", "option numdgt=7",
              f"dc VST 0 {(len(states) - 1) * STEPS} 1"]
    names = []
    for number, state in enumerate(states):
        lines.append(f"let ref_{state}_i = i(V1)[{number * STEPS}]")
        names.append(f"ref_{state}_i")
    lines += ["print " + " ".join(names), ".endc", ".end"]
    shutil.rmtree(folder, ignore_errors=True)
    result = spice.run("\n".join(lines) + "\n", folder, expect=names, files=files, analyses=1)
    return {state: result.figures[f"ref_{state}_i"] for state in states}



# ------------------------------------------------------------------------------
# Disturbance from the inner nodes of the pull-up stacks
# ------------------------------------------------------------------------------

# Inner node -> the node it serves and the condition on (a, b, ci) under which
# its series devices towards that node conduct. f2 reaches N2 through MPY2
# and MPY3.
JOINS = {
    "u1": ("n1", lambda a, b, c: not a),
    "u2": ("n2", lambda a, b, c: majority(a, b, c) == 1),
    "f1": ("n1", lambda a, b, c: not c),
    "f2": ("n2", lambda a, b, c: not b and not c),
    "f3": ("n2", lambda a, b, c: not c),
}
# In state 000 every inner node is joined to VDD by a conducting pMOS, so each
# pair starts there with the inner nodes at the supply.
PRECHARGE = 0


def joining_pairs(cell, inner):
    """(from, to) state pairs in which the series device of an inner node turns on."""
    _, conducts = JOINS[inner]
    states = range(2 ** len(cell.inputs))
    count = len(cell.inputs)

    def on(state):
        return conducts(*[int(bit) for bit in bits(state, count)])

    return [(first, second) for first in states for second in states
            if not on(first) and on(second)]


def excursion(times, wave, start, end, level):
    """Largest move of a wave past both its start and its settled level, towards the other rail.

    level: the logic value that the net holds before and after; the wave is
    settled at the end of the window.
    """
    window = [value for time, value in zip(times, wave) if start <= time <= end]
    if not window:
        raise StudyError(f"no waveform points between {start} and {end}")
    first = value_at(times, wave, start)
    settled = value_at(times, wave, end - 1e-12)
    if level == 0:
        return max(0.0, max(window) - max(first, settled))
    return max(0.0, min(first, settled) - min(window))


def hazard_free(cell, net, first, second):
    """Whether net keeps its value in every state between two input states.

    The states between are those that agree with both where they agree, so
    the changing inputs may switch in any order without a logic hazard.
    """
    free = [position for position, (x, y) in enumerate(zip(first, second)) if x != y]
    value = cell.expected(net, first)
    for bits_ in itertools.product("01", repeat=len(free)):
        state = list(first)
        for position, bit in zip(free, bits_):
            state[position] = bit
        if cell.expected(net, "".join(state)) != value:
            return False
    return True


def disturbance_of(cell, sizing, condition, load, folder, inner):
    """N1, N2 and output moves when one floated inner node is joined.

    Each pair (from, to) runs as PRECHARGE, from, to, every state held HOLD,
    with all changing inputs switching together. A net's move counts in
    moves only in pairs where it is hazard-free, so that it comes from the
    inner node and the wiring, not from passing through a state of the other
    value; kept holds the served node's move over every pair in which it
    keeps its value.
    """
    count = len(cell.inputs)
    served, _ = JOINS[inner]
    pairs = joining_pairs(cell, inner)
    sequence = [state for first, second in pairs for state in (PRECHARGE, first, second)]
    params = parameters(cell, sizing, direct=1)
    deck, _, files = tran_deck(cell, condition, [params], load=load, sequence=sequence,
                               probes=tuple(dict.fromkeys((served, inner))))
    shutil.rmtree(folder, ignore_errors=True)
    result = spice.run(deck, folder, expect=["done"], files=files, analyses=1)
    columns = read_wrdata(Path(folder) / "walk.txt")
    times = columns["time"]

    moves = {net: {"move": 0.0, "pair": None, "pairs": 0} for net in (served,) + cell.outputs}
    kept = {"move": 0.0, "pair": None, "pairs": 0}
    starts = []

    def count_in(record, move, pair):
        record["pairs"] += 1
        if move > record["move"]:
            record.update(move=move, pair=pair)

    for number, (first, second) in enumerate(pairs):
        start = (3 * number + 2) * HOLD
        end = start + HOLD
        before, after = bits(first, count), bits(second, count)
        pair = f"{before} to {after}"
        starts.append(value_at(times, columns[f"v(x1.{inner})"], start - 1e-12))
        for net, record in moves.items():
            if cell.expected(net, before) != cell.expected(net, after):
                continue
            wave = columns[f"v(x1.{net})" if net == served else f"v({net}_1)"]
            move = excursion(times, wave, start, end, cell.expected(net, after))
            if net == served:
                count_in(kept, move, pair)
            if hazard_free(cell, net, before, after):
                count_in(record, move, pair)
    record = {"serves": served, "pairs": len(pairs), "moves": moves, "kept": kept,
              "highest_start": max(starts), "lowest_start": min(starts)}
    return record, result.cpu_seconds


def disturbance(cell, sizing, condition, load, folder, jobs):
    """disturbance_of every inner node of the cell's pull-up stacks."""
    inners = [net for net in JOINS if net in (cell.start or {})]
    if not inners:
        raise StudyError(f"{cell.key} has no stack inner node")
    tasks = [lambda inner=inner: disturbance_of(cell, sizing, condition, load,
                                                Path(folder) / inner, inner)
             for inner in inners]
    results = spice.parallel(tasks, jobs, f"disturbance {cell.key}")
    return ({inner: record for inner, (record, _) in zip(inners, results)},
            sum(seconds for _, seconds in results))


def netlist_devices(path):
    """(model, w, l) in um of every MOS device of an extracted netlist, in its order."""
    try:
        return list(read_geometry(path, "X").values())
    except SizingError as error:
        raise StudyError(str(error)) from None


def lef_sites(name):
    """Width in sites of a cell, from the kit's LEF or the library's committed one."""
    try:
        root = kit_root() if name.startswith("sg13g2_") else ROOT
        path = root.joinpath(*LEFS["sg13g2" if name.startswith("sg13g2_") else "muthra"])
        text = path.read_text()
    except (RuleError, OSError) as error:
        raise StudyError(f"LEF for {name}: {error}") from None
    macro = re.search(rf"^MACRO {re.escape(name)}\s*$(.*?)^END {re.escape(name)}\s*$",
                      text, re.M | re.S)
    size = macro and re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", macro.group(1),
                               re.M)
    if not size:
        raise StudyError(f"no SIZE of {name} in {path}")
    sites = float(size.group(1)) / SITE
    if abs(sites - round(sites)) > 1e-6:
        raise StudyError(f"{name}: width {size.group(1)} um is not a whole number of sites")
    return round(sites)


def reference_size(cell, reference=KIT):
    """Gate columns and drawn width in sites of a reference function, by its parts."""
    _, parts = REFERENCES[cell.name][reference]
    devices_ = [device for part in parts
                for device in netlist_devices(EXTRACTED / f"{part}.spice")]
    return gate_columns(devices_), sum(lef_sites(part) for part in parts)
