# ------------------------------------------------------------------------------
# muthra/study/dc.py   DC evaluation, mismatch, chain and bound
# ------------------------------------------------------------------------------

import math
import shutil
import statistics
from pathlib import Path

from muthra import spice
from muthra.margin import MarginError, node_margin, worst
from muthra.study.decks import (
    BENCH, BETA, BREAK, CHAIN, CHUNK, CORNERS, FAT, FAT_N1_FED, N1_FED, N1_FED_WEIGHT, OUT,
    SAMPLES, SEED, SEEDS, SIGMAS, STEPS, SWITCH_FILE, StudyError, _net, chain_deck, condition_named,
    conditions, corner_conditions, crossing, dc_deck, devices, parameters, r10, read_wrdata,
    without)


# ------------------------------------------------------------------------------
# DC reading
# ------------------------------------------------------------------------------

def switching_points(cell, columns, count, supply):
    """Input level at which each reader's output equals its input, per instance."""
    start = (len(cell.states()) - 1) * STEPS + BREAK
    sweep = columns.get("v-sweep")
    if sweep is None:
        raise StudyError("switching-point sweep without its sweep column")
    first = next((i for i, value in enumerate(sweep) if value >= start - 1e-9), None)
    if first is None:
        raise StudyError("switching-point sweep never reaches the break")
    forced = columns["v(frc)"][first:]
    points = {}
    for index in range(1, count + 1):
        for node, readers in cell.readers.items():
            for reader, out in readers.items():
                name = f"v({_net(cell, index, out)})"
                if name not in columns:
                    raise StudyError(f"switching-point sweep lacks {name}")
                output = columns[name][first:]
                difference = [o - f for o, f in zip(output, forced)]
                moment = crossing(forced, difference, 0.0, forced[0], forced[-1], False)
                if moment is None:
                    raise StudyError(f"reader {reader} of instance {index} does not switch "
                                     f"between {forced[0]:.3f} and {forced[-1]:.3f} V")
                points[f"vm_{index}_{reader}"] = moment
    return points


def read_dc(cell, figures, count):
    """Per-instance levels, currents and switching points from parsed figures."""
    results = []
    for index in range(1, count + 1):
        levels = {}
        currents = {}
        for state in cell.states():
            levels[state] = {}
            for net in cell.recorded + cell.outputs:
                levels[state][net] = _figure(figures, f"x{index}_{state}_{net}")
            currents[state] = _figure(figures, f"x{index}_{state}_i")
        switches = {}
        for node, readers in cell.readers.items():
            switches[node] = {reader: _figure(figures, f"vm_{index}_{reader}")
                              for reader in readers}
        results.append({"levels": levels, "currents": currents, "switches": switches})
    return results


def _figure(figures, name):
    if name not in figures:
        raise StudyError(f"figure {name} missing from the run")
    value = figures[name]
    if not math.isfinite(value):
        raise StudyError(f"figure {name} is not finite")
    return value


def evaluate(cell, result, supply):
    """Margins of every threshold node, output levels and supply current."""
    states = cell.states()
    margins = {}
    for node in cell.nodes:
        levels = {state: result["levels"][state][node] for state in states}
        expected = {state: cell.expected(node, state) for state in states}
        margins[node] = node_margin(node, levels, expected, result["switches"][node], supply)

    outputs = {}
    for net in cell.outputs:
        ones = [result["levels"][state][net] for state in states if cell.expected(net, state)]
        zeros = [result["levels"][state][net] for state in states if not cell.expected(net, state)]
        outputs[net] = {"lowest_one": min(ones), "highest_zero": max(zeros)}

    currents = [result["currents"][state] for state in states]
    return {
        "margins": {node: _margin_record(margin) for node, margin in margins.items()},
        "worst": worst(margins.values()),
        "outputs": outputs,
        "current_mean": statistics.fmean(currents),
        "current_max": max(currents),
        "currents": dict(result["currents"]),
        "levels": {state: dict(values) for state, values in result["levels"].items()},
        "switches": result["switches"],
    }


