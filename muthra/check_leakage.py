# ------------------------------------------------------------------------------
# muthra/check_leakage.py   Liberty leakage against fresh ngspice runs
# ------------------------------------------------------------------------------

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from muthra import logic, spice
from muthra.char import Corner

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "muthra.toml"
LIMITS = ROOT / "signoff" / "muthra.limits.toml"
EXTRACTED = ROOT / "build" / "extracted"
OUT = ROOT / "build" / "check_leakage"

PREFIX = "muthra_"
SUPPLIES = ("VDD", "VSS")
LIMIT = 0.10
PICOWATT = 1e-12

UNIT = re.compile(r"^(1|10|100)(mW|uW|nW|pW)$")
SCALE = {"mW": 1e-3, "uW": 1e-6, "nW": 1e-9, "pW": 1e-12}
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")

TOKEN = re.compile(r"""
    (?P<space>[ \t\r\f]+|\\[ \t\r]*\n|\n)
  | (?P<comment>/\*.*?\*/)
  | (?P<string>"(?:[^"\\\n]|\\.)*")
  | (?P<symbol>[(){}:;,])
  | (?P<word>(?:[^\s(){}:;,"\\/]|/(?!\*))+)
""", re.VERBOSE | re.DOTALL)


class LeakageError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Liberty reader
# ------------------------------------------------------------------------------

@dataclass
class Group:
    kind: str
    arguments: list
    line: int
    attributes: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    def attribute(self, name, path):
        found = [item for item in self.attributes if item[0] == name]
        if len(found) > 1:
            raise LeakageError(f"{path}:{found[1][2]}: {name} given twice in {self.kind}")
        return found[0] if found else None

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


def tokens(text, path):
    found = []
    line = 1
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise LeakageError(f"{path}:{line}: cannot read {text[position:position + 20]!r}")
        kind = match.lastgroup
        value = match.group()
        if kind in ("string", "symbol", "word"):
            found.append((kind, value, line))
        line += value.count("\n")
        position = match.end()
    return found


class Reader:
    def __init__(self, text, path):
        self.path = path
        self.tokens = tokens(text, path)
        self.position = 0

    def fail(self, message, line=None):
        if line is None:
            line = self.peek()[2] if self.position < len(self.tokens) else "end"
        raise LeakageError(f"{self.path}:{line}: {message}")

    def peek(self):
        if self.position < len(self.tokens):
            return self.tokens[self.position]
        return (None, None, None)

    def take(self, symbol=None):
        token = self.peek()
        if token[0] is None:
            self.fail("file ends inside a statement")
        if symbol is not None and token[1] != symbol:
            self.fail(f"expected {symbol!r}, found {token[1]!r}")
        self.position += 1
        return token

    def statement(self, parent):
        kind, name, line = self.take()
        if kind != "word":
            self.fail(f"expected a name, found {name!r}", line)

        if self.peek()[1] == ":":
            self.take()
            value_kind, value, _ = self.take()
            if value_kind == "symbol":
                self.fail(f"{name} has no value", line)
            self.take(";")
            parent.attributes.append((name, value.strip('"') if value_kind == "string" else value,
                                      line))
            return

        self.take("(")
        arguments = []
        while self.peek()[1] != ")":
            argument_kind, argument, _ = self.take()
            if argument_kind != "symbol":
                arguments.append(argument.strip('"'))
            elif argument != ",":
                self.fail(f"unexpected {argument!r} in the arguments of {name}")
        self.take(")")

        if self.peek()[1] == "{":
            self.take()
            group = Group(name, arguments, line)
            while self.peek()[1] != "}":
                if self.peek()[0] is None:
                    self.fail(f"group {name} opened on line {line} is not closed")
                self.statement(group)
            self.take("}")
            parent.groups.append(group)
        else:
            self.take(";")
            parent.attributes.append((name, arguments, line))

    def read(self):
        top = Group("file", [], 1)
        while self.peek()[0] is not None:
            self.statement(top)
        return top


@dataclass
class Cell:
    name: str
    line: int
    inputs: tuple
    pins: tuple
    states: list


@dataclass
class Library:
    path: Path
    name: str
    unit: float
    cells: dict


def number(text, path, line, what):
    if not isinstance(text, str) or not NUMBER.match(text):
        raise LeakageError(f"{path}:{line}: {what} {text!r} is not a number")
    return float(text)


