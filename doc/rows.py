import csv
import sys
from collections import defaultdict
from pathlib import Path

CORNERS = ("tt", "slow_cold", "fast_hot")


def read(path):
    values = defaultdict(lambda: defaultdict(list))
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = next((name for name in CORNERS if record["where"].startswith(name)), record["where"])
            values[record["row"]][corner].append((record["where"], float(record["value"]), record["unit"]))
    return values


def cell(entries):
    if not entries:
        return "not run"
    unit = entries[0][2]
    return ", ".join(f"{value:.4g}" for _, value, _ in entries) + f" {unit}"


def main():
    if len(sys.argv) != 2:
        print("usage: python3 doc/rows.py SPEC_FOLDER/values.csv", file=sys.stderr)
        return 2
    values = read(Path(sys.argv[1]))
    print(".. list-table::\n   :header-rows: 1\n")
    print("   * - Row\n" + "".join(f"     - {corner}\n" for corner in CORNERS), end="")
    for row, corners in values.items():
        print(f"   * - {row}")
        for corner in CORNERS:
            print(f"     - {cell(corners.get(corner, []))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