def _margin_record(margin):
    return {
        "high": margin.high, "low": margin.low, "gap": margin.gap,
        "lowest_one": list(margin.lowest_one), "highest_zero": list(margin.highest_zero),
        "switch_high": list(margin.switch_high), "switch_low": list(margin.switch_low),
    }


# ------------------------------------------------------------------------------
# Running
# ------------------------------------------------------------------------------

def folder_for(*parts):
    return OUT.joinpath("runs", *[str(part) for part in parts])


def run_dc(cell, condition, instances, folder, seed=None, include=BENCH):
    deck, expect = dc_deck(cell, condition, instances, seed, include)
    files = [BENCH] if Path(include) == BENCH else [BENCH, include]
    shutil.rmtree(folder, ignore_errors=True)
    result = spice.run(deck, folder, expect=expect, files=files, analyses=1)
    columns = read_wrdata(Path(folder) / SWITCH_FILE)
    figures = dict(result.figures)
    figures.update(switching_points(cell, columns, len(instances), condition.supply))
    return read_dc(cell, figures, len(instances)), result.cpu_seconds


parallel = spice.parallel


def chunks(items, size=CHUNK):
    return [items[start:start + size] for start in range(0, len(items), size)]


def dc_sweep(cell, sizings, conditions_, stage, jobs, cut=(), subckt=None, include=BENCH):
    """Nominal DC evaluation of every sizing at every condition.

    Returns {sizing index: {condition name: evaluation}} and the CPU seconds.
    """
    run_as = without(cell, cut)
    tasks = []
    for condition in conditions_:
        for number, part in enumerate(chunks(list(enumerate(sizings)))):
            tasks.append((condition, number, part))

    def work(task):
        condition, number, part = task
        instances = [(parameters(cell, sizing, cut=cut), subckt) for _, sizing in part]
        folder = folder_for(stage, cell.tag, condition.name, number)
        results, seconds = run_dc(run_as, condition, instances, folder, include=include)
        evaluations = {}
        for (index, _), result in zip(part, results):
            try:
                evaluations[index] = evaluate(run_as, result, condition.supply)
            except MarginError as error:
                raise StudyError(f"{cell.key} {condition.name} sizing {index}: {error}") from None
        return condition, evaluations, seconds

    table = {index: {} for index in range(len(sizings))}
    seconds = 0.0
    runs = parallel([lambda task=task: work(task) for task in tasks], jobs, f"{stage} {cell.key}")
    for condition, evaluations, cpu in runs:
        seconds += cpu
        for index, evaluation in evaluations.items():
            table[index][condition.name] = evaluation
    return table, seconds


def worst_condition(evaluations):
    return min(evaluations, key=lambda name: (evaluations[name]["worst"], name))


def sides(evaluation):
    """(node, side) -> margin of one evaluation."""
    return {(node, side): record[side]
            for node, record in evaluation["margins"].items() for side in ("high", "low")}


# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------

# 95 % upper bound on sigma from 30 samples: sqrt(29 / 17.708), the 5 % point
# of chi-square with 29 degrees of freedom.
SIGMA_BOUND = 1.28
RAIL = 0.1


def outputs_hold(cell, evaluation, supply):
    """Every output within RAIL of the supply of its rail in every state."""
    return all(record["lowest_one"] >= (1 - RAIL) * supply
               and record["highest_zero"] <= RAIL * supply
               for record in evaluation["outputs"].values())


def sound(cell, evaluation, supply):
    return evaluation["worst"] > 0 and outputs_hold(cell, evaluation, supply)


