# ------------------------------------------------------------------------------
# muthra/reads.py   Liberty reads between the index points against ngspice
# ------------------------------------------------------------------------------

"""A timer reads a delay or transition table by bilinear interpolation at the
slew and load that it sees. This bench re-simulates such reads between the
index points of every timing group of one cell, and holds each to the arcs
limit (5 % or 2 ps, whichever is greater) of the slowest side state that the
group's ``when`` allows.

signoff runs it as a command bench of signoff/muthra.toml, one cell a bench, at
each timed corner. It reads $SIGNOFF_CORNER, $SIGNOFF_HEADER, $SIGNOFF_NETLIST
and $SIGNOFF_DIR, and prints read_error_ratio, the greatest error of a read
over its limit, which the spec row holds to 1.
"""

import argparse
import math
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from muthra import char, datasheet, liberty_tables, logic, spice
from muthra.liberty_tables import TableError, text

ROOT = Path(__file__).resolve().parent.parent
LIB = ROOT / "build" / "lib" / "muthra_{corner}.lib"
FIGURE = "read_error_ratio"

# fixed reads (ns, pF) besides the datasheet's: loads of two to four inputs, and
# the middles of the 7 x 5 grid where its tables read furthest off
FIXED = ((0.0966, 0.006), (0.3294, 0.01147), (0.174, 0.006),
         (1.8852, 0.0147), (1.7796, 0.01185), (0.9315, 0.0035), (0.8705, 0.00245), (0.4647, 0.1824))

# reads closer than this share one simulation
SAME = 1e-3

KINDS = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


class ReadsError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Read points
# ------------------------------------------------------------------------------

def middle(low, high):
    """Point between two index values: their geometric mean."""
    return math.sqrt(low * high)


def centre(low, high):
    """Point between two index values: their arithmetic mean."""
    return (low + high) / 2


def between(index_1, index_2, mean=middle):
    """Points between the index points along both axes.

    Every load interval and every slew interval holds at least one point, at
    the middle of both of its intervals: interval k of the longer axis is
    paired with interval k of the shorter, taken round again from the first.
    """
    if len(index_1) < 2 or len(index_2) < 2:
        raise ReadsError("an index needs two values to read between")
    count = max(len(index_1), len(index_2)) - 1
    return [(mean(index_1[k % (len(index_1) - 1)], index_1[k % (len(index_1) - 1) + 1]),
             mean(index_2[k % (len(index_2) - 1)], index_2[k % (len(index_2) - 1) + 1]))
            for k in range(count)]


def datasheet_points():
    """The datasheet's slews and loads (ns, pF)."""
    unit = liberty_tables.reference_load() / liberty_tables.FANOUT
    return [(slew, fanout * unit) for slew in datasheet.SLEWS for fanout in datasheet.FANOUTS]


def read_points(index_1, index_2, fixed=None):
    """Every read of a table: between the index points (geometric and arithmetic middles),
    the datasheet's and the fixed ones."""
    fixed = datasheet_points() + list(FIXED) if fixed is None else list(fixed)
    found = []
    for slew, load in between(index_1, index_2) + between(index_1, index_2, centre) + fixed:
        if not (index_1[0] <= slew <= index_1[-1] and index_2[0] <= load <= index_2[-1]):
            raise ReadsError(f"read at {slew:g} ns, {load:g} pF lies outside the index")
        if not any(math.isclose(slew, other[0], rel_tol=SAME) and math.isclose(load, other[1], rel_tol=SAME)
                   for other in found):
            found.append((slew, load))
    return found


# ------------------------------------------------------------------------------
# Timing groups
# ------------------------------------------------------------------------------

@dataclass
class Group:
    pin: str
    output: str
    sense: int
    when: str
    states: list          # side states (dicts) that the when allows with this sense
    tables: dict          # edge -> (delay Table, transition Table)

    @property
    def name(self):
        return f"{self.pin} to {self.output} ({self.when})"


def groups(library, cell_):
    """Every combinational timing group of the cell, with the side states its when allows."""
    where = f"{library.path}: {cell_.name}"
    cell_group = liberty_tables.cell(library, cell_.name)
    found = []
    for output in cell_.outputs:
        for timing in liberty_tables.pin(cell_group, output, where).get_groups("timing"):
            pin = text(timing.get("related_pin", ""))
            if pin not in cell_.inputs:
                raise ReadsError(f"{where} {output} timing: related_pin {pin!r} is not an input")
            sense = {"positive_unate": 1, "negative_unate": -1}.get(text(timing.get("timing_sense", "")))
            if sense is None:
                raise ReadsError(f"{where} {pin} to {output}: timing_sense "
                                 f"{text(timing.get('timing_sense', 'missing'))}, not a unate one")
            when = text(timing.get("when", ""))
            if not when:
                raise ReadsError(f"{where} {pin} to {output}: timing group with no when")
            place = f"{where} {pin} to {output} ({when})"
            try:
                condition = logic.Expression(when)
                states = [side for side, senses in char.sides(cell_, pin)
                          if senses[output] == sense and condition.value(side)]
            except logic.LogicError as error:
                raise ReadsError(f"{place}: {error}") from None
            if not states:
                raise ReadsError(f"{place}: the when allows no side state of this sense")
            tables = {edge: tuple(liberty_tables.table(library, timing, kind, place) for kind in kinds)
                      for edge, kinds in KINDS.items()}
            found.append(Group(pin, output, sense, when, states, tables))
    if not found:
        raise ReadsError(f"{where}: no timing group")
    return found


# ------------------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------------------

