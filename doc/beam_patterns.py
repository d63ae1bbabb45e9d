import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "records/model_beams.csv"
OUT = ROOT / "doc/img/model_beams.png"
FLOOR_DB = -60


def read(path):
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# "):
        sys.exit(f"{path}: no title line")
    header = lines[1].split(",")
    if header[:3] != ["sample", "angle_deg", "u"]:
        sys.exit(f"{path} line 2: expected sample,angle_deg,u and the buses")
    data = np.array([[float(field) for field in line.split(",")] for line in lines[2:]])
    return lines[0][2:], header[3:], data


def main():
    title, buses, data = read(TABLE)
    figure, axis = plt.subplots(figsize=(6.5, 3.8))
    for sample, style in zip(sorted(set(data[:, 0])), ("-", "--")):
        rows = data[data[:, 0] == sample]
        for column, bus in enumerate(buses):
            values = rows[:, 3 + column]
            level = np.maximum(20 * np.log10(np.maximum(values, 1e-30) / values.max()), FLOOR_DB)
            axis.plot(rows[:, 1], level, style, color=f"C{column}",
                      label=f"beam {column + 1}" if sample == data[0, 0] else None)
    for u in (-0.75, -0.25, 0.25, 0.75):
        axis.axvline(np.degrees(np.arcsin(u)), color="grey", lw=0.5)
    axis.set_xlim(-90, 90)
    axis.set_ylim(FLOOR_DB, 3)
    axis.set_xlabel("angle of arrival (deg), u = sin(angle)")
    axis.set_ylabel("bus response over its peak (dB)")
    run = title.split("; from ")[1].split(";")[0]
    axis.set_title(f"model beams at tt, seed 1 solid and seed 2 dashed\n{run}", fontsize=8)
    axis.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(OUT, dpi=80)


if __name__ == "__main__":
    main()