def read_cell(group, path):
    if len(group.arguments) != 1:
        raise LeakageError(f"{path}:{group.line}: cell needs exactly one name")
    name = group.arguments[0]

    pins = []
    inputs = []
    for pin in group.children("pin"):
        direction = pin.attribute("direction", path)
        if len(pin.arguments) != 1 or direction is None:
            raise LeakageError(f"{path}:{pin.line}: {name}: pin without a single name and a direction")
        pins.append(pin.arguments[0])
        if direction[1] == "input":
            inputs.append(pin.arguments[0])

    states = []
    for leakage in group.children("leakage_power"):
        value = leakage.attribute("value", path)
        when = leakage.attribute("when", path)
        if value is None or when is None:
            missing = "value" if value is None else "when"
            raise LeakageError(f"{path}:{leakage.line}: {name}: leakage_power without a {missing}")
        states.append((when[1], number(value[1], path, value[2], "leakage value"), leakage.line))
    return Cell(name, group.line, tuple(inputs), tuple(pins), states)


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise LeakageError(f"{path}: no such file")
    top = Reader(path.read_text(), path).read()

    libraries = top.children("library")
    if len(libraries) != 1 or top.attributes or len(top.groups) != 1:
        raise LeakageError(f"{path}: expected one library group and nothing else")
    library = libraries[0]
    if len(library.arguments) != 1:
        raise LeakageError(f"{path}:{library.line}: library needs exactly one name")

    unit = library.attribute("leakage_power_unit", path)
    if unit is None:
        raise LeakageError(f"{path}:{library.line}: library has no leakage_power_unit")
    match = UNIT.match(unit[1]) if isinstance(unit[1], str) else None
    if not match:
        raise LeakageError(f"{path}:{unit[2]}: leakage_power_unit {unit[1]!r} is not understood")

    cells = {}
    for group in library.children("cell"):
        cell = read_cell(group, path)
        if cell.name in cells:
            raise LeakageError(f"{path}:{group.line}: cell {cell.name} given twice")
        cells[cell.name] = cell
    if not cells:
        raise LeakageError(f"{path}:{library.line}: library has no cells")
    return Library(path, library.arguments[0], int(match.group(1)) * SCALE[match.group(2)], cells)


# ------------------------------------------------------------------------------
# Corners, ports and states
# ------------------------------------------------------------------------------

