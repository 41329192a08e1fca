# ------------------------------------------------------------------------------
# muthra/study.py   implementability study of the threshold cells
# ------------------------------------------------------------------------------

import argparse
import itertools
import json
import math
import re
import shutil
import statistics
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from muthra import spice
from muthra.margin import MarginError, node_margin, worst
from muthra.rules import RuleError, kit_root

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "implementability.sp"
N1_FED = ROOT / "tests" / "cases" / "fat_n1_fed.sp"
OUT = ROOT / "build" / "study"
EXTRACTED = ROOT / "build" / "extracted"

# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------

MODELS = ("tt", "ss", "ff", "sf", "fs")
SUPPLIES = (1.08, 1.20, 1.32)
TEMPERATURES = (-40, 25, 125)

# plan corner -> (models, VDD, temperature)
CORNERS = {
    "typ_1p20V_25C":   ("tt", 1.20, 25),
    "slow_1p08V_125C": ("ss", 1.08, 125),
    "fast_1p32V_m40C": ("ff", 1.32, -40),
    "sf_1p08V_125C":   ("sf", 1.08, 125),
    "fs_1p08V_125C":   ("fs", 1.08, 125),
    "sf_1p32V_m40C":   ("sf", 1.32, -40),
    "fs_1p32V_m40C":   ("fs", 1.32, -40),
}

TIMED = ("typ_1p20V_25C", "slow_1p08V_125C")
KIT_LIBERTY = {
    "typ_1p20V_25C": "sg13g2_stdcell_typ_1p20V_25C.lib",
    "slow_1p08V_125C": "sg13g2_stdcell_slow_1p08V_125C.lib",
}


@dataclass(frozen=True, order=True)
class Condition:
    model: str
    supply: float
    temperature: int

    @property
    def name(self):
        volts = f"{self.supply:.2f}".replace(".", "p")
        degrees = f"m{-self.temperature}" if self.temperature < 0 else str(self.temperature)
        return f"{self.model}_{volts}V_{degrees}C"

    @property
    def corner(self):
        for name, value in CORNERS.items():
            if value == (self.model, self.supply, self.temperature):
                return name
        return None


def conditions():
    return [Condition(model, supply, temperature)
            for model in MODELS for supply in SUPPLIES for temperature in TEMPERATURES]


def corner_conditions():
    return [Condition(*value) for value in CORNERS.values()]


def condition_named(name):
    for condition in conditions():
        if condition.name == name or condition.corner == name:
            return condition
    raise StudyError(f"unknown condition {name}")


class StudyError(RuntimeError):
    pass


def r10(value):
    """Width on the 10 nm grid, at least 0.15 um."""
    return max(0.15, round(value * 100) / 100)


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

def majority(a, b, c):
    return int(a + b + c >= 2)


@dataclass(frozen=True)
class Cell:
    name: str
    subckt: str
    inputs: tuple
    outputs: tuple
    recorded: tuple
    logic: dict
    nodes: dict
    readers: dict
    keys: tuple
    internal: dict = None

    def states(self):
        return ["".join(bits) for bits in itertools.product("01", repeat=len(self.inputs))]

    def expected(self, net, state):
        bits = [int(bit) for bit in state]
        function = self.logic.get(net) or self.nodes.get(net) or (self.internal or {}).get(net)
        return function(*bits)


FAT = Cell(
    name="muthra_fat_1",
    subckt="fat_study",
    inputs=("a", "b", "ci"),
    outputs=("co", "s"),
    recorded=("n1", "n2", "q", "cob"),
    logic={
        "co": majority,
        "s": lambda a, b, c: a ^ b ^ c,
    },
    nodes={
        "n1": lambda a, b, c: 1 - majority(a, b, c),
        "n2": lambda a, b, c: 1 - (a ^ b ^ c),
    },
    readers={
        "n1": {"xio": "co", "xiq": "q"},
        "n2": {"xis": "s"},
    },
    keys=("wn", "wpc", "we", "le", "wpw", "ws", "ratio"),
    internal={
        "q": majority,
        "cob": lambda a, b, c: 1 - majority(a, b, c),
    },
)

CLA2T = Cell(
    name="muthra_cla2t_1",
    subckt="cla2t_study",
    inputs=("g1", "p1", "g0"),
    outputs=("x",),
    recorded=("n1",),
    logic={
        "x": lambda g1, p1, g0: g1 | (p1 & g0),
    },
    nodes={
        "n1": lambda g1, p1, g0: 1 - (g1 | (p1 & g0)),
    },
    readers={
        "n1": {"xix": "x"},
    },
    keys=("wn", "wpu", "ws", "ratio"),
)

CELLS = {cell.name: cell for cell in (FAT, CLA2T)}

FAT_N1_FED = Cell(
    name="fat_n1_fed",
    subckt="fat_n1_fed",
    inputs=FAT.inputs,
    outputs=FAT.outputs,
    recorded=("n1", "n2"),
    logic=FAT.logic,
    nodes=FAT.nodes,
    readers={"n1": {"xio": "co"}, "n2": {"xis": "s"}},
    keys=FAT.keys,
)

BETA = Cell(
    name="beta",
    subckt="beta_study",
    inputs=("x",),
    outputs=("y",),
    recorded=("n",),
    logic={"y": lambda x: x},
    nodes={"n": lambda x: 1 - x},
    readers={"n": {"xiy": "y"}},
    keys=("units", "wn", "wp", "ratio"),
)

OUTPUT_N = 0.74
RESTORE_N = 0.30


def parameters(cell, sizing, stack=1, direct=0):
    """Subcircuit parameters of implementability.sp for one sizing."""
    missing = [key for key in cell.keys if key not in sizing]
    if missing:
        raise StudyError(f"{cell.name}: sizing lacks {', '.join(missing)}")
    ratio = sizing["ratio"]
    common = {"wno": OUTPUT_N, "wpo": r10(ratio * OUTPUT_N), "stack": stack, "direct": direct}
    if cell is BETA:
        return {"units": sizing["units"], "wn": sizing["wn"], "wp": sizing["wp"],
                "wno": OUTPUT_N, "wpo": r10(ratio * OUTPUT_N), "direct": direct}
    if cell in (FAT, FAT_N1_FED):
        return {
            "wn": sizing["wn"], "wpc": sizing["wpc"], "we": sizing["we"],
            "le": sizing["le"], "wpw": sizing["wpw"], "ws": sizing["ws"],
            "wnq": RESTORE_N, "wpq": r10(ratio * RESTORE_N),
            "wnr": RESTORE_N, "wpr": r10(2 * RESTORE_N), **common,
        }
    return {
        "wn": sizing["wn"], "wg": r10(2 * sizing["wn"]), "wpu": sizing["wpu"],
        "ws": sizing["ws"], **common,
    }


# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

FAT_SWEEP = {
    "wn":    (0.40, 0.60, 0.80),
    "kpc":   (1.8, 2.1, 2.4, 2.7),
    "eps":   ((0.15, 1.00), (0.15, 0.50), (0.15, 0.30), (0.30, 0.30)),
    "kpw":   (4.0, 4.8, 5.6, 6.4),
    "ks":    (2.0, 3.0, 4.0),
    "ratio": (1.0, 1.5, 2.0),
}

CLA2T_SWEEP = {
    "wn":    (0.40, 0.60, 0.80),
    "kpu":   (1.6, 2.0, 2.4, 2.8, 3.2),
    "ks":    (1.0, 2.0, 3.0),
    "ratio": (1.0, 1.5, 2.0),
}

N1_FED_WEIGHT = (1.6, 2.0, 2.6, 3.2, 4.0, 5.0, 6.0)

SEED = 20261
SAMPLES = 30
SIGMAS = 5
CHUNK = 24


def sweep(cell):
    """The fixed sizing list of a cell, in a fixed order."""
    sizings = []
    if cell is FAT:
        grid = FAT_SWEEP
        for wn, kpc, (we, le), kpw, ks, ratio in itertools.product(
                grid["wn"], grid["kpc"], grid["eps"], grid["kpw"], grid["ks"], grid["ratio"]):
            sizings.append({"wn": wn, "wpc": r10(kpc * wn), "we": we, "le": le,
                            "wpw": r10(kpw * wn), "ws": r10(ks * wn), "ratio": ratio})
    else:
        grid = CLA2T_SWEEP
        for wn, kpu, ks, ratio in itertools.product(
                grid["wn"], grid["kpu"], grid["ks"], grid["ratio"]):
            sizings.append({"wn": wn, "wpu": r10(kpu * wn), "ws": r10(ks * wn), "ratio": ratio})
    return sizings


