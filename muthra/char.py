# ------------------------------------------------------------------------------
# muthra/char.py   ngspice characterisation of the extracted cells
# ------------------------------------------------------------------------------

import argparse
import json
import math
import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from muthra import logic, spice

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "muthra.toml"
EXTRACTED = ROOT / "build" / "extracted"
OUT = ROOT / "build" / "char"

TIMED = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")

# 7 x 5 grid over the kit's own index range (ns, pF), spaced for bilinear
# reads between the points; a cell's [[index]] entries add points to single
# runs (muthra characterisation, section 1)
SLEWS = (0.0186, 0.0566, 0.16, 0.3294, 0.6, 1.263, 2.5074)
LOADS = (0.001, 0.006, 0.0234, 0.0648, 0.3)

# step check points (ns, pF): the fastest and the slowest input into the least load,
# and the fastest into 6 fF, where the output edges are sharpest
STEP_POINTS = ((SLEWS[0], LOADS[0]), (SLEWS[-1], LOADS[0]), (SLEWS[0], LOADS[1]))

# delay 50 %, slew 20 to 80 %, straight input ramp
THRESHOLD = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
RAIL = 0.05

# arcs limit: a side state within it shares the slower state's table
LIMIT_SHARE = 0.05
LIMIT_PS = 2.0

CAP = 2450           # transients per timed corner
STEP_NS = 0.100      # step limit; the truncation error control sets the step within it
FINE_STEP_NS = 0.001
# truncation error control: a charge tolerance far below a femtofarad's charge, so
# that the relative tolerance of every node charge, the load's among them, sets the step
ACCURACY = ".option chgtol=1e-20 trtol=1 reltol=1e-4"
START_NS = 0.02
SETTLE_NS = 0.5
SETTLE_NS_PER_PF = 40.0
SETTLE_MARGIN = 1.25
TAIL_NS = 0.01


# threshold cells are kept out of synthesis (dont_use)
FAMILIES = ("static", "threshold")


