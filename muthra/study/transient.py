# ------------------------------------------------------------------------------
# muthra/study/transient.py   input walk, delays and the kit-built reference
# ------------------------------------------------------------------------------

import re
import shutil
from pathlib import Path

from muthra import spice
from muthra.rules import RuleError, kit_root
from muthra.study.decks import (
    BENCH, EXTRACTED, FAT, KIT_LIBERTY, STEPS, StudyError, _sources, bits, condition_named,
    crossing, read_wrdata)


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


REFERENCE = {
    "muthra_fat_1": ("kit_fa", ["sg13g2_xor2_1", "sg13g2_a22oi_1", "sg13g2_inv_1"]),
    "muthra_cla2t_1": ("kit_cla", ["sg13g2_a21o_1"]),
}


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


def reference_subckt(cell):
    """The kit-built function, as subcircuit lines on the extracted kit cells."""
    name, kit_cells = REFERENCE[cell.name]
    paths = {kit: EXTRACTED / f"{kit}.spice" for kit in kit_cells}
    for kit, path in paths.items():
        if not path.is_file():
            raise StudyError(f"{path} not found; run signoff extract for {kit}")
    supply = {"VDD": "vdd", "VSS": "vss"}
    if cell is FAT:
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


def tran_deck(cell, condition, instances, reference=False, load=None):
    """Transient through every single-input change, each held HOLD.

    Every instance has its inputs driven by sg13g2_inv_1 of its own, from
    ideal ramps, so its input capacitance loads a kit driver.
    instances: list of params (threshold cell) or a count of kit-built copies.
    """
    supply = condition.supply
    count = len(cell.inputs)
    sequence = walk(count)
    lines = [f"* walk {cell.name} {condition.name}",
             f".lib cornerMOSlv.lib mos_{condition.model}",
             f".temp {condition.temperature}"]
    driver = driver_file()
    files = [driver]
    if reference:
        name, subckt, kit_files = reference_subckt(cell)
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


def transients(cell, corner, items, folder, reference=False):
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
# Kit-built reference
# ------------------------------------------------------------------------------

def reference_dc(cell, corner, folder):
    """Supply current of the kit-built function in every input state."""
    condition = condition_named(corner)
    name, subckt, files = reference_subckt(cell)
    supply = condition.supply
    lines = [f"* kit-built {cell.name} {condition.name}",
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
