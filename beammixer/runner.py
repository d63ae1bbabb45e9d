import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .measure import MeasureError

FIXTURE = ("build/slices/slice0.spice", "benches/fixtures/slice_fixture.spice")
ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector", re.I | re.M)


def usable_cpus():
    """CPUs this process may run on. taskset narrows them, while os.cpu_count() counts the whole machine."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


KLU = ".options klu"
LOST_OPERATING_POINT = re.compile(r"source stepping failed", re.I)


def _ngspice(deck, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = ERRORS.search(log)
    if found:
        return log, found[0].strip()
    if done.returncode:
        return log, f"exit {done.returncode}"
    return log, None


def run_deck(deck, folder, name):
    log, failure = _ngspice(deck, folder, name)

    # KLU can find the operating point's matrix singular on a mismatch draw where the default solver converges,
    # so such a deck runs once more without KLU; its first log stays beside it
    lines = deck.split("\n")
    if failure and KLU in lines and LOST_OPERATING_POINT.search(log):
        (folder / f"{name}.log").rename(folder / f"{name}.klu.log")
        print(f"{name}: no operating point with KLU ({failure}), run again with the default solver")
        log, failure = _ngspice("\n".join(line for line in lines if line != KLU), folder, name)
    if failure:
        raise MeasureError(f"ngspice failed in {name}.sp: {failure}")
    return log


def run_decks(decks, folder):
    """{name: log} of decks that share nothing but their netlist, run side by side, one thread each and at
    most one a usable CPU."""
    with ThreadPoolExecutor(max_workers=max(1, min(len(decks), usable_cpus()))) as pool:
        jobs = {name: pool.submit(run_deck, deck, folder, name) for name, deck in decks.items()}
        return {name: job.result() for name, job in jobs.items()}


def command_bench(name, run, *extra):
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"{name}: {error.args[0]} is not set; run it as a signoff command bench", file=sys.stderr)
        return 2
    try:
        run(folder, header, netlist, Path.cwd(), *extra)
    except (MeasureError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return 0
