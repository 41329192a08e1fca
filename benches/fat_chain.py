#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# fat_chain.py   six muthra_fat_1 in a CO-to-A chain, every corner
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import fat_bench as bench  # noqa: E402
from fat_bench import BenchError  # noqa: E402
from muthra import spice  # noqa: E402
from muthra.study.decks import StudyError, read_wrdata  # noqa: E402

NAME = "fat_chain"
BUILD = bench.BUILD / NAME

STAGES = 6
WINDOW_NS = 5.0
WAVES = "chain.txt"


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(corner, ports):
    """Stage k has A = c(k-1), B = 1, CI = 0, CO = c(k), so every CO follows c0."""
    vdd = corner.vdd
    end1 = bench.START_NS + WINDOW_NS
    end2 = end1 + WINDOW_NS
    lines = bench.header(f"{bench.CELL} six-cell chain, {corner.name}", corner)
    lines += [f"vdd vdd 0 {vdd}", f"vin c0 0 {bench.ramp(vdd, WINDOW_NS)}"]

    # A seventh cell loads c6 as every other CO is loaded. It is not judged.
    for stage in range(1, STAGES + 2):
        nets = {"A": f"c{stage - 1}", "B": "vdd", "CI": "0", "CO": f"c{stage}",
                "S": f"s{stage}", "VDD": "vdd", "VSS": "0"}
        lines.append(bench.instance(str(stage), ports, nets))
        if stage <= STAGES:
            lines.append(f"cs{stage} s{stage} 0 {bench.S_LOAD_FF}f")

    measures = []
    for stage in range(1, STAGES + 1):
        for node in (f"c{stage}", f"s{stage}"):
            measures.append(f"meas tran {node}_end1 find v({node}) at={end1:.6g}n")
            measures.append(f"meas tran {node}_end2 find v({node}) at={end2:.6g}n")
    waves = " ".join(f"v(c{stage})" for stage in range(STAGES + 1))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {end2:.6g}n", *measures, f"wrdata {WAVES} {waves}", ".endc", ".end"]
    return "\n".join(lines) + "\n", [line.split()[2] for line in measures]


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def expected_levels():
    """Measure name -> the value it must read: c0 high at end1, low at end2."""
    found = {}
    for stage in range(1, STAGES + 1):
        found[f"c{stage}_end1"], found[f"s{stage}_end1"] = 1, 0
        found[f"c{stage}_end2"], found[f"s{stage}_end2"] = 0, 1
    return found


def crossings(times, values, level, start, stop):
    """(time, rising) of every crossing of level between start and stop."""
    found = []
    for index in range(1, len(times)):
        if times[index] < start:
            continue
        if times[index - 1] > stop:
            break
        before, after = values[index - 1], values[index]
        if (before < level) == (after < level):
            continue
        moment = times[index - 1] + (level - before) / (after - before) * (times[index] - times[index - 1])
        if start <= moment <= stop:
            found.append((moment, after > before))
    return found


def edge_times(columns, vdd):
    """Node -> (rise time, fall time) of c0 to c6, each the one 50 % crossing of its window."""
    if "time" not in columns:
        raise BenchError(f"{WAVES}: no time column")
    times = columns["time"]
    start, middle = bench.START_NS * 1e-9, (bench.START_NS + WINDOW_NS) * 1e-9
    windows = ((start, middle, True), (middle, middle + WINDOW_NS * 1e-9, False))
    found = {}
    for stage in range(STAGES + 1):
        node = f"c{stage}"
        values = columns.get(f"v({node})")
        if values is None:
            raise BenchError(f"{WAVES}: no column v({node})")
        moments = []
        for number, (begin, end, rising) in enumerate(windows, 1):
            seen = crossings(times, values, vdd / 2, begin, end)
            if len(seen) != 1 or seen[0][1] != rising:
                raise BenchError(f"{node} crosses 50 % {len(seen)} times in window {number}, "
                                 f"expected one {'rise' if rising else 'fall'}")
            moments.append(seen[0][0])
        found[node] = tuple(moments)
    return found


