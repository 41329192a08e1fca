# ------------------------------------------------------------------------------
# muthra/study/report.py   report records, sizing files and tables
# ------------------------------------------------------------------------------

import json
import math
import statistics

from muthra.study.dc import SIGMA_BOUND, budget_rows, worst_condition
from muthra.study.decks import CORNERS, SIGMAS, TIMED, columns, condition_named, devices


# ------------------------------------------------------------------------------
# Report records
# ------------------------------------------------------------------------------

HEADROOM = 1.10


def _round(value, digits=4):
    return float(f"{value:.{digits}g}") if value else 0.0


def _volts(value):
    return round(value, 5)


def power_limits(currents, supply_of):
    """Highest state current and mean static power over the plan's corners, with headroom."""
    highest = {corner: max(values.values()) for corner, values in currents.items()}
    mean_power = {corner: supply_of[corner] * statistics.fmean(values.values())
                  for corner, values in currents.items()}
    return {
        "current_max": {corner: _round(value) for corner, value in highest.items()},
        "power_mean": {corner: _round(value) for corner, value in mean_power.items()},
        "limit_current_max": _ceil(HEADROOM * max(highest.values()), 1e-5),
        "limit_power_mean": _ceil(HEADROOM * max(mean_power.values()), 1e-5),
        "headroom": HEADROOM,
    }


def _ceil(value, unit):
    return round(math.ceil(value / unit - 1e-9) * unit, 10)


def cell_report(result, stack, reference, reference_currents):
    cell = result["cell"]
    index = result["chosen"]
    sizing = result["sizings"][index]
    table = result["table"][index]
    supply_of = {corner: CORNERS[corner][1] for corner in CORNERS}

    margins = {name: {node: {side: _volts(record[side]) for side in ("high", "low", "gap")}
                      for node, record in evaluation["margins"].items()}
               for name, evaluation in table.items()}
    corners = {}
    for corner in CORNERS:
        evaluation = table[condition_named(corner).name]
        corners[corner] = {
            "levels": {state: {net: _volts(value) for net, value in values.items()}
                       for state, values in evaluation["levels"].items()},
            "switches": {node: {reader: _volts(value) for reader, value in readers.items()}
                         for node, readers in evaluation["switches"].items()},
            "currents": {state: _round(value) for state, value in evaluation["currents"].items()},
        }
    currents = {corner: table[condition_named(corner).name]["currents"] for corner in CORNERS}

    report = {
        "sweep": len(result["sizings"]),
        "survivors": len(result["survivors"]),
        "nominal": len(result["nominal"]),
        "sampled": len(result["sampled"]),
        "passing": len(result["passing"]),
        "implementable": len(result["implementable"]),
        "status": result["status"],
        "chosen": sizing,
        "margins": margins,
        "corners": corners,
        "worst_condition": worst_condition(table),
        "conditions": len(table),
        "power": power_limits(currents, supply_of),
        "stack": {"node": stack["node"],
                  "sides": {side: {key: _volts(value) for key, value in row.items()}
                            for side, row in stack["sides"].items()}},
        "reference": reference,
        "reference_current_mean": {corner: _round(statistics.fmean(values.values()))
                                   for corner, values in reference_currents.items()},
        "columns": columns(cell, sizing),
        "front": [{"sizing": result["sizings"][item["index"]], "current": _round(item["current"]),
                   "delay": _round(item["delay"]), "product": _round(item["product"])}
                  for item in result["front"]],
    }
    if index in result["spreads"]:
        spread = result["spreads"][index]
        report["mismatch"] = {
            "conditions": spread["conditions"], "samples": spread["samples"],
            "seed": spread["seed"], "failures": spread["failures"],
            "sides": {f"{node}.{side}": {key: (_volts(value) if isinstance(value, float) else value)
                                         for key, value in record.items()}
                      for (node, side), record in spread["sides"].items()},
        }
        report["budget"] = {node: {key: (_volts(value) if isinstance(value, float) else value)
                                   for key, value in row.items()}
                            for node, row in budget_rows(cell, table, spread).items()}
    if index in result["timing"]:
        report["timing"] = {corner: {"worst_delay": (None if record["worst_delay"] is None
                                                     else _round(record["worst_delay"])),
                                     "worst_arc": {key: (_round(value) if key == "delay" else value)
                                                   for key, value in record["worst_arc"].items()},
                                     "walk_current": _round(record["walk_current"])}
                            for corner, record in result["timing"][index].items()}
    if index in result["chains"]:
        report["chain"] = {corner: {"error": _volts(record["error"]), "holds": record["holds"],
                                    "levels": {str(point): [_volts(v) for v in values]
                                               for point, values in record["levels"].items()}}
                           for corner, record in result["chains"][index].items()}
    return report


