#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# margin.py   margin bench: deck, post step, tables, mismatch draw
# ------------------------------------------------------------------------------

import argparse
import json
import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from muthra import char, mc, spice  # noqa: E402
from muthra import margin_bench as mb  # noqa: E402

DECK = ROOT / "benches" / "margin.sp"
BUILD = ROOT / "build" / "margin"
EXTRACTED = ROOT / "build" / "extracted"
TABLES = ROOT / "build" / "doc" / "margins_tables.rst"
MC_CORNERS = ("typ_1p20V_25C", "fs_1p08V_25C")


# ------------------------------------------------------------------------------
# Running outside signoff
# ------------------------------------------------------------------------------

def standalone(cell, corner, netlist, seed=None):
    """The deck with the model, temperature and supply lines that signoff would put in."""
    title, *body = mb.deck(cell).splitlines()
    lines = char.header(corner, title.lstrip("* "), netlist, seed)
    return "\n".join([*lines, f".param vdd={corner.vdd:g}", *body]) + "\n"


def run(cell, corner, folder, seed=None, extracted=EXTRACTED):
    """Figures of one cell at one corner (one mismatch sample with a seed)."""
    netlist = Path(extracted) / f"{cell.name}.spice"
    if not netlist.is_file():
        raise mb.BenchError(f"netlist not found: {netlist} (make extract kit-extract)")
    folder = Path(folder)
    try:
        spice.run(standalone(cell, corner, netlist, seed), folder, files=[netlist],
                  expect=["margin_bench_done"], analyses=2 + len(cell.sweep_states()))
    except spice.SpiceError as error:
        raise mb.BenchError(str(error)) from None
    result = mb.read_run(cell, folder)
    return mb.figures(cell, result), mb.trip_notes(cell, result)


def locked_corners():
    found = char.corners()
    if not found:
        raise mb.BenchError("no corner in signoff/muthra.toml or its limits")
    return found


# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------

def command_deck(args):
    text = mb.deck(mb.FAT)
    if args.check:
        if not DECK.is_file() or DECK.read_text() != text:
            print(f"{DECK.relative_to(ROOT)} differs from its generator", file=sys.stderr)
            return 1
        return 0
    DECK.write_text(text)
    return 0


def command_post(args):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise mb.BenchError("SIGNOFF_DIR is not set")
    cell = mb.cell_named(args.cell)
    result = mb.read_run(cell, folder)
    for name, value in mb.figures(cell, result).items():
        print(f"{name} = {value:.6g}")
    for line in mb.trip_notes(cell, result):
        print(f"# {line}")
    return 0


def command_run(args):
    cell = mb.cell_named(args.cell)
    corners = locked_corners()
    if args.seed is not None and args.seed < 1:
        raise mb.BenchError(f"seed {args.seed}: mismatch seeds start at 1")
    if args.corner not in corners:
        raise mb.BenchError(f"no locked corner {args.corner}")
    folder = BUILD / "run" / cell.name / args.corner / (f"seed{args.seed}" if args.seed else "nominal")
    values, notes = run(cell, corners[args.corner], folder, args.seed)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    for line in notes:
        print(f"# {line}")
    return 0


def command_table(args):
    corners = locked_corners()
    tasks, keys = [], []
    for cell in mb.CELLS.values():
        for name, corner in corners.items():
            folder = BUILD / "table" / cell.name / name
            tasks.append(lambda cell=cell, corner=corner, folder=folder: run(cell, corner, folder))
            keys.append((cell.name, name))
    results = spice.parallel(tasks, args.jobs, stage="margins")
    table = {}
    for (cell, corner), (values, notes) in zip(keys, results):
        table.setdefault(cell, {})[corner] = {"figures": values, "trips": notes}
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / "table.json").write_text(json.dumps(table, indent=1, sort_keys=True) + "\n")
    TABLES.parent.mkdir(parents=True, exist_ok=True)
    TABLES.write_text(mc.tables_rst(table, list(corners)))
    print(f"wrote {TABLES.relative_to(ROOT)}")
    return 0


def command_mc(args):
    corners = locked_corners()
    cell = mb.FAT
    out = Path(args.out)
    begin = time.monotonic()
    tasks, keys = [], []
    for name in MC_CORNERS:
        for seed in mc.seeds(args.samples):
            folder = out / "runs" / name / f"seed{seed}"
            tasks.append(lambda corner=corners[name], folder=folder, seed=seed:
                         run(cell, corner, folder, seed)[0])
            keys.append((name, seed))
    results = spice.parallel(tasks, args.jobs, stage="mc")
    samples = {name: {} for name in MC_CORNERS}
    for (name, seed), values in zip(keys, results):
        samples[name][seed] = values
    report = mc.report(samples, args.samples)
    report["wall_seconds"] = round(time.monotonic() - begin, 1)
    report["jobs"] = args.jobs
    out.mkdir(parents=True, exist_ok=True)
    (out / "report.json").write_text(json.dumps(report, indent=1, sort_keys=True) + "\n")
    text = mc.report_rst(report)
    (out / "report.rst").write_text(text)
    if args.doc:
        Path(args.doc).write_text(text)
    print(f"wrote {out / 'report.json'}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="internal-node margins of extracted cells")
    sub = parser.add_subparsers(dest="command", required=True)
    deck = sub.add_parser("deck")
    deck.add_argument("--check", action="store_true")
    post = sub.add_parser("post")
    post.add_argument("--cell", default=mb.FAT.name)
    one = sub.add_parser("run")
    one.add_argument("cell")
    one.add_argument("corner")
    one.add_argument("--seed", type=int)
    table = sub.add_parser("table")
    table.add_argument("--jobs", type=int, default=2)
    draw = sub.add_parser("mc")
    draw.add_argument("--samples", type=int, required=True)
    draw.add_argument("--jobs", type=int, default=2)
    draw.add_argument("--out", default=str(ROOT / "build" / "mc"))
    draw.add_argument("--doc")
    args = parser.parse_args(argv)
    commands = {"deck": command_deck, "post": command_post, "run": command_run,
                "table": command_table, "mc": command_mc}
    try:
        return commands[args.command](args)
    except (mb.BenchError, mc.McError, char.CharError) as error:
        print(f"margin: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
