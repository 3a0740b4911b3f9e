# ===========================================================================
#  spice.py               ngspice batch runner with strict checks
# ===========================================================================

import math
import os
import re
import shutil
import subprocess
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from nahwake import kit

DECK_FILE   = "deck.cir"
STDOUT_FILE = "ngspice.out"
STDERR_FILE = "ngspice.err"
MARKER_FILE = ".nahwake-run"


class SpiceError(RuntimeError):
    pass


class StepLimitError(SpiceError):
    pass


# ---------------------------------------------------------------------------
#  Output classification
# ---------------------------------------------------------------------------
# Every pattern is matched case-insensitively against each line of stdout and
# stderr. The IHP models print nothing beyond the notes listed as harmless.

ERROR_PATTERNS = tuple(re.compile(text, re.IGNORECASE) for text in (
    r"\berror\b",                          # Error:, ERROR, error:, Error opening
    r"\bfatal\b",
    r"\baborted\b",                        # op simulation(s) aborted
    r"timestep too small",
    r"singular matrix",
    r"iteration limit reached",
    r"solution failed",                    # DC solution failed
    r"no simulations run",
    r"no such (command|vector|variable|node)",
    r"not available or has zero length",   # missing vector in print or let
    r"\bmeas\w*\b.*\bfailed\b",            # .meas ... failed!
    r"could not find",
    r"\bnot found\b",
    r"\bunknown\b",
    r"\binterrupted\b",                    # also after a step limit
    r"pause requested",
    r"\bwarning\b",
))

# Gmin and source stepping are steps of the operating-point homotopy, so their
# failure is reported again by ngspice if the last step fails too. The rppd
# model's vmax check is 9.9e9 V, which only a Newton step of that homotopy
# overshoots; a real solution past it would fail to converge and be caught.
HARMLESS_PATTERNS = tuple(re.compile(text, re.IGNORECASE) for text in (
    r"^\s*warning:\s+(dynamic |true )?gmin stepping failed\s*$",
    r"^\s*warning:\s+source stepping failed\s*$",
    r"^\s*OSDI\(debug\) \S+\.nr\d+: WARNING: V\(i[12],c\) voltage is greater than specified by vmax\s*$",
))

STEP_LIMIT = re.compile(r"condition met:\s*stop\s+after", re.IGNORECASE)

# When Newton, gmin and source stepping all fail, ngspice finds the
# operating point by a 10 us transient. A node slower than that, such as
# the boost's switch gate on its megohm rest device, is then left
# unsettled and the figures read from it are wrong, so such a run fails.
TRANSIENT_OP = re.compile(r"^\s*note:\s+transient op started", re.IGNORECASE | re.MULTILINE)

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


def step_limit_lines(text):
    return [line for line in text.splitlines() if STEP_LIMIT.search(line)]


def error_lines(text, title=None, harmless=()):
    # ngspice echoes the deck's title as "Circuit: title" and above printouts.
    echoes = set()
    if title:
        echoes = {title.strip().lower(), f"circuit: {title.strip().lower()}"}

    found = []
    for line in text.splitlines():
        if line.strip().lower() in echoes:
            continue
        if any(pattern.search(line) for pattern in HARMLESS_PATTERNS + tuple(harmless)):
            continue
        if any(pattern.search(line) for pattern in ERROR_PATTERNS):
            found.append(line.strip())
    return found


def parse_measures(text, names, source="ngspice output"):
    values = {}
    for name in names:
        pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S*)", re.IGNORECASE | re.MULTILINE)
        hits = pattern.findall(text)
        if not hits:
            raise SpiceError(f"{source}: measurement {name!r} was not printed")
        if len(hits) > 1:
            raise SpiceError(f"{source}: measurement {name!r} was printed {len(hits)} times")
        token = hits[0]
        if not NUMBER.fullmatch(token):
            raise SpiceError(f"{source}: measurement {name!r} has no number: {token!r}")
        value = float(token)
        if not math.isfinite(value):
            raise SpiceError(f"{source}: measurement {name!r} is not finite: {token!r}")
        values[name] = value
    return values


def read_columns(path, what, error=None):
    """Header words and rows of numbers of a file that wrdata wrote. A
    missing file, an unparsed line or a value that is not finite raises
    error (SpiceError by default), naming what."""
    import numpy as np
    error = SpiceError if error is None else error
    path = Path(path)
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except FileNotFoundError as failure:
        raise error(f"{what} {path} was not written") from failure
    except ValueError as failure:
        raise error(f"{what} {path} has an unparsed line: {failure}") from failure
    if not np.all(np.isfinite(rows)):
        raise error(f"{what} {path} holds non-finite values")
    return header, rows


# ---------------------------------------------------------------------------
#  Deck preparation
# ---------------------------------------------------------------------------
# A "stop after" breakpoint interrupts any analysis whose output reaches the
# given point count (dc sweep points, accepted tran timepoints, ac frequencies),
# so the limit is set one past the allowed count.

def control_lines(steps):
    return ["set num_threads=1", f"stop after {steps + 1}"]


