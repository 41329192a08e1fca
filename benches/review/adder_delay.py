#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# adder_delay.py   drawn adder cells against their kit-built equivalents
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from muthra import kit_built, spice  # noqa: E402

EXTRACTED = ROOT / "build" / "extracted"
BUILD = ROOT / "build" / "review" / "adder_delay"
NETLISTS = ["muthra_fa_1", "muthra_xor3_1", "sg13g2_xor2_1", "sg13g2_a22oi_1", "sg13g2_inv_1"]

CORNERS = {"tt": ("tt", 1.20, 25), "ss": ("ss", 1.08, 125)}
LOADS_FF = (10, 30)
SLEW_PS = 50    # 20 to 80 %, so the full ramp is 5/3 of it

# kit-built equivalents
KIT_BUILT = kit_built.subcircuits("kit_fa", "kit_xor3")

# arc name: cell, pin order with "in" on the switching input, output
ARCS = {
    "fa CI to CO":  ("fa", "{s} {co} vdd 0 in", "co"),
    "fa CI to S":   ("fa", "{s} {co} vdd 0 in", "s"),
    "xor3 C to X":  ("xor3", "{x} 0 0 in", "x"),
    "xor3 A to X":  ("xor3", "{x} in 0 0", "x"),
}
SUBJECTS = {"fa": ("muthra_fa_1", "kit_fa"), "xor3": ("muthra_xor3_1", "kit_xor3")}


# one error and one measure reader with the kit-built bench
DelayError = kit_built.KitBuiltError
figure = kit_built.figure


def preamble(title, corner, netlists):
    """Title, models, netlists, the kit-built subcircuits, supply and the input pulse."""
    process, vdd, temp = CORNERS[corner]
    ramp = SLEW_PS * 5 / 3
    return [f"* {title}",
            f".lib cornerMOSlv.lib mos_{process}",
            *[f".include {name}.spice" for name in netlists],
            KIT_BUILT,
            f".temp {temp}",
            f"vdd vdd 0 {vdd}",
            f"vin in 0 pulse(0 {vdd} 200p {ramp}p {ramp}p 1.5n 4n)"]