def pairs(cell, evaluation):
    """(node, side) -> {(state, reader): margin} of one evaluation."""
    result = {}
    for node, readers in cell.readers.items():
        high, low = {}, {}
        for state in cell.states():
            level = evaluation["levels"][state][node]
            for reader in readers:
                point = evaluation["switches"][node][reader]
                if cell.expected(node, state):
                    high[(state, reader)] = level - point
                else:
                    low[(state, reader)] = point - level
        result[(node, "high")] = high
        result[(node, "low")] = low
    return result


def mismatch(cell, sizing, evaluations, folder, samples=SAMPLES, cut=(), seed=SEED):
    """Mismatch allowance of one sizing, side by side.

    Each side of each node is sampled at the condition where its nominal
    margin is least. Every (state, reader) pair of that side keeps its own
    sample mean and sigma, and the side's remaining margin is the least of
    mean - SIGMAS x SIGMA_BOUND x sigma over its pairs.
    """
    run_as = without(cell, cut)
    keys = list(sides(next(iter(evaluations.values()))))
    where = {key: min(evaluations, key=lambda name: (sides(evaluations[name])[key], name))
             for key in keys}
    runs = {}
    seconds = 0.0
    for name in sorted(set(where.values())):
        condition = condition_named(name)
        instances = [(parameters(cell, sizing, cut=cut), None)] * samples
        results, cpu = run_dc(run_as, condition, instances, Path(folder) / name, seed=seed)
        seconds += cpu
        runs[name] = [evaluate(run_as, result, condition.supply) for result in results]

    failures = sum(1 for name, samples_ in runs.items() for evaluation in samples_
                   if not sound(cell, evaluation, condition_named(name).supply))
    record = {}
    for key in keys:
        name = where[key]
        nominal = pairs(cell, evaluations[name])[key]
        drawn = [pairs(cell, evaluation)[key] for evaluation in runs[name]]
        best = None
        for pair in nominal:
            values = [sample[pair] for sample in drawn]
            mean, sigma = statistics.fmean(values), statistics.stdev(values)
            remaining = mean - SIGMAS * SIGMA_BOUND * sigma
            if best is None or (remaining, pair) < (best["remaining"], tuple(best["pair"])):
                best = {"pair": list(pair), "nominal": nominal[pair], "mean": mean,
                        "sigma": sigma, "remaining": remaining, "condition": name}
        best["least"] = sides(evaluations[name])[key]
        record[key] = best
    return {"samples": samples, "seeds": [seed], "conditions": sorted(runs),
            "sides": record, "failures": failures}, seconds


SIDE_FIELDS = ("remaining", "sigma", "mean", "condition", "pair")


def _number(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value))


def least_over_seeds(spreads):
    """Side by side, the mismatch record of the seed that leaves the least margin.

    spreads: seed -> mismatch() record of one sizing, for exactly the seeds of
    SEEDS, each record naming its own seed. Failing samples are summed.
    """
    if set(spreads) != set(SEEDS):
        missing = sorted(set(SEEDS) - set(spreads))
        extra = sorted(set(spreads) - set(SEEDS))
        raise StudyError(f"mismatch runs at seeds {sorted(spreads)}: "
                         f"missing seed {missing or 'none'}, extra seed {extra or 'none'}")
    keys = samples = None
    for seed in SEEDS:
        spread = spreads[seed]
        try:
            found = set(spread["sides"])
            bad = [key for key, record in spread["sides"].items()
                   if any(field not in record for field in SIDE_FIELDS)
                   or not _number(record["remaining"]) or not _number(record["sigma"])]
            failures, count, named = spread["failures"], spread["samples"], spread["seeds"]
        except (KeyError, TypeError, AttributeError):
            raise StudyError(f"mismatch run at seed {seed} is garbled") from None
        if (bad or not found or not isinstance(failures, int) or isinstance(failures, bool)
                or failures < 0 or named != [seed]):
            raise StudyError(f"mismatch run at seed {seed} is garbled")
        if keys is not None and (found != keys or count != samples):
            raise StudyError(f"mismatch run at seed {seed} has other sides or samples "
                             f"than seed {SEEDS[0]}")
        keys, samples = found, count

    sides_ = {}
    for key in sorted(keys):
        seed = min(SEEDS, key=lambda seed: (spreads[seed]["sides"][key]["remaining"], seed))
        sides_[key] = dict(spreads[seed]["sides"][key], seed=seed)
    return {"samples": samples, "seeds": list(SEEDS),
            "conditions": sorted({name for spread in spreads.values()
                                  for name in spread["conditions"]}),
            "sides": sides_, "failures": sum(spread["failures"] for spread in spreads.values())}