def prepare_deck(deck_text, steps):
    if not isinstance(steps, int) or isinstance(steps, bool) or steps < 1:
        raise SpiceError(f"step limit must be a positive integer, got {steps!r}")

    lines = deck_text.splitlines()
    if not lines or not lines[0].strip():
        raise SpiceError("deck has no title line")

    inside = False
    for line in lines[1:]:
        word = line.strip().lower()
        inside = (inside or word.startswith(".control")) and not word.startswith(".endc")
        match = re.search(r"num_threads\s*=\s*(\S+)", line, re.IGNORECASE)
        if match and match.group(1) != "1":
            raise SpiceError(f"deck sets more than one thread: {line.strip()}")
        if inside and re.match(r"stop\b", word):
            raise SpiceError(f"deck sets its own breakpoint: {line.strip()}")

    body = lines[1:]
    control = next((index for index, line in enumerate(body)
                    if line.strip().lower().startswith(".control")), None)
    if control is not None:
        body[control + 1:control + 1] = control_lines(steps)
    else:
        end = next((index for index, line in enumerate(body)
                    if line.strip().lower() == ".end"), len(body))
        body[end:end] = [".control", *control_lines(steps), ".endc"]

    if not any(line.strip().lower() == ".end" for line in body):
        body.append(".end")
    return "\n".join([lines[0], *body]) + "\n"


def fresh_folder(folder):
    folder = Path(folder)
    if folder.exists():
        if not folder.is_dir():
            raise SpiceError(f"run folder {folder} is a file")
        if any(folder.iterdir()) and not (folder / MARKER_FILE).exists():
            raise SpiceError(f"run folder {folder} holds files of another origin")
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / MARKER_FILE).write_text("ngspice run folder of nahwake.spice\n")
    return folder


# ---------------------------------------------------------------------------
#  Runs
# ---------------------------------------------------------------------------

@dataclass
class Result:
    folder: Path
    stdout: str
    stderr: str


def simulate(deck_text, folder, steps, harmless=()):
    executable = shutil.which("ngspice")
    if executable is None:
        raise SpiceError("ngspice is not on PATH")

    deck = prepare_deck(deck_text, steps)
    folder = fresh_folder(folder)
    (folder / DECK_FILE).write_text(deck)
    shutil.copyfile(kit.spiceinit(), folder / ".spiceinit")

    environment = dict(os.environ, PDK=kit.KIT, OMP_NUM_THREADS="1")
    with open(folder / STDOUT_FILE, "w") as stdout, open(folder / STDERR_FILE, "w") as stderr:
        process = subprocess.run([executable, "-b", DECK_FILE], cwd=folder, env=environment,
                                 stdin=subprocess.DEVNULL, stdout=stdout, stderr=stderr)

    result = Result(folder, (folder / STDOUT_FILE).read_text(errors="replace"),
                    (folder / STDERR_FILE).read_text(errors="replace"))
    text = result.stdout + "\n" + result.stderr

    limited = step_limit_lines(text)
    if limited:
        raise StepLimitError(f"{folder}: run past its step limit of {steps} points: {limited[0].strip()}")
    errors = error_lines(text, title=deck.splitlines()[0], harmless=harmless)
    if errors:
        listing = "\n  ".join(errors[:10])
        raise SpiceError(f"{folder}: ngspice reported {len(errors)} error lines:\n  {listing}")
    if process.returncode != 0:
        raise SpiceError(f"{folder}: ngspice exited with code {process.returncode}")
    check_settled(text, folder)
    return result


def check_settled(text, folder):
    if TRANSIENT_OP.search(text):
        raise SpiceError(f"{folder}: the operating point converged only by ngspice's transient fallback, "
                         "which can leave a slow node unsettled")


def run(deck_text, folder, measures, steps):
    result = simulate(deck_text, folder, steps)
    return parse_measures(result.stdout, list(measures), source=str(result.folder))


# ---------------------------------------------------------------------------
#  Parallel runs
# ---------------------------------------------------------------------------

@dataclass
class Job:
    deck:     str
    folder:   Path
    measures: tuple = ()
    steps:    int = 1


def run_many(jobs, workers):
    if not isinstance(workers, int) or workers < 1:
        raise SpiceError(f"worker count must be a positive integer, got {workers!r}")
    jobs = list(jobs)
    folders = [Path(job.folder).resolve() for job in jobs]
    if len(set(folders)) != len(folders):
        raise SpiceError("two jobs share one run folder")

    # Every worker starts one single-threaded ngspice, so the pool size is the
    # number of ngspice processes alive at once.
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, job.deck, job.folder, job.measures, job.steps) for job in jobs]
        _, pending = wait(futures, return_when=FIRST_EXCEPTION)
        for future in pending:
            future.cancel()
        failures = [future.exception() for future in futures
                    if future.done() and not future.cancelled() and future.exception()]
    if failures:
        raise SpiceError(f"{len(failures)} of {len(jobs)} runs failed; first: {failures[0]}") from failures[0]
    return [future.result() for future in futures]
