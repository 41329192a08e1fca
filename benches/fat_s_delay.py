#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# fat_s_delay.py   muthra_fat_1 sum delay against the CO load
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import fat_bench as bench  # noqa: E402
from fat_bench import BenchError  # noqa: E402
from muthra import char, spice  # noqa: E402

NAME = "fat_s_delay"
BUILD = bench.BUILD / NAME

PINS = ("A", "B", "CI")
CO_LOADS_FF = (0, 20, 100)
WINDOW_NS = 4.0
TAIL_NS = 0.05


# ------------------------------------------------------------------------------
# Arcs
# ------------------------------------------------------------------------------

def sides(pin):
    """Side states with the other two inputs unequal, so CO follows pin and S inverts it."""
    others = [name for name in PINS if name != pin]
    return [dict(zip(others, values)) for values in ((1, 0), (0, 1))]


def arc_tag(pin, side):
    return pin.lower() + "".join(str(value) for value in side.values())


def arc_label(pin, side):
    return f"{pin}, " + " ".join(f"{name}={value}" for name, value in side.items())


def arcs():
    return [(pin, side) for pin in PINS for side in sides(pin)]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# output -> (edge on the input rise, edge on the input fall)
EDGES = {"s": ("fall", "rise"), "co": ("rise", "fall")}


def deck(corner, ports, pin):
    """One process: pin rises then falls on one cell per side state and CO load."""
    vdd, half = corner.vdd, corner.vdd / 2
    end1 = bench.START_NS + WINDOW_NS
    end2 = end1 + WINDOW_NS
    lines = bench.header(f"{bench.CELL} {pin} to S and CO, {corner.name}", corner)
    lines += [f"vdd vdd 0 {vdd}", f"vin in 0 {bench.ramp(vdd, WINDOW_NS)}"]

    measures = []
    for side in sides(pin):
        for load in CO_LOADS_FF:
            tag = f"{arc_tag(pin, side)}_{load}"
            nets = {"S": f"s_{tag}", "CO": f"co_{tag}", pin: "in", "VDD": "vdd", "VSS": "0"}
            nets.update({name: "vdd" if value else "0" for name, value in side.items()})
            lines.append(bench.instance(tag, ports, nets))
            lines.append(f"cs_{tag} s_{tag} 0 {bench.S_LOAD_FF}f")
            if load:
                lines.append(f"cco_{tag} co_{tag} 0 {load}f")
            for output, edges in EDGES.items():
                node = f"{output}_{tag}"
                for direction, edge in zip(("rise", "fall"), edges):
                    for count, suffix in (("1", ""), ("last", "_last")):
                        measures.append(
                            f"meas tran {output}_{edge}_{tag}{suffix} trig v(in) val={half:g} "
                            f"{direction}=1 targ v({node}) val={half:g} {edge}={count}")
                measures.append(f"meas tran {output}_end1_{tag} find v({node}) at={end1:.6g}n")
                measures.append(f"meas tran {output}_end2_{tag} find v({node}) at={end2:.6g}n")

    lines += [".control", "set num_threads=1", f"tran 1p {end2 + TAIL_NS:.6g}n",
              *measures, ".endc", ".end"]
    return "\n".join(lines) + "\n", [line.split()[2] for line in measures]


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read(figures, pin, vdd):
    """Side tag -> output edge -> CO load -> {"s": delay, "co": delay} in seconds."""
    window = WINDOW_NS * 1e-9
    found = {}
    for side in sides(pin):
        for load in CO_LOADS_FF:
            tag = f"{arc_tag(pin, side)}_{load}"
            for output, edges in EDGES.items():
                for edge in edges:
                    name = f"{output}_{edge}_{tag}"
                    first = bench.delay(figures, name, window)
                    last = bench.figure(figures, f"{name}_last")
                    if abs(last - first) > bench.SAME_CROSSING:
                        raise BenchError(f"{output.upper()} of {tag} crosses 50 % more than once "
                                         f"({name}: {first * 1e12:.1f} ps, last {last * 1e12:.1f} ps)")
                    edges_of = found.setdefault(arc_tag(pin, side), {})
                    edges_of.setdefault(edge, {}).setdefault(load, {})[output] = first

                # pin high at the end of window 1, low at the end of window 2
                for number, pin_value in ((1, 1), (2, 0)):
                    expected = 1 - pin_value if output == "s" else pin_value
                    level = bench.figure(figures, f"{output}_end{number}_{tag}")
                    if not bench.reads_right(level, expected, vdd):
                        raise BenchError(f"{output.upper()} of {tag} ends window {number} at "
                                         f"{level:.3f} V, more than {bench.LEVEL:.0%} of VDD "
                                         f"from {expected}")
    return found


