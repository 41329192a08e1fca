# ------------------------------------------------------------------------------
# muthra/block_report.py   figures of a routed block from OpenSTA and the router
# ------------------------------------------------------------------------------

import argparse
import json
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from muthra.block import CORNERS, PLATFORM, BlockError, flow_home, openroad, run_paths

TIMING = Path(__file__).with_name("block_report.tcl")
ACCESS = Path(__file__).with_name("pin_access.tcl")
POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad", "Total")
AREA_TOLERANCE = 0.01
VDD_TYP = 1.2


class ReportError(BlockError):
    pass


@dataclass
class TimingPath:
    corner: str
    slack_ns: float
    arrival_ns: float
    start: str
    end: str
    arcs: list = field(default_factory=list)


@dataclass
class Timing:
    paths: dict
    setup_ns: float
    hold_ns: float
    power_w: dict
    area_um2: float
    utilisation: float
    masters: dict
    period_ns: float
    clock_nets: dict
    outlines: list


@dataclass
class Routing:
    violations: list
    wirelength_um: float
    vias: int
    antenna_nets: int
    antenna_pins: int
    metal2_tracks: int = 0
    dumped: dict = field(default_factory=dict)


# ------------------------------------------------------------------------------
# Liberty of each corner
# ------------------------------------------------------------------------------

def liberty_files(root, kit_only, flow=None):
    flow = Path(flow or flow_home())
    files = {}
    for corner, name in CORNERS.items():
        kit = flow / "platforms" / PLATFORM / "lib" / f"sg13g2_stdcell_{name}.lib"
        files[corner] = [kit]
        if not kit_only:
            files[corner].append(Path(root) / "build" / "lib" / f"muthra_{name}.lib")
        for path in files[corner]:
            if not path.is_file():
                raise ReportError(f"missing Liberty {path}")
    return files


# ------------------------------------------------------------------------------
# OpenSTA and openroad output
# ------------------------------------------------------------------------------

ARC = re.compile(
    r"^\s*(?P<cap>[-\d.]+)?\s+(?P<slew>[-\d.]+)\s+(?P<delay>[-\d.]+)\s+(?P<time>[-\d.]+)\s+"
    r"(?P<edge>[\^v])\s+(?P<pin>\S+)\s+\((?P<cell>\w+)\)$"
)


def parse_timing(text, source="timing report"):
    paths = {}
    current = None
    setup = hold = None
    power = {}
    area = utilisation = None
    period = None
    clock_nets = {}
    outlines = []
    section = None
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        where = f"{source} line {number}"
        try:
            if words[:1] == ["path"]:
                if len(words) != 6:
                    raise ValueError("path line")
                corner = words[1]
                current = TimingPath(corner, float(words[2]), float(words[3]), words[4], words[5])
                paths[corner] = current
            elif words[:2] == ["slack", "setup"]:
                setup = float(words[2])
            elif words[:2] == ["slack", "hold"]:
                hold = float(words[2])
            elif words[:1] == ["clock"] and len(words) == 2:
                period = float(words[1])
            elif words[:1] == ["clocknet"]:
                clock_nets[words[1]] = float(words[2])
            elif words[:1] == ["outline"]:
                if len(words) != 7:
                    raise ValueError("outline line")
                outlines.append((words[1], words[2], *(float(word) for word in words[3:])))
            elif line.strip() in ("power begin", "area begin"):
                section = line.split()[0]
            elif line.strip() in ("power end", "area end"):
                section = None
            elif line.strip() == "report end":
                ended = True
            elif section == "power" and words[:1] and words[0] in POWER_GROUPS:
                if len(words) < 5:
                    raise ValueError("power line")
                power[words[0]] = tuple(float(word) for word in words[1:5])
            elif section == "area" and words[:2] == ["Design", "area"]:
                area = float(words[2])
                utilisation = float(words[4].rstrip("%")) / 100
            elif current is not None and (match := ARC.match(line)):
                current.arcs.append((match["pin"], match["cell"], match["edge"],
                                     float(match["slew"]), float(match["cap"] or "nan"),
                                     float(match["delay"])))
        except (ValueError, IndexError) as error:
            raise ReportError(f"{where}: cannot read '{line.strip()}' ({error})") from error

    if not ended:
        raise ReportError(f"{source}: no 'report end' line, the run was cut off")
    for corner in ("typ", "slow"):
        if corner not in paths:
            raise ReportError(f"{source}: no register-to-register path at {corner}")
    if setup is None or hold is None:
        raise ReportError(f"{source}: no worst setup or hold slack")
    if "Total" not in power or "Clock" not in power:
        raise ReportError(f"{source}: no total or clock power")
    if area is None:
        raise ReportError(f"{source}: no design area")
    if period is None or not clock_nets:
        raise ReportError(f"{source}: no clock period or clock nets")
    if not outlines:
        raise ReportError(f"{source}: no instance outlines")

    # instances and area of each master, from the outlines
    masters = {}
    for _, master, left, bottom, right, top in outlines:
        count, _ = masters.get(master, (0, 0.0))
        masters[master] = (count + 1, (right - left) * (top - bottom))
    return Timing(paths, setup, hold, power, area, utilisation, masters, period, clock_nets, outlines)


