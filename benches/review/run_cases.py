#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_cases.py   second review cases 2 to 5, figures as tables
# ------------------------------------------------------------------------------

import argparse
import itertools
import json
import re
import shutil
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from muthra import spice  # noqa: E402

BENCHES = ROOT / "benches" / "review"
BUILD = ROOT / "build" / "review"
CASES = ROOT / "tests" / "cases"
EXTRACTED = ROOT / "build" / "extracted"
MAJ3 = ROOT / "cells" / "muthra_maj3_1" / "muthra_maj3_1.cdl"

FAT = CASES / "fat_review.cdl"
FAT_FIX = CASES / "fat_review_n1_fix.cdl"

TYPICAL = ("tt", 1.20, 25)
SKEWED = {"sf": ("sf", 1.08, 125), "fs": ("fs", 1.08, 125)}

STATES = ["".join(bits) for bits in itertools.product("01", repeat=3)]
CO_LOADS = [0, 20, 100]
RIPPLE = range(1, 7)
ARCS = ["a10", "a01", "b10", "b01", "c10", "c01"]
REPEATS = 5


class CaseError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def fill(template, values):
    text = template
    for key, value in values.items():
        text = text.replace("{{" + key + "}}", str(value))
    left = sorted(set(re.findall(r"\{\{(\w+)\}\}", text)))
    if left:
        raise CaseError(f"unfilled placeholders: {', '.join(left)}")
    return text


def corner_values(corner):
    process, vdd, temp = corner
    return {"process": process, "vdd": f"{vdd:.2f}", "temp": temp,
            "half": f"{vdd / 2:.3f}", "low": f"{vdd * 0.2:.3f}",
            "high": f"{vdd * 0.8:.3f}"}


def simulate(name, bench, values, expect=(), files=(), generated=None):
    folder = BUILD / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for file_name, text in (generated or {}).items():
        (folder / file_name).write_text(text)
    deck = fill((BENCHES / bench).read_text(), values)
    return spice.run(deck, folder, expect=expect, files=files)


def cdl_to_spice(text):
    # The kit's models are subcircuits, so CDL M devices become X instances.
    lines = []
    for line in text.splitlines():
        lines.append("X" + line if line[:1] in ("M", "m") else line)
    return "\n".join(lines) + "\n"


def devices(path):
    return sum(1 for line in Path(path).read_text().splitlines()
               if line[:1] in ("X", "x", "M", "m"))


# ------------------------------------------------------------------------------
# Case 2 and case 4: muthra_fat_1
# ------------------------------------------------------------------------------

def state_names():
    names = []
    for state in STATES:
        names += [f"n1_{state}", f"n2_{state}", f"co_{state}", f"s_{state}"]
        names += [f"first_co_{state}", f"second_n1_{state}",
                  f"second_co_{state}", f"second_s_{state}"]
    names += [f"ripple_{pin}_{stage}" for stage in RIPPLE for pin in ("co", "s")]
    return names + ["ideal_n1_0", "ideal_co_0", "ideal_n1_1", "ideal_co_1"]


def flip_names():
    names = []
    for swept in "abc":
        for side in ("00", "01", "10", "11"):
            names += [f"s_flip_{swept}{side}", f"s_last_{swept}{side}"]
            if side[0] != side[1]:
                names += [f"co_flip_{swept}{side}", f"co_last_{swept}{side}",
                          f"n1_flip_{swept}{side}"]
    return names


def fat_states(tag, netlist, corner):
    values = dict(corner_values(corner), netlist=netlist.name)
    return simulate(f"states_{tag}_{corner[0]}", "fat_states.sp", values,
                    state_names(), [netlist]).figures


def fat_flips(tag, netlist, corner):
    values = dict(corner_values(corner), netlist=netlist.name)
    return simulate(f"flips_{tag}_{corner[0]}", "fat_flips.sp", values,
                    flip_names(), [netlist]).figures


def fat_co_load(tag, netlist):
    values = dict(corner_values(TYPICAL), netlist=netlist.name)
    names = [f"{edge}_{load}" for load in CO_LOADS
             for edge in ("s_fall", "s_rise", "co_rise", "co_fall")]
    return simulate(f"co_load_{tag}", "fat_co_load.sp", values, names,
                    [netlist]).figures


