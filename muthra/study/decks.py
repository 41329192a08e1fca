# ------------------------------------------------------------------------------
# muthra/study/decks.py   conditions, cells, sizings and run decks
# ------------------------------------------------------------------------------

import itertools
import math
from dataclasses import dataclass, replace
from pathlib import Path


ROOT = Path(__file__).resolve().parents[2]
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
    "fs_1p08V_25C":    ("fs", 1.08, 25),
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
    variant: str = ""
    cuts: dict = None
    start: dict = None

    @property
    def key(self):
        return f"{self.name} {self.variant}" if self.variant else self.name

    @property
    def tag(self):
        return self.key.replace(" ", "_")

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
    variant="plain",
    cuts={"stack": ("n2", "A . B . CI", ())},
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
    cuts={"stack": ("n1", "P1 . G0", ())},
)

# Inner nodes of the pull-up stacks. In state 000 every one is joined to VDD
# by a conducting pMOS, so they start at the supply.
STACK_NODES = ("u1", "u2")
EXTRA_NODES = ("f1", "f2", "f3")
STACK_KEYS = FAT.keys + ("wq", "wr")

# bench switch -> (node served, function of the stack, recorded inner nodes)
STACK_CUTS = {"pq": ("n1", "!A . (!B + !CI)", ("u1",)),
              "pr": ("n2", "CO . (!A + !B + !CI)", ("u2",))}
EXTRA_CUTS = {"xq": ("n1", "!B . !CI", ("f1",)), "xr": ("n2", "!A . !B . !CI", ("f2", "f3"))}

FAT_STACK = replace(
    FAT, subckt="fat_stack_study", variant="stacked", recorded=FAT.recorded + STACK_NODES,
    keys=STACK_KEYS, cuts={**FAT.cuts, **STACK_CUTS}, start=dict.fromkeys(STACK_NODES, 1))

FAT_EXTRA = replace(
    FAT, subckt="fat_extra_study", variant="extra",
    recorded=FAT.recorded + STACK_NODES + EXTRA_NODES, keys=STACK_KEYS,
    cuts={**FAT.cuts, **STACK_CUTS, **EXTRA_CUTS},
    start=dict.fromkeys(STACK_NODES + EXTRA_NODES, 1))

CELLS = {cell.name: cell for cell in (FAT, CLA2T)}


def without(cell, cut):
    """The cell as run with some stacks cut, whose inner nodes are then not recorded."""
    gone = {net for switch in cut for net in cell.cuts[switch][2]}
    if not gone:
        return cell
    return replace(cell, recorded=tuple(net for net in cell.recorded if net not in gone),
                   start={net: level for net, level in cell.start.items() if net not in gone})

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
    cuts={"stack": ("n2", "A . B . CI", ())},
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
    cuts={},
)

OUTPUT_N = 0.74
RESTORE_N = 0.30

# Single-finger widths of the kit's sg13g2_inv_1, and the contacted gate pitch
FINGER = {"sg13_lv_nmos": 0.74, "sg13_lv_pmos": 1.12}
PITCH = 0.48


def parameters(cell, sizing, direct=0, cut=()):
    """Subcircuit parameters of implementability.sp for one sizing.

    cut: stacks of the cell to leave out, by their switch in the bench.
    """
    missing = [key for key in cell.keys if key not in sizing]
    if missing:
        raise StudyError(f"{cell.key}: sizing lacks {', '.join(missing)}")
    unknown = sorted(set(cut) - set(cell.cuts))
    if unknown:
        raise StudyError(f"{cell.key}: no stack {', '.join(unknown)} to cut")
    ratio = sizing["ratio"]
    if cell is BETA:
        return {"units": sizing["units"], "wn": sizing["wn"], "wp": sizing["wp"],
                "wno": OUTPUT_N, "wpo": r10(ratio * OUTPUT_N), "direct": direct}
    common = {"wno": OUTPUT_N, "wpo": r10(ratio * OUTPUT_N),
              **{switch: int(switch not in cut) for switch in cell.cuts}, "direct": direct}
    if cell.name in (FAT.name, FAT_N1_FED.name):
        values = {
            "wn": sizing["wn"], "wpc": sizing["wpc"], "we": sizing["we"],
            "le": sizing["le"], "wpw": sizing["wpw"], "ws": sizing["ws"],
            "wnq": RESTORE_N, "wpq": r10(ratio * RESTORE_N),
            "wnr": RESTORE_N, "wpr": r10(2 * RESTORE_N), **common,
        }
        if cell.variant in ("stacked", "extra"):
            values.update(wq=sizing["wq"], wr=sizing["wr"],
                          fn=FINGER["sg13_lv_nmos"], fp=FINGER["sg13_lv_pmos"])
        return values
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

# Both stacked variants. wq and wr are the widths of the N1 and N2 stacks.
STACK_SWEEP = {
    "wn":    (0.30, 0.40, 0.60, 0.80),
    "kpc":   (1.4, 1.8),
    "eps":   ((0.15, 0.30), (0.30, 0.30)),
    "kpw":   (3.5, 4.0, 4.5),
    "ks":    (3.0, 4.0),
    "ratio": (1.5, 2.0),
    "kq":    (2.5, 3.75, 5.0),
    "kr":    (3.75, 5.0, 6.25),
}

CLA2T_SWEEP = {
    "wn":    (0.40, 0.60, 0.80),
    "kpu":   (1.6, 2.0, 2.4, 2.8, 3.2),
    "ks":    (1.0, 2.0, 3.0),
    "ratio": (1.0, 1.5, 2.0),
}

