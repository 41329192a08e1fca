# ------------------------------------------------------------------------------
# muthra/mc.py   mismatch yield and margin tables
# ------------------------------------------------------------------------------

import math
import statistics

from muthra.margin_bench import D0, D1, FAT
from muthra.study.report import list_table

# The margins whose spread is reported, in the bench's figure names.
MARGINS = ("n1_high_mv", "n1_low_mv", "n2_high_mv", "n2_low_mv")

# Output levels with degraded inputs, against the degraded levels (mV).
CLOSURE = {"closure_zero_mv": D0 * 1000, "closure_one_mv": D1 * 1000}

# The target of the plan (architecture, section 5): every sample reads right.
TARGET_SAMPLES = 300
CONFIDENCE = 0.95
FIRST_SEED = 1


class McError(RuntimeError):
    pass


def seeds(count):
    """The fixed seeds of a draw of count samples."""
    if count < 2:
        raise McError(f"a draw needs at least 2 samples, not {count}")
    return list(range(FIRST_SEED, FIRST_SEED + count))


def functional(figures):
    """True when every input state reads right at every output (the bench's reads_right)."""
    if "reads_right" not in figures:
        raise McError("sample has no reads_right figure")
    value = figures["reads_right"]
    if value not in (0, 1):
        raise McError(f"reads_right is {value}, not 0 or 1")
    return value == 1


def normal_tail(z):
    """P(X > z) for a standard normal X."""
    return 0.5 * math.erfc(z / math.sqrt(2))


def _log_binomial(n, k, p):
    if p <= 0:
        return 0.0 if k == 0 else -math.inf
    if p >= 1:
        return 0.0 if k == n else -math.inf
    return (math.lgamma(n + 1) - math.lgamma(k + 1) - math.lgamma(n - k + 1)
            + k * math.log(p) + (n - k) * math.log1p(-p))


def at_least(n, k, p):
    """P(X >= k) for X binomial(n, p)."""
    return min(1.0, sum(math.exp(_log_binomial(n, i, p)) for i in range(k, n + 1)))


def yield_lower_bound(passes, count, confidence=CONFIDENCE):
    """One-sided Clopper-Pearson lower bound of the pass rate."""
    if not 0 <= passes <= count or count < 1:
        raise McError(f"{passes} passes of {count} samples")
    if passes == 0:
        return 0.0
    low, high = 0.0, 1.0
    for _ in range(200):
        middle = (low + high) / 2
        # The bound is the p at which passes or more would be seen with
        # probability 1 - confidence.
        if at_least(count, passes, middle) < 1 - confidence:
            low = middle
        else:
            high = middle
    return low


def spread(values):
    if len(values) < 2:
        raise McError("spread of fewer than 2 samples")
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    record = {"mean": mean, "sigma": sigma, "least": min(values), "greatest": max(values)}
    if sigma > 0:
        record["mean_over_sigma"] = mean / sigma
        record["implied_failure"] = normal_tail(mean / sigma)
    else:
        record["mean_over_sigma"] = math.inf if mean > 0 else -math.inf
        record["implied_failure"] = 0.0 if mean > 0 else 1.0
    return record


def corner_report(samples, count):
    """samples: seed -> figures, which must hold every seed of the draw."""
    wanted = seeds(count)
    missing = [seed for seed in wanted if seed not in samples]
    if missing:
        raise McError(f"samples missing for seeds {', '.join(map(str, missing[:10]))}")
    extra = sorted(set(samples) - set(wanted))
    if extra:
        raise McError(f"samples for seeds outside the draw: {', '.join(map(str, extra[:10]))}")
    failing = [seed for seed in wanted if not functional(samples[seed])]
    passes = count - len(failing)
    def values_of(name):
        found = []
        for seed in wanted:
            if name not in samples[seed]:
                raise McError(f"seed {seed} has no figure {name}")
            found.append(samples[seed][name])
        return found

    margins = {name: spread(values_of(name)) for name in MARGINS}
    closure = {}
    for name, limit in CLOSURE.items():
        values = values_of(name)
        closure[name] = dict(spread(values), limit=limit,
                             over_limit=[seed for seed, value in zip(wanted, values) if value > limit])
    return {
        "samples": count,
        "passes": passes,
        "closure": closure,
        "failing_seeds": failing,
        "yield": passes / count,
        "yield_lower_bound": yield_lower_bound(passes, count),
        "margins": margins,
        "implied_failure": min(1.0, sum(m["implied_failure"] for m in margins.values())),
        "least_margin": min((record["least"], name) for name, record in margins.items()),
    }