def logic_errors(figures, vdd):
    wrong = []
    for state in STATES:
        ones = state.count("1")
        if (figures[f"co_{state}"] > vdd / 2) != (ones >= 2):
            wrong.append(f"CO in {state}")
        if (figures[f"s_{state}"] > vdd / 2) != (ones % 2 == 1):
            wrong.append(f"S in {state}")
    return wrong


# ------------------------------------------------------------------------------
# Case 3: muthra_maj3_1 side states
# ------------------------------------------------------------------------------

def maj3_side():
    if not MAJ3.is_file():
        raise CaseError(f"schematic not found: {MAJ3.relative_to(ROOT)}")
    values = dict(corner_values(TYPICAL), netlist="muthra_maj3_1.spice")
    names = [f"{kind}_{arc}" for arc in ARCS
             for kind in ("rise", "fall", "slew_rise", "slew_fall")]
    generated = {"muthra_maj3_1.spice": cdl_to_spice(MAJ3.read_text())}
    return simulate("maj3_side", "maj3_side.sp", values, names,
                    generated=generated).figures


# ------------------------------------------------------------------------------
# Case 5: transient cost
# ------------------------------------------------------------------------------

@dataclass
class Subject:
    name: str
    subcells: list
    circuit: str
    start: str
    outputs: list        # (node, rises with the input)
    two_edges: bool = True


FA = """\
xp  p  in  low vdd 0 sg13g2_xor2_1
xs  s  p   vdd vdd 0 sg13g2_xor2_1
xy  y  in  low p   vdd vdd 0 sg13g2_a22oi_1
cs  s  0 {cload}
cy  y  0 {cload}"""

COMPRESSOR = """\
xp1 p1 in  low vdd 0 sg13g2_xor2_1
xs1 s1 p1  vdd vdd 0 sg13g2_xor2_1
xy1 y1 in  low p1  vdd vdd 0 sg13g2_a22oi_1
xp2 p2 s1  vdd vdd 0 sg13g2_xor2_1
xs2 s  p2  low vdd 0 sg13g2_xor2_1
xy2 y2 s1  vdd p2  low vdd 0 sg13g2_a22oi_1
cy1 y1 0 {cload}
cs  s  0 {cload}
cy2 y2 0 {cload}"""

# Full adder and 4:2 compressor stand-ins are built from the kit's
# extracted xor2_1 and a22oi_1 (Y = !CO), 28 and 56 transistors.
SUBJECTS = [
    Subject("xor2_1", ["sg13g2_xor2_1"],
         "xdut x in low vdd 0 sg13g2_xor2_1\ncx x 0 {cload}",
         "200p", [("x", True)]),
    Subject("mux4_1", ["sg13g2_mux4_1"],
         "xdut x in low low low low low vdd 0 sg13g2_mux4_1\ncx x 0 {cload}",
         "200p", [("x", True)]),
    Subject("fa_xor2_a22oi", ["sg13g2_xor2_1", "sg13g2_a22oi_1"], FA,
         "200p", [("s", False), ("y", False)]),
    Subject("dfrbp_1", ["sg13g2_dfrbp_1"],
         "vreset reset 0 pwl(0 0 300p 0 383.33p {{vdd}})\n"
         "xdut q qn in vdd reset vdd 0 sg13g2_dfrbp_1\n"
         "cq q 0 {cload}\ncqn qn 0 {cload}",
         "1n", [("q", True), ("qn", False)], two_edges=False),
    Subject("sdfbbp_1", ["sg13g2_sdfbbp_1"],
         "vreset reset 0 pwl(0 0 300p 0 383.33p {{vdd}})\n"
         "xdut q qn in vdd reset low low vdd vdd 0 sg13g2_sdfbbp_1\n"
         "cq q 0 {cload}\ncqn qn 0 {cload}",
         "1n", [("q", True), ("qn", False)], two_edges=False),
    Subject("cmp42_xor2_a22oi", ["sg13g2_xor2_1", "sg13g2_a22oi_1"], COMPRESSOR,
         "200p", [("y1", False), ("s", True), ("y2", True)]),
]

