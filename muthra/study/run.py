# ------------------------------------------------------------------------------
# muthra/study/run.py   study runner, comparison and install
# ------------------------------------------------------------------------------

import argparse
import json
import math
import shutil
import statistics
import sys
import time

from muthra import spice
from muthra.margin import MarginError
from muthra.study.dc import (
    SIGMA_BOUND, allowance, bound_study, bound_value, chain, chunks, dc_sweep, folder_for,
    least_over_seeds, mismatch, n1_fed, parallel, sides, slope_point, sound, stack_gain)
from muthra.study.decks import (
    CLA2T, FAT, FAT_EXTRA, FAT_STACK, OUT, ROOT, SAMPLES, SEEDS, SIGMAS, StudyError, TIMED,
    columns, condition_named, conditions, label, parameters, say, sweep)
from muthra.study.report import (
    _round, _rounded, cell_report, comparison_row, differences, tables, write_sizing)
from muthra.study.transient import (
    REFERENCES, disturbance, kit_load, reference_dc, reference_size, transients)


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
    say(f"{cell.key}: {len(sizings)} sizings, {len(survivors)} hold at the {len(first)} "
        f"corners, {len(nominal)} at all {len(conditions_)} conditions")

    # Mismatch for two pools of sizings: the widest nominal margins, and the
    # least estimated product (current times sites, before any transient) of
    # those whose least margin on every side could survive the median sigma
    # that the first pool shows on that side. The further seeds only run
    # where the first keeps margin.
    def least_nominal(index):
        return min(evaluation["worst"] for evaluation in table[index].values())

    def least_sides(index):
        found = {}
        for evaluation in table[index].values():
            for key, value in sides(evaluation).items():
                found[key] = min(value, found.get(key, math.inf))
        return found

    ranked = sorted(nominal, key=lambda index: (-least_nominal(index), index))
    widest = ranked[:MC_LIMIT // 2]

    def keeps(spread):
        return min(allowance(spread).values()) > 0 and spread["failures"] == 0

    def mc_task(index, seed):
        folder = folder_for("mismatch", cell.tag, seed, index)
        return index, seed, *mismatch(cell, sizings[index], table[index], folder, seed=seed)

    seeded = {}
    cpu["mismatch"] = 0.0

    def sample(pool, seeds):
        tasks = [lambda i=i, s=s: mc_task(i, s) for i in pool for s in seeds]
        for index, seed, spread, seconds in parallel(tasks, jobs, f"mismatch {cell.key}"):
            seeded.setdefault(index, {})[seed] = spread
            cpu["mismatch"] += seconds

    sample(widest, SEEDS[:1])
    spread_of = {}
    for index in widest:
        for key, record in seeded[index][SEEDS[0]]["sides"].items():
            spread_of.setdefault(key, []).append(record["sigma"])
    floor = {key: SIGMAS * SIGMA_BOUND * statistics.median(values)
             for key, values in spread_of.items()}

    def survives(index):
        return bool(floor) and all(value >= floor[key]
                                   for key, value in least_sides(index).items())

    cheap = sorted((index for index in nominal if index not in widest and survives(index)),
                   key=lambda index: (estimate(cell, sizings[index], table[index]), index))
    cheap = cheap[:MC_LIMIT - len(widest)]
    sample(cheap, SEEDS[:1])
    sampled = widest + cheap
    sample([index for index in sampled if keeps(seeded[index][SEEDS[0]])], SEEDS[1:])
    spreads = {index: (least_over_seeds(runs) if len(runs) == len(SEEDS) else runs[SEEDS[0]])
               for index, runs in seeded.items()}
    remaining = {index: allowance(spreads[index]) for index in sampled}
    passing = [index for index in sampled if len(seeded[index]) == len(SEEDS)
               and keeps(spreads[index])]
    say(f"{cell.key}: {len(passing)} of the {len(sampled)} sampled ({len(widest)} widest, "
        f"{len(cheap)} of least estimated product) keep every margin above {SIGMAS} sigma "
        f"of mismatch with no failing sample at all {len(SEEDS)} seeds")

    chains = {}
    cpu["chain"] = 0.0
    if cell.name == FAT.name:
        def chain_task(condition, part, number):
            folder = folder_for("chain", cell.tag, condition.name, number)
            records, seconds = chain(cell, [sizings[index] for index in part], condition, folder)
            return condition, part, records, seconds

        tasks = [lambda c=c, p=p, n=n: chain_task(c, p, n)
                 for c in conditions_ for n, p in enumerate(chunks(passing, CHAIN_CHUNK))]
        for condition, part, records, seconds in parallel(tasks, jobs, f"chain {cell.key}"):
            cpu["chain"] += seconds
            for index, record in zip(part, records):
                chains.setdefault(index, {})[condition.name] = record
        implementable = [index for index in passing
                         if all(record["holds"] for record in chains[index].values())]
        say(f"{cell.key}: {len(implementable)} also hold the six-cell carry chain everywhere")
    else:
        implementable = list(passing)

    timing = {}
    cpu["transient"] = 0.0

    def tran_task(corner, part, number):
        folder = folder_for("transient", cell.tag, corner, number)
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
    for corner, part, records, seconds in parallel(tasks, jobs, f"transient {cell.key}"):
        cpu["transient"] += seconds
        for index, record in zip(part, records):
            timing.setdefault(index, {})[corner] = record

    candidates = []
    for index in implementable:
        delays = [timing[index][corner]["worst_delay"] for corner in TIMED]
        if None in delays:
            continue
        candidates.append(candidate(index, table[index]["tt_1p20V_25C"]["current_mean"],
                                    max(delays), columns(cell, sizings[index])["sites_at_least"]))
    candidates.sort(key=lambda item: (item["product"], item["index"]))
    front = pareto(candidates)

    if candidates:
        chosen = candidates[0]["index"]
        status = "implementable"
    else:
        # Nothing passes: keep the sizing that comes closest, for the open row.
        chosen = closest
        status = "not implementable"
    say(f"{cell.key}: chosen {label(sizings[chosen])} ({status})")

    return {
        "cell": cell, "sizings": sizings, "table": table, "survivors": survivors,
        "nominal": nominal, "sampled": sampled, "widest": widest, "cheap": cheap,
        "floor": floor, "spreads": spreads, "remaining": remaining,
        "passing": passing, "chains": chains, "implementable": implementable,
        "timing": timing, "candidates": candidates, "front": front, "chosen": chosen,
        "status": status, "cpu": cpu,
    }


def estimate(cell, sizing, evaluations):
    """Mean static current at tt times the gate-column width, the product before any delay."""
    return evaluations["tt_1p20V_25C"]["current_mean"] * columns(cell, sizing)["sites_at_least"]


def candidate(index, current, delay, sites):
    """One implementable sizing with the product that the choice minimises."""
    return {"index": index, "current": current, "delay": delay, "sites": sites,
            "product": current * delay * sites}


AXES = ("current", "delay", "sites")


def pareto(candidates):
    """Candidates that no other beats on current, delay and sites at once, by product.

    The least product is on it, since a candidate that beats another on every
    axis has the smaller product.
    """
    def beaten(item, other):
        return (all(other[axis] <= item[axis] for axis in AXES)
                and any(other[axis] < item[axis] for axis in AXES))

    front = [item for item in candidates
             if not any(beaten(item, other) for other in candidates)]
    return sorted(front, key=lambda item: (item["product"], item["index"]))


def choose(results):
    """The least product over the implementable sizings of the variants of one cell.

    With none, the variant's sizing that keeps the most margin after mismatch
    stands, marked as not implementable. Returns (result, index, status).
    """
    found = [(item["product"], result["cell"].key, item["index"], result)
             for result in results for item in result["candidates"]]
    if found:
        _, _, index, result = min(found, key=lambda entry: entry[:3])
        return result, index, "implementable"

    # A sizing sampled for mismatch ranks ahead of one that was not, whose
    # nominal margin is no figure after mismatch.
    def closeness(result):
        index = result["chosen"]
        if index in result["remaining"]:
            return 1, min(result["remaining"][index].values())
        return 0, min(evaluation["worst"] for evaluation in result["table"][index].values())

    result = max(results, key=lambda result: (*closeness(result), result["cell"].key))
    return result, result["chosen"], "not implementable"


def reference_rows(cell, jobs):
    """Comparison rows of the cell's references: currents at typ, delays and size."""
    rows = []
    for reference in REFERENCES[cell.name]:
        tasks = [lambda c=c: (c, transients(cell, c, 1,
                                            folder_for("reference", cell.name, reference, c),
                                            reference=reference)) for c in TIMED]
        timing = {corner: records[0]
                  for corner, (records, _, _) in parallel(tasks, jobs, f"reference {reference}")}
        currents = reference_dc(cell, TIMED[0], folder_for("reference_dc", cell.name, reference),
                                reference)
        gate, sites = reference_size(cell, reference)
        rows.append(comparison_row(reference, currents, timing, gate, sites))
    return rows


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


STUDIED = (FAT, FAT_STACK, FAT_EXTRA, CLA2T)
VARIANTS = {"muthra_fat_1": (FAT_STACK, FAT_EXTRA), "muthra_cla2t_1": (CLA2T,)}


def run(jobs):
    report = {"generated": "muthra/study (make study)",
              "conditions": [condition.name for condition in conditions()],
              "samples": SAMPLES, "sigmas": SIGMAS, "seeds": list(SEEDS), "cells": {},
              "choice": {}, "comparison": {}}
    cpu = {}
    wall = {}
    begin = time.monotonic()

    bound = [_rounded(row) for row in bound_study(jobs)]
    report["bound"] = bound
    report["bound_value"] = bound_value(bound)
    say(f"bound: largest min(T - 1, sum(w) - T + 1) with margin after {SIGMAS} sigma: "
        f"{report['bound_value']}")
    wall["bound"] = time.monotonic() - begin

    results = {}
    for cell in STUDIED:
        start = time.monotonic()
        result = study_cell(cell, jobs)
        results[cell.key] = result
        cpu[cell.key] = result["cpu"]
        sizing = result["sizings"][result["chosen"]]
        record = cell_report(result, stack_gain(cell, sizing, jobs))
        if cell.start:
            condition = condition_named(record["worst_condition"])
            nodes, seconds = disturbance(cell, sizing, condition, kit_load(TIMED[0]),
                                         folder_for("disturbance", cell.tag), jobs)
            cpu[cell.key]["disturbance"] = seconds
            record["disturbance"] = {"condition": condition.name,
                                     "nodes": {net: _rounded(value)
                                               for net, value in nodes.items()}}
        report["cells"][cell.key] = record
        wall[cell.key] = time.monotonic() - start

    for name, variants in VARIANTS.items():
        result, index, status = choose([results[cell.key] for cell in variants])
        cell, sizing = result["cell"], result["sizings"][index]
        item = next((item for item in result["candidates"] if item["index"] == index), None)
        report["choice"][name] = {"key": cell.key, "variant": cell.variant, "status": status,
                                  "sizing": sizing,
                                  "product": None if item is None else _round(item["product"])}
        write_sizing(cell, sizing, BUILT[name], status)
        rows = [comparison_row(cell.key, result["table"][index]["tt_1p20V_25C"]["currents"],
                               result["timing"][index], columns(cell, sizing))]
        if name == FAT.name:
            plain = results[FAT.key]
            rows.append(comparison_row(FAT.key,
                                       plain["table"][plain["chosen"]]["tt_1p20V_25C"]["currents"],
                                       plain["timing"][plain["chosen"]],
                                       columns(FAT, plain["sizings"][plain["chosen"]])))
            slope = slope_point(cell, sizing, folder_for("slope"))
            report["slope"] = {"cell": cell.key, **{
                key: (round(value, 5) if isinstance(value, float) else value)
                for key, value in slope.items()}}
            report["n1_fed"] = [_rounded(row) for row in
                                n1_fed(plain["sizings"][plain["chosen"]], jobs)]
        report["comparison"][name] = rows + reference_rows(cell, jobs)

    wall["total"] = time.monotonic() - begin
    text = json.dumps(report, indent=1, sort_keys=True, allow_nan=False) + "\n"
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
        try:
            written = tables(committed)
        except (KeyError, TypeError, ValueError, IndexError) as error:
            faults.append(f"the committed report gives no tables: {type(error).__name__} {error}")
        else:
            if COMMITTED["tables"].read_text() != written:
                faults.append(f"{COMMITTED['tables'].relative_to(ROOT)} "
                              f"is not the committed report's")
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