def report(samples, count):
    """corner -> seed -> figures, into the draw's report."""
    if not samples:
        raise McError("no corner in the draw")
    corners = {name: corner_report(found, count) for name, found in samples.items()}
    met = None
    if count >= TARGET_SAMPLES:
        met = all(record["passes"] == record["samples"] for record in corners.values())
    return {"samples": count, "seeds": [seeds(count)[0], seeds(count)[-1]],
            "target_samples": TARGET_SAMPLES, "target_met": met, "corners": corners}


# ------------------------------------------------------------------------------
# reStructuredText
# ------------------------------------------------------------------------------

GENERATED = ".. Generated by {by}; do not edit.\n\n"

# Beyond this the normal tail is an extrapolation far outside any draw.
SMALLEST_RATE = 1e-15


def rate(value):
    return f"below {SMALLEST_RATE:.0e}" if value < SMALLEST_RATE else f"{value:.2e}"


def report_rst(report_):
    out = [GENERATED.format(by="benches/margin.py mc (make mc)")]
    rows = []
    for corner, record in report_["corners"].items():
        rows.append([corner, f"{record['passes']} of {record['samples']}",
                     f"{100 * record['yield_lower_bound']:.2f} %",
                     rate(record["implied_failure"]),
                     f"{record['least_margin'][0]:.1f} ({record['least_margin'][1].replace('_mv', '')})"])
    out.append(list_table(["Corner", "Reads right", "Yield, 95 % lower bound", "Implied failure rate",
                           "Least margin (mV)"], rows,
                          f"Draw of {report_['samples']} mismatch samples a corner, seeds "
                          f"{report_['seeds'][0]} to {report_['seeds'][1]}, {report_['jobs']} ngspice "
                          f"processes, {report_['wall_seconds']:.0f} s wall time."))
    for corner, record in report_["corners"].items():
        rows = []
        for name, spread_ in record["margins"].items():
            rows.append([name.replace("_mv", "").replace("_", " "), f"{spread_['mean']:.1f}",
                         f"{spread_['sigma']:.2f}", f"{spread_['least']:.1f}",
                         f"{spread_['greatest']:.1f}", f"{spread_['mean_over_sigma']:.1f}",
                         rate(spread_["implied_failure"])])
        out.append(list_table(["Margin", "Mean (mV)", "Sigma (mV)", "Least (mV)", "Greatest (mV)",
                               "Mean over sigma", "Implied failure rate"], rows,
                              f"Margins at {corner}:"))
    rows = []
    for corner, record in report_["corners"].items():
        for name, spread_ in record["closure"].items():
            rows.append([corner, "highest 0" if "zero" in name else "lowest 1", f"{spread_['mean']:.2f}",
                         f"{spread_['sigma']:.2f}", f"{spread_['greatest']:.2f}",
                         f"{spread_['limit']:g}", str(len(spread_["over_limit"]))])
    out.append(list_table(["Corner", "Level", "Mean", "Sigma", "Greatest", "Limit",
                           "Samples over the limit"], rows,
                          "Output levels of CO and S with degraded inputs, in mV from the rail, "
                          "against the degraded levels:"))
    return "".join(out)


# headers of the margin and supply tables, which the datasheets read back
MARGIN_HEADER = ["Corner", "N1 high", "N1 low", "N2 high", "N2 low", "N1 high, degraded", "N1 low, degraded",
                 "N2 high, degraded", "N2 low, degraded"]