@dataclass
class Access:
    points: dict
    off_track: dict
    tracks: dict


def parse_access(text, source="pin access"):
    """Access points per pin, and how many instances have their preferred point off track."""
    points = {}
    preferred = {}
    tracks = {}
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        where = f"{source} line {number}"
        try:
            if words[:1] == ["track"]:
                tracks[words[1]] = tuple(int(word) for word in words[2:6])
                if len(words) != 6 or 0 in tracks[words[1]][1::2]:
                    raise ValueError("track line")
            elif words[:1] == ["prefer"]:
                if len(words) != 7:
                    raise ValueError("prefer line")
                master, pin, instance = words[1:4]
                preferred.setdefault((master, pin), {}).setdefault(instance, []).append(
                    (int(words[4]), int(words[5]), words[6]))
            elif words == ["access", "end"]:
                ended = True
            elif words[:1] == ["access"]:
                if len(words) != 5:
                    raise ValueError("access line")
                master, pin, _, count = words[1:]
                points.setdefault((master, pin), []).append(int(count))
        except ValueError as error:
            raise ReportError(f"{where}: cannot read '{line.strip()}' ({error})") from error
    if not ended:
        raise ReportError(f"{source}: no 'access end' line, the run was cut off")
    if not points:
        raise ReportError(f"{source}: no pin listed")
    if "Metal2" not in tracks:
        raise ReportError(f"{source}: no Metal2 tracks")

    x_origin, x_step = tracks["Metal2"][:2]
    off_track = {}
    for key, instances in preferred.items():
        off = sum(any((x - x_origin) % x_step for x, _, _ in spots) for spots in instances.values())
        off_track[key] = (len(instances), off)
    counts = {key: (len(counts), min(counts), max(counts)) for key, counts in points.items()}
    return Access(counts, off_track, tracks)


LEF_MACRO = re.compile(r"^MACRO (\S+)$(.*?)^END \1$", re.MULTILINE | re.DOTALL)
LEF_PIN = re.compile(r"^\s*PIN (\S+)$(.*?)^\s*END \1$", re.MULTILINE | re.DOTALL)


def lef_signal_pins(path):
    """Signal pins of every macro of a LEF file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error}") from error
    pins = {}
    for macro, body in LEF_MACRO.findall(text):
        pins[macro] = sorted(pin for pin, pin_body in LEF_PIN.findall(body)
                             if not re.search(r"USE (POWER|GROUND)", pin_body))
    if not pins:
        raise ReportError(f"{path}: no MACRO")
    return pins


def parse_routing(path):
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ReportError(f"{path}: {error}") from error
    violations = []
    iteration = 0
    while f"detailedroute__route__drc_errors__iter:{iteration}" in metrics:
        violations.append(int(metrics[f"detailedroute__route__drc_errors__iter:{iteration}"]))
        iteration += 1
    keys = ("detailedroute__route__wirelength", "detailedroute__route__vias",
            "detailedroute__antenna__violating__nets", "detailedroute__antenna__violating__pins")
    missing = [key for key in keys if key not in metrics]
    if missing or not violations:
        raise ReportError(f"{path}: no {missing[0] if missing else 'violation count per iteration'}")
    return Routing(violations, float(metrics[keys[0]]), int(metrics[keys[1]]),
                   int(metrics[keys[2]]), int(metrics[keys[3]]))


BOX = re.compile(r"bbox = \(([-\d.]+), ([-\d.]+)\) - \(([-\d.]+), ([-\d.]+)\) on Layer (\S+)")


def parse_violations(path):
    """Box and layer of every violation in one of the router's reports."""
    found = []
    kinds = 0
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if line.startswith("violation type:"):
            kinds += 1
        elif "bbox =" in line:
            match = BOX.search(line)
            if not match:
                raise ReportError(f"{path} line {number}: cannot read '{line.strip()}'")
            found.append((*(float(match[index]) for index in range(1, 5)), match[5]))
    if kinds != len(found):
        raise ReportError(f"{path}: {kinds} violations but {len(found)} boxes")
    return found