N1_FED_WEIGHT = (1.6, 2.0, 2.6, 3.2, 4.0, 5.0, 6.0)

SEED = 20261
SEEDS = (SEED, 20262, 20263)
SAMPLES = 30
SIGMAS = 5
CHUNK = 24


def sweep(cell):
    """The fixed sizing list of a cell, in a fixed order."""
    sizings = []
    if cell.variant in ("stacked", "extra"):
        grid = STACK_SWEEP
        for wn, kpc, (we, le), kpw, ks, ratio, kq, kr in itertools.product(
                grid["wn"], grid["kpc"], grid["eps"], grid["kpw"], grid["ks"], grid["ratio"],
                grid["kq"], grid["kr"]):
            sizings.append({"wn": wn, "wpc": r10(kpc * wn), "we": we, "le": le,
                            "wpw": r10(kpw * wn), "ws": r10(ks * wn), "ratio": ratio,
                            "wq": r10(kq * wn), "wr": r10(kr * wn)})
    elif cell is FAT:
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


def dc_deck(cell, condition, instances, seed=None, include=BENCH):
    """Deck that records every state of every instance and its readers' switching points.

    instances: list of (params, subckt or None).
    """
    supply = condition.supply
    library = f"mos_{condition.model}" if seed is None else f"mos_{condition.model}_mismatch"
    lines = [f"* study {cell.name} {condition.name}",
             f".lib cornerMOSlv.lib {library}",
             f".temp {condition.temperature}",
             f".include {BENCH.name}"]
    if Path(include) != BENCH:
        lines.append(f".include {Path(include).name}")
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines.append(SHUNT)
    lines += _sources(cell, supply)
    for index, (params, subckt) in enumerate(instances, 1):
        lines += _instance(cell, index, params, subckt)

    # The first point starts from the logic levels of state 0. Without them a
    # mismatch run at fs 1.32 V -40 C needed source stepping for it.
    first = cell.states()[0]
    for index in range(1, len(instances) + 1):
        start = {net: cell.expected(net, first) for net in cell.recorded + cell.outputs
                 if net not in (cell.start or {})}
        start.update(cell.start or {})
        hints = [f"v({_net(cell, index, net)})={supply * start[net]:g}"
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


# ------------------------------------------------------------------------------
# Carry chain deck
# ------------------------------------------------------------------------------

CHAIN = 6


def chain_deck(cell, sizings, condition):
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
                          for key, value in parameters(cell, sizing, direct=1).items())
        for stage in range(1, CHAIN + 1):
            before = "c0" if stage == 1 else f"c{number}_{stage - 1}"
            lines.append(f"X{number}_{stage} {before} vdd 0 c{number}_{stage} s{number}_{stage} "
                         f"vdd 0 lnk brk frc {cell.subckt} {params}")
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


# ------------------------------------------------------------------------------
# Input states and waveform files
# ------------------------------------------------------------------------------

def bits(state, count):
    return format(state, f"0{count}b")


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
            values = [float(word) for word in words]
        except ValueError:
            raise StudyError(f"{path}:{number}: garbled number") from None
        if not all(math.isfinite(value) for value in values):
            raise StudyError(f"{path}:{number}: number that is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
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


# ------------------------------------------------------------------------------
# Devices and gate columns
# ------------------------------------------------------------------------------

def devices(cell, sizing):
    """Schematic devices of one sizing: name -> (model, w) or (model, w, l)."""
    params = parameters(cell, sizing)
    n, p = "sg13_lv_nmos", "sg13_lv_pmos"
    if cell.name == FAT.name:
        found = {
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
        if cell.variant in ("stacked", "extra"):
            found.update({name: (p, params["wq"]) for name in ("MPU1", "MPU2", "MPU3")})
            found.update({name: (p, params["wr"]) for name in ("MPV1", "MPV2", "MPV3", "MPV4")})
        if cell.variant == "extra":
            found.update({name: (p, params["wq"]) for name in ("MPX1", "MPX2")})
            found.update({name: (p, params["wr"]) for name in ("MPY1", "MPY2", "MPY3")})
        return found
    return {
        "MPU": (p, params["wpu"]), "MNG1": (n, params["wg"]),
        "MNP1": (n, params["wn"]), "MNG0": (n, params["wn"]),
        "MNT1": (n, params["ws"]), "MNT2": (n, params["ws"]),
        "MNX": (n, params["wno"]), "MPX": (p, params["wpo"]),
    }


def gate_columns(parts):
    """Gate columns of each device type, with fingers no wider than the kit's inv_1.

    parts: (model, w) or (model, w, l) per device, in um. A long device takes
    as many columns as its length and one contact space need. With every
    diffusion shared, a cell is at least this many sites.
    """
    count = {"sg13_lv_nmos": 0, "sg13_lv_pmos": 0}
    for values in parts:
        model, width = values[0], values[1]
        length = values[2] if len(values) == 3 else 0.13
        fingers = math.ceil(width / FINGER[model] - 1e-9)
        count[model] += fingers * math.ceil((length + PITCH - 0.13) / PITCH - 1e-9)
    return {"nmos": count["sg13_lv_nmos"], "pmos": count["sg13_lv_pmos"],
            "sites_at_least": max(count.values())}


def columns(cell, sizing):
    """gate_columns of one sizing's schematic devices."""
    return gate_columns(devices(cell, sizing).values())


# ------------------------------------------------------------------------------
# Progress
# ------------------------------------------------------------------------------

def say(text):
    print(text, flush=True)
