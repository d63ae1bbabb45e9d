import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .extracted import view_note
from .measure import MeasureError

FIXTURE = ("build/slices/slice0.spice", "benches/fixtures/slice_fixture.spice")
ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector", re.I | re.M)


def usable_cpus():
    """CPUs this process may run on. taskset narrows them, while os.cpu_count() counts the whole machine."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


def run_deck(deck, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode or ERRORS.search(log):
        found = ERRORS.search(log)
        raise MeasureError(f"ngspice failed in {name}.sp: {found[0].strip() if found else f'exit {done.returncode}'}")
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
        print(view_note(Path(netlist).read_text()))
        run(folder, header, netlist, Path.cwd(), *extra)
    except (MeasureError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return 0
