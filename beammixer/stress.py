import re
import sys

from . import measure
from .runner import FIXTURE, command_bench, run_deck

RECORD = "tran 5p 30n 0 5p"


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


def main():
    return command_bench("stress", run)


if __name__ == "__main__":
    sys.exit(main())