SUPPLY_HEADER = ["Corner", "Highest 0, rail inputs", "Lowest 1, rail inputs", "Highest 0, degraded",
                 "Lowest 1, degraded", "Lowest trip", "Highest trip", "Highest state current (uA)",
                 "Mean static power (uW)"]


def tables_rst(table, corners):
    """Tables of the margin bench at every corner, from benches/margin.py table."""
    fat = table["muthra_fat_1"]
    out = [GENERATED.format(by="benches/margin.py table (make margins)")]

    def f(value, digits=1):
        return f"{value:.{digits}f}"

    rows = []
    for corner in corners:
        g = fat[corner]["figures"]
        rows.append([corner, f(g["n1_high_mv"]), f(g["n1_low_mv"]), f(g["n2_high_mv"]),
                     f(g["n2_low_mv"]), f(g["n1_high_deg_mv"]), f(g["n1_low_deg_mv"]),
                     f(g["n2_high_deg_mv"]), f(g["n2_low_deg_mv"])])
    out.append(list_table(MARGIN_HEADER, rows,
                          "muthra_fat_1 margins in mV, with the inputs at the rails and, in the last "
                          "four columns, at the worst mix of rail and degraded levels in each state:"))

    rows = []
    for corner in corners:
        g = fat[corner]["figures"]
        rows.append([corner, f(max(g["co_zero_mv"], g["s_zero_mv"]), 2),
                     f(max(g["co_one_mv"], g["s_one_mv"]), 2), f(g["closure_zero_mv"], 2),
                     f(g["closure_one_mv"], 2), f(g["trip_low_mv"], 0), f(g["trip_high_mv"], 0),
                     f(g["current_max_ua"]), f(g["power_mean_uw"])])
    out.append(list_table(SUPPLY_HEADER, rows,
                          "muthra_fat_1 output levels (mV from the rail), input trip levels (mV from "
                          "the rail, to the sweep's step of VDD/120) and static supply:"))

    # node of each compared cell, muthra_fat_1's two first
    nodes = (("muthra_fat_1", "n1", "muthra_fat_1 N1"), ("muthra_fat_1", "n2", "muthra_fat_1 N2"),
             ("muthra_fa_1", "xn", "muthra_fa_1 carry node"),
             ("sg13g2_a21o_1", "net1", "sg13g2_a21o_1 AOI node"),
             ("sg13g2_xor2_1", "net1", "sg13g2_xor2_1 NOR node"))
    header = ["Corner", *(title for _, _, title in nodes)]
    for intro, figure in (("Internal-node gap (lowest 1 less highest 0), in mV:",
                           lambda g, node: g[f"{node}_gap_mv"]),
                          ("Least margin of each node (the smaller of high and low), in mV:",
                           lambda g, node: min(g[f"{node}_high_mv"], g[f"{node}_low_mv"]))):
        rows = [[corner, *(f(figure(table[cell][corner]["figures"], node)) for cell, node, _ in nodes)]
                for corner in corners]
        out.append(list_table(header, rows, intro))

    typical = corners[0]
    g = fat[typical]["figures"]
    rows = []
    for state in FAT.states():
        current = g[f"i_{state}_ua"]
        rows.append([state, f(g[f"n1_at_{state}_v"], 4), f(g[f"n2_at_{state}_v"], 4),
                     f(current, 2 if current >= 0.01 else 6)])
    out.append(list_table(["State", "N1 (V)", "N2 (V)", "Supply current (uA)"], rows,
                          f"muthra_fat_1 node levels and supply current in every state (A B CI) at "
                          f"{typical}; switching points: CO inverter {g['vm_co_000_v']:.4f} V, restore "
                          f"inverter {g['vm_q_000_v']:.4f} V, S inverter {g['vm_s_000_v']:.4f} V:"))
    return "".join(out).rstrip("\n") + "\n"
