# ------------------------------------------------------------------------------
# muthra/spice.py   ngspice batch runner and figure parser
# ------------------------------------------------------------------------------

import os
import re
import shutil
import signal
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from muthra.rules import KIT, RuleError, kit_root

ANALYSES = 500
HANG_SECONDS = 3600
DECK = "deck.sp"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*(?:\([\w.,#]*\))?)\s*=\s*(.*?)\s*$")
VALUE = re.compile(rf"^({NUMBER})((?:\s+(?:targ|trig|at|from|to)=\s*{NUMBER})*)$")
ANALYSIS = re.compile(r"^\s*Doing analysis at TEMP\b")
SINGULAR = re.compile(r"^Warning: singular matrix:\s+check node \S+$")
RECOVERED = re.compile(
    r"^Note: (Dynamic gmin|True gmin|spice3 gmin|Source) stepping completed$")
TROUBLE = re.compile(
    r"error|fail|warning|not available|too small|singular|abort|fatal"
    r"|could not|unable|unknown|no such|not found",
    re.IGNORECASE,
)


class SpiceError(RuntimeError):
    pass


@dataclass
class Result:
    figures: dict
    folder: Path
    analyses: int
    user_seconds: float
    system_seconds: float
    stdout: str = field(repr=False)

    @property
    def cpu_seconds(self):
        return self.user_seconds + self.system_seconds


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def parse(text, expect=()):
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("Circuit:"):
            continue
        if TROUBLE.search(line):
            raise SpiceError(f"ngspice output line {number}: {line.strip()}")
        match = FIGURE.match(line)
        if not match:
            continue
        name, rest = match.groups()
        value = VALUE.match(rest)
        if not value:
            raise SpiceError(f"garbled figure on line {number}: {line.strip()}")
        if name in figures:
            raise SpiceError(f"figure {name} printed twice (line {number})")
        figures[name] = float(value.group(1))

    missing = [name for name in expect if name not in figures]
    if missing:
        raise SpiceError(f"expected figures missing: {', '.join(missing)}")
    return figures


def check_stderr(text):
    # An operating point that starts singular and then completes by gmin or
    # source stepping is a converged solution. Any other message fails.
    pending = None
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if SINGULAR.match(line):
            pending = pending or line
        elif RECOVERED.match(line):
            pending = None
        elif not (line.startswith("Note:") and not TROUBLE.search(line)):
            raise SpiceError(f"ngspice stderr: {line}")
    if pending:
        raise SpiceError(f"ngspice stderr, not recovered: {pending}")


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

def spiceinit(kit=KIT):
    try:
        root = kit_root(kit)
    except RuleError as error:
        raise SpiceError(str(error)) from None
    path = root / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise SpiceError(f"kit .spiceinit not found: {path}")
    return path


def prepare(deck, folder, files=(), kit=KIT):
    folder = Path(folder)
    if isinstance(deck, os.PathLike):
        deck = Path(deck).read_text()
    if not deck.strip():
        raise SpiceError("empty deck")

    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(spiceinit(kit), folder / ".spiceinit")
    for source in files:
        source = Path(source)
        if not source.is_file():
            raise SpiceError(f"deck input not found: {source}")
        shutil.copyfile(source, folder / source.name)
    (folder / DECK).write_text(deck if deck.endswith("\n") else deck + "\n")
    return folder


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def run(deck, folder, expect=(), files=(), analyses=ANALYSES,
        hang_seconds=HANG_SECONDS, kit=KIT):
    folder = prepare(deck, folder, files, kit)
    environment = dict(os.environ, PDK=kit, OMP_NUM_THREADS="1")

    stderr_path = folder / "ngspice.stderr"
    with open(stderr_path, "w") as stderr:
        process = subprocess.Popen(
            ["ngspice", "-b", DECK], cwd=folder, env=environment,
            stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=stderr,
            text=True,
        )

        # Hang guard only. The simulation is bounded by its analysis count,
        # because run time differs between machines.
        hung = threading.Event()

        # Signal by pid, because Popen.kill may reap the child before wait4.
        def kill():
            os.kill(process.pid, signal.SIGKILL)

        def stop():
            hung.set()
            kill()

        timer = threading.Timer(hang_seconds, stop)
        timer.daemon = True
        timer.start()

        lines = []
        count = 0
        over = False
        try:
            for line in process.stdout:
                lines.append(line)
                if ANALYSIS.match(line):
                    count += 1
                    if count > analyses and not over:
                        over = True
                        kill()
        finally:
            timer.cancel()
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)

    stdout = "".join(lines)
    (folder / "ngspice.log").write_text(stdout)
    errors = stderr_path.read_text()

    if hung.is_set():
        raise SpiceError(f"ngspice hung for {hang_seconds} s in {folder}")
    if over:
        raise SpiceError(f"deck ran more than {analyses} analyses in {folder}")
    if process.returncode != 0:
        raise SpiceError(
            f"ngspice exit code {process.returncode} in {folder}: "
            f"{errors.strip()[-400:]}")
    try:
        check_stderr(errors)
    except SpiceError as error:
        raise SpiceError(f"{error} ({folder})") from None
    if count == 0:
        raise SpiceError(f"no analysis ran in {folder}")

    try:
        figures = parse(stdout, expect)
    except SpiceError as error:
        raise SpiceError(f"{error} ({folder})") from None
    return Result(figures, folder, count, usage.ru_utime, usage.ru_stime,
                  stdout)


def parallel(tasks, jobs, stage=None, weights=None):
    """Runs callables on jobs threads, each of which starts one ngspice process at a time.

    With a stage name, a flushed line gives the count done, of the total, and
    the elapsed time for every tenth of the tasks. With weights, the heaviest
    tasks start first; results keep the order of the tasks.
    """
    if jobs < 1:
        raise SpiceError("jobs must be at least 1")
    total, done, lock = len(tasks), [0], threading.Lock()
    step = max(1, -(-total // 10))
    begin = time.monotonic()

    def counted(task):
        result = task()
        with lock:
            done[0] += 1
            if done[0] % step == 0 or done[0] == total:
                print(f"{stage}: {done[0]} of {total} runs done, "
                      f"{time.monotonic() - begin:.0f} s", flush=True)
        return result

    if weights is not None and len(weights) != total:
        raise SpiceError(f"{len(weights)} weights for {total} tasks")
    order = sorted(range(total), key=lambda index: -weights[index]) if weights else range(total)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {index: pool.submit(counted if stage else (lambda task: task()), tasks[index])
                   for index in order}
        return [futures[index].result() for index in range(total)]