def allowance(spread):
    """Remaining margin per side after mismatch."""
    return {key: record["remaining"] for key, record in spread["sides"].items()}


# ------------------------------------------------------------------------------
# Carry chain
# ------------------------------------------------------------------------------

def chain(cell, sizings, condition, folder):
    """CO levels along the chain with A = 0 and A = 1, and whether it holds.

    It holds when every stage's CO lies within 10 % of the supply of its rail.
    """
    deck, expect = chain_deck(cell, sizings, condition)
    shutil.rmtree(folder, ignore_errors=True)
    result = spice.run(deck, folder, expect=expect, files=[BENCH], analyses=1)
    records = []
    for number in range(1, len(sizings) + 1):
        levels = {point: [result.figures[f"c{number}_a{point}_{stage}"]
                          for stage in range(1, CHAIN + 1)] for point in (0, 1)}
        error = max(max(levels[0]), max(condition.supply - level for level in levels[1]))
        records.append({"levels": levels, "error": error,
                        "holds": error <= 0.1 * condition.supply})
    return records, result.cpu_seconds


# ------------------------------------------------------------------------------
# Square-law point
# ------------------------------------------------------------------------------

VDS_LINEAR = 0.05


def threshold_deck(condition, wn, wp):
    supply = condition.supply
    lines = [f"* threshold voltages {condition.name}",
             f".lib cornerMOSlv.lib mos_{condition.model}",
             f".temp {condition.temperature}",
             f"VDD vdd 0 {supply}", "VG g 0 0", f"BGP gp 0 v={supply}-v(g)",
             f"VDN dn 0 {VDS_LINEAR}", f"VDP dp 0 {supply - VDS_LINEAR}",
             f"XMN dn g 0 0 sg13_lv_nmos w={wn}u l=0.13u",
             f"XMP dp gp vdd vdd sg13_lv_pmos w={wp}u l=0.13u",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=7", f"dc VG 0 {supply} 0.005",
             "let idn = -i(VDN)", "let idp = i(VDP)",
             "wrdata vt.txt idn idp", "let done = 1", "print done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def extrapolated_threshold(gates, currents):
    """Linear-extrapolation threshold at the point of greatest transconductance."""
    slopes = [(currents[i + 1] - currents[i - 1]) / (gates[i + 1] - gates[i - 1])
              for i in range(1, len(gates) - 1)]
    best = max(range(len(slopes)), key=lambda i: slopes[i])
    gate, current, slope = gates[best + 1], currents[best + 1], slopes[best]
    if slope <= 0:
        raise StudyError("no rising transfer curve for the threshold voltage")
    return gate - current / slope - VDS_LINEAR / 2


def threshold_voltages(condition, wn, wp, folder):
    """Thresholds and linear-region betas per um of width at full gate drive."""
    shutil.rmtree(folder, ignore_errors=True)
    spice.run(threshold_deck(condition, wn, wp), folder, expect=["done"], analyses=1)
    columns = read_wrdata(Path(folder) / "vt.txt")
    gates = columns.get("v-sweep")
    if gates is None:
        raise StudyError("threshold sweep without its sweep column")
    vtn = extrapolated_threshold(gates, columns["idn"])
    vtp = extrapolated_threshold(gates, columns["idp"])
    supply = condition.supply

    def beta(current, threshold, width):
        return current / (width * ((supply - threshold) * VDS_LINEAR - VDS_LINEAR ** 2 / 2))

    return vtn, vtp, beta(columns["idn"][-1], vtn, wn), beta(columns["idp"][-1], vtp, wp)


def square_law(supply, vtn, vtp):
    """The paper's square-law balance at alpha = 1, with unequal thresholds.

    The paper keeps both devices in the linear region. With the kit's
    thresholds at 1.2 V the pull-down saturates before the balance, so each
    device takes the saturated current past its own overdrive. Returns the
    node level and dVout/dalpha there.
    """
    over_n, over_p = supply - vtn, supply - abs(vtp)
    if over_n <= 0 or over_p <= 0:
        raise StudyError(f"thresholds {vtn:.3f} and {vtp:.3f} V leave no overdrive")

    def pull_down(v):
        v = min(v, over_n)
        return over_n * v - v * v / 2

    def pull_up(v):
        u = min(supply - v, over_p)
        return over_p * u - u * u / 2

    def alpha(v):
        return pull_up(v) / pull_down(v)

    low, high = 1e-6, supply - 1e-6
    for _ in range(200):
        middle = (low + high) / 2
        if alpha(middle) > 1:
            low = middle
        else:
            high = middle
    level = (low + high) / 2
    step = 1e-5
    slope = (alpha(level + step) - alpha(level - step)) / (2 * step)
    if slope == 0:
        raise StudyError("both devices saturated at the balance: no finite slope")
    return level, 1 / slope


def balance_deck(condition, wp, widths):
    supply = condition.supply
    lines = [f"* balance {condition.name}",
             f".lib cornerMOSlv.lib mos_{condition.model}",
             f".temp {condition.temperature}",
             f"VDD vdd 0 {supply}"]
    for index, width in enumerate(widths, 1):
        lines += [f"XP{index} n{index} 0 vdd vdd sg13_lv_pmos w={wp}u l=0.13u",
                  f"XN{index} n{index} vdd 0 0 sg13_lv_nmos w={width:.6f}u l=0.13u"]
    lines += [".control", "set num_threads=1", "option numdgt=7", "op"]
    names = []
    for index in range(1, len(widths) + 1):
        lines.append(f"let out_{index} = v(n{index})")
        names.append(f"out_{index}")
    lines += ["print " + " ".join(names[start:start + 8]) for start in range(0, len(names), 8)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


# The least unit width that the sweeps draw. A pull-up so narrow that it
# balances a narrower pull-down is scaled up, so the comparison is made in
# the range of widths the cells use rather than at the kit's least width.
SLOPE_LEAST_WIDTH = 0.3
SLOPE_SCALES = 8


def wide_enough(balance_width):
    """Whether an estimated balance width reaches SLOPE_LEAST_WIDTH."""
    if not balance_width > 0:
        raise StudyError(f"balance width {balance_width} is not positive")
    return balance_width * (1 + 1e-9) >= SLOPE_LEAST_WIDTH


def slope_point(cell, sizing, folder, corner="typ_1p20V_25C", spread=0.02):
    """dVout/dalpha of the carry pull-up against one pull-down at alpha = 1.

    alpha is the nMOS width over the width that puts the node at the
    square-law balance level, so the simulated slope and the estimate refer
    to the same point. The pull-up MPA is taken at the least whole multiple
    of its width whose estimated balance width is SLOPE_LEAST_WIDTH or more;
    the multiple is returned as scale.
    """
    condition = condition_named(corner)
    parts = devices(cell, sizing)
    width, wn = parts["MPA"][1], parts["MNB"][1]
    # The betas are measured again at each multiple, since they change with width.
    for scale in range(1, SLOPE_SCALES + 1):
        wp = round(width * scale, 6)
        vtn, vtp, beta_n, beta_p = threshold_voltages(condition, wn, wp, Path(folder) / "vt")
        if wide_enough(wp * beta_p / beta_n):
            break
    else:
        raise StudyError(f"no multiple of MPA up to {SLOPE_SCALES} balances "
                         f"{SLOPE_LEAST_WIDTH} um")
    level, estimate = square_law(condition.supply, vtn, vtp)

    widths = [wp * 0.1 * 1.01 ** step for step in range(300)]
    deck, names = balance_deck(condition, wp, widths)
    shutil.rmtree(Path(folder) / "balance", ignore_errors=True)
    result = spice.run(deck, Path(folder) / "balance", expect=names, analyses=1)
    levels = [result.figures[name] for name in names]

    def width_at(target):
        for index in range(1, len(widths)):
            if levels[index - 1] >= target > levels[index]:
                fraction = (levels[index - 1] - target) / (levels[index - 1] - levels[index])
                return widths[index - 1] + fraction * (widths[index] - widths[index - 1])
        raise StudyError(f"no width puts the node at {target:.3f} V")

    def level_at(width):
        for index in range(1, len(widths)):
            if widths[index] >= width:
                fraction = (width - widths[index - 1]) / (widths[index] - widths[index - 1])
                return levels[index - 1] + fraction * (levels[index] - levels[index - 1])
        raise StudyError(f"width {width} outside the balance sweep")

    balance = width_at(level)
    simulated = (level_at(balance * (1 + spread)) - level_at(balance * (1 - spread))) / (2 * spread)
    # At alpha = 1 the pull-down's beta equals the pull-up's.
    width_estimate = wp * beta_p / beta_n
    return {"corner": corner, "scale": scale, "vtn": vtn, "vtp": vtp, "level": level,
            "beta_n": beta_n, "beta_p": beta_p, "pull_up_width": wp,
            "balance_width": balance, "balance_width_estimate": width_estimate,
            "width_ratio": balance / width_estimate,
            "estimate": estimate, "simulated": simulated, "ratio": simulated / estimate}


# ------------------------------------------------------------------------------
# Stack gain and the sum fed from N1
# ------------------------------------------------------------------------------

def stack_gain(cell, sizing, jobs):
    """Least margins of the chosen sizing over all conditions, with each stack cut in turn.

    Each least margin is given with the condition where it occurs.
    """
    def least(table, node, side):
        name = min(table, key=lambda name: (table[name]["margins"][node][side], name))
        return table[name]["margins"][node][side], name

    whole, _ = dc_sweep(cell, [sizing], conditions(), "stack", jobs)
    stacks = {}
    for switch, (node, _, _) in cell.cuts.items():
        table, _ = dc_sweep(cell, [sizing], conditions(), f"cut_{switch}", jobs, cut=(switch,))
        sides_ = {}
        for side in ("high", "low"):
            kept, kept_at = least(whole[0], node, side)
            cut, cut_at = least(table[0], node, side)
            sides_[side] = {"with": kept, "with_at": kept_at, "cut": cut, "cut_at": cut_at,
                            "gain": kept - cut}
        stacks[switch] = {"node": node, "sides": sides_}
    return stacks


def n1_fed(sizing, jobs):
    """The sum element fed from N1, over weight-2 widths, at the plan's corners."""
    sizings = [dict(sizing, wpw=width) for width in N1_FED_WEIGHT]
    table, _ = dc_sweep(FAT_N1_FED, sizings, corner_conditions(), "n1_fed", jobs,
                        include=N1_FED)
    rows = []
    for sizing_, evaluations in zip(sizings, table.values()):
        typical = evaluations["tt_1p20V_25C"]
        wrong = sorted(state for state in FAT.states()
                       if (typical["levels"][state]["s"] > CORNERS["typ_1p20V_25C"][1] / 2) != bool(
                           FAT.expected("s", state)))
        rows.append({
            "wpw": sizing_["wpw"],
            "sum_gap_tt": typical["margins"]["n2"]["gap"],
            "sum_worst": min(e["margins"]["n2"]["high"] for e in evaluations.values()),
            "sum_worst_low": min(e["margins"]["n2"]["low"] for e in evaluations.values()),
            "wrong_tt": wrong,
        })
    return rows


# ------------------------------------------------------------------------------
# Bound of the generic element
# ------------------------------------------------------------------------------

def bound_study(jobs):
    """The generic element at 1 to 5 always-on units: the SG13G2 bound.

    For each unit width, the pull-up and inverter ratio with the best least
    nominal margin over all conditions is sampled; the unit width with the
    most margin after mismatch is kept.
    """
    sizings = [{"units": units, "wn": wn, "wp": r10(factor * (units + 0.5) * wn), "ratio": ratio}
               for units in BOUND_UNITS for wn in BOUND_WIDTHS for ratio in BOUND_RATIOS
               for factor in BOUND_FACTORS]
    table, _ = dc_sweep(BETA, sizings, conditions(), "bound", jobs)

    picks = []
    for units in BOUND_UNITS:
        for wn in BOUND_WIDTHS:
            indices = [index for index, sizing in enumerate(sizings)
                       if sizing["units"] == units and sizing["wn"] == wn]
            best = max(indices, key=lambda index: (
                min(e["worst"] for e in table[index].values()), -index))
            picks.append((units, best))

    def mc_task(units, index):
        spread, _ = mismatch(BETA, sizings[index], table[index], folder_for("bound_mc", index))
        return units, index, spread

    best = {}
    tasks = [lambda u=u, i=i: mc_task(u, i) for u, i in picks]
    for units, index, spread in parallel(tasks, jobs, "bound mismatch"):
        left = min(allowance(spread).values())
        if units not in best or (left, -index) > (best[units][0], -best[units][1]):
            best[units] = (left, index, spread)

    rows = []
    for units in BOUND_UNITS:
        _, index, spread = best[units]
        row = budget_rows(BETA, table[index], spread)["n"]
        rows.append(row | {"units": units, "wn": sizings[index]["wn"], "wp": sizings[index]["wp"],
                           "ratio": sizings[index]["ratio"], "failures": spread["failures"]})
    return rows


def bound_value(rows):
    """Largest unit count for which it and every smaller one keep margin."""
    value = 0
    for row in sorted(rows, key=lambda row: row["units"]):
        if row["remaining"] > 0 and row["failures"] == 0 and row["units"] == value + 1:
            value = row["units"]
        else:
            break
    return value


BOUND_UNITS = (1, 2, 3, 4, 5)
BOUND_WIDTHS = (0.4, 0.8, 1.6)
BOUND_RATIOS = (1.0, 1.5, 2.0, 2.5)
BOUND_FACTORS = tuple(round(1.6 + 0.2 * step, 1) for step in range(9))


def budget_rows(cell, evaluations, spread):
    """Per node, on the side with the least margin after mismatch.

    tt half gap, less half the loss of gap at the side's worst condition, less
    the inverter's shift there, gives the nominal margin; less the shift of the
    binding pair's sample mean and less SIGMAS x SIGMA_BOUND x its sigma, the
    remaining margin.
    """
    rows = {}
    for node in cell.nodes:
        side = min(("high", "low"), key=lambda s: (spread["sides"][(node, s)]["remaining"], s))
        record = spread["sides"][(node, side)]
        name = record["condition"]
        typical = evaluations["tt_1p20V_25C"]["margins"][node]
        there = evaluations[name]["margins"][node]
        allowance_ = SIGMAS * SIGMA_BOUND * record["sigma"]
        rows[node] = {
            "side": side, "condition": name,
            "half_gap_tt": typical["gap"] / 2,
            "half_spread": (typical["gap"] - there["gap"]) / 2,
            "shift": there["gap"] / 2 - there[side],
            "worst": there[side],
            "pair": "/".join(record["pair"]),
            "mean_shift": there[side] - record["mean"],
            "sigma": record["sigma"],
            "allowance": allowance_,
            "remaining": record["remaining"],
        }
    return rows
