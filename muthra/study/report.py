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


def _rounded(value):
    """A record with every float in it rounded as a volt figure."""
    if isinstance(value, dict):
        return {key: _rounded(item) for key, item in value.items()}
    return _volts(value) if isinstance(value, float) else value


def timing_record(record):
    return {"worst_delay": None if record["worst_delay"] is None else _round(record["worst_delay"]),
            "worst_arc": {key: (_round(value) if key == "delay" else value)
                          for key, value in record["worst_arc"].items()},
            "walk_current": _round(record["walk_current"])}


def cell_report(result, stacks):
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
    worst = worst_condition(table)

    report = {
        "sweep": len(result["sizings"]),
        "survivors": len(result["survivors"]),
        "nominal": len(result["nominal"]),
        "sampled": len(result["sampled"]),
        "widest": len(result["widest"]),
        "cheap": len(result["cheap"]),
        "floor": {f"{node}.{side}": _volts(value)
                  for (node, side), value in result["floor"].items()},
        "passing": len(result["passing"]),
        "implementable": len(result["implementable"]),
        "status": result["status"],
        "chosen": sizing,
        "margins": margins,
        "corners": corners,
        "worst_condition": worst,
        "conditions": len(table),
        "power": power_limits(currents, supply_of),
        "stacks": {switch: {"node": record["node"], "function": cell.cuts[switch][1],
                            "sides": {side: _rounded(row) for side, row in record["sides"].items()}}
                   for switch, record in stacks.items()},
        "columns": columns(cell, sizing),
        "front": [{"sizing": result["sizings"][item["index"]], "current": _round(item["current"]),
                   "delay": _round(item["delay"]), "sites": item["sites"],
                   "product": _round(item["product"])}
                  for item in result["front"]],
    }
    inner = [net for net in cell.recorded if net in (cell.start or {})]
    if inner:
        report["inner"] = {name: {state: {net: _volts(table[name]["levels"][state][net])
                                          for net in inner} for state in cell.states()}
                           for name in sorted({"tt_1p20V_25C", worst})}
    if index in result["spreads"]:
        spread = result["spreads"][index]
        report["mismatch"] = {
            "conditions": spread["conditions"], "samples": spread["samples"],
            "seeds": spread["seeds"], "failures": spread["failures"],
            "sides": {f"{node}.{side}": _rounded(record)
                      for (node, side), record in spread["sides"].items()},
        }
        report["budget"] = {node: _rounded(row)
                            for node, row in budget_rows(cell, table, spread).items()}
    if index in result["timing"]:
        report["timing"] = {corner: timing_record(record)
                            for corner, record in result["timing"][index].items()}
    if index in result["chains"]:
        report["chain"] = {corner: {"error": _volts(record["error"]), "holds": record["holds"],
                                    "levels": {str(point): [_volts(v) for v in values]
                                               for point, values in record["levels"].items()}}
                           for corner, record in result["chains"][index].items()}
    return report


def comparison_row(label, currents, timing, gate_columns, sites=None):
    """One row of a library cell's comparison: currents at typ, delays, columns."""
    typical = list(currents.values())
    return {"label": label,
            "current_mean": _round(statistics.fmean(typical)),
            "current_max": _round(max(typical)),
            "timing": {corner: timing_record(record) for corner, record in timing.items()},
            "columns": gate_columns, "sites": sites}


# ------------------------------------------------------------------------------
# Sizing file
# ------------------------------------------------------------------------------

def write_sizing(cell, sizing, path, status):
    devices_ = devices(cell, sizing)
    variant = f", variant {cell.variant}" if cell.variant else ""
    record = {
        "cell": cell.name,
        "note": f"generated by muthra/study (make study); {status} sizing of the study{variant}",
        "l": 0.13,
        "study": sizing,
        "devices": {},
    }
    if cell.variant:
        record["variant"] = cell.variant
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


def sizing_text(sizing):
    return ", ".join(f"{key} = {value:g}" for key, value in sizing.items())


def arc_text(record):
    if record["worst_delay"] is None:
        return "does not settle"
    found = record["worst_arc"]
    return f"{ps(record['worst_delay'])} ({found['from']} to {found['to']} {found['edge']})"


def floor_text(floor):
    if not floor:
        return "a margin on every side that the median sigma of the first pool leaves (none)"
    least = ", ".join(f"{side} {mv(value)}" for side, value in sorted(floor.items()))
    return (f"at least 5 x 1.28 times the median sigma of the first pool on every side "
            f"({least} mV)")