MODES = {
    "startup": dict(runs=0, outputs="one", edges=1, tmax="1p"),
    "one": dict(runs=1, outputs="one", edges=1, tmax="1p"),
    "five": dict(runs=5, outputs="one", edges=1, tmax="1p"),
    "all": dict(runs=1, outputs="all", edges=1, tmax="1p"),
    "all_edges": dict(runs=1, outputs="all", edges=2, tmax="1p"),
    "coarse": dict(runs=1, outputs="all", edges=1, tmax="10p"),
}


def transistors(subject):
    counts = {path.stem: devices(path) for path in extracted(subject.subcells)}
    total = 0
    for line in subject.circuit.splitlines():
        words = line.split()
        if words and words[0][:1] in ("x", "X") and words[-1] in counts:
            total += counts[words[-1]]
    return total


def cost_measures(subject, outputs, edges, half, low, high):
    lines, names = [], []
    chosen = subject.outputs if outputs == "all" else subject.outputs[:1]
    for node, follows in chosen:
        for edge in range(edges):
            rising_in = edge == 0
            rising_out = follows == rising_in
            in_edge = "rise" if rising_in else "fall"
            out_edge = "rise" if rising_out else "fall"
            delay = f"d_{node}_{in_edge}_$run"
            lines.append(f"  meas tran {delay} trig v(in) val={half} {in_edge}=1 "
                         f"targ v({node}) val={half} {out_edge}=1")
            names.append(delay)
            if outputs == "all":
                first, last = (low, high) if rising_out else (high, low)
                slew = f"t_{node}_{out_edge}_$run"
                lines.append(f"  meas tran {slew} trig v({node}) val={first} "
                             f"{out_edge}=1 targ v({node}) val={last} {out_edge}=1")
                names.append(slew)
    return "\n".join(lines), names


def cost_run(subject, mode, repeat):
    setting = MODES[mode]
    values = corner_values(TYPICAL)
    start = spice_seconds(subject.start)
    edges = setting["edges"] if subject.two_edges else 1
    stop = start + (5.8e-9 if edges == 2 else 2.8e-9)
    measures, names = cost_measures(subject, setting["outputs"], edges,
                                    values["half"], values["low"], values["high"])
    runs = list(range(1, setting["runs"] + 1))
    values.update(
        includes="\n".join(f".include {cell}.spice" for cell in subject.subcells),
        circuit=fill(subject.circuit, values),
        start=subject.start, stop=f"{stop * 1e9:.2f}n", tmax=setting["tmax"],
        runs=" ".join(str(run) for run in runs),
        measures=measures if runs else "")
    expect = [name.replace("$run", str(run)) for run in runs for name in names]
    return simulate(f"cost_{subject.name}_{mode}_{repeat}", "char_cost.sp",
                    values, expect, extracted(subject.subcells))


def extracted(cells):
    paths = [EXTRACTED / f"{cell}.spice" for cell in cells]
    missing = [path.name for path in paths if not path.is_file()]
    if missing:
        raise CaseError(f"not extracted: {', '.join(missing)} (run signoff extract "
                        f"signoff/muthra.toml {' '.join(cells)})")
    return paths


def spice_seconds(text):
    scale = {"p": 1e-12, "n": 1e-9}
    return float(text[:-1]) * scale[text[-1]]


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

def table(title, header, rows):
    print(f"\n{title}\n")
    widths = [max(len(str(cell)) for cell in column)
              for column in zip(header, *rows)]

    def line(cells):
        return "| " + " | ".join(
            str(cell).rjust(width) for cell, width in zip(cells, widths)) + " |"

    print(line(header))
    print("|" + "|".join("-" * (width + 2) for width in widths) + "|")
    for row in rows:
        print(line(row))


def ps(value):
    return f"{value * 1e12:.1f}"


def mv(value):
    return f"{value * 1e3:.1f}"


