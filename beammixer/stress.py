import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import measure
from .extracted import view_note
from .measure import MeasureError

FIXTURE = ("build/slices/slice0.spice", "benches/fixtures/slice_fixture.spice")
ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector", re.I | re.M)
RECORD = "tran 5p 30n 0 5p"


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
    most one a core."""
    with ThreadPoolExecutor(max_workers=max(1, min(len(decks), os.cpu_count() or 1))) as pool:
        jobs = {name: pool.submit(run_deck, deck, folder, name) for name, deck in decks.items()}
        return {name: job.result() for name, job in jobs.items()}


def _voltage(node):
    return "0" if node in ("0", "gnd") else f"v({node})"


def run(folder, header, netlist, root):
    circuit = [f'.include "{header}"', f'.include "{netlist}"', *(f'.include "{root / part}"' for part in FIXTURE),
               ".options klu", ".param pin=-12"]

    # expand once to find every HBT and its terminals
    listing = run_deck("\n".join(["stress expansion", *circuit, ".control", "set num_threads=1", "listing e", "op", ".endc", ".end"]), folder, "expand")
    terminals = measure.hbt_terminals(listing)
    names = sorted(terminals)

    nodes = sorted({node for parts in terminals.values() for node in parts if node not in ("0", "gnd")})
    saves = [".save " + " ".join(f"v({node})" for node in nodes[start:start + 20]) for start in range(0, len(nodes), 20)]
    measures = []
    for index, name in enumerate(names):
        collector, base, emitter = map(_voltage, terminals[name])
        for key, plus, minus in (("vce", collector, emitter), ("vcb", collector, base), ("veb", emitter, base)):
            measures += [f"let {key}{index} = vecmax({plus} - {minus})", f"print {key}{index}"]
    log = run_deck("\n".join(["stress at -12 dBm in-beam", *circuit, *saves, ".control", "set num_threads=1", RECORD, *measures, ".endc", ".end"]),
               folder, "record")

    values = {}
    for match in re.finditer(r"^(v(?:ce|cb|eb))(\d+)\s*=\s*(\S+)", log, re.M):
        values[match[1], int(match[2])] = float(match[3])
    print(f"hbts checked: {len(names)}")
    for key in ("vce", "vcb", "veb"):
        found = {names[index]: values.get((key, index), float("nan")) for index in range(len(names))}
        instance, value = measure.worst(found, "max")
        print(f"{key} highest at {instance}")
        print(f"{key}_max_v = {value:.6g}")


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


def main():
    return command_bench("stress", run)


if __name__ == "__main__":
    sys.exit(main())
