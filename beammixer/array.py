import sys
from pathlib import Path

from . import post
from .stress import command_bench, run_decks

FIXTURE = "benches/fixtures/array_fixture.spice"
PROBES = ("v(b1p) v(b1n) v(b2p) v(b2n) v(b3p) v(b3n) v(b4p) v(b4n) "
          "v(rf0p) v(rf0n) v(rf1p) v(rf1n) v(rf2p) v(rf2n) v(rf3p) v(rf3n)")

# beam 1's main lobe, and its null at the peak of beam 2
DIRECTIONS = {"main": -0.75, "null": -0.25}


def deck(header, netlist, root, run, direction, ceiling="5p"):
    return "\n".join([
        f"array {run}: beam 1 on four slices, a wave from u = {direction}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{root / FIXTURE}"',
        f".param u={direction}",
        f".save {PROBES}",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        f"tran {ceiling} 30n 0 {ceiling}",
        f"wrdata {run}.txt {PROBES}",
        ".endc",
        ".end",
    ]) + "\n"


def run(folder, header, netlist, root, ceiling="5p"):
    run_decks({name: deck(header, netlist, root, name, direction, ceiling) for name, direction in DIRECTIONS.items()},
              folder)
    post.array(folder)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1 or (argv and not argv[0].endswith("p")):
        print("usage: python3 -m beammixer.array [STEP_CEILING, such as 10p]", file=sys.stderr)
        return 2
    return command_bench("array", run, *argv)


if __name__ == "__main__":
    sys.exit(main())