def dumped_violations(reports):
    """Violations of every iteration that the router wrote out, by iteration."""
    dumped = {}
    for path in Path(reports).glob("5_route_drc.rpt-*.rpt"):
        iteration = path.name[len("5_route_drc.rpt-"):-len(".rpt")]
        if not iteration.isdigit():
            raise ReportError(f"{path}: cannot read the iteration")
        dumped[int(iteration)] = parse_violations(path)
    if not dumped:
        raise ReportError(f"{reports}: no violation report of any iteration")
    return dict(sorted(dumped.items()))


def under(box, outlines):
    """Masters of the instances that a violation box touches."""
    x0, y0, x1, y1 = box[:4]
    return sorted({master for _, master, left, bottom, right, top in outlines
                   if left <= x1 and x0 <= right and bottom <= y1 and y0 <= top})


def metal2_tracks(path):
    """Metal2 resources of the global router before derating."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error}") from error
    match = re.search(r"^Metal2\s+\w+\s+(\d+)\s+\d+\s+[\d.]+%$", text, re.MULTILINE)
    if not match:
        raise ReportError(f"{path}: no Metal2 line in the routing resources analysis")
    return int(match[1])


def spef_wire_caps(path):
    """Total wire capacitance of each net in pF, from *D_NET lines."""
    scale = None
    names = {}
    caps = {}
    in_map = False
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ReportError(f"{path}: {error}") from error
    for number, line in enumerate(lines, 1):
        words = line.split()
        if words[:1] == ["*C_UNIT"]:
            units = {"PF": 1.0, "FF": 1e-3, "NF": 1e3}
            if len(words) != 3 or words[2] not in units:
                raise ReportError(f"{path} line {number}: cannot read the capacitance unit")
            scale = float(words[1]) * units[words[2]]
        elif words[:1] == ["*NAME_MAP"]:
            in_map = True
        elif in_map and len(words) == 2 and words[0].startswith("*") and words[0][1:].isdigit():
            names[words[0]] = words[1].replace("\\", "")
        elif words[:1] == ["*D_NET"]:
            in_map = False
            if len(words) != 3 or scale is None:
                raise ReportError(f"{path} line {number}: cannot read '{line.strip()}'")
            caps[names.get(words[1], words[1])] = float(words[2]) * scale
    if not caps:
        raise ReportError(f"{path}: no *D_NET")
    return caps


def clock_switching_hand(timing, wire_caps, vdd):
    """C V^2 f over the clock nets: two transitions a cycle at half C V^2 each."""
    missing = [net for net in timing.clock_nets if net not in wire_caps]
    if missing:
        raise ReportError(f"clock net {missing[0]} has no parasitics")
    load_pf = sum(pin + wire_caps[net] for net, pin in timing.clock_nets.items())
    return load_pf * 1e-12 * vdd ** 2 / (timing.period_ns * 1e-9)


# ------------------------------------------------------------------------------
# Judgement and text
# ------------------------------------------------------------------------------

def findings(timing, routing, access, lef_pins):
    found = []
    if timing.setup_ns < 0:
        found.append(f"setup slack {timing.setup_ns:.3f} ns is negative")
    if timing.hold_ns < 0:
        found.append(f"hold slack {timing.hold_ns:.3f} ns is negative")
    if routing.violations[-1] != 0:
        found.append(f"detailed route ends with {routing.violations[-1]} violations")
    if routing.antenna_nets or routing.antenna_pins:
        found.append(f"antenna check: {routing.antenna_nets} nets, {routing.antenna_pins} pins violate")
    for master, (count, _) in sorted(timing.masters.items()):
        if not master.startswith("muthra_"):
            continue
        if master not in lef_pins:
            found.append(f"{master}: not in the library's LEF")
            continue
        for pin in lef_pins[master]:
            listed = access.points.get((master, pin), (0, 0, 0))[0]
            preferred = access.off_track.get((master, pin), (0, 0))[0]
            if listed != count or preferred != count:
                found.append(f"{master}.{pin}: {listed} instances with access points and {preferred} "
                             f"with a preferred point listed, {count} placed")
    for (master, pin), (_, least, _) in sorted(access.points.items()):
        if master.startswith("muthra_") and least == 0:
            found.append(f"{master}.{pin}: an instance has no access point")
    for iteration, boxes in routing.dumped.items():
        if iteration >= len(routing.violations) or routing.violations[iteration] != len(boxes):
            found.append(f"router's report of iteration {iteration} holds {len(boxes)} violations, "
                         "its log another count")
    summed = sum(count * area for count, area in timing.masters.values())
    if abs(summed - timing.area_um2) > AREA_TOLERANCE * timing.area_um2:
        found.append(f"design area {timing.area_um2:.0f} um2 against {summed:.0f} um2 summed from the masters")
    return found


def text(name, timing, routing, access, clock_hand):
    lines = [f"block {name}"]
    lines.append(f"standard-cell area um2     {timing.area_um2:.0f}")
    lines.append(f"core utilisation           {timing.utilisation:.0%}")
    for corner in ("typ", "slow"):
        path = timing.paths[corner]
        lines.append(f"worst reg-to-reg {corner:<4} ns    arrival {path.arrival_ns:.3f} slack "
                     f"{path.slack_ns:.3f} ({path.start} to {path.end})")
    lines.append(f"worst setup slack ns       {timing.setup_ns:.3f}")
    lines.append(f"worst hold slack ns        {timing.hold_ns:.3f}")
    lines.append(f"total power typ uW         {timing.power_w['Total'][3] * 1e6:.1f}")
    lines.append(f"clock switching typ uW     {timing.power_w['Clock'][1] * 1e6:.1f} "
                 f"(C V^2 f over the clock nets: {clock_hand * 1e6:.1f})")
    lines.append(f"routed wirelength um       {routing.wirelength_um:.0f}")
    lines.append(f"vias                       {routing.vias}")
    lines.append("route violations per iter  " + " ".join(str(count) for count in routing.violations))
    lines.append("violations by iteration    iteration, count, count touching a muthra cell")
    for iteration, boxes in routing.dumped.items():
        touching = sum(any(master.startswith("muthra_") for master in under(box, timing.outlines))
                       for box in boxes)
        lines.append(f"  {iteration:>4} {len(boxes):>4} {touching:>4}")
    lines.append(f"Metal2 global-route tracks {routing.metal2_tracks}")
    lines.append(f"antenna violations         {routing.antenna_nets} nets, {routing.antenna_pins} pins")
    lines.append("access points per pin      master pin instances least most, preferred point off the Metal2 tracks")
    for (master, pin), (count, least, most) in sorted(access.points.items()):
        off = access.off_track.get((master, pin), (0, 0))[1]
        lines.append(f"  {master:<18} {pin:<8} {count:>4} {least:>4} {most:>4} {off:>4}")
    return "\n".join(lines) + "\n"


def report(root, variant, kit_only, design="muthra_demo", work="build/block"):
    root = Path(root).resolve()
    paths = run_paths(root / work, design, variant)
    final = paths["results"] / "6_final.odb"
    for needed in (final, paths["results"] / "6_final.sdc", paths["results"] / "6_final.spef"):
        if not needed.is_file():
            raise ReportError(f"{needed}: missing; run make block first")

    libs = liberty_files(root, kit_only)
    env = {"MUTHRA_RESULTS": str(paths["results"])}
    for corner, files in libs.items():
        env[f"MUTHRA_LIBS_{corner.upper()}"] = " ".join(str(path) for path in files)
    raw = openroad(TIMING, env, str(final), ReportError)
    (root / work / f"timing_{variant}.txt").write_text(raw)
    timing = parse_timing(raw, f"{TIMING.name} on {final}")
    access = parse_access(openroad(ACCESS, {"MUTHRA_ODB": str(final)}, str(final), ReportError),
                          f"{ACCESS.name} on {final}")
    routing = parse_routing(paths["logs"] / "5_2_route.json")
    routing.metal2_tracks = metal2_tracks(paths["logs"] / "5_1_grt.log")
    routing.dumped = dumped_violations(paths["reports"])
    clock_hand = clock_switching_hand(timing, spef_wire_caps(paths["results"] / "6_final.spef"), VDD_TYP)
    lef_pins = {} if kit_only else lef_signal_pins(root / "build" / "lef" / "muthra.lef")
    return timing, routing, access, clock_hand, lef_pins


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of a routed muthra block")
    parser.add_argument("--kit-only", action="store_true")
    args = parser.parse_args(argv)

    variant = "kit" if args.kit_only else "base"
    try:
        timing, routing, access, clock_hand, lef_pins = report(Path.cwd(), variant, args.kit_only)
    except BlockError as error:
        print(f"block-report: {error}", file=sys.stderr)
        return 1

    body = text(f"muthra_demo ({variant})", timing, routing, access, clock_hand)
    out = Path(f"build/block/report_{variant}.txt")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(body)
    print(body, end="")
    problems = findings(timing, routing, access, lef_pins)
    for problem in problems:
        print(f"block-report: {problem}", file=sys.stderr)
    if problems:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