def move_text(record):
    return f"{mv(record['move'])} ({record['pair'] or 'none'}, {record['pairs']} pairs)"


def cell_tables(out, cell, conditions_):
    corners = list(CORNERS)
    out.append(f"Sweep: {cell['sweep']} sizings, {cell['survivors']} sound at the "
               f"{len(corners)} corners, {cell['nominal']} at all {conditions_} conditions. "
               f"{cell['sampled']} are sampled for mismatch, the {cell['widest']} with the widest "
               f"margin and {cell['cheap']} with the least estimated product among those with "
               f"{floor_text(cell['floor'])}. {cell['passing']} keep margin after mismatch at "
               f"every seed, and {cell['implementable']} are implementable. "
               f"Sizing of the variant ({cell['status']}): {sizing_text(cell['chosen'])}. "
               f"With fingers no wider than those of sg13g2_inv_1 it takes "
               f"{cell['columns']['nmos']} nMOS and {cell['columns']['pmos']} pMOS gate "
               f"columns, so at least {cell['columns']['sites_at_least']} sites.\n\n")
    nodes = sorted(next(iter(cell["margins"].values())))
    rows = []
    for corner in corners:
        margins = cell["margins"][condition_named(corner).name]
        rows.append([corner] + [mv(margins[node][side]) for node in nodes
                                for side in ("high", "low")])
    worst = cell["worst_condition"]
    rows.append([f"worst of {cell['conditions']} conditions ({worst})"]
                + [mv(cell["margins"][worst][node][side])
                   for node in nodes for side in ("high", "low")])
    out.append(list_table(
        ["Corner"] + [f"{node} {side} (mV)" for node in nodes for side in ("high", "low")],
        rows, "The margins of the sizing are given in the table below."))

    if "budget" in cell:
        mismatch = cell["mismatch"]
        seeds = ", ".join(str(seed) for seed in mismatch["seeds"])
        rows = [[node] + budget_cells(row)
                + [str(mismatch["sides"][f"{node}.{row['side']}"].get("seed", seeds))]
                for node, row in cell["budget"].items()]
        out.append(list_table(
            ["Node"] + BUDGET_HEADER + ["seed"], rows,
            f"The budget of each node is given in the table below, from {mismatch['samples']} "
            f"mismatch samples at each side's worst condition and the seed that leaves the "
            f"least (seeds {seeds}, {mismatch['failures']} failing samples in all)."))

    states = sorted(next(iter(cell["corners"].values()))["currents"])
    rows = [[corner] + [ua(cell["corners"][corner]["currents"][state]) for state in states]
            + [f"{cell['power']['power_mean'][corner] * 1e6:.1f}"] for corner in corners]
    out.append(list_table(
        ["Corner"] + [f"{state} (uA)" for state in states] + ["mean power (uW)"], rows,
        "The supply current of every input state is given in the table below."))
    power = cell["power"]
    out.append(list_table(
        ["Row", "Limit"],
        [["highest state current", f"{power['limit_current_max'] * 1e6:.0f} uA"],
         ["mean static power", f"{power['limit_power_mean'] * 1e6:.0f} uW"]],
        f"The power limits, the worst of the {len(corners)} corners times "
        f"{power['headroom']:g} rounded up, are given in the table below."))

    rows = [[record["function"], record["node"], side, mv(row["with"]), row["with_at"],
             mv(row["cut"]), row["cut_at"], mv(row["gain"])]
            for switch, record in cell["stacks"].items() for side, row in record["sides"].items()]
    out.append(list_table(
        ["Stack", "node", "side", "with it (mV)", "at", "cut (mV)", "at", "gain (mV)"], rows,
        "The least margin of each stack's node over all conditions, with the stack and with "
        "it alone cut, is given in the table below."))

    if "inner" in cell:
        names = sorted(cell["inner"])
        inner = sorted(next(iter(cell["inner"][names[0]].values())))
        rows = [[state] + [f"{cell['inner'][name][state][net]:.3f}"
                           for name in names for net in inner] for state in states]
        out.append(list_table(
            ["State"] + [f"{net} at {name} (V)" for name in names for net in inner], rows,
            "The DC level of each inner node of the pull-up stacks is given in the table "
            "below. Where its devices are all off, the level is set by leakage."))

    if "disturbance" in cell:
        rows = []
        records = cell["disturbance"]["nodes"]
        outputs = [net for net in next(iter(records.values()))["moves"]
                   if net not in ("n1", "n2")]
        for inner, record in records.items():
            moves = record["moves"]
            rows.append([inner, record["serves"], record["pairs"],
                         f"{record['highest_start']:.3f}"]
                        + [move_text(moves[net]) for net in [record["serves"]] + outputs]
                        + [move_text(record["kept"])])
        out.append(list_table(
            ["Inner node", "serves", "pairs", "highest level before (V)",
             "move of the served node (mV)"]
            + [f"move of {net.upper()} (mV)" for net in outputs]
            + ["move of the served node, hazards included (mV)"], rows,
            f"The moves when a floated inner node is joined, at "
            f"{cell['disturbance']['condition']}, are given in the table below. Each is the "
            f"largest over the pairs in which that net keeps its value in every state between "
            f"the two (hazard-free), with the pair and the number of such pairs. The last "
            f"column takes every pair in which the served node keeps its value."))

    if "timing" in cell:
        rows = [[corner, arc_text(cell["timing"][corner]),
                 ua(cell["timing"][corner]["walk_current"])] for corner in TIMED]
        out.append(list_table(
            ["Corner", "worst delay (ps)", "mean current over the walk (uA)"], rows,
            "The worst delay of the sizing over the input walk is given in the table below."))
    if cell["front"]:
        rows = [[sizing_text(item["sizing"]), ua(item["current"]), ps(item["delay"]),
                 item["sites"], f"{item['product'] * 1e15:.1f}"] for item in cell["front"]]
        out.append(list_table(
            ["Sizing", "mean static current at tt (uA)", "worst delay (ps)", "sites at least",
             "product (fA s)"], rows,
            "The implementable sizings that no other beats on current, delay and sites at "
            "once are given in the table below, with the product that the choice minimises."))

    if "chain" in cell:
        names = [condition_named(corner).name for corner in corners]
        worst = max(cell["chain"], key=lambda name: (cell["chain"][name]["error"], name))
        rows = [[name, mv(cell["chain"][name]["error"]),
                 "yes" if cell["chain"][name]["holds"] else "no"]
                for name in names + ([worst] if worst not in names else [])]
        out.append(list_table(
            ["Corner", "largest CO error (mV)", "holds"], rows,
            "The six-cell carry chain of the sizing is given in the table below."))


