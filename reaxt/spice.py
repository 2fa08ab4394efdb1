"""ngspice runner for the SG13G2 kit"""

import concurrent.futures
import dataclasses
import os
import pathlib
import re
import shutil
import subprocess
import time

from reaxt import kit

REPOSITORY = pathlib.Path(__file__).resolve().parent.parent
BUILD = REPOSITORY / "build"
KIT_SPICEINIT = "libs.tech/ngspice/.spiceinit"

DECK = "deck.sp"
LOG = "ngspice.log"
DEFAULT_WORKERS = len(os.sched_getaffinity(0))

STEP_LIMIT = re.compile(r"^\s*stop\s+after\s+(\d+)\s*$", re.IGNORECASE | re.MULTILINE)
THREADS = re.compile(r"num_threads\s*=\s*(\S+)", re.IGNORECASE)
MEASURE = re.compile(r"^([a-z_][a-z0-9_]*)\s*=\s*(\S+)(?:\s.*)?$")
FAILED_MEASURE = re.compile(r"^\s*meas\S*\s.*\bfailed\b", re.IGNORECASE)
VERSION = re.compile(r"ngspice-\S+")


class SpiceError(Exception):
    pass


@dataclasses.dataclass
class Run:
    name: str
    folder: pathlib.Path
    log: pathlib.Path
    version: str
    seconds: float


def kit_spiceinit():
    try:
        return kit.path(KIT_SPICEINIT)
    except kit.KitError as error:
        raise SpiceError(str(error)) from None


def environment():
    kit_spiceinit()
    variables = dict(os.environ)
    variables["PDK"] = kit.KIT
    variables["OMP_NUM_THREADS"] = "1"
    return variables


def ngspice_version():
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice not found on PATH")
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, check=False)
    match = VERSION.search(result.stdout)
    if result.returncode != 0 or match is None:
        raise SpiceError("ngspice -v printed no version")
    return match.group(0)


def transient(step, stop, step_limit, ceiling=None):
    """Control lines for a transient bounded by a count of time points, with an optional step ceiling."""
    limit = "" if ceiling is None else f" 0 {ceiling:.6g}"
    return f"stop after {step_limit}\ntran {step:.6g} {stop:.6g}{limit}"


def check_deck(deck):
    if STEP_LIMIT.search(deck) is None:
        raise SpiceError("deck sets no step limit (stop after N)")
    for value in THREADS.findall(deck):
        if value != "1":
            raise SpiceError(f"deck asks for num_threads={value}, only 1 is allowed")


def first_failure(text):
    """First sign of a failed run in ngspice's output, the step limit ahead of its consequences."""
    if "simulation interrupted" in text:
        return "transient stopped at its step limit"
    for line in text.splitlines():
        if "Error" in line or "error:" in line:
            return line.strip()
        if FAILED_MEASURE.match(line):
            return line.strip()
        if line.startswith("Warning:") and "ignored" in line:
            return line.strip()
    return None


def run(deck, name, root=None):
    """Run one deck in its own folder under build/ and return its log."""
    check_deck(deck)
    variables = environment()
    version = ngspice_version()

    # fresh run folder
    folder = pathlib.Path(root or BUILD / "spice") / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    # Append the thread count to the kit's .spiceinit, because this ngspice
    # is built with OpenMP and otherwise chooses its own count.
    spiceinit = kit_spiceinit().read_text(encoding="utf-8")
    (folder / ".spiceinit").write_text(spiceinit + "\nset num_threads=1\n", encoding="utf-8")
    (folder / DECK).write_text(deck, encoding="utf-8")

    # simulate
    start = time.monotonic()
    result = subprocess.run(
        ["ngspice", "-b", DECK],
        cwd=folder,
        env=variables,
        capture_output=True,
        text=True,
        check=False,
    )
    seconds = time.monotonic() - start
    log = folder / LOG
    log.write_text(result.stdout + result.stderr, encoding="utf-8")

    # judge
    failure = first_failure(result.stdout + "\n" + result.stderr)
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode} in {folder}: {failure or 'no message'}")
    if failure:
        raise SpiceError(f"ngspice failed in {folder}: {failure}")
    return Run(name=name, folder=folder, log=log, version=version, seconds=seconds)


def run_pool(jobs, workers=DEFAULT_WORKERS):
    """Run (deck, name, root) jobs side by side on a fixed count of workers."""
    if not isinstance(workers, int) or workers < 1:
        raise SpiceError(f"worker count must be a positive integer, not {workers!r}")
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, deck, name, root) for deck, name, root in jobs]
        concurrent.futures.wait(futures)
    failures = [str(future.exception()) for future in futures if future.exception()]
    if failures:
        raise SpiceError("; ".join(failures))
    return [future.result() for future in futures]


def read_measures(log, names):
    """Values of the named measures in an ngspice log, each printed exactly once."""
    path = pathlib.Path(log)
    if not path.is_file():
        raise SpiceError(f"ngspice log not found: {path}")
    wanted = set(names)
    found = {}
    for line in path.read_text(encoding="utf-8", errors="replace").splitlines():
        match = MEASURE.match(line.strip())
        if match is None or match.group(1) not in wanted:
            continue
        name, text = match.groups()
        if name in found:
            raise SpiceError(f"measure {name} printed twice in {path}")
        try:
            found[name] = float(text)
        except ValueError:
            raise SpiceError(f"measure {name} has no number in {path}: {line.strip()}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"{len(missing)} measures missing from {path}, first {missing[0]}")
    return found