def report_case2(logic, co_load, counts):
    for tag, figures in logic.items():
        wrong = logic_errors(figures, TYPICAL[1])
        rows = [[state, f"{figures['n1_' + state]:.3f}", f"{figures['co_' + state]:.3f}",
                 f"{figures['n2_' + state]:.3f}", f"{figures['s_' + state]:.3f}"]
                for state in STATES]
        table(f"Case 2, {tag}: DC levels at tt, 1.20 V, 25 C (V); logic "
              f"{'correct in all 8 states' if not wrong else 'WRONG: ' + ', '.join(wrong)}",
              ["A B CI", "N1", "CO", "N2", "S"], rows)
    rows = []
    for load in CO_LOADS:
        base, fix = co_load["restored_co"], co_load["n1_fix"]
        rows.append([f"{load} fF", ps(base[f"s_fall_{load}"]), ps(fix[f"s_fall_{load}"]),
                     ps(base[f"co_rise_{load}"]), ps(fix[f"co_rise_{load}"]),
                     ps(base[f"s_rise_{load}"]), ps(fix[f"s_rise_{load}"]),
                     ps(base[f"co_fall_{load}"]), ps(fix[f"co_fall_{load}"])])
    table("Case 2: delays from B (A = 1, CI = 0, S load 10 fF) at tt, 1.20 V, 25 C (ps)",
          ["CO load", "S fall", "S fall fix", "CO rise", "CO rise fix",
           "S rise", "S rise fix", "CO fall", "CO fall fix"], rows)
    table("Case 2: transistors", ["netlist", "devices"],
          [[name, count] for name, count in counts.items()])
    for tag, figures in logic.items():
        wrong = logic_errors(figures, TYPICAL[1])
        if wrong:
            raise CaseError(f"{tag} is wrong at tt ({', '.join(wrong)}), delays void")


def report_case4(states, flips):
    for corner, figures in states.items():
        vdd = SKEWED[corner][1] if corner in SKEWED else TYPICAL[1]
        wrong = logic_errors(figures, vdd)
        rows = []
        for state in STATES:
            ones = state.count("1")
            co, s = figures[f"co_{state}"], figures[f"s_{state}"]
            co_gap = vdd - co if ones >= 2 else co
            s_gap = vdd - s if ones % 2 else s
            rows.append([state, f"{figures['n1_' + state]:.3f}", f"{co:.4f}", mv(co_gap),
                         f"{figures['n2_' + state]:.3f}", f"{s:.4f}", mv(s_gap)])
        table(f"Case 4, {corner} {vdd:.2f} V 125 C: levels (V) and distance from the "
              f"rail (mV); logic {'correct' if not wrong else 'WRONG: ' + ', '.join(wrong)}",
              ["A B CI", "N1", "CO", "CO off rail", "N2", "S", "S off rail"], rows)
        rows = []
        for state in STATES:
            rows.append([state, f"{figures['first_co_' + state]:.4f}",
                         f"{figures['second_n1_' + state]:.4f}",
                         f"{figures['second_co_' + state]:.4f}",
                         f"{figures['second_s_' + state]:.4f}"])
        rows.append(["ideal A = 0", "0", f"{figures['ideal_n1_0']:.4f}",
                     f"{figures['ideal_co_0']:.4f}", ""])
        rows.append(["ideal A = 1", f"{vdd:.2f}", f"{figures['ideal_n1_1']:.4f}",
                     f"{figures['ideal_co_1']:.4f}", ""])
        table(f"Case 4, {corner}: first cell's CO drives A of a second cell, B = 1, CI = 0 (V)",
              ["first A B CI", "first CO", "second N1", "second CO", "second S"], rows)
        rows = [[stage, "0 0 1" if stage == 1 else "CO 1 0",
                 f"{figures[f'ripple_co_{stage}']:.4f}", f"{figures[f'ripple_s_{stage}']:.4f}"]
                for stage in RIPPLE]
        table(f"Case 4, {corner}: six cells, CO of each drives A of the next (V)",
              ["stage", "A B CI", "CO (should be 0)", "S (should be 1)"], rows)

    rows = []
    for corner, figures in flips.items():
        for swept in "abc":
            for side in ("00", "01", "10", "11"):
                others = [pin for pin in ("A", "B", "CI") if pin.lower()[0] != swept]
                label = f"{others[0]}={side[0]} {others[1]}={side[1]}"
                co = figures.get(f"co_flip_{swept}{side}")
                s_first = figures[f"s_flip_{swept}{side}"]
                s_last = figures[f"s_last_{swept}{side}"]
                rows.append([corner, "CI" if swept == "c" else swept.upper(), label,
                             f"{co:.3f}" if co is not None else "-",
                             f"{figures[f'n1_flip_{swept}{side}']:.3f}" if co is not None else "-",
                             f"{s_first:.3f}" + ("" if abs(s_last - s_first) < 1e-3
                                                 else f" to {s_last:.3f}")])
    table("Case 4: DC input level at which the output crosses VDD/2 (V); N1 at the CO "
          "flip is the carry inverter's switching point",
          ["corner", "swept", "other inputs", "CO flips at", "N1 at CO flip", "S flips at"], rows)