def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise LeakageError(f"{path}: no such file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise LeakageError(f"{path}: {error}") from None


def read_corners(limits=LIMITS):
    found = {}
    for entry in read_toml(limits).get("corner", []):
        try:
            found[entry["name"]] = Corner(entry["name"], entry["process"],
                                          float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError):
            raise LeakageError(f"{limits}: incomplete corner {entry!r}") from None
    return found


def corner_of(library, corners):
    if not library.name.startswith(PREFIX):
        raise LeakageError(f"{library.path}: library {library.name} is not named {PREFIX}CORNER")
    name = library.name[len(PREFIX):]
    if name not in corners:
        raise LeakageError(f"{library.path}: unknown corner {name}")
    return corners[name]


def read_ports(config=CONFIG):
    return {entry["name"]: tuple(entry["ports"].split())
            for entry in read_toml(config).get("cell", []) if "name" in entry and "ports" in entry}


def coverage(library, cell):
    """State key -> Liberty figure (W), each input state given exactly once."""
    where = f"{library.path}:{cell.line}: {cell.name}"
    if not cell.inputs:
        raise LeakageError(f"{where}: no input pins")

    every = logic.states(cell.inputs)
    found = {}
    for when, value, line in cell.states:
        try:
            expression = logic.Expression(when)
            unknown = set(expression.names) - set(cell.inputs)
            if unknown:
                raise logic.LogicError(f"{', '.join(sorted(unknown))} not an input pin")
            matched = [state for state in every if expression.value(state)]
        except logic.LogicError as error:
            raise LeakageError(f"{library.path}:{line}: {cell.name}: when {when!r}: {error}") from None
        if len(matched) != 1:
            raise LeakageError(f"{library.path}:{line}: {cell.name}: when {when!r} "
                               f"covers {len(matched)} input states, not one")
        key = logic.key(matched[0])
        if key in found:
            raise LeakageError(f"{library.path}:{line}: {cell.name}: state {logic.term(matched[0])} "
                               f"given twice")
        found[key] = value * library.unit

    missing = [logic.term(state) for state in every if logic.key(state) not in found]
    if missing:
        raise LeakageError(f"{where}: no leakage_power for {', '.join(missing)}")
    return found


def cell_ports(cell, ports, where):
    if cell.name not in ports:
        raise LeakageError(f"{where}: no ports for {cell.name}")
    order = tuple(ports[cell.name])
    for supply in SUPPLIES:
        if supply not in order:
            raise LeakageError(f"{where}: {cell.name} has no {supply} port")
    strays = [pin for pin in cell.pins if pin not in order]
    if strays:
        raise LeakageError(f"{where}: {cell.name} pins {', '.join(strays)} are not ports")
    return order


# ------------------------------------------------------------------------------
# Fresh run
# ------------------------------------------------------------------------------

def deck(name, ports, inputs, corner, netlist):
    nets = {port: port.lower() for port in ports}
    nets["VDD"], nets["VSS"] = "vdd", "0"
    lines = [f"* {name} leakage, {corner.name}",
             f".lib cornerMOSlv.lib mos_{corner.process}",
             f".include {Path(netlist).name}",
             f".temp {corner.temp:g}",
             f"vdd vdd 0 {corner.vdd:g}"]
    lines += [f"vin_{pin.lower()} {nets[pin]} 0 0" for pin in inputs]
    lines.append(f"xcell {' '.join(nets[port] for port in ports)} {name}")

    control = [".control", "set num_threads=1"]
    expect = []
    for index, state in enumerate(logic.states(inputs)):
        for pin, value in state.items():
            control.append(f"alter vin_{pin.lower()} dc={corner.vdd if value else 0:g}")
        # current into inputs held at VDD is drawn from the supply through their drivers
        high = "".join(f" - i(vin_{pin.lower()})" for pin, value in state.items() if value)
        control += ["op", f"let leak_{index} = -i(vdd){high}", f"print leak_{index}"]
        expect.append(f"leak_{index}")
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n", expect


def fresh(name, ports, inputs, corner, extracted=EXTRACTED, out=OUT):
    """State key -> VDD times the current drawn from VDD and the inputs held high (W)."""
    netlist = Path(extracted) / f"{name}.spice"
    if not netlist.is_file():
        raise LeakageError(f"{name}: netlist {netlist} missing (run make extract)")
    missing = [port for port in (*inputs, *SUPPLIES) if port not in ports]
    if missing:
        raise LeakageError(f"{name}: {', '.join(missing)} not among the ports {' '.join(ports)}")

    text, expect = deck(name, ports, inputs, corner, netlist)
    every = logic.states(inputs)
    result = spice.run(text, Path(out) / corner.name / name, expect=expect, files=[netlist],
                       analyses=len(every))
    if result.analyses != len(every):
        raise LeakageError(f"{name} {corner.name}: {result.analyses} operating points ran, "
                           f"{len(every)} planned")
    return {logic.key(state): result.figures[f"leak_{index}"] * corner.vdd
            for index, state in enumerate(every)}


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Deviation:
    state: str
    liberty: float
    fresh: float

    @property
    def relative(self):
        return (self.liberty - self.fresh) / self.fresh

    @property
    def term(self):
        return logic.term({item.split("=")[0]: int(item.split("=")[1]) for item in self.state.split()})


def compare(liberty, measured):
    """Deviations of every state, worst first. Figures in W, keyed by state."""
    if set(liberty) != set(measured):
        raise LeakageError(f"states differ: Liberty {sorted(liberty)}, fresh run {sorted(measured)}")
    for state, value in measured.items():
        if not value > 0:
            raise LeakageError(f"fresh figure {value!r} W for {state} is not positive")
    found = [Deviation(state, liberty[state], measured[state]) for state in liberty]
    return sorted(found, key=lambda item: (-abs(item.relative), item.state))


def verdict(name, corner, deviations, limit=LIMIT):
    """Summary line and one mismatch line per state outside the limit."""
    worst = deviations[0]
    status = "ok" if abs(worst.relative) <= limit else "FAIL"
    lines = [f"{name} {corner}: worst {worst.term} {worst.relative:+.1%} ({status})"]
    for item in deviations:
        if abs(item.relative) > limit:
            lines.append(f"leakage mismatch: {name} {corner} {item.term} "
                         f"liberty {item.liberty / PICOWATT:.4g} pW fresh {item.fresh / PICOWATT:.4g} pW")
    return lines, status == "ok"


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

def check(paths, ports=None, limits=LIMITS, extracted=EXTRACTED, out=OUT, measure=fresh):
    """Report lines and whether every cell of every file passed."""
    if not paths:
        return ["leakage error: no Liberty file given"], False
    corners = read_corners(limits)
    if ports is None:
        ports = read_ports()

    lines = []
    passed = True
    for path in paths:
        try:
            library = read_library(path)
            corner = corner_of(library, corners)
        except LeakageError as error:
            lines.append(f"leakage error: {error}")
            passed = False
            continue

        for cell in library.cells.values():
            try:
                liberty = coverage(library, cell)
                order = cell_ports(cell, ports, library.path)
                measured = measure(cell.name, order, cell.inputs, corner, extracted=extracted, out=out)
                found, ok = verdict(cell.name, corner.name, compare(liberty, measured))
            except (LeakageError, spice.SpiceError, logic.LogicError) as error:
                found, ok = [f"leakage error: {error}"], False
            lines += found
            passed = passed and ok
    return lines, passed


def main(argv=None):
    parser = argparse.ArgumentParser(description="check Liberty leakage against fresh ngspice runs")
    parser.add_argument("liberty", nargs="+")
    args = parser.parse_args(argv)

    try:
        lines, passed = check(args.liberty)
    except LeakageError as error:
        lines, passed = [f"leakage error: {error}"], False
    print("\n".join(lines))
    if not passed:
        print("check_leakage: FAILED", file=sys.stderr)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