# ------------------------------------------------------------------------------
# Sizing file
# ------------------------------------------------------------------------------

def write_sizing(cell, sizing, path, status):
    devices_ = devices(cell, sizing)
    record = {
        "cell": cell.name,
        "note": f"generated by muthra/study.py (make study); {status} sizing of the study",
        "l": 0.13,
        "study": sizing,
        "devices": {},
    }
    for name, values in devices_.items():
        entry = {"model": values[0], "w": round(values[1], 2)}
        if len(values) == 3:
            entry["l"] = round(values[2], 2)
        record["devices"][name] = entry
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=2) + "\n")


def list_table(header, rows, intro):
    lines = [intro, "", ".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n\n"


def mv(value):
    text = f"{value * 1000:.1f}"
    return "0.0" if text == "-0.0" else text


def ua(value):
    return f"{value * 1e6:.1f}" if abs(value) >= 1e-7 else f"{value * 1e6:.2g}"


def ps(value):
    return f"{value * 1e12:.0f}"


BUDGET_HEADER = ["side", "tt half gap (mV)", "less half spread (mV)", "less shift (mV)",
                 "nominal margin (mV)", "at", "binding pair", "less mean shift (mV)",
                 "sigma (mV)", f"less {SIGMAS} x {SIGMA_BOUND:g} sigma (mV)", "remaining (mV)"]


def budget_cells(row):
    return [row["side"], mv(row["half_gap_tt"]), mv(row["half_spread"]), mv(row["shift"]),
            mv(row["worst"]), row["condition"], row["pair"], mv(row["mean_shift"]),
            mv(row["sigma"]), mv(row["allowance"]), mv(row["remaining"])]


def tables(report):
    """The report's tables as reStructuredText, included by doc/implementability.rst."""
    out = [".. generated by muthra/study.py (make study) from study/report.json\n\n"]

    def title(text, mark="-"):
        out.append(f"{text}\n{mark * len(text)}\n\n")

    title("Bound of the generic element")
    rows = [[row["units"], f"{row['wn']:g}", f"{row['wp']:g}", f"{row['ratio']:g}"]
            + budget_cells(row) + [row["failures"]] for row in report["bound"]]
    out.append(list_table(
        ["min(T - 1, sum(w) - T + 1)", "unit (um)", "pull-up (um)", "inverter ratio"]
        + BUDGET_HEADER + ["failing samples"], rows,
        "The generic element's budget for each bound value is given in the table below."))
    out.append(f"Largest bound value for which it and every smaller one keep a positive "
               f"margin after mismatch: {report['bound_value']}.\n\n")

    slope = report["slope"]
    title("Square-law point")
    out.append(list_table(
        ["Vtn (V)", "Vtp (V)", "balance level (V)", "estimate (V)", "simulated (V)", "ratio",
         "balance width, estimate (um)", "balance width, simulated (um)", "ratio"],
        [[f"{slope['vtn']:.3f}", f"{slope['vtp']:.3f}", f"{slope['level']:.3f}",
          f"{slope['estimate']:.3f}", f"{slope['simulated']:.3f}", f"{slope['ratio']:.3f}",
          f"{slope['balance_width_estimate']:.3f}", f"{slope['balance_width']:.3f}",
          f"{slope['width_ratio']:.3f}"]],
        "The slope dVout/dalpha at alpha = 1 of the chosen carry element at tt is given in "
        "the table below."))

    for name, cell in sorted(report["cells"].items()):
        title(name, "~")
        out.append(f"Sweep: {cell['sweep']} sizings, {cell['survivors']} sound at the seven "
                   f"corners, {cell['nominal']} at all {len(report['conditions'])} conditions. "
                   f"Of the {cell['sampled']} with the widest margin, {cell['passing']} keep it "
                   f"after mismatch, and {cell['implementable']} are implementable. "
                   f"Chosen sizing "
                   f"({cell['status']}): "
                   + ", ".join(f"{key} = {value:g}" for key, value in cell["chosen"].items())
                   + f". With fingers no wider than those of sg13g2_inv_1 it takes "
                   f"{cell['columns']['nmos']} nMOS and {cell['columns']['pmos']} pMOS gate "
                   f"columns, so at least {cell['columns']['sites_at_least']} sites.\n\n")
        nodes = sorted(next(iter(cell["margins"].values())))
        rows = []
        for corner in CORNERS:
            margins = cell["margins"][condition_named(corner).name]
            rows.append([corner] + [mv(margins[node][side]) for node in nodes
                                    for side in ("high", "low")])
        worst = cell["worst_condition"]
        rows.append([f"worst of {cell['conditions']} conditions ({worst})"]
                    + [mv(cell["margins"][worst][node][side])
                       for node in nodes for side in ("high", "low")])
        out.append(list_table(
            ["Corner"] + [f"{node} {side} (mV)" for node in nodes for side in ("high", "low")],
            rows, "The margins of the chosen sizing are given in the table below."))

        if "budget" in cell:
            rows = [[node] + budget_cells(row) for node, row in cell["budget"].items()]
            out.append(list_table(
                ["Node"] + BUDGET_HEADER, rows,
                f"The budget of each node is given in the table below, from "
                f"{cell['mismatch']['samples']} mismatch samples at each side's worst "
                f"condition (seed {cell['mismatch']['seed']}, "
                f"{cell['mismatch']['failures']} failing samples)."))

        states = sorted(next(iter(cell["corners"].values()))["currents"])
        rows = [[corner] + [ua(cell["corners"][corner]["currents"][state]) for state in states]
                + [f"{cell['power']['power_mean'][corner] * 1e6:.1f}"] for corner in CORNERS]
        out.append(list_table(
            ["Corner"] + [f"{state} (uA)" for state in states] + ["mean power (uW)"], rows,
            "The supply current of every input state is given in the table below."))
        power = cell["power"]
        out.append(list_table(
            ["Row", "Limit"],
            [["highest state current", f"{power['limit_current_max'] * 1e6:.0f} uA"],
             ["mean static power", f"{power['limit_power_mean'] * 1e6:.0f} uW"]],
            f"The power limits, the worst of the seven corners times {power['headroom']:g} "
            f"rounded up, are given in the table below."))

        stack = cell["stack"]
        out.append(list_table(
            ["Side", "with stack (mV)", "stack cut (mV)", "gain (mV)"],
            [[side, mv(row["with"]), mv(row["cut"]), mv(row["gain"])]
             for side, row in stack["sides"].items()],
            f"The least margin of node {stack['node']} over all conditions, with the "
            f"noise-suppression stack and with it cut, is given in the table below."))

        if "timing" in cell:
            rows = []
            def arc(record):
                if record["worst_delay"] is None:
                    return "does not settle", record["worst_arc"]["error"]
                found = record["worst_arc"]
                return ps(record["worst_delay"]), f"{found['from']} to {found['to']} {found['edge']}"

            for corner in TIMED:
                own, kit = cell["timing"][corner], cell["reference"][corner]
                rows.append([corner, *arc(own), ua(own["walk_current"]),
                             *arc(kit), ua(kit["walk_current"])])
            out.append(list_table(
                ["Corner", "worst delay (ps)", "arc", "walk current (uA)",
                 "kit-built delay (ps)", "kit-built arc", "kit-built walk current (uA)"], rows,
                "The worst delay and the mean current over the input walk, beside the "
                "kit-built function, are given in the table below."))
            rows = [[", ".join(f"{key} = {value:g}" for key, value in item["sizing"].items()),
                     ua(item["current"]), ps(item["delay"]), f"{item['product'] * 1e15:.1f}"]
                    for item in cell["front"]]
            kit_current = cell["reference_current_mean"]["typ_1p20V_25C"]
            kit_delay = max(cell["reference"][corner]["worst_delay"] for corner in TIMED)
            rows.append(["kit-built", f"{kit_current * 1e6:.4f}", ps(kit_delay),
                         f"{kit_current * kit_delay * 1e15:.4f}"])
            out.append(list_table(
                ["Sizing", "mean static current at tt (uA)", "worst delay (ps)",
                 "product (fA s)"], rows,
                "The front of mean static current against worst delay is given in the table "
                "below."))

        if "chain" in cell:
            names = [condition_named(corner).name for corner in CORNERS]
            worst = max(cell["chain"], key=lambda name: (cell["chain"][name]["error"], name))
            rows = [[name, mv(cell["chain"][name]["error"]),
                     "yes" if cell["chain"][name]["holds"] else "no"]
                    for name in names + ([worst] if worst not in names else [])]
            out.append(list_table(
                ["Corner", "largest CO error (mV)", "holds"], rows,
                "The six-cell carry chain of the chosen sizing is given in the table below."))

    title("Sum element fed from N1")
    rows = [[f"{row['wpw']:g}", mv(row["sum_gap_tt"]), mv(row["sum_worst"]),
             mv(row["sum_worst_low"]), ", ".join(row["wrong_tt"]) or "none"]
            for row in report["n1_fed"]]
    out.append(list_table(
        ["weight 2 (um)", "N2 gap at tt (mV)", "least N2 high margin (mV)",
         "least N2 low margin (mV)", "S wrong at tt"], rows,
        "The variant with the weight-2 gate on N1 is given in the table below."))
    return "".join(out)


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def differences(left, right, tolerance, path=""):
    """Paths where two reports differ; numbers within a relative tolerance agree."""
    if isinstance(left, dict) and isinstance(right, dict):
        found = []
        for key in sorted(set(left) | set(right)):
            if key not in left or key not in right:
                found.append(f"{path}/{key} only on one side")
            else:
                found += differences(left[key], right[key], tolerance, f"{path}/{key}")
        return found
    if isinstance(left, list) and isinstance(right, list):
        if len(left) != len(right):
            return [f"{path} length {len(left)} against {len(right)}"]
        found = []
        for index, (a, b) in enumerate(zip(left, right)):
            found += differences(a, b, tolerance, f"{path}[{index}]")
        return found
    numbers = (int, float)
    if isinstance(left, numbers) and isinstance(right, numbers) \
            and not isinstance(left, bool) and not isinstance(right, bool):
        # Volt figures near zero get an absolute floor of 10 uV.
        floor = VOLT_FLOOR if any(part in path for part in VOLT_PARTS) else 0.0
        if abs(left - right) > tolerance * max(abs(left), abs(right)) + floor:
            return [f"{path}: {left} against {right}"]
        return []
    return [] if left == right else [f"{path}: {left!r} against {right!r}"]


VOLT_FLOOR = 1e-5
VOLT_PARTS = ("/margins", "/levels", "/switches", "/chain", "/budget", "/bound", "/n1_fed",
              "/mismatch", "/stack")