def label(sizing):
    return " ".join(f"{key}={sizing[key]:g}" for key in sizing)


# ------------------------------------------------------------------------------
# DC deck
# ------------------------------------------------------------------------------

BREAK = 3
STEPS = 4


def switch_points(supply):
    """Sweep points at which frc steps from 0.3 to 0.7 of the supply."""
    return math.ceil(0.4 * supply / SWITCH_STEP - 1e-9)


def _sources(cell, supply, switching=True):
    # One DC sweep of VST does everything, so that each point starts from the
    # last. The input states lie STEPS points apart, input i carrying bit i of
    # the state number, most significant first, and the inputs ramp between
    # them: jumps of several inputs at once needed source stepping at fs. Over
    # the next BREAK points the readers move from their nodes onto frc, which
    # then climbs from 0.3 to 0.7 of the supply.
    states = 2 ** len(cell.inputs)
    last = (states - 1) * STEPS
    lines = [f"VDD vdd 0 {supply}", "VST st 0 0"]
    count = len(cell.inputs)
    for position, name in enumerate(cell.inputs):
        corners = []
        for state in range(states):
            corners += [str(state * STEPS), f"{supply * int(bits(state, count)[position]):g}"]
        lines.append(f"B{name.upper()} {name} 0 v=pwl(min(v(st),{last}),{','.join(corners)})")
    if switching:
        low, high = 0.3 * supply, 0.7 * supply
        step = (high - low) / switch_points(supply)
        start = last + BREAK
        lines += [f"BLNK lnk 0 v={supply}*max(0,min(1,({start}-v(st))/{BREAK}))",
                  f"BBRK brk 0 v={supply}-v(lnk)",
                  f"BFRC frc 0 v={low:.6f}+{step:.8f}*max(0,v(st)-{start})"]
    return lines


def _net(cell, index, net):
    if net in cell.outputs:
        return f"{net}_{index}"
    return f"x{index}.{net}"


def _instance(cell, index, params, subckt=None):
    ports = list(cell.inputs) + [f"{net}_{index}" for net in cell.outputs]
    ports += [f"vdd_{index}", "0", "lnk", "brk", "frc"]
    values = " ".join(f"{key}={value:g}" for key, value in params.items())
    return [f"V{index} vdd vdd_{index} 0",
            f"X{index} {' '.join(ports)} {subckt or cell.subckt} {values}"]


SWITCH_STEP = 0.005


