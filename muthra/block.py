# ------------------------------------------------------------------------------
# muthra/block.py   run the ORFS flow on a block, step by step
# ------------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from muthra.char import TIMED

PLATFORM = "ihp-sg13g2"
STEPS = ("synth", "floorplan", "place", "cts", "route", "finish")
TOOLS = ("yosys", "openroad", "klayout")

# flow corner of each timed corner: typ, slow and fast
CORNERS = {name.split("_")[0]: name for name in TIMED}

# views of the library that a block with muthra cells reads
VIEWS = ("build/lef/muthra.lef", "build/gds/muthra.gds",
         *(f"build/lib/muthra_{name}.lib" for name in TIMED))


class BlockError(RuntimeError):
    pass


def missing_views(root, kit_only):
    if kit_only:
        return []
    return [view for view in VIEWS if not (Path(root) / view).is_file()]


def flow_home():
    home = os.environ.get("FLOW_HOME", "")
    if not home or not (Path(home) / "Makefile").is_file():
        raise BlockError("FLOW_HOME does not hold the OpenROAD flow's Makefile")
    return Path(home)


def nickname(config):
    """The design's folder name under results/, as the flow takes it."""
    text = Path(config).read_text()
    for key in ("DESIGN_NICKNAME", "DESIGN_NAME"):
        match = re.search(rf"^\s*export\s+{key}\s*\??=\s*(\S+)\s*$", text, re.MULTILINE)
        if match:
            return match[1]
    raise BlockError(f"{config}: no DESIGN_NICKNAME or DESIGN_NAME")


def first_error(log):
    """The first error line that a flow tool wrote into a step's log."""
    try:
        for line in Path(log).read_text(errors="replace").splitlines():
            if re.match(r"\s*(\[ERROR [A-Z]+-\d+\]|ERROR:|Error:)", line):
                return line.strip()
    except OSError:
        return None
    return None


def openroad(script, env, subject, error=BlockError):
    """Output of one openroad script; a missing tool or a failed run raises."""
    if shutil.which("openroad") is None:
        raise error("missing tool: openroad")
    result = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(script)],
                            env={**os.environ, **env}, capture_output=True, text=True)
    if result.returncode != 0:
        tail = (result.stderr or result.stdout).strip().splitlines()[-3:]
        raise error(f"{subject}: {Path(script).name} failed (exit {result.returncode}): " + " / ".join(tail))
    return result.stdout


def run_paths(work, design, variant):
    tail = Path(PLATFORM) / design / variant
    return {
        "results": work / "results" / tail,
        "logs": work / "logs" / tail,
        "reports": work / "reports" / tail,
        "objects": work / "objects" / tail,
    }


def flow_command(flow, config, work, variant, step):
    return [
        "make", "--no-print-directory", "-f", str(flow / "Makefile"),
        f"DESIGN_CONFIG={config}", f"WORK_HOME={work}", f"FLOW_VARIANT={variant}", step,
    ]


def run_flow(root, design_dir, work, variant, kit_only, steps=STEPS):
    root = Path(root).resolve()
    design_dir = (root / design_dir).resolve()
    work = (root / work).resolve()
    config = design_dir / "config.mk"
    if not config.is_file():
        raise BlockError(f"{config}: no such design configuration")
    design = nickname(config)

    absent = missing_views(root, kit_only)
    if absent:
        raise BlockError(f"missing view {absent[0]}: run make library first")
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise BlockError(f"missing tool: {tool}")
    flow = flow_home()

    paths = run_paths(work, design, variant)
    for path in paths.values():
        shutil.rmtree(path, ignore_errors=True)
    paths["logs"].mkdir(parents=True, exist_ok=True)

    # abc hangs when TMPDIR is long and TERM is unset
    env = dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM") or "xterm")
    if kit_only:
        env["MUTHRA_KIT_ONLY"] = "1"
    else:
        env.pop("MUTHRA_KIT_ONLY", None)

    walls = []
    start = time.monotonic()
    for number, step in enumerate(steps, 1):
        log = paths["logs"] / f"make_{step}.log"
        begin = time.monotonic()
        with open(log, "w") as out:
            result = subprocess.run(
                flow_command(flow, config, work, variant, step),
                cwd=root, env=env, stdout=out, stderr=subprocess.STDOUT,
            )
        wall = time.monotonic() - begin
        if result.returncode != 0:
            error = first_error(log)
            raise BlockError(
                f"{design} ({variant}): flow step {step} failed (make exit {result.returncode}); "
                f"log {log}, step logs in {paths['logs']}"
                + (f"; first error: {error}" if error else "")
            )
        walls.append((step, wall))
        print(f"block {design} ({variant}): {step} done, {number} of {len(steps)} steps, "
              f"{wall:.0f} s, {time.monotonic() - start:.0f} s elapsed", flush=True)

    final = paths["results"] / "6_final.odb"
    if steps[-1] == "finish" and not final.is_file():
        raise BlockError(f"{design} ({variant}): flow ended without {final}")
    return walls


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the ORFS flow on a muthra block")
    parser.add_argument("--design", default="block/muthra_demo")
    parser.add_argument("--work", default="build/block")
    parser.add_argument("--variant", default=None)
    parser.add_argument("--kit-only", action="store_true")
    args = parser.parse_args(argv)

    variant = args.variant or ("kit" if args.kit_only else "base")
    try:
        walls = run_flow(Path.cwd(), args.design, args.work, variant, args.kit_only)
    except BlockError as error:
        print(f"block: {error}", file=sys.stderr)
        return 1

    print(f"{'step':<10} {'wall (s)':>9}")
    for step, wall in walls:
        print(f"{step:<10} {wall:>9.0f}")
    print(f"{'total':<10} {sum(wall for _, wall in walls):>9.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