def s_changes(results):
    """(side tag, edge) -> largest S delay change from 0 fF on CO, in seconds."""
    changes = {}
    for tag, edges in results.items():
        for edge, loads in edges.items():
            reference = loads[CO_LOADS_FF[0]]["s"]
            changes[(tag, edge)] = max(abs(loads[load]["s"] - reference) for load in CO_LOADS_FF[1:])
    return changes


def disturbed(results):
    """(side tag, edge, load) of every S delay outside the arcs limit of its 0 fF figure."""
    found = []
    for tag, edges in results.items():
        for edge, loads in edges.items():
            reference = loads[CO_LOADS_FF[0]]["s"] * 1e9
            for load in CO_LOADS_FF[1:]:
                if not char.within(loads[load]["s"] * 1e9, reference):
                    found.append((tag, edge, load))
    return found


def slowest(results, edge, load=CO_LOADS_FF[0]):
    """Side tag of the slowest S edge at one CO load."""
    return bench.worst({tag: edges[edge][load]["s"] for tag, edges in results.items()})


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(results, corner):
    labels = {arc_tag(pin, side): arc_label(pin, side) for pin, side in arcs()}
    loads = [f"{load} fF" for load in CO_LOADS_FF]
    changes = s_changes(results)

    rows = []
    for tag, edges in results.items():
        rows.append([labels[tag]]
                    + [bench.ps(edges["fall"][load]["s"]) for load in CO_LOADS_FF]
                    + [bench.ps(changes[(tag, "fall")])]
                    + [bench.ps(edges["rise"][load]["s"]) for load in CO_LOADS_FF]
                    + [bench.ps(changes[(tag, "rise")])])
    bench.table(f"S delay (ps) at {corner.name}, S load {bench.S_LOAD_FF} fF, CO load as given; "
                f"the input rising gives S fall",
                ["input, side", *[f"S fall {name}" for name in loads], "change",
                 *[f"S rise {name}" for name in loads], "change"], rows)

    rows = []
    for tag, edges in results.items():
        rows.append([labels[tag]]
                    + [bench.ps(edges["rise"][load]["co"]) for load in CO_LOADS_FF]
                    + [bench.ps(edges["fall"][load]["co"]) for load in CO_LOADS_FF])
    bench.table(f"CO delay (ps) at {corner.name}",
                ["input, side", *[f"CO rise {name}" for name in loads],
                 *[f"CO fall {name}" for name in loads]], rows)

    print()
    for edge in ("fall", "rise"):
        tag = slowest(results, edge)
        print(f"slowest S {edge} at 0 fF on CO: {labels[tag]}, "
              f"{bench.ps(results[tag][edge][0]['s'])} ps")
    tag, edge = bench.worst(changes)
    reference = results[tag][edge][0]["s"]
    print(f"largest S change with CO load: {labels[tag]}, S {edge}, "
          f"{bench.ps(changes[(tag, edge)])} ps ({changes[(tag, edge)] / reference:.1%})")
    outside = disturbed(results)
    if outside:
        print(f"S depends on the CO load beyond the arcs limit "
              f"({char.LIMIT_SHARE:.0%} or {char.LIMIT_PS:g} ps) in "
              + ", ".join(f"{labels[tag]} S {edge} at {load} fF" for tag, edge, load in outside))
    else:
        print(f"S is independent of the CO load within the arcs limit "
              f"({char.LIMIT_SHARE:.0%} or {char.LIMIT_PS:g} ps)")
    return not outside


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def measure(netlist, corner, jobs):
    ports, text = bench.read_netlist(netlist)
    bench.check_tools()

    def task(pin):
        folder = bench.run_folder(BUILD / pin.lower(), text)
        body, expect = deck(corner, ports, pin)
        return read(bench.simulate(body, folder, expect).figures, pin, corner.vdd)

    results = {}
    for found in spice.parallel([lambda pin=pin: task(pin) for pin in PINS], jobs, NAME):
        results.update(found)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="muthra_fat_1 S delay against the CO load")
    parser.add_argument("netlist", help="netlist holding .subckt muthra_fat_1 (CDL or extracted)")
    parser.add_argument("--corner", default=bench.TYPICAL)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    def body():
        corners = bench.locked_corners()
        if args.corner not in corners:
            raise BenchError(f"unknown corner {args.corner}")
        corner = corners[args.corner]
        results = measure(args.netlist, corner, args.jobs)
        holds = report(results, corner)
        path = bench.write_figures(BUILD, {
            "netlist": str(Path(args.netlist).resolve()), "corner": corner.name,
            "s_load_ff": bench.S_LOAD_FF,
            "delays_s": {tag: {edge: {str(load): value for load, value in loads.items()}
                               for edge, loads in edges.items()}
                         for tag, edges in results.items()},
            "independent_of_co_load": holds})
        print(f"figures: {path}")
        if not holds:
            print(f"{NAME}: FAILED, S depends on the CO load", file=sys.stderr)
        return 0 if holds else 1

    return bench.guarded(NAME, body)


if __name__ == "__main__":
    sys.exit(main())