class CharError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Cells and corners
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    inputs: tuple
    functions: dict
    footprint: str
    dont_use: bool
    index: tuple = ()     # (pin, side state key, output, added slews, added loads)

    @property
    def outputs(self):
        return tuple(self.functions)

    def expression(self, output):
        return logic.Expression(self.functions[output])


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise CharError(f"missing file: {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CharError(f"{path}: {error}") from None


def corners(config=CONFIG):
    data = read_toml(config)
    found = {}
    for include in [data.get("include", [])] if isinstance(data.get("include"), str) else data.get("include", []):
        for entry in read_toml(ROOT / include).get("corner", []):
            found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
    for entry in data.get("corner", []):
        if "process" in entry:
            found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
    return found


def cell(name, config=CONFIG, cells_dir=ROOT / "cells"):
    data = read_toml(config)
    ports = [entry["ports"].split() for entry in data.get("cell", []) if entry.get("name") == name]
    if len(ports) != 1:
        raise CharError(f"{name}: no single [[cell]] entry with ports in {config}")
    description = read_toml(Path(cells_dir) / name / "cell.toml")
    functions = description.get("function")
    if not functions:
        raise CharError(f"{name}: cell.toml has no [function] table")
    ports = tuple(ports[0])
    for output in functions:
        if output not in ports:
            raise CharError(f"{name}: output {output} is not a port")
    inputs = tuple(port for port in ports if port not in functions and port not in ("VDD", "VSS"))
    for output, text in functions.items():
        unknown = set(logic.Expression(text).names) - set(inputs)
        if unknown:
            raise CharError(f"{name}: {output} reads {', '.join(sorted(unknown))}, not an input")
    footprint = description.get("footprint")
    if not isinstance(footprint, str) or not footprint:
        raise CharError(f"{name}: cell.toml needs a footprint")
    family = description.get("family")
    if family not in FAMILIES:
        raise CharError(f"{name}: cell.toml family {family!r} is not one of {', '.join(FAMILIES)}")
    found = Cell(name, ports, inputs, dict(functions), footprint, family == "threshold")
    return replace(found, index=added_points(found, description.get("index", [])))


def added_points(cell_, entries):
    """The [[index]] entries of cell.toml: points added to single grid runs."""
    found = []
    for entry in entries:
        place = f"{cell_.name}: [[index]] {entry.get('pin')} {entry.get('state')} {entry.get('output')}"
        if set(entry) != {"pin", "state", "output", "slews", "loads"}:
            raise CharError(f"{place}: needs exactly pin, state, output, slews and loads")
        pin, state, output = entry["pin"], entry["state"], entry["output"]
        if pin not in cell_.inputs or output not in cell_.outputs:
            raise CharError(f"{place}: no such input and output")
        states = {logic.key(side): senses for side, senses in sides(cell_, pin)}
        if state not in states or not states[state][output]:
            raise CharError(f"{place}: the state does not sensitise the output")
        added = []
        for values, base in ((entry["slews"], SLEWS), (entry["loads"], LOADS)):
            if not isinstance(values, list) or not all(
                    isinstance(value, (int, float)) and not isinstance(value, bool) for value in values):
                raise CharError(f"{place}: slews and loads must be lists of numbers")
            for value in values:
                if not base[0] < value < base[-1] or value in base or values.count(value) > 1:
                    raise CharError(f"{place}: {value} is not a new point inside the grid")
            added.append(tuple(sorted(float(value) for value in values)))
        if any(item[:3] == (pin, state, output) for item in found):
            raise CharError(f"{place}: given twice")
        found.append((pin, state, output, *added))
    return tuple(found)


def axes(cell_):
    """The cell's slews and loads: the grid's and every point that its runs add."""
    slews, loads = set(SLEWS), set(LOADS)
    for _, _, _, added_slews, added_loads in cell_.index:
        slews.update(added_slews)
        loads.update(added_loads)
    return tuple(sorted(slews)), tuple(sorted(loads))


def run_axes(cell_, pin, side, output):
    """Indices into axes(cell_) of the slews and loads of one grid run."""
    slews, loads = set(SLEWS), set(LOADS)
    for entry in cell_.index:
        if entry[:3] == (pin, logic.key(side), output):
            slews.update(entry[3])
            loads.update(entry[4])
    all_slews, all_loads = axes(cell_)
    return ([index for index, value in enumerate(all_slews) if value in slews],
            [index for index, value in enumerate(all_loads) if value in loads])


def base_points(cell_):
    """Indices into axes(cell_) of the grid that every run holds."""
    all_slews, all_loads = axes(cell_)
    return [(all_slews.index(slew), all_loads.index(load)) for slew in SLEWS for load in LOADS]


def library_cells(config=CONFIG):
    return read_toml(config)["library"]["cells"]


# ------------------------------------------------------------------------------
# Arcs and side states
# ------------------------------------------------------------------------------

def sides(cell_, pin):
    """Side states of pin that sensitise at least one output."""
    others = [name for name in cell_.inputs if name != pin]
    found = []
    for side in logic.states(others):
        senses = senses_of(cell_, pin, side)
        if any(senses.values()):
            found.append((side, senses))
    return found


def senses_of(cell_, pin, side):
    return {output: logic.sense(cell_.expression(output), pin, side) for output in cell_.outputs}


def edge(sense, window):
    """Output edge in window 1 (input rising) or 2 (input falling)."""
    rising = (sense > 0) == (window == 1)
    return "rise" if rising else "fall"


def limit(reference):
    """The arcs limit around a figure (ns): 5 % or 2 ps, whichever is greater."""
    return max(LIMIT_SHARE * abs(reference), LIMIT_PS * 1e-3)


def within(delay, reference):
    return abs(delay - reference) <= limit(reference)


def group(delays):
    """Tables for one pin, output, sense and output edge.

    delays: state key -> delays (ns) at the same grid points. Returns at most
    two (slowest state, member states) pairs, slowest first. The first covers
    every state within the arcs limit of the slowest at every point, and the
    rest share the second.
    """
    if not delays:
        raise CharError("no side state to group")
    lengths = {len(values) for values in delays.values()}
    if len(lengths) != 1 or 0 in lengths:
        raise CharError("every side state needs delays at the same grid points")
    # a delay may be negative where the output leads a slow input (read_arc bounds it)
    for state, values in delays.items():
        for value in values:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise CharError(f"side state {state}: delay {value!r} is not a number")

    order = sorted(delays, key=lambda state: (-sum(delays[state]), state))
    slowest = order[0]
    slow = [state for state in order
            if all(within(value, reference) for value, reference in zip(delays[state], delays[slowest]))]
    fast = [state for state in order if state not in slow]
    groups = [(slowest, slow)]
    if fast:
        groups.append((fast[0], fast))
    return groups


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def timing(slew, load, fine=False, rate=None):
    """Ramp, window, stop time and step limit (ns) of one grid point."""
    ramp = slew / (SLEW_HIGH - SLEW_LOW)
    window = ramp + SETTLE_NS + (SETTLE_NS_PER_PF if rate is None else rate) * load
    step = FINE_STEP_NS if fine else STEP_NS
    return ramp, window, START_NS + 2 * window + TAIL_NS, step


def effort(slew, load, rate, fine=False):
    """Time steps of one grid point at the step limit, to start the longest runs first."""
    _, _, stop, step = timing(slew, load, fine, rate)
    return stop / step


def header(corner, title, netlist, seed=None, models=None):
    """Title, models, netlist and temperature; a seed draws one mismatch sample.

    models: a file that gives the models and temperature in their place, as
    signoff's $SIGNOFF_HEADER does for a command bench.
    """
    if models is not None:
        return [f"* {title}", f".include {models}", f".include {Path(netlist).name}"]
    section = f"mos_{corner.process}" + ("_mismatch" if seed is not None else "")
    lines = [f"* {title}",
             f".lib cornerMOSlv.lib {section}",
             f".include {Path(netlist).name}",
             f".temp {corner.temp:g}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return lines


def nets_of(cell_):
    nets = {port: port.lower() for port in cell_.ports}
    nets["VDD"], nets["VSS"] = "vdd", "0"
    return nets


def instance(cell_, nets):
    return f"xdut {' '.join(nets[port] for port in cell_.ports)} {cell_.name}"


def arc_deck(cell_, corner, pin, side, points, netlist, fine=False, rate=None, loaded=None,
             axes=None, models=None):
    """One ngspice process: pin rises then falls at every grid point.

    points index axes, the input slews and the loads (by default the
    grid's). The loaded output carries the point's load and is the one
    timed, and every other output carries the least load of the
    characteriser's grid. With no output named, every output carries the
    point's load and is timed.
    """
    vdd = corner.vdd
    nets = nets_of(cell_)
    slews, loads = axes or (SLEWS, LOADS)
    lines = header(corner, f"{cell_.name} {pin}, {logic.key(side)}, {corner.name}", netlist, models=models)
    lines.append(ACCURACY)
    ramp, window, _, _ = timing(slews[points[0][0]], loads[points[0][1]], rate=rate)
    lines += [f".param start={START_NS}n ramp={ramp:.6g}n window={window:.6g}n load={loads[points[0][1]]}p",
              f"vdd vdd 0 {vdd}",
              f"vin {nets[pin]} 0 pwl(0 0 {{start}} 0 {{start+ramp}} {vdd} "
              f"{{start+window}} {vdd} {{start+window+ramp}} 0)"]
    for name, value in side.items():
        lines.append(f"v{name.lower()} {nets[name]} 0 {vdd if value else 0}")
    for output in cell_.outputs:
        value = "{load}" if loaded in (None, output) else f"{LOADS[0]}p"
        lines.append(f"cl{output.lower()} {nets[output]} 0 {value}")
    lines.append(instance(cell_, nets))

    control = [".control", "set num_threads=1"]
    expect = []
    half = THRESHOLD * vdd
    low, high = SLEW_LOW * vdd, SLEW_HIGH * vdd
    for index, (i, j) in enumerate(points):
        ramp, window, stop, step = timing(slews[i], loads[j], fine, rate)
        t1, t2 = START_NS, START_NS + window
        control += [f"alterparam ramp={ramp:.6g}n", f"alterparam window={window:.6g}n",
                    f"alterparam load={loads[j]}p", "reset",
                    f"tran {step / 10:.6g}n {stop:.6g}n 0 {step:.6g}n"]
        tag = f"p{index}"
        t3 = t2 + window
        for window_number, (start, end, direction) in enumerate(((t1, t2, "rise"), (t2, t3, "fall")), 1):
            measures = [f"meas tran {tag}_e{window_number} integ i(vdd) from={start:.6g}n to={end:.6g}n",
                        f"meas tran {tag}_q{window_number} integ i(vin) from={start:.6g}n to={end:.6g}n"]
            for output in cell_.outputs:
                sense = logic.sense(cell_.expression(output), pin, side)
                out = nets[output]
                name = f"{tag}_{output.lower()}_w{window_number}"
                measures.append(f"meas tran {name}_end find v({out}) at={end:.6g}n")
                if sense == 0 or loaded not in (None, output):
                    continue
                way = edge(sense, window_number)
                measures += [
                    f"meas tran {name}_delay trig v({nets[pin]}) val={half:g} {direction}=1 "
                    f"targ v({out}) val={half:g} {way}=last",
                    f"meas tran {name}_slew trig v({out}) val={(low if way == 'rise' else high):g} {way}=last "
                    f"targ v({out}) val={(high if way == 'rise' else low):g} {way}=last",
                ]
            control += measures
            expect += [line.split()[2] for line in measures]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n", expect


def leakage_deck(cell_, corner, netlist):
    vdd = corner.vdd
    nets = nets_of(cell_)
    lines = header(corner, f"{cell_.name} leakage, {corner.name}", netlist)
    lines.append(f"vdd vdd 0 {vdd}")
    for pin in cell_.inputs:
        lines.append(f"v{pin.lower()} {nets[pin]} 0 0")
    lines.append(instance(cell_, nets))
    control = [".control", "set num_threads=1"]
    expect = []
    for index, state in enumerate(logic.states(cell_.inputs)):
        for pin, value in state.items():
            control.append(f"alter v{pin.lower()} dc={vdd if value else 0}")
        # inputs held high feed gate current from their drivers' supply, as the kit counts it
        drawn = "".join(f" - i(v{pin.lower()})" for pin, value in state.items() if value)
        control += ["op", f"let leak_{index} = -i(vdd){drawn}", f"print leak_{index}"]
        expect.append(f"leak_{index}")
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n", expect


# ------------------------------------------------------------------------------
# Reading runs
# ------------------------------------------------------------------------------

def _figure(figures, name):
    if name not in figures:
        raise CharError(f"measure {name} missing")
    return figures[name]


def read_arc(cell_, corner, pin, side, points, figures, leakage, rate=None, loaded=None, axes=None):
    """Per grid point: delay, slew (ns), internal energy (pJ) and input charge (pC).

    With no leakage given, no energy is taken.
    """
    vdd = corner.vdd
    slews, loads = axes or (SLEWS, LOADS)
    if leakage is not None:
        before = leakage[logic.key({**{name: 0 for name in cell_.inputs}, **side, pin: 0})]
        after = leakage[logic.key({**{name: 0 for name in cell_.inputs}, **side, pin: 1})]
    records = {}
    for index, (i, j) in enumerate(points):
        ramp, window, stop, _ = timing(slews[i], loads[j], rate=rate)
        # A threshold cell's output may cross half VDD before a slow input does (its trip
        # levels lie far from VDD/2), never before the ramp starts; a static cell's may not.
        earliest = -ramp * THRESHOLD if cell_.dont_use else 0.0
        tag = f"p{index}"
        record = {"outputs": {}, "charge": {}}
        for window_number, seconds in ((1, window), (2, window)):
            supply = -_figure(figures, f"{tag}_e{window_number}") * vdd * 1e12
            charge = -_figure(figures, f"{tag}_q{window_number}") * 1e12
            record["charge"]["rise" if window_number == 1 else "fall"] = charge
            switching = []
            for output in cell_.outputs:
                expression = cell_.expression(output)
                sense = logic.sense(expression, pin, side)
                level = _figure(figures, f"{tag}_{output.lower()}_w{window_number}_end")
                final = expression.value({**side, pin: 1 if window_number == 1 else 0})
                if abs(level - final * vdd) > RAIL * vdd:
                    raise CharError(
                        f"{cell_.name} {pin} {logic.key(side)} point {i},{j}: {output} ends at "
                        f"{level:.3f} V in window {window_number}, not within {RAIL:.0%} of {final}")
                if sense == 0:
                    continue
                way = edge(sense, window_number)
                switching.append((output, way))
                if loaded not in (None, output):
                    continue
                delay = _figure(figures, f"{tag}_{output.lower()}_w{window_number}_delay") * 1e9
                slew = _figure(figures, f"{tag}_{output.lower()}_w{window_number}_slew") * 1e9
                if not earliest < delay < window or not 0 < slew < window:
                    raise CharError(
                        f"{cell_.name} {pin} {logic.key(side)} point {i},{j}: {output} {way} "
                        f"delay {delay:.4g} ns, slew {slew:.4g} ns, outside the window from "
                        f"{earliest:.3g} to {window:.3g} ns")
                record["outputs"].setdefault(output, {})[way] = {"delay": delay, "slew": slew}
            if leakage is None:
                continue
            charged = sum((loads[j] if loaded in (None, output) else LOADS[0]) * vdd * vdd
                          for output, way in switching if way == "rise")

            # A power tool charges each state's leakage from the input event, the input's
            # 50 % point, so the static energy splits there and the two add up to the supply
            # energy. An average over the window would err by half the difference of the two
            # states times the window, many times an edge's energy in the threshold cells.
            start_state, end_state = (before, after) if window_number == 1 else (after, before)
            split = ramp * THRESHOLD
            static = (start_state * split + end_state * (seconds - split)) * 1e-9 * 1e12
            internal = supply - charged - static
            for output, way in switching:
                if output in record["outputs"]:
                    record["outputs"][output][way]["energy"] = internal / len(switching)
        records[f"{i},{j}"] = record
    return records


def read_leakage(cell_, corner, figures):
    """State key -> static power (W)."""
    return {logic.key(state): _figure(figures, f"leak_{index}") * corner.vdd
            for index, state in enumerate(logic.states(cell_.inputs))}


# ------------------------------------------------------------------------------
# Running
# ------------------------------------------------------------------------------

def netlist_of(name, extracted=EXTRACTED):
    path = Path(extracted) / f"{name}.spice"
    if not path.is_file():
        raise CharError(f"not extracted: {path} (run make extract)")
    return path


def bits(side):
    return "".join(f"{name.lower()}{value}" for name, value in side.items())


class Budget:
    def __init__(self, cap=CAP):
        self.cap = cap
        self.transients = {}
        self.cpu = {}
        self.cells = {}

    def claim(self, corner, count):
        total = self.transients.get(corner, 0) + count
        if total > self.cap:
            raise CharError(f"{corner}: {total} transients planned, above the cap of {self.cap}")
        self.transients[corner] = total

    def spend(self, corner, seconds, cell_name=None):
        self.cpu[corner] = self.cpu.get(corner, 0.0) + seconds
        if cell_name is not None:
            self.cells[(corner, cell_name)] = self.cells.get((corner, cell_name), 0.0) + seconds


def run_arc(cell_, corner, pin, side, points, folder, leakage, fine=False, rate=None, loaded=None, axes=None,
            netlist=None, models=None):
    """read_arc of one ngspice run; by default on build/extracted/CELL.spice with the kit's corner models."""
    netlist = Path(netlist) if netlist is not None else netlist_of(cell_.name)
    deck, expect = arc_deck(cell_, corner, pin, side, points, netlist, fine, rate, loaded, axes, models)
    result = spice.run(deck, folder, expect=expect, files=[netlist], analyses=len(points))
    if result.analyses != len(points):
        raise CharError(f"{folder}: {result.analyses} transients ran, {len(points)} planned")
    return (read_arc(cell_, corner, pin, side, points, result.figures, leakage, rate, loaded, axes),
            result.cpu_seconds)


def run_leakage(cell_, corner, folder):
    netlist = netlist_of(cell_.name)
    deck, expect = leakage_deck(cell_, corner, netlist)
    count = len(logic.states(cell_.inputs))
    result = spice.run(deck, folder, expect=expect, files=[netlist], analyses=count)
    return read_leakage(cell_, corner, result.figures), result.cpu_seconds


def grid_delays(grids, cell_, pin):
    """(output, sense, edge) -> state key -> delays at every point of the grid that all runs hold."""
    found = {}
    points = [f"{i},{j}" for i, j in base_points(cell_)]
    for side, senses in sides(cell_, pin):
        records = grids[f"{pin} {logic.key(side)}"]
        for output, sense in senses.items():
            if sense == 0:
                continue
            for window in (1, 2):
                way = edge(sense, window)
                delays = [records[point]["outputs"][output][way]["delay"] for point in points]
                found.setdefault((output, sense, way), {})[logic.key(side)] = delays
    return found


def settle_rate(probes, probe=None, load=LOADS[-1]):
    """Window growth per pF of load that lets every probed output settle.

    probes: read_arc records at the probe point, the slowest input into the
    greatest load (by default the grid's last point).
    """
    probe = probe or (len(SLEWS) - 1, len(LOADS) - 1)
    worst = 0.0
    for records in probes:
        for edges in records[f"{probe[0]},{probe[1]}"]["outputs"].values():
            for figures in edges.values():
                worst = max(worst, figures["delay"] + 2 * figures["slew"])
    if not worst > 0:
        raise CharError("no probed output to size the window from")
    return SETTLE_MARGIN * worst / load


def plan_tables(cell_, grids):
    """Timing groups of every arc, with their member side states."""
    tables = []
    for pin in cell_.inputs:
        for (output, sense, way), delays in grid_delays(grids, cell_, pin).items():
            for slowest, members in group(delays):
                tables.append({"output": output, "pin": pin, "sense": sense, "edge": way,
                               "state": slowest, "members": members})
    return tables


def characterise(cells_, corner, jobs, budget, out=OUT):
    folder = Path(out) / corner.name
    grids_of = {c.name: axes(c) for c in cells_}

    leak_tasks = [lambda c=c: run_leakage(c, corner, folder / c.name / "leakage") for c in cells_]
    leakage = {}
    for c, (figures, seconds) in zip(cells_, spice.parallel(leak_tasks, jobs, f"leakage {corner.name}")):
        leakage[c.name] = figures
        budget.spend(corner.name, seconds, c.name)

    # the largest grid point of every arc sizes the windows of the cell's grids
    arcs = [(c, pin, side) for c in cells_ for pin in c.inputs for side, _ in sides(c, pin)]
    timed = [(c, pin, side, output) for c, pin, side in arcs
             for output, sense in senses_of(c, pin, side).items() if sense]
    checks = [next(item for item in timed if item[0] is c) for c in cells_]
    runs = {}
    for c, pin, side, output in timed:
        slews, loads = run_axes(c, pin, side, output)
        runs[(c.name, pin, logic.key(side), output)] = [(i, j) for i in slews for j in loads]
    probe = {c.name: (len(grids_of[c.name][0]) - 1, len(grids_of[c.name][1]) - 1) for c in cells_}
    steps_at = {c.name: [(grids_of[c.name][0].index(slew), grids_of[c.name][1].index(load))
                         for slew, load in STEP_POINTS] for c in cells_}
    counts = {c.name: sum(1 for item in arcs if item[0] is c) + 2 * len(STEP_POINTS)
              + sum(len(points) for key, points in runs.items() if key[0] == c.name) for c in cells_}
    budget.claim(corner.name, sum(counts.values()))

    probe_tasks = [lambda c=c, pin=pin, side=side: run_arc(
        c, corner, pin, side, [probe[c.name]], folder / c.name / f"{pin}_{bits(side)}_probe", leakage[c.name],
        axes=grids_of[c.name])
        for c, pin, side in arcs]
    probes = {}
    for (c, pin, side), (records, seconds) in zip(arcs, spice.parallel(probe_tasks, jobs, f"probes {corner.name}")):
        probes.setdefault(c.name, []).append(records)
        budget.spend(corner.name, seconds, c.name)
    rates = {c.name: settle_rate(probes[c.name], probe[c.name], grids_of[c.name][1][-1]) for c in cells_}

    # one grid run for each output that the arc sensitises, the other outputs at the least load
    grid_tasks = [lambda c=c, pin=pin, side=side, output=output: run_arc(
        c, corner, pin, side, runs[(c.name, pin, logic.key(side), output)],
        folder / c.name / f"{pin}_{bits(side)}_{output.lower()}_grid",
        leakage[c.name], rate=rates[c.name], loaded=output, axes=grids_of[c.name])
        for c, pin, side, output in timed]
    step_tasks = [lambda c=c, pin=pin, side=side, output=output, fine=fine: run_arc(
        c, corner, pin, side, steps_at[c.name],
        folder / c.name / f"{pin}_{bits(side)}_{output.lower()}_step{'_fine' if fine else ''}",
        leakage[c.name], fine, rates[c.name], output, axes=grids_of[c.name])
        for c, pin, side, output in checks for fine in (False, True)]
    weights = [sum(effort(grids_of[c.name][0][i], grids_of[c.name][1][j], rates[c.name])
                   for i, j in runs[(c.name, pin, logic.key(side), output)]) for c, pin, side, output in timed]
    weights += [sum(effort(grids_of[c.name][0][i], grids_of[c.name][1][j], rates[c.name], fine)
                    for i, j in steps_at[c.name]) for c, _, _, _ in checks for fine in (False, True)]
    results = spice.parallel(grid_tasks + step_tasks, jobs, f"grids {corner.name}", weights)
    owners = [item[0] for item in timed] + [item[0] for item in checks for _ in (False, True)]
    for c, (_, seconds) in zip(owners, results):
        budget.spend(corner.name, seconds, c.name)

    # runs of one arc and state share a record where their points meet
    grids = {}
    for (c, pin, side, output), (records, _) in zip(timed, results[:len(timed)]):
        merged = grids.setdefault(c.name, {}).setdefault(f"{pin} {logic.key(side)}", {})
        for point, record in records.items():
            target = merged.setdefault(point, {"outputs": {}, "charge": record["charge"]})
            target["outputs"][output] = record["outputs"][output]
    steps = {}
    for index, (c, pin, side, _) in enumerate(checks):
        coarse, fine = results[len(timed) + 2 * index][0], results[len(timed) + 2 * index + 1][0]
        steps[c.name] = step_change(coarse, fine, pin, logic.key(side))
    plans = {c.name: plan_tables(c, grids[c.name]) for c in cells_}

    for c in cells_:
        slews, loads = grids_of[c.name]
        data = {
            "note": "generated by muthra/char.py (make char)",
            "cell": c.name, "corner": corner.name, "process": corner.process,
            "vdd": corner.vdd, "temp": corner.temp,
            "slews_ns": list(slews), "loads_pf": list(loads),
            "runs": {f"{pin} {key} {output}": [sorted({i for i, _ in points}), sorted({j for _, j in points})]
                     for (name, pin, key, output), points in runs.items() if name == c.name},
            "leakage_w": leakage[c.name],
            "tables": plans[c.name],
            "settle_ns_per_pf": rates[c.name],
            "grids": grids[c.name],
            "step_change": steps[c.name],
            "transients": counts[c.name],
        }
        path = folder / f"{c.name}.json"
        path.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    return steps


def step_change(coarse, fine, pin, key):
    """Largest change of delay and slew (ps) between the step limit and 1 ps."""
    worst = {"delay": 0.0, "slew": 0.0, "arc": f"{pin} {key}"}
    for point in coarse:
        for output, edges in coarse[point]["outputs"].items():
            for way, figures in edges.items():
                for name in ("delay", "slew"):
                    change = abs(figures[name] - fine[point]["outputs"][output][way][name]) * 1e3
                    worst[name] = max(worst[name], change)
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="characterise the extracted cells")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--corners", nargs="*", default=list(TIMED))
    parser.add_argument("--cells", nargs="*")
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)

    try:
        known = corners()
        names = args.cells or library_cells()
        cells_ = [cell(name) for name in names]
        budget = Budget()
        lines = []
        for name in args.corners:
            if name not in known:
                raise CharError(f"unknown corner {name}")
            steps = characterise(cells_, known[name], args.jobs, budget, Path(args.out))
            delay = max(steps.values(), key=lambda item: item["delay"])
            slew = max(steps.values(), key=lambda item: item["slew"])
            lines.append(f"{name}: {budget.transients[name]} transients, "
                         f"{budget.cpu[name]:.1f} ngspice CPU seconds (cap {budget.cap} transients); "
                         f"against a 1 ps step limit delays move {delay['delay']:.2f} ps, "
                         f"slews {slew['slew']:.2f} ps at most")
            for c in cells_:
                count = json.loads((Path(args.out) / name / f"{c.name}.json").read_text())["transients"]
                lines.append(f"  {c.name}: {count} transients, "
                             f"{budget.cells[(name, c.name)]:.1f} ngspice CPU seconds")
    except (CharError, spice.SpiceError, logic.LogicError) as error:
        print(f"char: {error}", file=sys.stderr)
        return 1
    report = Path(args.out) / "budget.txt"
    report.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
