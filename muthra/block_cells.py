# ------------------------------------------------------------------------------
# muthra/block_cells.py   every muthra cell still placed in the routed block
# ------------------------------------------------------------------------------

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from muthra.block import openroad

CONFIG = Path("signoff/muthra.toml")
NETLIST = Path("block/muthra_demo/muthra_demo.v")
ODB = Path("build/block/results/ihp-sg13g2/muthra_demo/base/6_final.odb")
LISTER = Path(__file__).with_name("block_cells.tcl")

# databases of the steps that can resize, buffer or remove instances
STAGES = ("1_synth.odb", "2_1_floorplan.odb", "3_place.odb", "4_cts.odb", "5_1_grt.odb")

PLACED = ("PLACED", "FIXED", "LOCKED", "FIRM", "COVER")
SUPPLIES = {"VDD": ("VDD", "POWER"), "VSS": ("VSS", "GROUND")}
INSTANCE = re.compile(r"^\s*(muthra_\w+)\s+(\w+)\s*\(", re.MULTILINE)


class BlockCellsError(RuntimeError):
    pass


@dataclass
class Instance:
    name: str
    master: str
    status: str
    dont_touch: bool
    x: int
    y: int
    pins: dict = field(default_factory=dict)


@dataclass
class Listing:
    die: tuple
    instances: dict
    total: int


def library_cells(config=CONFIG):
    try:
        with open(config, "rb") as handle:
            data = tomllib.load(handle)
        cells = data["library"]["cells"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise BlockCellsError(f"{config}: no [library] cells ({error})") from error
    if not cells:
        raise BlockCellsError(f"{config}: [library] cells is empty")
    return list(cells)


def netlist_instances(path=NETLIST):
    """Instance name to cell of every muthra cell in the structural netlist."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BlockCellsError(f"{path}: {error}") from error
    text = re.sub(r"//[^\n]*", "", text)
    found = {}
    for master, name in INSTANCE.findall(text):
        if name in found:
            raise BlockCellsError(f"{path}: instance {name} given twice")
        found[name] = master
    if not found:
        raise BlockCellsError(f"{path}: no muthra instance")
    return found


def parse_listing(text, source="listing"):
    die = None
    instances = {}
    end = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        where = f"{source} line {number}"
        if end is not None:
            raise BlockCellsError(f"{where}: text after the end line")
        try:
            if words[0] == "die" and len(words) == 6:
                die = tuple(int(word) for word in words[1:])
            elif words[0] == "inst" and len(words) == 7:
                name, master, status, touch = words[1:5]
                if touch not in ("0", "1"):
                    raise ValueError(f"dont_touch flag {touch}")
                instances[name] = Instance(name, master, status, touch == "1",
                                           int(words[5]), int(words[6]))
            elif words[0] == "pin" and len(words) == 5:
                instance, pin, kind, net = words[1:]
                if instance not in instances:
                    raise ValueError(f"pin of unlisted instance {instance}")
                instances[instance].pins[pin] = (net, kind)
            elif words[0] == "end" and len(words) == 3:
                end = (int(words[1]), int(words[2]))
            else:
                raise ValueError("unknown line")
        except ValueError as error:
            raise BlockCellsError(f"{where}: cannot read '{line.strip()}' ({error})") from error
    if die is None:
        raise BlockCellsError(f"{source}: no die line")
    if end is None:
        raise BlockCellsError(f"{source}: no end line, the listing is cut off")
    if end[0] != len(instances):
        raise BlockCellsError(f"{source}: end line counts {end[0]} muthra instances, "
                              f"{len(instances)} listed")
    return Listing(die, instances, end[1])


def list_odb(odb=ODB):
    odb = Path(odb)
    if not odb.is_file():
        raise BlockCellsError(f"{odb}: no such database; run make block")
    output = openroad(LISTER, {"MUTHRA_ODB": str(odb.resolve())}, str(odb), BlockCellsError)
    lines = [line for line in output.splitlines()
             if line.split()[:1] and line.split()[0] in ("die", "inst", "pin", "end")]
    return parse_listing("\n".join(lines), str(odb))


def stage_findings(listing, expected, stage):
    """Every netlist instance there as its cell and marked dont_touch, and no other."""
    found = []
    for name, master in expected.items():
        inst = listing.instances.get(name)
        if inst is None:
            found.append(f"{stage}: {name} ({master}) of the netlist is not there")
        elif inst.master != master:
            found.append(f"{stage}: {name} is {inst.master}, {master} in the netlist")
        elif not inst.dont_touch:
            found.append(f"{stage}: {name} ({master}): dont_touch is not set")
    for inst in listing.instances.values():
        if inst.name not in expected:
            found.append(f"{stage}: {inst.name} ({inst.master}) is not in the netlist")
    return found


def findings(listing, cells, expected, stage="6_final.odb"):
    """The routed block: every cell placed, and every instance kept and on the supplies."""
    found = []
    x0, y0, x1, y1 = listing.die[1:]

    placed = {}
    for inst in listing.instances.values():
        inside = x0 <= inst.x < x1 and y0 <= inst.y < y1
        if inst.status in PLACED and inside:
            placed[inst.master] = placed.get(inst.master, 0) + 1
    for cell in cells:
        if not placed.get(cell):
            found.append(f"{cell}: no placed instance in the block")

    found += stage_findings(listing, expected, stage)
    for inst in listing.instances.values():
        if inst.status not in PLACED:
            found.append(f"{inst.name} ({inst.master}): placement status {inst.status}")
        for pin, (net, kind) in SUPPLIES.items():
            got = inst.pins.get(pin)
            if got is None:
                found.append(f"{inst.name} ({inst.master}): no {pin} pin listed")
            elif got != (net, kind):
                found.append(f"{inst.name} ({inst.master}): {pin} on net {got[0]}, not {net}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="check the muthra cells of the routed block")
    parser.add_argument("--odb", default=str(ODB))
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--config", default=str(CONFIG))
    args = parser.parse_args(argv)

    try:
        cells = library_cells(args.config)
        expected = netlist_instances(args.netlist)
        listing = list_odb(args.odb)
        stages = {stage: list_odb(Path(args.odb).with_name(stage)) for stage in STAGES}
    except BlockCellsError as error:
        print(f"block-cells: {error}", file=sys.stderr)
        return 1

    problems = findings(listing, cells, expected, Path(args.odb).name)
    for stage, stage_listing in stages.items():
        problems += stage_findings(stage_listing, expected, stage)
    counts = {cell: sum(inst.master == cell for inst in listing.instances.values()) for cell in cells}
    print(f"block-cells: {listing.total} instances, muthra "
          + ", ".join(f"{cell} {count}" for cell, count in counts.items()))
    for problem in problems:
        print(f"block-cells: {problem}", file=sys.stderr)
    if problems:
        print(f"block-cells: FAIL, {len(problems)} finding(s)", file=sys.stderr)
        return 1
    print(f"block-cells: pass, {len(expected)} netlist instances kept and marked dont_touch from "
          f"{STAGES[0]} to {Path(args.odb).name}, supplies set")
    return 0


if __name__ == "__main__":
    sys.exit(main())
