#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# adder_delay.py   drawn adder cells against their kit-built equivalents
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from muthra import spice  # noqa: E402

EXTRACTED = ROOT / "build" / "extracted"
BUILD = ROOT / "build" / "review" / "adder_delay"
NETLISTS = ["muthra_fa_1", "muthra_xor3_1", "sg13g2_xor2_1", "sg13g2_a22oi_1", "sg13g2_inv_1"]

CORNERS = {"tt": ("tt", 1.20, 25), "ss": ("ss", 1.08, 125)}
LOADS_FF = (10, 30)
SLEW_PS = 50    # 20 to 80 %, so the full ramp is 5/3 of it

# kit-built equivalents, as the plan's cell table gives them
KIT_BUILT = """
.subckt kit_fa S CO A B CI VDD VSS
xp P A B VDD VSS sg13g2_xor2_1
xs S P CI VDD VSS sg13g2_xor2_1
xa COB A B P CI VDD VSS sg13g2_a22oi_1
xi CO COB VDD VSS sg13g2_inv_1
.ends
.subckt kit_xor3 X A B C VDD VSS
xp P A B VDD VSS sg13g2_xor2_1
xs X P C VDD VSS sg13g2_xor2_1
.ends
"""

# arc name: cell, pin order with "in" on the switching input, output
ARCS = {
    "fa CI to CO":  ("fa", "{s} {co} vdd 0 in", "co"),
    "fa CI to S":   ("fa", "{s} {co} vdd 0 in", "s"),
    "xor3 C to X":  ("xor3", "{x} 0 0 in", "x"),
    "xor3 A to X":  ("xor3", "{x} in 0 0", "x"),
}
SUBJECTS = {"fa": ("muthra_fa_1", "kit_fa"), "xor3": ("muthra_xor3_1", "kit_xor3")}


class DelayError(RuntimeError):
    pass


def deck(corner, load_ff):
    process, vdd, temp = CORNERS[corner]
    ramp = SLEW_PS * 5 / 3
    half = vdd / 2
    lines = [f"* adder delays, {corner} {vdd} V {temp} C, {load_ff} fF",
             f".lib cornerMOSlv.lib mos_{process}",
             *[f".include {name}.spice" for name in NETLISTS],
             KIT_BUILT,
             f".temp {temp}",
             f"vdd vdd 0 {vdd}",
             f"vin in 0 pulse(0 {vdd} 200p {ramp}p {ramp}p 1.5n 4n)"]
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


def measure(corner, load_ff):
    missing = [name for name in NETLISTS if not (EXTRACTED / f"{name}.spice").is_file()]
    if missing:
        raise DelayError(f"not extracted: {', '.join(missing)} (run make library kit-extract)")
    folder = BUILD / f"{corner}_{load_ff}fF"
    files = [EXTRACTED / f"{name}.spice" for name in NETLISTS]
    text = deck(corner, load_ff)
    expect = [line.split()[2] for line in text.splitlines() if line.startswith("meas tran")]
    return spice.run(text, folder, expect=expect, files=files, analyses=1).figures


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
    return 0


if __name__ == "__main__":
    sys.exit(main())