def deck(corner, load_ff):
    _, vdd, temp = CORNERS[corner]
    half = vdd / 2
    lines = preamble(f"adder delays, {corner} {vdd} V {temp} C, {load_ff} fF", corner, NETLISTS)
    measures = []
    for arc, (kind, pins, output) in ARCS.items():
        for side, cell in zip(("muthra", "kit"), SUBJECTS[kind]):
            tag = f"{side}_{kind}_{arc.split()[1].lower()}_{output}"
            nets = {"s": f"{tag}_s", "co": f"{tag}_co", "x": f"{tag}_x"}
            # fa side inputs: A = 1, B = 0, so CI flips both outputs
            lines.append(f"x{tag} {pins.format(**nets)} vdd 0 {cell}")
            node = nets[output]
            lines.append(f"c{tag} {node} 0 {load_ff}f")
            for other in ("s", "co", "x"):
                if other != output and f"{{{other}}}" in pins:
                    lines.append(f"c{tag}_{other} {nets[other]} 0 {load_ff}f")
            measures.append(f"meas tran {tag}_rise trig v(in) val={half} rise=1 targ v({node}) val={half} cross=1")
            measures.append(f"meas tran {tag}_fall trig v(in) val={half} fall=1 targ v({node}) val={half} cross=2")
    lines += [".control", "set num_threads=1", "tran 1p 3.8n", *measures, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(text, names, folder):
    files = [EXTRACTED / f"{name}.spice" for name in names]
    missing = [name for name, path in zip(names, files) if not path.is_file()]
    if missing:
        raise DelayError(f"not extracted: {', '.join(missing)} (run make library kit-extract)")
    expect = [line.split()[2] for line in text.splitlines() if line.startswith("meas tran")]
    return spice.run(text, folder, expect=expect, files=files, analyses=1).figures


def measure(corner, load_ff):
    return simulate(deck(corner, load_ff), NETLISTS, BUILD / f"{corner}_{load_ff}fF")


# ------------------------------------------------------------------------------
# Full adders on every input
# ------------------------------------------------------------------------------

ADDERS = {"fa_1": ("fa", "muthra_fa_1"),
          "fat_1": ("fat", "muthra_fat_1"),
          "kit-built": ("kit", "kit_fa")}
ADDER_NETLISTS = ["muthra_fa_1", "muthra_fat_1", "sg13g2_xor2_1", "sg13g2_a22oi_1", "sg13g2_inv_1"]
INPUTS = ("A", "B", "CI")
OUTPUTS = ("S", "CO")
WORST_AT = (("tt", 10), ("ss", 10))

# The two side inputs are unequal, so the switching input flips both S
# (inverted) and CO (followed). The CI state is that of the table above.
SIDES = {"A":  {"B": 1, "CI": 0},
         "B":  {"A": 1, "CI": 0},
         "CI": {"A": 1, "B": 0}}

# The input pulse is that of the deck above. Each output level is read
# just before the input falls and at the end of the run. A delay must lie
# within the 2 ns window of muthra/kit_built.py.
SETTLED_NS    = (1.75, 3.75)
LEVEL         = 0.1      # share of VDD an output may sit off its rail


def logic(output, values):
    count = sum(values[name] for name in INPUTS)
    return count % 2 if output == "S" else int(count >= 2)


def levels(pin, output):
    """Output level with the input low, then high."""
    return tuple(logic(output, {**SIDES[pin], pin: value}) for value in (0, 1))


def arc_name(pin, output):
    side = " ".join(f"{name}={value}" for name, value in SIDES[pin].items())
    return f"{pin} to {output} ({side})"


def adder_tag(cell, pin, output):
    return f"{ADDERS[cell][0]}_{pin}_{output}".lower()


def adder_deck(corner, load_ff):
    _, vdd, temp = CORNERS[corner]
    half = vdd / 2
    lines = preamble(f"full adder delays on A, B and CI, {corner} {vdd} V {temp} C, {load_ff} fF",
                     corner, ADDER_NETLISTS)

    measures = []
    for cell, (key, subckt) in ADDERS.items():
        for pin in INPUTS:
            stem = f"{key}_{pin}".lower()
            nets = {"S": f"{stem}_s", "CO": f"{stem}_co", pin: "in"}
            nets.update({name: "vdd" if value else "0" for name, value in SIDES[pin].items()})
            lines.append(f"x{stem} {' '.join(nets[port] for port in ('S', 'CO', *INPUTS))} vdd 0 {subckt}")
            for output in OUTPUTS:
                node, tag = nets[output], adder_tag(cell, pin, output)
                low, high = levels(pin, output)
                if low == high:
                    raise DelayError(f"{cell} {arc_name(pin, output)}: output does not switch")
                lines.append(f"c{tag} {node} 0 {load_ff}f")

                # output rise follows the input edge that takes it high
                for edge, trigger in (("rise", "rise" if high else "fall"),
                                      ("fall", "fall" if high else "rise")):
                    for count, suffix in (("1", ""), ("last", "_last")):
                        measures.append(f"meas tran {tag}_{edge}{suffix} trig v(in) val={half} "
                                        f"{trigger}=1 targ v({node}) val={half} {edge}={count}")
                for value, at in zip((1, 0), SETTLED_NS):
                    measures.append(f"meas tran {tag}_at{value} find v({node}) at={at:g}n")

    lines += [".control", "set num_threads=1", "tran 1p 3.8n", *measures, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_adders(corner, load_ff):
    folder = BUILD / f"adders_{corner}_{load_ff}fF"
    return simulate(adder_deck(corner, load_ff), ADDER_NETLISTS, folder)


def adder_delays(figures, corner):
    """Cell -> (pin, output) -> {"rise": s, "fall": s}, output edges, after the level checks."""
    vdd = CORNERS[corner][1]
    found = {}
    for cell in ADDERS:
        for pin in INPUTS:
            for output in OUTPUTS:
                tag, arc = adder_tag(cell, pin, output), arc_name(pin, output)
                low, high = levels(pin, output)
                for value, expected in ((1, high), (0, low)):
                    level = figure(figures, f"{tag}_at{value}")
                    if abs(level - expected * vdd) > LEVEL * vdd:
                        raise DelayError(f"{cell} {arc}: {output} at {level:.3f} V with {pin} = {value}, "
                                         f"more than {LEVEL:.0%} of VDD off its rail")
                edges = {}
                for edge in ("rise", "fall"):
                    edges[edge] = kit_built.single_crossing(figures, f"{tag}_{edge}", f"{cell} {arc} {edge}")
                found.setdefault(cell, {})[(pin, output)] = edges
    return found


def worst(arcs):
    """(arc, edge, delay) of the largest delay over every arc and output edge."""
    if not arcs:
        raise DelayError("no arcs to pick a worst delay from")
    return max(((arc, edge, value) for arc, edges in arcs.items() for edge, value in edges.items()),
               key=lambda item: item[2])


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)

    rows = []
    for corner, load_ff in (("tt", 10), ("tt", 30), ("ss", 10)):
        figures = measure(corner, load_ff)
        for arc, (kind, _, output) in ARCS.items():
            tag = f"{kind}_{arc.split()[1].lower()}_{output}"
            cells = []
            for side in ("muthra", "kit"):
                for edge in ("rise", "fall"):
                    value = figures[f"{side}_{tag}_{edge}"]
                    if not value > 0:
                        raise DelayError(f"{side} {arc} {edge}: no delay")
                    cells.append(f"{value * 1e12:.1f}")
            rows.append((f"{corner} {load_ff} fF", arc, *cells))
    header = ("condition", "arc", "muthra rise", "muthra fall", "kit-built rise", "kit-built fall")
    print("| " + " | ".join(header) + " |")
    for row in rows:
        print("| " + " | ".join(row) + " |")

    # adders on every input, output edges
    rows, worst_of = [], {}
    for corner, load_ff in (("tt", 10), ("tt", 30), ("ss", 10)):
        condition = f"{corner} {load_ff} fF"
        delays = adder_delays(measure_adders(corner, load_ff), corner)
        for cell, arcs in delays.items():
            for (pin, output), edges in arcs.items():
                rows.append((condition, cell, arc_name(pin, output),
                             f"{edges['rise'] * 1e12:.1f}", f"{edges['fall'] * 1e12:.1f}"))
            if (corner, load_ff) in WORST_AT:
                worst_of[(condition, cell)] = worst(arcs)
    header = ("condition", "cell", "arc", "output rise", "output fall")
    print()
    print("| " + " | ".join(header) + " |")
    for row in rows:
        print("| " + " | ".join(row) + " |")

    print()
    for (condition, cell), ((pin, output), edge, value) in worst_of.items():
        print(f"worst at {condition}, {cell}: {pin} to {output} {edge}, {value * 1e12:.1f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