def read(figures, columns, vdd):
    """Logic, worst level and stage delays of one corner."""
    levels = {name: bench.figure(figures, name) for name in expected_levels()}
    errors = {name: bench.off_rail(levels[name], value, vdd)
              for name, value in expected_levels().items()}
    wrong = sorted(name for name, value in expected_levels().items()
                   if not bench.reads_right(levels[name], value, vdd))
    record = {"right": not wrong, "wrong": wrong, "levels": levels, "worst": {}}
    for output, prefix in (("co", "c"), ("s", "s")):
        name = bench.worst({key: value for key, value in errors.items() if key.startswith(prefix)})
        record["worst"][output] = {"measure": name, "off_rail": errors[name]}
    if wrong:
        return record

    times = edge_times(columns, vdd)
    total = {"rise": times[f"c{STAGES}"][0] - times["c0"][0],
             "fall": times[f"c{STAGES}"][1] - times["c0"][1]}
    if max(total.values()) > WINDOW_NS * 1e-9 / 2:
        raise BenchError(f"c{STAGES} settles {max(total.values()) * 1e12:.0f} ps after c0, "
                         f"beyond half the {WINDOW_NS:g} ns window")
    stages = {edge: [times[f"c{stage}"][index] - times[f"c{stage - 1}"][index]
                     for stage in range(1, STAGES + 1)]
              for index, edge in enumerate(("rise", "fall"))}
    record.update(total=total, stages=stages)
    return record


def read_waves(path):
    if not Path(path).is_file():
        raise BenchError(f"waveform file not written: {path}")
    try:
        return read_wrdata(path)
    except StudyError as error:
        raise BenchError(str(error)) from None


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(records, corners):
    rows = []
    for name, record in records.items():
        vdd = corners[name].vdd
        total, stages = record.get("total"), record.get("stages")
        worst = [f"{record['worst'][output]['off_rail'] * 1e3:.2f} ({record['worst'][output]['measure']})"
                 for output in ("co", "s")]
        rows.append([name, "right" if record["right"] else "WRONG", *worst,
                     bench.ps(total and total["rise"]), bench.ps(total and total["fall"]),
                     bench.ps(stages and stages["rise"][-1]), bench.ps(stages and stages["fall"][-1]),
                     f"{bench.LEVEL * vdd * 1e3:.0f}"])
    bench.table(f"Six-cell chain, CO of each cell to A of the next, B = 1, CI = 0, "
                f"S loads {bench.S_LOAD_FF} fF; delays in ps from the chain input c0",
                ["corner", "logic", "CO off rail, mV", "S off rail, mV", "c0 to CO6 rise", "c0 to CO6 fall",
                 "stage 6 rise", "stage 6 fall", "limit, mV"], rows)
    failed = [name for name, record in records.items() if not record["right"]]
    for name in failed:
        print(f"{name}: wrong at {', '.join(records[name]['wrong'])}")
    return not failed


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def measure(netlist, corners, jobs):
    ports, text = bench.read_netlist(netlist)
    bench.check_tools()

    def task(corner):
        folder = bench.run_folder(BUILD / corner.name, text)
        body, expect = deck(corner, ports)
        figures = bench.simulate(body, folder, expect).figures
        return read(figures, read_waves(folder / WAVES), corner.vdd)

    tasks = [lambda corner=corner: task(corner) for corner in corners.values()]
    return dict(zip(corners, spice.parallel(tasks, jobs, NAME)))


def main(argv=None):
    parser = argparse.ArgumentParser(description="muthra_fat_1 six-cell carry chain at every locked corner")
    parser.add_argument("netlist", help="netlist holding .subckt muthra_fat_1 (CDL or extracted)")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    def body():
        corners = bench.locked_corners()
        records = measure(args.netlist, corners, args.jobs)
        holds = report(records, corners)
        path = bench.write_figures(BUILD, {"netlist": str(Path(args.netlist).resolve()),
                                           "stages": STAGES, "corners": records})
        print(f"figures: {path}")
        if not holds:
            print(f"{NAME}: FAILED, the chain reads wrong", file=sys.stderr)
        return 0 if holds else 1

    return bench.guarded(NAME, body)


if __name__ == "__main__":
    sys.exit(main())