def dc_deck(cell, condition, instances, mismatch=False, include=BENCH):
    """Deck that records every state of every instance and its readers' switching points.

    instances: list of (params, subckt or None).
    """
    supply = condition.supply
    library = f"mos_{condition.model}_mismatch" if mismatch else f"mos_{condition.model}"
    lines = [f"* study {cell.name} {condition.name}",
             f".lib cornerMOSlv.lib {library}",
             f".temp {condition.temperature}",
             f".include {BENCH.name}"]
    if Path(include) != BENCH:
        lines.append(f".include {Path(include).name}")
    if mismatch:
        lines.append(f".option seed={SEED}")
    lines.append(SHUNT)
    lines += _sources(cell, supply)
    for index, (params, subckt) in enumerate(instances, 1):
        lines += _instance(cell, index, params, subckt)

    # The first point starts from the logic levels of state 0. Without them a
    # mismatch run at fs 1.32 V -40 C needed source stepping for it.
    first = cell.states()[0]
    for index in range(1, len(instances) + 1):
        hints = [f"v({_net(cell, index, net)})={supply * cell.expected(net, first):g}"
                 for net in cell.recorded + cell.outputs]
        lines.append(".nodeset " + " ".join(hints))

    states = cell.states()
    stop = (len(states) - 1) * STEPS + BREAK + switch_points(supply)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=7", f"dc VST 0 {stop} 1"]
    names = []
    for number, state in enumerate(states):
        point = number * STEPS
        for index in range(1, len(instances) + 1):
            for net in cell.recorded + cell.outputs:
                name = f"x{index}_{state}_{net}"
                lines.append(f"let {name} = v({_net(cell, index, net)})[{point}]")
                names.append(name)
            name = f"x{index}_{state}_i"
            lines.append(f"let {name} = i(V{index})[{point}]")
            names.append(name)
    for start in range(0, len(names), 8):
        lines.append("print " + " ".join(names[start:start + 8]))

    vectors = ["v(frc)"]
    for index in range(1, len(instances) + 1):
        for readers in cell.readers.values():
            vectors += [f"v({_net(cell, index, out)})" for out in readers.values()]
    lines += [f"wrdata {SWITCH_FILE} {' '.join(vectors)}", "let done = 1", "print done",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", names + ["done"]


SWITCH_FILE = "switch.txt"

# A 1e15 ohm shunt on every node, 1.3 fA at 1.32 V. Without it a sweep point of
# a mismatch run at fs 1.32 V -40 C needed gmin and then true gmin stepping.
SHUNT = ".option rshunt=1e15"


def switching_points(cell, columns, count, supply):
    """Input level at which each reader's output equals its input, per instance."""
    start = (len(cell.states()) - 1) * STEPS + BREAK
    sweep = columns.get("v-sweep")
    if sweep is None:
        raise StudyError("switching-point sweep without its sweep column")
    first = next((i for i, value in enumerate(sweep) if value >= start - 1e-9), None)
    if first is None:
        raise StudyError("switching-point sweep never reaches the break")
    forced = columns["v(frc)"][first:]
    points = {}
    for index in range(1, count + 1):
        for node, readers in cell.readers.items():
            for reader, out in readers.items():
                name = f"v({_net(cell, index, out)})"
                if name not in columns:
                    raise StudyError(f"switching-point sweep lacks {name}")
                output = columns[name][first:]
                difference = [o - f for o, f in zip(output, forced)]
                moment = crossing(forced, difference, 0.0, forced[0], forced[-1], False)
                if moment is None:
                    raise StudyError(f"reader {reader} of instance {index} does not switch "
                                     f"between {forced[0]:.3f} and {forced[-1]:.3f} V")
                points[f"vm_{index}_{reader}"] = moment
    return points


def read_dc(cell, figures, count):
    """Per-instance levels, currents and switching points from parsed figures."""
    results = []
    for index in range(1, count + 1):
        levels = {}
        currents = {}
        for state in cell.states():
            levels[state] = {}
            for net in cell.recorded + cell.outputs:
                levels[state][net] = _figure(figures, f"x{index}_{state}_{net}")
            currents[state] = _figure(figures, f"x{index}_{state}_i")
        switches = {}
        for node, readers in cell.readers.items():
            switches[node] = {reader: _figure(figures, f"vm_{index}_{reader}") for reader in readers}
        results.append({"levels": levels, "currents": currents, "switches": switches})
    return results


def _figure(figures, name):
    if name not in figures:
        raise StudyError(f"figure {name} missing from the run")
    value = figures[name]
    if not math.isfinite(value):
        raise StudyError(f"figure {name} is not finite")
    return value


def evaluate(cell, result, supply):
    """Margins of every threshold node, output levels and supply current."""
    states = cell.states()
    margins = {}
    for node in cell.nodes:
        levels = {state: result["levels"][state][node] for state in states}
        expected = {state: cell.expected(node, state) for state in states}
        margins[node] = node_margin(node, levels, expected, result["switches"][node], supply)

    outputs = {}
    for net in cell.outputs:
        ones = [result["levels"][state][net] for state in states if cell.expected(net, state)]
        zeros = [result["levels"][state][net] for state in states if not cell.expected(net, state)]
        outputs[net] = {"lowest_one": min(ones), "highest_zero": max(zeros)}

    currents = [result["currents"][state] for state in states]
    return {
        "margins": {node: _margin_record(margin) for node, margin in margins.items()},
        "worst": worst(margins.values()),
        "outputs": outputs,
        "current_mean": statistics.fmean(currents),
        "current_max": max(currents),
        "currents": dict(result["currents"]),
        "levels": {state: dict(values) for state, values in result["levels"].items()},
        "switches": result["switches"],
    }


def _margin_record(margin):
    return {
        "high": margin.high, "low": margin.low, "gap": margin.gap,
        "lowest_one": list(margin.lowest_one), "highest_zero": list(margin.highest_zero),
        "switch_high": list(margin.switch_high), "switch_low": list(margin.switch_low),
    }


# ------------------------------------------------------------------------------
# Running
# ------------------------------------------------------------------------------

def folder_for(*parts):
    return OUT.joinpath("runs", *[str(part) for part in parts])


def run_dc(cell, condition, instances, folder, mismatch=False, include=BENCH):
    deck, expect = dc_deck(cell, condition, instances, mismatch, include)
    files = [BENCH] if Path(include) == BENCH else [BENCH, include]
    shutil.rmtree(folder, ignore_errors=True)
    result = spice.run(deck, folder, expect=expect, files=files, analyses=1)
    columns = read_wrdata(Path(folder) / SWITCH_FILE)
    figures = dict(result.figures)
    figures.update(switching_points(cell, columns, len(instances), condition.supply))
    return read_dc(cell, figures, len(instances)), result.cpu_seconds


parallel = spice.parallel


def chunks(items, size=CHUNK):
    return [items[start:start + size] for start in range(0, len(items), size)]


def dc_sweep(cell, sizings, conditions_, stage, jobs, stack=1, subckt=None, include=BENCH):
    """Nominal DC evaluation of every sizing at every condition.

    Returns {sizing index: {condition name: evaluation}} and the CPU seconds.
    """
    tasks = []
    for condition in conditions_:
        for number, part in enumerate(chunks(list(enumerate(sizings)))):
            tasks.append((condition, number, part))

    def work(task):
        condition, number, part = task
        instances = [(parameters(cell, sizing, stack), subckt) for _, sizing in part]
        folder = folder_for(stage, cell.name, condition.name, number)
        results, seconds = run_dc(cell, condition, instances, folder, include=include)
        evaluations = {}
        for (index, _), result in zip(part, results):
            try:
                evaluations[index] = evaluate(cell, result, condition.supply)
            except MarginError as error:
                raise StudyError(f"{cell.name} {condition.name} sizing {index}: {error}") from None
        return condition, evaluations, seconds

    table = {index: {} for index in range(len(sizings))}
    seconds = 0.0
    for condition, evaluations, cpu in parallel([lambda task=task: work(task) for task in tasks], jobs):
        seconds += cpu
        for index, evaluation in evaluations.items():
            table[index][condition.name] = evaluation
    return table, seconds


def worst_condition(evaluations):
    return min(evaluations, key=lambda name: (evaluations[name]["worst"], name))


def sides(evaluation):
    """(node, side) -> margin of one evaluation."""
    return {(node, side): record[side]
            for node, record in evaluation["margins"].items() for side in ("high", "low")}


# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------

# 95 % upper bound on sigma from 30 samples: sqrt(29 / 17.708), the 5 % point
# of chi-square with 29 degrees of freedom.
SIGMA_BOUND = 1.28
RAIL = 0.1


def outputs_hold(cell, evaluation, supply):
    """Every output within RAIL of the supply of its rail in every state."""
    return all(record["lowest_one"] >= (1 - RAIL) * supply
               and record["highest_zero"] <= RAIL * supply
               for record in evaluation["outputs"].values())


def sound(cell, evaluation, supply):
    return evaluation["worst"] > 0 and outputs_hold(cell, evaluation, supply)


def pairs(cell, evaluation):
    """(node, side) -> {(state, reader): margin} of one evaluation."""
    result = {}
    for node, readers in cell.readers.items():
        high, low = {}, {}
        for state in cell.states():
            level = evaluation["levels"][state][node]
            for reader in readers:
                point = evaluation["switches"][node][reader]
                if cell.expected(node, state):
                    high[(state, reader)] = level - point
                else:
                    low[(state, reader)] = point - level
        result[(node, "high")] = high
        result[(node, "low")] = low
    return result


def mismatch(cell, sizing, evaluations, folder, samples=SAMPLES, stack=1):
    """Mismatch allowance of one sizing, side by side.

    Each side of each node is sampled at the condition where its nominal
    margin is least. Every (state, reader) pair of that side keeps its own
    sample mean and sigma, and the side's remaining margin is the least of
    mean - SIGMAS x SIGMA_BOUND x sigma over its pairs.
    """
    keys = list(sides(next(iter(evaluations.values()))))
    where = {key: min(evaluations, key=lambda name: (sides(evaluations[name])[key], name))
             for key in keys}
    runs = {}
    seconds = 0.0
    for name in sorted(set(where.values())):
        condition = condition_named(name)
        instances = [(parameters(cell, sizing, stack), None)] * samples
        results, cpu = run_dc(cell, condition, instances, Path(folder) / name, mismatch=True)
        seconds += cpu
        runs[name] = [evaluate(cell, result, condition.supply) for result in results]

    failures = sum(1 for name, samples_ in runs.items() for evaluation in samples_
                   if not sound(cell, evaluation, condition_named(name).supply))
    record = {}
    for key in keys:
        name = where[key]
        nominal = pairs(cell, evaluations[name])[key]
        drawn = [pairs(cell, evaluation)[key] for evaluation in runs[name]]
        best = None
        for pair in nominal:
            values = [sample[pair] for sample in drawn]
            mean, sigma = statistics.fmean(values), statistics.stdev(values)
            remaining = mean - SIGMAS * SIGMA_BOUND * sigma
            if best is None or (remaining, pair) < (best["remaining"], tuple(best["pair"])):
                best = {"pair": list(pair), "nominal": nominal[pair], "mean": mean,
                        "sigma": sigma, "remaining": remaining, "condition": name}
        best["least"] = sides(evaluations[name])[key]
        record[key] = best
    return {"samples": samples, "seed": SEED, "conditions": sorted(runs),
            "sides": record, "failures": failures}, seconds


def allowance(spread):
    """Remaining margin per side after mismatch."""
    return {key: record["remaining"] for key, record in spread["sides"].items()}


# ------------------------------------------------------------------------------
# Carry chain
# ------------------------------------------------------------------------------

CHAIN = 6


def chain_deck(sizings, condition):
    """Six muthra_fat_1 per sizing, each CO driving the next A, B = 1, CI = 0."""
    supply = condition.supply
    lines = [f"* chain {condition.name}",
             f".lib cornerMOSlv.lib mos_{condition.model}",
             f".temp {condition.temperature}",
             f".include {BENCH.name}", SHUNT,
             f"VDD vdd 0 {supply}", f"VLNK lnk 0 {supply}", "VBRK brk 0 0", "VFRC frc 0 0",
             "VST st 0 0", f"BA c0 0 v={supply}*v(st)"]
    for number, sizing in enumerate(sizings, 1):
        params = " ".join(f"{key}={value:g}"
                          for key, value in parameters(FAT, sizing, direct=1).items())
        for stage in range(1, CHAIN + 1):
            before = "c0" if stage == 1 else f"c{number}_{stage - 1}"
            lines.append(f"X{number}_{stage} {before} vdd 0 c{number}_{stage} s{number}_{stage} "
                         f"vdd 0 lnk brk frc fat_study {params}")
    lines += [".control", "set num_threads=1", "option numdgt=7", "dc VST 0 1 1"]
    names = []
    for number in range(1, len(sizings) + 1):
        for point in (0, 1):
            for stage in range(1, CHAIN + 1):
                name = f"c{number}_a{point}_{stage}"
                lines.append(f"let {name} = v(c{number}_{stage})[{point}]")
                names.append(name)
    lines += ["print " + " ".join(names[start:start + 6]) for start in range(0, len(names), 6)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def chain(sizings, condition, folder):
    """CO levels along the chain with A = 0 and A = 1, and whether it holds.

    It holds when every stage's CO lies within 10 % of the supply of its rail.
    """
    deck, expect = chain_deck(sizings, condition)
    shutil.rmtree(folder, ignore_errors=True)
    result = spice.run(deck, folder, expect=expect, files=[BENCH], analyses=1)
    records = []
    for number in range(1, len(sizings) + 1):
        levels = {point: [result.figures[f"c{number}_a{point}_{stage}"]
                          for stage in range(1, CHAIN + 1)] for point in (0, 1)}
        error = max(max(levels[0]), max(condition.supply - level for level in levels[1]))
        records.append({"levels": levels, "error": error,
                        "holds": error <= 0.1 * condition.supply})
    return records, result.cpu_seconds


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


def bits(state, count):
    return format(state, f"0{count}b")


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


def read_wrdata(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise StudyError(f"waveform file: {error}") from None
    if len(lines) < 3:
        raise StudyError(f"{path}: no waveform")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise StudyError(f"{path}:{number}: {len(words)} columns, expected {len(names)}")
        try:
            for name, word in zip(names, words):
                columns[name].append(float(word))
        except ValueError:
            raise StudyError(f"{path}:{number}: garbled number") from None
    return columns


def crossing(times, values, level, start, stop, rising):
    """First time in [start, stop] at which values cross level in the given sense."""
    for index in range(1, len(times)):
        if times[index] < start:
            continue
        if times[index - 1] > stop:
            break
        before, after = values[index - 1], values[index]
        hit = before < level <= after if rising else before > level >= after
        if hit:
            fraction = (level - before) / (after - before)
            moment = times[index - 1] + fraction * (times[index] - times[index - 1])
            if start <= moment <= stop:
                return moment
    return None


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
# Square-law point
# ------------------------------------------------------------------------------

VDS_LINEAR = 0.05


def threshold_deck(condition, wn, wp):
    supply = condition.supply
    lines = [f"* threshold voltages {condition.name}",
             f".lib cornerMOSlv.lib mos_{condition.model}",
             f".temp {condition.temperature}",
             f"VDD vdd 0 {supply}", "VG g 0 0", f"BGP gp 0 v={supply}-v(g)",
             f"VDN dn 0 {VDS_LINEAR}", f"VDP dp 0 {supply - VDS_LINEAR}",
             f"XMN dn g 0 0 sg13_lv_nmos w={wn}u l=0.13u",
             f"XMP dp gp vdd vdd sg13_lv_pmos w={wp}u l=0.13u",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=7", f"dc VG 0 {supply} 0.005",
             "let idn = -i(VDN)", "let idp = i(VDP)",
             "wrdata vt.txt idn idp", "let done = 1", "print done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def extrapolated_threshold(gates, currents):
    """Linear-extrapolation threshold at the point of greatest transconductance."""
    slopes = [(currents[i + 1] - currents[i - 1]) / (gates[i + 1] - gates[i - 1])
              for i in range(1, len(gates) - 1)]
    best = max(range(len(slopes)), key=lambda i: slopes[i])
    gate, current, slope = gates[best + 1], currents[best + 1], slopes[best]
    if slope <= 0:
        raise StudyError("no rising transfer curve for the threshold voltage")
    return gate - current / slope - VDS_LINEAR / 2


def threshold_voltages(condition, wn, wp, folder):
    """Thresholds and linear-region betas per um of width at full gate drive."""
    shutil.rmtree(folder, ignore_errors=True)
    spice.run(threshold_deck(condition, wn, wp), folder, expect=["done"], analyses=1)
    columns = read_wrdata(Path(folder) / "vt.txt")
    gates = columns.get("v-sweep")
    if gates is None:
        raise StudyError("threshold sweep without its sweep column")
    vtn = extrapolated_threshold(gates, columns["idn"])
    vtp = extrapolated_threshold(gates, columns["idp"])
    supply = condition.supply

    def beta(current, threshold, width):
        return current / (width * ((supply - threshold) * VDS_LINEAR - VDS_LINEAR ** 2 / 2))

    return vtn, vtp, beta(columns["idn"][-1], vtn, wn), beta(columns["idp"][-1], vtp, wp)


def square_law(supply, vtn, vtp):
    """The paper's square-law balance at alpha = 1, with unequal thresholds.

    The paper keeps both devices in the linear region. With the kit's
    thresholds at 1.2 V the pull-down saturates before the balance, so each
    device takes the saturated current past its own overdrive. Returns the
    node level and dVout/dalpha there.
    """
    over_n, over_p = supply - vtn, supply - abs(vtp)
    if over_n <= 0 or over_p <= 0:
        raise StudyError(f"thresholds {vtn:.3f} and {vtp:.3f} V leave no overdrive")

    def pull_down(v):
        v = min(v, over_n)
        return over_n * v - v * v / 2

    def pull_up(v):
        u = min(supply - v, over_p)
        return over_p * u - u * u / 2

    def alpha(v):
        return pull_up(v) / pull_down(v)

    low, high = 1e-6, supply - 1e-6
    for _ in range(200):
        middle = (low + high) / 2
        if alpha(middle) > 1:
            low = middle
        else:
            high = middle
    level = (low + high) / 2
    step = 1e-5
    slope = (alpha(level + step) - alpha(level - step)) / (2 * step)
    if slope == 0:
        raise StudyError("both devices saturated at the balance: no finite slope")
    return level, 1 / slope


def balance_deck(condition, wp, widths):
    supply = condition.supply
    lines = [f"* balance {condition.name}",
             f".lib cornerMOSlv.lib mos_{condition.model}",
             f".temp {condition.temperature}",
             f"VDD vdd 0 {supply}"]
    for index, width in enumerate(widths, 1):
        lines += [f"XP{index} n{index} 0 vdd vdd sg13_lv_pmos w={wp}u l=0.13u",
                  f"XN{index} n{index} vdd 0 0 sg13_lv_nmos w={width:.6f}u l=0.13u"]
    lines += [".control", "set num_threads=1", "option numdgt=7", "op"]
    names = []
    for index in range(1, len(widths) + 1):
        lines.append(f"let out_{index} = v(n{index})")
        names.append(f"out_{index}")
    lines += ["print " + " ".join(names[start:start + 8]) for start in range(0, len(names), 8)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def slope_point(sizing, folder, corner="typ_1p20V_25C", spread=0.02):
    """dVout/dalpha of the carry pull-up against one pull-down at alpha = 1.

    alpha is the nMOS width over the width that puts the node at the
    square-law balance level, so the simulated slope and the estimate refer
    to the same point.
    """
    condition = condition_named(corner)
    parts = devices(FAT, sizing)
    wp, wn = parts["MPA"][1], parts["MNB"][1]
    vtn, vtp, beta_n, beta_p = threshold_voltages(condition, wn, wp, Path(folder) / "vt")
    level, estimate = square_law(condition.supply, vtn, vtp)

    widths = [wp * 0.1 * 1.01 ** step for step in range(300)]
    deck, names = balance_deck(condition, wp, widths)
    shutil.rmtree(Path(folder) / "balance", ignore_errors=True)
    result = spice.run(deck, Path(folder) / "balance", expect=names, analyses=1)
    levels = [result.figures[name] for name in names]

    def width_at(target):
        for index in range(1, len(widths)):
            if levels[index - 1] >= target > levels[index]:
                fraction = (levels[index - 1] - target) / (levels[index - 1] - levels[index])
                return widths[index - 1] + fraction * (widths[index] - widths[index - 1])
        raise StudyError(f"no width puts the node at {target:.3f} V")

    def level_at(width):
        for index in range(1, len(widths)):
            if widths[index] >= width:
                fraction = (width - widths[index - 1]) / (widths[index] - widths[index - 1])
                return levels[index - 1] + fraction * (levels[index] - levels[index - 1])
        raise StudyError(f"width {width} outside the balance sweep")

    balance = width_at(level)
    simulated = (level_at(balance * (1 + spread)) - level_at(balance * (1 - spread))) / (2 * spread)
    # At alpha = 1 the pull-down's beta equals the pull-up's.
    width_estimate = wp * beta_p / beta_n
    return {"corner": corner, "vtn": vtn, "vtp": vtp, "level": level,
            "beta_n": beta_n, "beta_p": beta_p, "pull_up_width": wp,
            "balance_width": balance, "balance_width_estimate": width_estimate,
            "width_ratio": balance / width_estimate,
            "estimate": estimate, "simulated": simulated, "ratio": simulated / estimate}


# ------------------------------------------------------------------------------
# Study of one cell
# ------------------------------------------------------------------------------

TRAN_CHUNK = 6
CHAIN_CHUNK = 8
HEADROOM = 1.10


def say(text):
    print(text, flush=True)


MC_LIMIT = 40


def study_cell(cell, jobs, sizings=None, conditions_=None):
    sizings = sweep(cell) if sizings is None else sizings
    conditions_ = conditions() if conditions_ is None else conditions_
    supply = {condition.name: condition.supply for condition in conditions_}
    cpu = {}

    def holds(index):
        return all(sound(cell, evaluation, supply[name])
                   for name, evaluation in table[index].items())

    # The plan's corners first; the sizings that hold there go on to the rest
    # of the supply and temperature range.
    first = [condition for condition in conditions_ if condition.corner]
    rest = [condition for condition in conditions_ if not condition.corner]
    table, cpu["dc"] = dc_sweep(cell, sizings, first, "sweep", jobs)
    survivors = [index for index in range(len(sizings)) if holds(index)]
    more, seconds = dc_sweep(cell, [sizings[index] for index in survivors], rest, "sweep", jobs)
    cpu["dc"] += seconds
    for position, index in enumerate(survivors):
        table[index].update(more[position])
    nominal = [index for index in survivors if holds(index)]
    say(f"{cell.name}: {len(sizings)} sizings, {len(survivors)} hold at the {len(first)} "
        f"corners, {len(nominal)} at all {len(conditions_)} conditions")

    # Mismatch only for the sizings with the widest nominal margin.
    ranked = sorted(nominal, key=lambda index: (
        -min(evaluation["worst"] for evaluation in table[index].values()), index))
    sampled = ranked[:MC_LIMIT]

    def mc_task(index):
        folder = folder_for("mismatch", cell.name, index)
        return index, *mismatch(cell, sizings[index], table[index], folder)

    spreads = {}
    cpu["mismatch"] = 0.0
    for index, spread, seconds in parallel([lambda i=i: mc_task(i) for i in sampled], jobs):
        spreads[index] = spread
        cpu["mismatch"] += seconds
    remaining = {index: allowance(spreads[index]) for index in sampled}
    passing = [index for index in sampled
               if min(remaining[index].values()) > 0 and spreads[index]["failures"] == 0]
    say(f"{cell.name}: {len(passing)} of the {len(sampled)} widest keep every margin above "
        f"{SIGMAS} sigma of mismatch with no failing sample")

    chains = {}
    cpu["chain"] = 0.0
    if cell is FAT:
        def chain_task(condition, part, number):
            folder = folder_for("chain", condition.name, number)
            records, seconds = chain([sizings[index] for index in part], condition, folder)
            return condition, part, records, seconds

        tasks = [lambda c=c, p=p, n=n: chain_task(c, p, n)
                 for c in conditions_ for n, p in enumerate(chunks(passing, CHAIN_CHUNK))]
        for condition, part, records, seconds in parallel(tasks, jobs):
            cpu["chain"] += seconds
            for index, record in zip(part, records):
                chains.setdefault(index, {})[condition.name] = record
        implementable = [index for index in passing
                         if all(record["holds"] for record in chains[index].values())]
        say(f"{cell.name}: {len(implementable)} also hold the six-cell carry chain everywhere")
    else:
        implementable = list(passing)

    timing = {}
    cpu["transient"] = 0.0

    def tran_task(corner, part, number):
        folder = folder_for("transient", cell.name, corner, number)
        items = [parameters(cell, sizings[index], direct=1) for index in part]
        records, seconds, load = transients(cell, corner, items, folder)
        return corner, part, records, seconds

    # With nothing implementable, only the sizing that comes closest is timed.
    pool = sampled or list(range(len(sizings)))
    closest = max(pool, key=lambda index: (
        min(remaining[index].values()) if index in remaining
        else min(e["worst"] for e in table[index].values()), -index))
    timed = implementable or [closest]
    tasks = [lambda c=c, p=p, n=n: tran_task(c, p, n)
             for c in TIMED for n, p in enumerate(chunks(timed, TRAN_CHUNK))]
    for corner, part, records, seconds in parallel(tasks, jobs):
        cpu["transient"] += seconds
        for index, record in zip(part, records):
            timing.setdefault(index, {})[corner] = record

    candidates = []
    for index in implementable:
        current = table[index]["tt_1p20V_25C"]["current_mean"]
        delays = [timing[index][corner]["worst_delay"] for corner in TIMED]
        if None in delays:
            continue
        delay = max(delays)
        candidates.append({"index": index, "current": current, "delay": delay,
                           "product": current * delay})
    candidates.sort(key=lambda item: (item["product"], item["index"]))
    front = pareto(candidates)

    if candidates:
        chosen = candidates[0]["index"]
        status = "implementable"
    else:
        # Nothing passes: keep the sizing that comes closest, for the open row.
        chosen = closest
        status = "not implementable"
    say(f"{cell.name}: chosen {label(sizings[chosen])} ({status})")

    return {
        "cell": cell, "sizings": sizings, "table": table, "survivors": survivors,
        "nominal": nominal, "sampled": sampled, "spreads": spreads, "remaining": remaining,
        "passing": passing, "chains": chains, "implementable": implementable,
        "timing": timing, "candidates": candidates, "front": front, "chosen": chosen,
        "status": status, "cpu": cpu,
    }


def pareto(candidates):
    """Candidates that no other beats on both current and delay, by current."""
    ordered = sorted(candidates, key=lambda item: (item["current"], item["delay"], item["index"]))
    front, best = [], math.inf
    for item in ordered:
        if item["delay"] < best:
            front.append(item)
            best = item["delay"]
    return front


def stack_gain(cell, sizing, jobs):
    """Margins of the chosen sizing with and without its noise-suppression stack."""
    result = {}
    for stack in (1, 0):
        table, _ = dc_sweep(cell, [sizing], conditions(), f"stack{stack}", jobs, stack=stack)
        result[stack] = table[0]
    node = "n2" if cell is FAT else "n1"
    rows = {}
    for side in ("high", "low"):
        least = {stack: min(result[stack][name]["margins"][node][side] for name in result[stack])
                 for stack in (1, 0)}
        rows[side] = {"with": least[1], "cut": least[0], "gain": least[1] - least[0]}
    return {"node": node, "sides": rows}


def n1_fed(sizing, jobs):
    """The sum element fed from N1, over weight-2 widths, at the plan's corners."""
    sizings = [dict(sizing, wpw=width) for width in N1_FED_WEIGHT]
    table, _ = dc_sweep(FAT_N1_FED, sizings, corner_conditions(), "n1_fed", jobs,
                        include=N1_FED)
    rows = []
    for sizing_, evaluations in zip(sizings, table.values()):
        typical = evaluations["tt_1p20V_25C"]
        wrong = sorted(state for state in FAT.states()
                       if (typical["levels"][state]["s"] > CORNERS["typ_1p20V_25C"][1] / 2) != bool(
                           FAT.expected("s", state)))
        rows.append({
            "wpw": sizing_["wpw"],
            "sum_gap_tt": typical["margins"]["n2"]["gap"],
            "sum_worst": min(e["margins"]["n2"]["high"] for e in evaluations.values()),
            "sum_worst_low": min(e["margins"]["n2"]["low"] for e in evaluations.values()),
            "wrong_tt": wrong,
        })
    return rows


def bound_study(jobs):
    """The generic element at 1 to 5 always-on units: the SG13G2 bound.

    For each unit width, the pull-up and inverter ratio with the best least
    nominal margin over all conditions is sampled; the unit width with the
    most margin after mismatch is kept.
    """
    sizings = [{"units": units, "wn": wn, "wp": r10(factor * (units + 0.5) * wn), "ratio": ratio}
               for units in BOUND_UNITS for wn in BOUND_WIDTHS for ratio in BOUND_RATIOS
               for factor in BOUND_FACTORS]
    table, _ = dc_sweep(BETA, sizings, conditions(), "bound", jobs)

    picks = []
    for units in BOUND_UNITS:
        for wn in BOUND_WIDTHS:
            indices = [index for index, sizing in enumerate(sizings)
                       if sizing["units"] == units and sizing["wn"] == wn]
            best = max(indices, key=lambda index: (
                min(e["worst"] for e in table[index].values()), -index))
            picks.append((units, best))

    def mc_task(units, index):
        spread, _ = mismatch(BETA, sizings[index], table[index], folder_for("bound_mc", index))
        return units, index, spread

    best = {}
    for units, index, spread in parallel([lambda u=u, i=i: mc_task(u, i) for u, i in picks], jobs):
        left = min(allowance(spread).values())
        if units not in best or (left, -index) > (best[units][0], -best[units][1]):
            best[units] = (left, index, spread)

    rows = []
    for units in BOUND_UNITS:
        _, index, spread = best[units]
        row = budget_rows(BETA, table[index], spread)["n"]
        rows.append(row | {"units": units, "wn": sizings[index]["wn"], "wp": sizings[index]["wp"],
                           "ratio": sizings[index]["ratio"], "failures": spread["failures"]})
    return rows


def bound_value(rows):
    """Largest unit count for which it and every smaller one keep margin."""
    value = 0
    for row in sorted(rows, key=lambda row: row["units"]):
        if row["remaining"] > 0 and row["failures"] == 0 and row["units"] == value + 1:
            value = row["units"]
        else:
            break
    return value


BOUND_UNITS = (1, 2, 3, 4, 5)
BOUND_WIDTHS = (0.4, 0.8, 1.6)
BOUND_RATIOS = (1.0, 1.5, 2.0, 2.5)
BOUND_FACTORS = tuple(round(1.6 + 0.2 * step, 1) for step in range(9))


def budget_rows(cell, evaluations, spread):
    """Per node, on the side with the least margin after mismatch.

    tt half gap, less half the loss of gap at the side's worst condition, less
    the inverter's shift there, gives the nominal margin; less the shift of the
    binding pair's sample mean and less SIGMAS x SIGMA_BOUND x its sigma, the
    remaining margin.
    """
    rows = {}
    for node in cell.nodes:
        side = min(("high", "low"), key=lambda s: (spread["sides"][(node, s)]["remaining"], s))
        record = spread["sides"][(node, side)]
        name = record["condition"]
        typical = evaluations["tt_1p20V_25C"]["margins"][node]
        there = evaluations[name]["margins"][node]
        allowance_ = SIGMAS * SIGMA_BOUND * record["sigma"]
        rows[node] = {
            "side": side, "condition": name,
            "half_gap_tt": typical["gap"] / 2,
            "half_spread": (typical["gap"] - there["gap"]) / 2,
            "shift": there["gap"] / 2 - there[side],
            "worst": there[side],
            "pair": "/".join(record["pair"]),
            "mean_shift": there[side] - record["mean"],
            "sigma": record["sigma"],
            "allowance": allowance_,
            "remaining": record["remaining"],
        }
    return rows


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


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def _round(value, digits=4):
    return float(f"{value:.{digits}g}") if value else 0.0


def _volts(value):
    return round(value, 5)


def power_limits(currents, supply_of):
    """Highest state current and mean static power over the plan's corners, with headroom."""
    highest = {corner: max(values.values()) for corner, values in currents.items()}
    mean_power = {corner: supply_of[corner] * statistics.fmean(values.values())
                  for corner, values in currents.items()}
    return {
        "current_max": {corner: _round(value) for corner, value in highest.items()},
        "power_mean": {corner: _round(value) for corner, value in mean_power.items()},
        "limit_current_max": _ceil(HEADROOM * max(highest.values()), 1e-5),
        "limit_power_mean": _ceil(HEADROOM * max(mean_power.values()), 1e-5),
        "headroom": HEADROOM,
    }


def _ceil(value, unit):
    return round(math.ceil(value / unit - 1e-9) * unit, 10)


def cell_report(result, stack, reference, reference_currents):
    cell = result["cell"]
    index = result["chosen"]
    sizing = result["sizings"][index]
    table = result["table"][index]
    supply_of = {corner: CORNERS[corner][1] for corner in CORNERS}

    margins = {name: {node: {side: _volts(record[side]) for side in ("high", "low", "gap")}
                      for node, record in evaluation["margins"].items()}
               for name, evaluation in table.items()}
    corners = {}
    for corner in CORNERS:
        evaluation = table[condition_named(corner).name]
        corners[corner] = {
            "levels": {state: {net: _volts(value) for net, value in values.items()}
                       for state, values in evaluation["levels"].items()},
            "switches": {node: {reader: _volts(value) for reader, value in readers.items()}
                         for node, readers in evaluation["switches"].items()},
            "currents": {state: _round(value) for state, value in evaluation["currents"].items()},
        }
    currents = {corner: table[condition_named(corner).name]["currents"] for corner in CORNERS}

    report = {
        "sweep": len(result["sizings"]),
        "survivors": len(result["survivors"]),
        "nominal": len(result["nominal"]),
        "sampled": len(result["sampled"]),
        "passing": len(result["passing"]),
        "implementable": len(result["implementable"]),
        "status": result["status"],
        "chosen": sizing,
        "margins": margins,
        "corners": corners,
        "worst_condition": worst_condition(table),
        "conditions": len(table),
        "power": power_limits(currents, supply_of),
        "stack": {"node": stack["node"],
                  "sides": {side: {key: _volts(value) for key, value in row.items()}
                            for side, row in stack["sides"].items()}},
        "reference": reference,
        "reference_current_mean": {corner: _round(statistics.fmean(values.values()))
                                   for corner, values in reference_currents.items()},
        "columns": columns(cell, sizing),
        "front": [{"sizing": result["sizings"][item["index"]], "current": _round(item["current"]),
                   "delay": _round(item["delay"]), "product": _round(item["product"])}
                  for item in result["front"]],
    }
    if index in result["spreads"]:
        spread = result["spreads"][index]
        report["mismatch"] = {
            "conditions": spread["conditions"], "samples": spread["samples"],
            "seed": spread["seed"], "failures": spread["failures"],
            "sides": {f"{node}.{side}": {key: (_volts(value) if isinstance(value, float) else value)
                                         for key, value in record.items()}
                      for (node, side), record in spread["sides"].items()},
        }
        report["budget"] = {node: {key: (_volts(value) if isinstance(value, float) else value)
                                   for key, value in row.items()}
                            for node, row in budget_rows(cell, table, spread).items()}
    if index in result["timing"]:
        report["timing"] = {corner: {"worst_delay": (None if record["worst_delay"] is None
                                                     else _round(record["worst_delay"])),
                                     "worst_arc": {key: (_round(value) if key == "delay" else value)
                                                   for key, value in record["worst_arc"].items()},
                                     "walk_current": _round(record["walk_current"])}
                            for corner, record in result["timing"][index].items()}
    if index in result["chains"]:
        report["chain"] = {corner: {"error": _volts(record["error"]), "holds": record["holds"],
                                    "levels": {str(point): [_volts(v) for v in values]
                                               for point, values in record["levels"].items()}}
                           for corner, record in result["chains"][index].items()}
    return report


def reference_report(cell, jobs):
    tasks = [lambda c=c: (c, transients(cell, c, 1, folder_for("reference", cell.name, c),
                                        reference=True)) for c in TIMED]
    timing = {}
    for corner, (records, _, load) in parallel(tasks, jobs):
        record = records[0]
        timing[corner] = {"worst_delay": _round(record["worst_delay"]),
                          "worst_arc": {key: (_round(value) if key == "delay" else value)
                                        for key, value in record["worst_arc"].items()},
                          "walk_current": _round(record["walk_current"]), "load": _round(load)}
    currents = {corner: reference_dc(cell, corner, folder_for("reference_dc", cell.name, corner))
                for corner in TIMED}
    return timing, currents


def devices(cell, sizing):
    """Schematic devices of one sizing: name -> (model, w) or (model, w, l)."""
    params = parameters(cell, sizing)
    n, p = "sg13_lv_nmos", "sg13_lv_pmos"
    if cell is FAT:
        return {
            "MPA": (p, params["wpc"]), "MPE1": (p, params["we"], params["le"]),
            "MNB": (n, params["wn"]), "MNC": (n, params["wn"]),
            "MNO": (n, params["wno"]), "MPO": (p, params["wpo"]),
            "MNQ": (n, params["wnq"]), "MPQ": (p, params["wpq"]),
            "MNR": (n, params["wnr"]), "MPR": (p, params["wpr"]),
            "MPW": (p, params["wpw"]), "MPE2": (p, params["we"], params["le"]),
            "MNSA": (n, params["wn"]), "MNSB": (n, params["wn"]), "MNSC": (n, params["wn"]),
            "MNT1": (n, params["ws"]), "MNT2": (n, params["ws"]), "MNT3": (n, params["ws"]),
            "MNS": (n, params["wno"]), "MPS": (p, params["wpo"]),
        }
    return {
        "MPU": (p, params["wpu"]), "MNG1": (n, params["wg"]),
        "MNP1": (n, params["wn"]), "MNG0": (n, params["wn"]),
        "MNT1": (n, params["ws"]), "MNT2": (n, params["ws"]),
        "MNX": (n, params["wno"]), "MPX": (p, params["wpo"]),
    }


# Single-finger widths of the kit's sg13g2_inv_1, and the contacted gate pitch
FINGER = {"sg13_lv_nmos": 0.74, "sg13_lv_pmos": 1.12}
PITCH = 0.48


def columns(cell, sizing):
    """Gate columns of each device type, with fingers no wider than the kit's inv_1.

    A long device takes as many columns as its length and one contact space
    need. With every diffusion shared, the cell is at least this many sites.
    """
    count = {"sg13_lv_nmos": 0, "sg13_lv_pmos": 0}
    for values in devices(cell, sizing).values():
        model, width = values[0], values[1]
        length = values[2] if len(values) == 3 else 0.13
        fingers = math.ceil(width / FINGER[model] - 1e-9)
        count[model] += fingers * math.ceil((length + PITCH - 0.13) / PITCH - 1e-9)
    return {"nmos": count["sg13_lv_nmos"], "pmos": count["sg13_lv_pmos"],
            "sites_at_least": max(count.values())}


def write_sizing(cell, sizing, path, status):
    devices_ = devices(cell, sizing)
    record = {
        "cell": cell.name,
        "note": f"generated by muthra/study.py (make study); {status} sizing of the study",
        "l": 0.13,
        "study": sizing,
        "devices": {},
    }
    for name, values in devices_.items():
        entry = {"model": values[0], "w": round(values[1], 2)}
        if len(values) == 3:
            entry["l"] = round(values[2], 2)
        record["devices"][name] = entry
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=2) + "\n")


def list_table(header, rows, intro):
    lines = [intro, "", ".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n\n"


def mv(value):
    text = f"{value * 1000:.1f}"
    return "0.0" if text == "-0.0" else text


def ua(value):
    return f"{value * 1e6:.1f}" if abs(value) >= 1e-7 else f"{value * 1e6:.2g}"


def ps(value):
    return f"{value * 1e12:.0f}"


BUDGET_HEADER = ["side", "tt half gap (mV)", "less half spread (mV)", "less shift (mV)",
                 "nominal margin (mV)", "at", "binding pair", "less mean shift (mV)",
                 "sigma (mV)", f"less {SIGMAS} x {SIGMA_BOUND:g} sigma (mV)", "remaining (mV)"]


def budget_cells(row):
    return [row["side"], mv(row["half_gap_tt"]), mv(row["half_spread"]), mv(row["shift"]),
            mv(row["worst"]), row["condition"], row["pair"], mv(row["mean_shift"]),
            mv(row["sigma"]), mv(row["allowance"]), mv(row["remaining"])]


def tables(report):
    """The report's tables as reStructuredText, included by doc/implementability.rst."""
    out = [".. generated by muthra/study.py (make study) from study/report.json\n\n"]

    def title(text, mark="-"):
        out.append(f"{text}\n{mark * len(text)}\n\n")

    title("Bound of the generic element")
    rows = [[row["units"], f"{row['wn']:g}", f"{row['wp']:g}", f"{row['ratio']:g}"]
            + budget_cells(row) + [row["failures"]] for row in report["bound"]]
    out.append(list_table(
        ["min(T - 1, sum(w) - T + 1)", "unit (um)", "pull-up (um)", "inverter ratio"]
        + BUDGET_HEADER + ["failing samples"], rows,
        "The generic element's budget for each bound value is given in the table below."))
    out.append(f"Largest bound value for which it and every smaller one keep a positive "
               f"margin after mismatch: {report['bound_value']}.\n\n")

    slope = report["slope"]
    title("Square-law point")
    out.append(list_table(
        ["Vtn (V)", "Vtp (V)", "balance level (V)", "estimate (V)", "simulated (V)", "ratio",
         "balance width, estimate (um)", "balance width, simulated (um)", "ratio"],
        [[f"{slope['vtn']:.3f}", f"{slope['vtp']:.3f}", f"{slope['level']:.3f}",
          f"{slope['estimate']:.3f}", f"{slope['simulated']:.3f}", f"{slope['ratio']:.3f}",
          f"{slope['balance_width_estimate']:.3f}", f"{slope['balance_width']:.3f}",
          f"{slope['width_ratio']:.3f}"]],
        "The slope dVout/dalpha at alpha = 1 of the chosen carry element at tt is given in "
        "the table below."))

    for name, cell in sorted(report["cells"].items()):
        title(name, "~")
        out.append(f"Sweep: {cell['sweep']} sizings, {cell['survivors']} sound at the seven "
                   f"corners, {cell['nominal']} at all {len(report['conditions'])} conditions. "
                   f"Of the {cell['sampled']} with the widest margin, {cell['passing']} keep it "
                   f"after mismatch, and {cell['implementable']} are implementable. "
                   f"Chosen sizing "
                   f"({cell['status']}): "
                   + ", ".join(f"{key} = {value:g}" for key, value in cell["chosen"].items())
                   + f". With fingers no wider than those of sg13g2_inv_1 it takes "
                   f"{cell['columns']['nmos']} nMOS and {cell['columns']['pmos']} pMOS gate "
                   f"columns, so at least {cell['columns']['sites_at_least']} sites.\n\n")
        nodes = sorted(next(iter(cell["margins"].values())))
        rows = []
        for corner in CORNERS:
            margins = cell["margins"][condition_named(corner).name]
            rows.append([corner] + [mv(margins[node][side]) for node in nodes
                                    for side in ("high", "low")])
        worst = cell["worst_condition"]
        rows.append([f"worst of {cell['conditions']} conditions ({worst})"]
                    + [mv(cell["margins"][worst][node][side])
                       for node in nodes for side in ("high", "low")])
        out.append(list_table(
            ["Corner"] + [f"{node} {side} (mV)" for node in nodes for side in ("high", "low")],
            rows, "The margins of the chosen sizing are given in the table below."))

        if "budget" in cell:
            rows = [[node] + budget_cells(row) for node, row in cell["budget"].items()]
            out.append(list_table(
                ["Node"] + BUDGET_HEADER, rows,
                f"The budget of each node is given in the table below, from "
                f"{cell['mismatch']['samples']} mismatch samples at each side's worst "
                f"condition (seed {cell['mismatch']['seed']}, "
                f"{cell['mismatch']['failures']} failing samples)."))

        states = sorted(next(iter(cell["corners"].values()))["currents"])
        rows = [[corner] + [ua(cell["corners"][corner]["currents"][state]) for state in states]
                + [f"{cell['power']['power_mean'][corner] * 1e6:.1f}"] for corner in CORNERS]
        out.append(list_table(
            ["Corner"] + [f"{state} (uA)" for state in states] + ["mean power (uW)"], rows,
            "The supply current of every input state is given in the table below."))
        power = cell["power"]
        out.append(list_table(
            ["Row", "Limit"],
            [["highest state current", f"{power['limit_current_max'] * 1e6:.0f} uA"],
             ["mean static power", f"{power['limit_power_mean'] * 1e6:.0f} uW"]],
            f"The power limits, the worst of the seven corners times {power['headroom']:g} "
            f"rounded up, are given in the table below."))

        stack = cell["stack"]
        out.append(list_table(
            ["Side", "with stack (mV)", "stack cut (mV)", "gain (mV)"],
            [[side, mv(row["with"]), mv(row["cut"]), mv(row["gain"])]
             for side, row in stack["sides"].items()],
            f"The least margin of node {stack['node']} over all conditions, with the "
            f"noise-suppression stack and with it cut, is given in the table below."))

        if "timing" in cell:
            rows = []
            def arc(record):
                if record["worst_delay"] is None:
                    return "does not settle", record["worst_arc"]["error"]
                found = record["worst_arc"]
                return ps(record["worst_delay"]), f"{found['from']} to {found['to']} {found['edge']}"

            for corner in TIMED:
                own, kit = cell["timing"][corner], cell["reference"][corner]
                rows.append([corner, *arc(own), ua(own["walk_current"]),
                             *arc(kit), ua(kit["walk_current"])])
            out.append(list_table(
                ["Corner", "worst delay (ps)", "arc", "walk current (uA)",
                 "kit-built delay (ps)", "kit-built arc", "kit-built walk current (uA)"], rows,
                "The worst delay and the mean current over the input walk, beside the "
                "kit-built function, are given in the table below."))
            rows = [[", ".join(f"{key} = {value:g}" for key, value in item["sizing"].items()),
                     ua(item["current"]), ps(item["delay"]), f"{item['product'] * 1e15:.1f}"]
                    for item in cell["front"]]
            kit_current = cell["reference_current_mean"]["typ_1p20V_25C"]
            kit_delay = max(cell["reference"][corner]["worst_delay"] for corner in TIMED)
            rows.append(["kit-built", f"{kit_current * 1e6:.4f}", ps(kit_delay),
                         f"{kit_current * kit_delay * 1e15:.4f}"])
            out.append(list_table(
                ["Sizing", "mean static current at tt (uA)", "worst delay (ps)",
                 "product (fA s)"], rows,
                "The front of mean static current against worst delay is given in the table "
                "below."))

        if "chain" in cell:
            names = [condition_named(corner).name for corner in CORNERS]
            worst = max(cell["chain"], key=lambda name: (cell["chain"][name]["error"], name))
            rows = [[name, mv(cell["chain"][name]["error"]),
                     "yes" if cell["chain"][name]["holds"] else "no"]
                    for name in names + ([worst] if worst not in names else [])]
            out.append(list_table(
                ["Corner", "largest CO error (mV)", "holds"], rows,
                "The six-cell carry chain of the chosen sizing is given in the table below."))

    title("Sum element fed from N1")
    rows = [[f"{row['wpw']:g}", mv(row["sum_gap_tt"]), mv(row["sum_worst"]),
             mv(row["sum_worst_low"]), ", ".join(row["wrong_tt"]) or "none"]
            for row in report["n1_fed"]]
    out.append(list_table(
        ["weight 2 (um)", "N2 gap at tt (mV)", "least N2 high margin (mV)",
         "least N2 low margin (mV)", "S wrong at tt"], rows,
        "The variant with the weight-2 gate on N1 is given in the table below."))
    return "".join(out)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

COMMITTED = {
    "report": ROOT / "study" / "report.json",
    "tables": ROOT / "doc" / "implementability_tables.rst",
    "muthra_fat_1": ROOT / "cells" / "muthra_fat_1" / "sizing.json",
    "muthra_cla2t_1": ROOT / "cells" / "muthra_cla2t_1" / "sizing.json",
}
BUILT = {
    "report": OUT / "report.json",
    "tables": OUT / "implementability_tables.rst",
    "muthra_fat_1": OUT / "muthra_fat_1.sizing.json",
    "muthra_cla2t_1": OUT / "muthra_cla2t_1.sizing.json",
}


def run(jobs):
    report = {"generated": "muthra/study.py (make study)",
              "conditions": [condition.name for condition in conditions()],
              "samples": SAMPLES, "sigmas": SIGMAS, "seed": SEED, "cells": {}}
    cpu = {}
    wall = {}
    begin = time.monotonic()

    bound = [{key: (_volts(value) if isinstance(value, float) else value)
              for key, value in row.items()} for row in bound_study(jobs)]
    report["bound"] = bound
    report["bound_value"] = bound_value(bound)
    say(f"bound: largest min(T - 1, sum(w) - T + 1) with margin after {SIGMAS} sigma: "
        f"{report['bound_value']}")
    wall["bound"] = time.monotonic() - begin

    for cell in (FAT, CLA2T):
        start = time.monotonic()
        result = study_cell(cell, jobs)
        cpu[cell.name] = result["cpu"]
        sizing = result["sizings"][result["chosen"]]
        stack = stack_gain(cell, sizing, jobs)
        timing, currents = reference_report(cell, jobs)
        report["cells"][cell.name] = cell_report(result, stack, timing, currents)
        write_sizing(cell, sizing, BUILT[cell.name], result["status"])
        if cell is FAT:
            report["slope"] = {key: (round(value, 5) if isinstance(value, float) else value)
                               for key, value in slope_point(sizing, folder_for("slope")).items()}
            report["n1_fed"] = [{key: (_volts(value) if isinstance(value, float) else value)
                                 for key, value in row.items()} for row in n1_fed(sizing, jobs)]
        wall[cell.name] = time.monotonic() - start

    wall["total"] = time.monotonic() - begin
    text = json.dumps(report, indent=1, sort_keys=True) + "\n"
    BUILT["report"].write_text(text)
    BUILT["tables"].write_text(tables(json.loads(text)))
    (OUT / "time.json").write_text(json.dumps({"jobs": jobs, "wall_seconds": wall,
                                               "cpu_seconds": cpu}, indent=1) + "\n")
    say(f"study wall time {wall['total']:.0f} s on {jobs} jobs")
    say(f"wrote {', '.join(str(path) for path in BUILT.values())}")
    return report


def compare(tolerance=5e-4):
    """Built study outputs against the committed ones."""
    faults = []
    for key in ("muthra_fat_1", "muthra_cla2t_1"):
        if not BUILT[key].is_file():
            faults.append(f"{BUILT[key]} not built")
        elif not COMMITTED[key].is_file():
            faults.append(f"{COMMITTED[key]} not committed")
        elif json.loads(BUILT[key].read_text()) != json.loads(COMMITTED[key].read_text()):
            faults.append(f"{COMMITTED[key].relative_to(ROOT)} differs from the study")
    try:
        built = json.loads(BUILT["report"].read_text())
        committed = json.loads(COMMITTED["report"].read_text())
    except (OSError, ValueError) as error:
        faults.append(f"report: {error}")
    else:
        faults += [f"report {path}" for path in differences(built, committed, tolerance)]
        if COMMITTED["tables"].read_text() != tables(committed):
            faults.append(f"{COMMITTED['tables'].relative_to(ROOT)} is not the committed report's")
    return faults


def differences(left, right, tolerance, path=""):
    """Paths where two reports differ; numbers within a relative tolerance agree."""
    if isinstance(left, dict) and isinstance(right, dict):
        found = []
        for key in sorted(set(left) | set(right)):
            if key not in left or key not in right:
                found.append(f"{path}/{key} only on one side")
            else:
                found += differences(left[key], right[key], tolerance, f"{path}/{key}")
        return found
    if isinstance(left, list) and isinstance(right, list):
        if len(left) != len(right):
            return [f"{path} length {len(left)} against {len(right)}"]
        found = []
        for index, (a, b) in enumerate(zip(left, right)):
            found += differences(a, b, tolerance, f"{path}[{index}]")
        return found
    numbers = (int, float)
    if isinstance(left, numbers) and isinstance(right, numbers) \
            and not isinstance(left, bool) and not isinstance(right, bool):
        # Volt figures near zero get an absolute floor of 10 uV.
        floor = VOLT_FLOOR if any(part in path for part in VOLT_PARTS) else 0.0
        if abs(left - right) > tolerance * max(abs(left), abs(right)) + floor:
            return [f"{path}: {left} against {right}"]
        return []
    return [] if left == right else [f"{path}: {left!r} against {right!r}"]


VOLT_FLOOR = 1e-5
VOLT_PARTS = ("/margins", "/levels", "/switches", "/chain", "/budget", "/bound", "/n1_fed",
              "/mismatch", "/stack")


def install():
    for key, path in BUILT.items():
        if not path.is_file():
            raise StudyError(f"{path} not built; run make study first")
        COMMITTED[key].parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(path, COMMITTED[key])
        say(f"installed {COMMITTED[key].relative_to(ROOT)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m muthra.study")
    parser.add_argument("action", choices=("run", "compare", "install"))
    parser.add_argument("-j", "--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        if args.action == "run":
            OUT.mkdir(parents=True, exist_ok=True)
            run(args.jobs)
        elif args.action == "install":
            install()
        faults = compare() if args.action in ("run", "compare") else []
    except (StudyError, spice.SpiceError, MarginError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    for fault in faults:
        print(f"study: {fault}", file=sys.stderr)
    if faults:
        return 1
    if args.action != "install":
        say("study: built sizing and report equal the committed ones")
    return 0


if __name__ == "__main__":
    sys.exit(main())
