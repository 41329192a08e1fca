# ------------------------------------------------------------------------------
# muthra/study/run.py   study runner, comparison and install
# ------------------------------------------------------------------------------

import argparse
import json
import math
import shutil
import sys
import time

from muthra import spice
from muthra.margin import MarginError
from muthra.study.dc import (
    allowance, bound_study, bound_value, chain, chunks, dc_sweep, folder_for, mismatch, n1_fed,
    parallel, slope_point, sound, stack_gain)
from muthra.study.decks import (
    CLA2T, FAT, OUT, ROOT, SAMPLES, SEED, SIGMAS, StudyError, TIMED, conditions, label,
    parameters, say, sweep)
from muthra.study.report import _round, _volts, cell_report, differences, tables, write_sizing
from muthra.study.transient import reference_dc, transients


# ------------------------------------------------------------------------------
# Study of one cell
# ------------------------------------------------------------------------------

TRAN_CHUNK = 6
CHAIN_CHUNK = 8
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

