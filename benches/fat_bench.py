# ------------------------------------------------------------------------------
# fat_bench.py   shared parts of the muthra_fat_1 benches
# ------------------------------------------------------------------------------

import json
import math
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from muthra import char, spice  # noqa: E402

CELL = "muthra_fat_1"
PORTS = ("S", "CO", "A", "B", "CI", "VDD", "VSS")
BUILD = ROOT / "build" / "bench"
NETLIST = "muthra_fat_1.spice"
TYPICAL = "typ_1p20V_25C"

START_NS = 0.2
RAMP_NS = 0.05 / 0.6      # 50 ps from 20 to 80 %
S_LOAD_FF = 10

# An output reads right within 10 % of VDD of its rail, as the study's chain rule.
LEVEL = 0.1

# Two measures of the same crossing agree to the last digit, so this only
# absorbs the printed rounding.
SAME_CROSSING = 1e-15


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def subckt_ports(text):
    """Ports of muthra_fat_1 in the order of its .subckt line."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == CELL:
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            break
    else:
        raise BenchError(f"no .subckt {CELL} in the netlist")

    ports = [port.upper() for port in ports if "=" not in port and port.lower() != "params:"]
    if len(set(ports)) != len(ports) or set(ports) != set(PORTS):
        raise BenchError(f"{CELL} has ports {' '.join(ports) or '(none)'}, "
                         f"expected {' '.join(PORTS)} in any order")
    return tuple(ports)


def to_spice(text):
    # The kit's models are subcircuits, so CDL M cards become X instances.
    lines = ["X" + line if line[:1] in ("M", "m") else line for line in text.splitlines()]
    return "\n".join(lines) + "\n"


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"netlist not found: {path}")
    text = path.read_text()
    return subckt_ports(text), to_spice(text)


def run_folder(folder, netlist_text):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / NETLIST).write_text(netlist_text)
    return folder


def instance(name, ports, nets):
    return f"x{name} {' '.join(nets[port] for port in ports)} {CELL}"


def header(title, corner):
    return char.header(corner, title, NETLIST)


def ramp(vdd, window_ns):
    """Input rising at START_NS and falling one window later."""
    rise, fall = START_NS, START_NS + window_ns
    return (f"pwl(0 0 {rise:.6g}n 0 {rise + RAMP_NS:.6g}n {vdd} "
            f"{fall:.6g}n {vdd} {fall + RAMP_NS:.6g}n 0)")


# ------------------------------------------------------------------------------
# Corners and runs
# ------------------------------------------------------------------------------

def locked_corners():
    try:
        found = char.corners()
    except char.CharError as error:
        raise BenchError(str(error)) from None
    if not found:
        raise BenchError("no corner in signoff/muthra.limits.toml")
    return found


def check_tools():
    if shutil.which("ngspice") is None:
        raise BenchError("ngspice not found on PATH")


def simulate(deck, folder, expect):
    result = spice.run(deck, folder, expect=expect, analyses=1)
    if result.analyses != 1:
        raise BenchError(f"{folder}: {result.analyses} analyses ran, 1 planned")
    return result


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figure(figures, name):
    if name not in figures:
        raise BenchError(f"measure {name} missing")
    value = figures[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"measure {name}: {value!r} is not a number")
    return float(value)


def delay(figures, name, window):
    value = figure(figures, name)
    if not 0 < value < window:
        raise BenchError(f"measure {name}: {value * 1e12:.1f} ps, outside the "
                         f"{window * 1e12:.0f} ps window")
    return value


def off_rail(level, expected, vdd):
    return abs(level - (vdd if expected else 0.0))


def reads_right(level, expected, vdd):
    return off_rail(level, expected, vdd) <= LEVEL * vdd


def worst(values):
    """Key of the largest value, the later name on a tie."""
    if not values:
        raise BenchError("nothing to pick a worst from")
    return max(values, key=lambda key: (values[key], key))


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

def table(title, header_row, rows):
    print(f"\n{title}\n")
    widths = [max(len(str(cell)) for cell in column) for column in zip(header_row, *rows)]

    def line(cells):
        return "| " + " | ".join(str(cell).rjust(width) for cell, width in zip(cells, widths)) + " |"

    print(line(header_row))
    print("|" + "|".join("-" * (width + 2) for width in widths) + "|")
    for row in rows:
        print(line(row))


def ps(value):
    return "-" if value is None else f"{value * 1e12:.1f}"


def write_figures(folder, data):
    path = Path(folder) / "figures.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    return path


def guarded(name, body):
    """Exit code of body, 1 with a message on any bench, ngspice or file error."""
    try:
        return body()
    except (BenchError, spice.SpiceError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