def tables(report):
    """The report's tables as reStructuredText, included by doc/implementability.rst."""
    out = [".. generated by muthra/study (make study) from study/report.json\n\n"]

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
        ["pull-up MPA (um)", "Vtn (V)", "Vtp (V)", "balance level (V)", "estimate (V)",
         "simulated (V)", "ratio", "balance width, estimate (um)",
         "balance width, simulated (um)", "ratio"],
        [[f"{slope['pull_up_width']:g}", f"{slope['vtn']:.3f}", f"{slope['vtp']:.3f}",
          f"{slope['level']:.3f}", f"{slope['estimate']:.3f}", f"{slope['simulated']:.3f}",
          f"{slope['ratio']:.3f}",
          f"{slope['balance_width_estimate']:.3f}", f"{slope['balance_width']:.3f}",
          f"{slope['width_ratio']:.3f}"]],
        f"The slope dVout/dalpha at alpha = 1 of the carry element of the chosen "
        f"{slope['cell']} at tt is given in the table below, with MPA at "
        f"{slope['scale']} times its width so that the pull-down it balances is "
        f"no narrower than the sweeps' least unit width."))

    for name, choice in sorted(report["choice"].items()):
        title(f"{name}, choice and comparison")
        out.append(f"Chosen ({choice['status']}): {choice['key']}, "
                   f"{sizing_text(choice['sizing'])}.\n\n")
        rows = []
        for row in report["comparison"][name]:
            columns_ = row["columns"]
            rows.append([row["label"], ua(row["current_mean"]), ua(row["current_max"])]
                        + [arc_text(row["timing"][corner]) for corner in TIMED]
                        + [f"{columns_['nmos']} / {columns_['pmos']}",
                           "" if row["sites"] is None else row["sites"]])
        out.append(list_table(
            ["Function", "mean current at typ (uA)", "highest state current at typ (uA)"]
            + [f"worst delay at {corner} (ps)" for corner in TIMED]
            + ["gate columns, nMOS / pMOS", "drawn width (sites)"], rows,
            "The chosen sizing beside the other ways of building the function is given in the "
            "table below."))

    for name, cell in sorted(report["cells"].items()):
        title(name, "~")
        cell_tables(out, cell, len(report["conditions"]))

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
              "/mismatch", "/stack", "/inner", "/disturbance")