def slowest(figures):
    """Greatest figure over the allowed side states: the one a table must give."""
    if not figures:
        raise ReadsError("no side state to compare with")
    return max(figures)


@dataclass
class Read:
    group: str
    edge: str
    figure: str           # delay or transition
    slew: float
    load: float
    ngspice: float        # ns, slowest allowed state
    liberty: float        # ns

    @property
    def ratio(self):
        return abs(self.liberty - self.ngspice) / char.limit(self.ngspice)

    def line(self):
        return (f"{self.group} {self.edge} {self.figure} at {self.slew * 1e3:.1f} ps, {self.load * 1e3:.2f} fF: "
                f"ngspice {self.ngspice * 1e3:.1f} ps, Liberty {self.liberty * 1e3:.1f} ps, "
                f"{self.ratio:.2f} of the limit")


def judge(groups_, points, records):
    """Reads of every group at its points.

    points: one list for every group, or group name -> list. records: (pin,
    state key, output) -> read_arc records, indexed as the group's points.
    """
    reads = []
    for group in groups_:
        for index, (slew, load) in enumerate(points[group.name] if isinstance(points, dict) else points):
            for edge, tables in group.tables.items():
                for figure, table, name in (("delay", tables[0], "delay"), ("slew", tables[1], "transition")):
                    found = []
                    for side in group.states:
                        run = records.get((group.pin, logic.key(side), group.output))
                        try:
                            found.append(run[f"{index},{index}"]["outputs"][group.output][edge][figure])
                        except (KeyError, TypeError):
                            raise ReadsError(f"{group.name} {logic.term(side)}: no {edge} {figure} "
                                             f"at {slew:g} ns, {load:g} pF") from None
                    reads.append(Read(group.name, edge, name, slew, load, slowest(found), table.at(slew, load)))
    return reads


# ------------------------------------------------------------------------------
# Running
# ------------------------------------------------------------------------------

def simulate(cell_, corner, groups_, points, netlist, models, folder, jobs):
    """One ngspice process for each allowed side state and timed output, over its group's points."""
    runs = {}
    for group in groups_:
        for side in group.states:
            key = (group.pin, logic.key(side), group.output)
            if key in runs:
                raise ReadsError(f"{group.name}: {logic.term(side)} lies in two timing groups")
            runs[key] = (group.pin, side, group.output, points[group.name])

    tasks = [lambda pin=pin, side=side, output=output, own=own: char.run_arc(
        cell_, corner, pin, side, [(index, index) for index in range(len(own))],
        Path(folder) / f"{pin}_{char.bits(side)}_{output.lower()}", None,
        loaded=output, axes=([slew for slew, _ in own], [load for _, load in own]),
        netlist=netlist, models=models)[0]
        for pin, side, output, own in runs.values()]
    results = spice.parallel(tasks, jobs, f"reads {cell_.name} {corner.name}")
    return dict(zip(runs, results))


def check(cell_name, corner_name, lib, netlist, models, folder, jobs=2):
    known = char.corners()
    if corner_name not in known:
        raise ReadsError(f"unknown corner {corner_name}")
    corner = known[corner_name]
    cell_ = char.cell(cell_name)
    library = liberty_tables.read(lib)
    groups_ = groups(library, cell_)
    points = {}
    for group in groups_:
        index = group.tables["rise"][0]
        for tables in group.tables.values():
            for table in tables:
                if list(table.index_1) != list(index.index_1) or list(table.index_2) != list(index.index_2):
                    raise ReadsError(f"{table.where}: index differs from the group's rise delay table")
        points[group.name] = read_points(list(index.index_1), list(index.index_2))
    records = simulate(cell_, corner, groups_, points, Path(netlist), models, folder, jobs)
    return judge(groups_, points, records)


def report(reads, out=sys.stdout):
    """Prints the worst reads and the figure; returns the figure."""
    if not reads:
        raise ReadsError("no read to judge")
    order = sorted(reads, key=lambda read: -read.ratio)
    misses = [read for read in order if read.ratio > 1]
    print(f"{len(reads)} reads, {len(misses)} beyond the limit; the worst:", file=out)
    for read in (misses or order)[:10]:
        print(f"  {read.line()}", file=out)
    worst = order[0].ratio
    print(f"{FIGURE} = {worst:.4f}", file=out, flush=True)
    return worst


def _setting(value, variable):
    value = value or os.environ.get(variable)
    if not value:
        raise ReadsError(f"no {variable} and no option in its place")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="re-simulate Liberty reads between the index points")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--corner", help="default: $SIGNOFF_CORNER")
    parser.add_argument("--lib", help="default: build/lib/muthra_CORNER.lib")
    parser.add_argument("--netlist", help="default: $SIGNOFF_NETLIST")
    parser.add_argument("--header", help="models and temperature; default: $SIGNOFF_HEADER")
    parser.add_argument("--out", help="run folder; default: $SIGNOFF_DIR")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    begin = time.monotonic()
    try:
        corner = _setting(args.corner, "SIGNOFF_CORNER")
        reads = check(args.cell, corner, Path(args.lib or str(LIB).format(corner=corner)),
                      _setting(args.netlist, "SIGNOFF_NETLIST"), _setting(args.header, "SIGNOFF_HEADER"),
                      Path(_setting(args.out, "SIGNOFF_DIR")), args.jobs)
        report(reads)
    except (ReadsError, TableError, char.CharError, spice.SpiceError, logic.LogicError) as error:
        print(f"reads: {error}", file=sys.stderr)
        return 1
    print(f"reads: {time.monotonic() - begin:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