def report_case3(figures):
    rows = []
    for pin in "abc":
        for edge in ("rise", "fall"):
            first, second = figures[f"{edge}_{pin}10"], figures[f"{edge}_{pin}01"]
            others = [name for name in "ABC" if name.lower() != pin]
            fast, slow = sorted([(first, "10"), (second, "01")])
            rows.append([f"{pin.upper()} -> X {edge}",
                         ps(first), ps(second),
                         f"{others[0]}={fast[1][0]} {others[1]}={fast[1][1]}",
                         f"{others[0]}={slow[1][0]} {others[1]}={slow[1][1]}",
                         f"{slow[0] / fast[0]:.3f}",
                         ps(figures[f"slew_{edge}_{pin}10"]), ps(figures[f"slew_{edge}_{pin}01"])])
    table("Case 3: muthra_maj3_1 at tt, 1.20 V, 25 C, input 50 ps (20-80 %), load 10 fF (ps); "
          "side state named by the other two pins in order",
          ["arc", "side 1 0", "side 0 1", "fastest", "slowest", "slow/fast",
           "slew 1 0", "slew 0 1"], rows)


def report_case5(costs, counts):
    rows, marginal, coarse = [], {}, {}
    for subject in SUBJECTS:
        runs = costs[subject.name]
        median = {mode: statistics.median(result.user_seconds for result in results)
                  for mode, results in runs.items()}
        base = median["startup"]
        marginal[subject.name] = (median["five"] - base) / 5
        coarse[subject.name] = median["coarse"] - base
        fine, rough = runs["all"][0].figures, runs["coarse"][0].figures
        change = max(abs(fine[name] - rough[name]) for name in fine)
        rows.append([subject.name, counts[subject.name], len(subject.outputs), f"{base:.3f}",
                     f"{median['one']:.3f}", f"{median['one'] - base:.3f}",
                     f"{marginal[subject.name]:.3f}", f"{median['all'] - base:.3f}",
                     f"{median['all_edges'] - base:.3f}" if subject.two_edges else "-",
                     f"{coarse[subject.name]:.3f}", ps(change)])
    table("Case 5: ngspice user CPU seconds at tt, one thread, median of 5 processes; "
          "tran 1p, 2.8 ns after the edge (5.8 ns for two edges), tmax 1 ps unless named",
          ["netlist", "devices", "outputs", "load + op", "process, 1 tran",
           "1 tran less load", "per tran, 5 in a process", "all outputs, 1 edge",
           "all outputs, 2 edges", "tmax 10 ps", "delay change at 10 ps (ps)"], rows)

    fits = {}
    for label, seconds in (("tmax 1 ps", marginal), ("tmax 10 ps", coarse)):
        points = [(counts[subject.name], seconds[subject.name])
                  for subject in SUBJECTS if subject.two_edges]
        mean_count = statistics.fmean(count for count, _ in points)
        mean_seconds = statistics.fmean(value for _, value in points)
        slope = (sum((count - mean_count) * (value - mean_seconds) for count, value in points)
                 / sum((count - mean_count) ** 2 for count, _ in points))
        fits[label] = (mean_seconds - slope * mean_count, slope)
        print(f"\nCase 5: combinational fit, {label}: seconds per transient = "
              f"{fits[label][0]:.4f} + {slope * 1000:.2f} ms x devices")

    wall = 60 - (3 + 2 + 8 + 3 + 20)
    core_seconds = wall * 60 * 2
    per_corner = core_seconds / 3
    rows = []
    for name, label in (("fa_xor2_a22oi", "adder, 28 devices"),
                        ("cmp42_xor2_a22oi", "4:2 compressor, 56 devices")):
        for step, seconds in (("1 ps", marginal[name]), ("10 ps", coarse[name])):
            rows.append([label, step, f"{seconds:.3f}", f"{per_corner / seconds:.0f}",
                         f"{2000 * seconds:.0f}", f"{2000 * seconds * 3 / 120:.1f}"])
    table(f"Case 5: budget, 60 min less 36 min of other steps = {wall} min on 2 cores = "
          f"{core_seconds} core-s, {per_corner:.0f} core-s per timed corner at 3 corners",
          ["cell", "tmax", "s per tran", "trans that fit per corner", "core-s for 2,000",
           "wall min for 2,000 x 3 corners on 2 cores"], rows)
    return {"fits": fits, "per_corner_core_seconds": per_corner,
            "per_transient": marginal, "per_transient_tmax_10p": coarse}


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="second review cases")
    parser.add_argument("--case", type=int, nargs="*", default=[2, 3, 4, 5],
                        choices=[2, 3, 4, 5])
    parser.add_argument("-j", "--jobs", type=int, default=2)
    arguments = parser.parse_args()
    cases = set(arguments.case)

    jobs = {}
    if 2 in cases:
        for tag, netlist in (("restored_co", FAT), ("n1_fix", FAT_FIX)):
            jobs[("logic", tag)] = (fat_states, tag, netlist, TYPICAL)
            jobs[("co_load", tag)] = (fat_co_load, tag, netlist)
    if 3 in cases:
        jobs[("maj3",)] = (maj3_side,)
    if 4 in cases:
        for name, corner in SKEWED.items():
            jobs[("states", name)] = (fat_states, "restored_co", FAT, corner)
            jobs[("flips", name)] = (fat_flips, "restored_co", FAT, corner)
        jobs[("flips", "tt")] = (fat_flips, "restored_co", FAT, TYPICAL)
    if 5 in cases:
        for subject in SUBJECTS:
            for mode in MODES:
                if mode == "all_edges" and not subject.two_edges:
                    continue
                for repeat in range(REPEATS):
                    jobs[("cost", subject.name, mode, repeat)] = (cost_run, subject, mode, repeat)

    with ThreadPoolExecutor(arguments.jobs) as pool:
        futures = {key: pool.submit(job[0], *job[1:]) for key, job in jobs.items()}
        results = {key: future.result() for key, future in futures.items()}

    summary = {}
    if 2 in cases:
        counts = {FAT.name: devices(FAT), FAT_FIX.name: devices(FAT_FIX)}
        report_case2({tag: results[("logic", tag)] for tag in ("restored_co", "n1_fix")},
                     {tag: results[("co_load", tag)] for tag in ("restored_co", "n1_fix")},
                     counts)
        summary["case2"] = {f"{key[0]}_{key[1]}": results[key] for key in results
                            if key[0] in ("logic", "co_load")}
    if 3 in cases:
        report_case3(results[("maj3",)])
        summary["case3"] = results[("maj3",)]
    if 4 in cases:
        report_case4({name: results[("states", name)] for name in SKEWED},
                     {name: results[("flips", name)] for name in ("tt", *SKEWED)})
        summary["case4"] = {f"{key[0]}_{key[1]}": results[key] for key in results
                            if key[0] in ("states", "flips")}
    if 5 in cases:
        counts = {subject.name: transistors(subject) for subject in SUBJECTS}
        costs = {subject.name: {} for subject in SUBJECTS}
        for key, result in results.items():
            if key[0] == "cost":
                costs[key[1]].setdefault(key[2], []).append(result)
        summary["case5"] = report_case5(costs, counts)
        summary["case5"]["user_seconds"] = {
            name: {mode: [result.user_seconds for result in runs] for mode, runs in modes.items()}
            for name, modes in costs.items()}
        summary["case5"]["devices"] = counts

    (BUILD / "figures.json").write_text(json.dumps(summary, indent=1, sort_keys=True))
    print(f"\nfigures: {(BUILD / 'figures.json').relative_to(ROOT)}")


if __name__ == "__main__":
    main()
