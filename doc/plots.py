import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from beammixer import measure, post  # noqa: E402

OUT = Path(__file__).resolve().parent / "img"
CORNERS = ("slow_cold", "tt", "fast_hot")
RUN = "sign-off run"


def loop_gain(spec):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner in CORNERS:
        folder = spec / "bias_loop" / corner
        for code, style in ((0, "-"), (31, "--")):
            freqs, gain = post.bias_loop_gain(folder, code)
            top.semilogx(freqs, 20 * np.log10(np.abs(gain)), style, label=f"{corner}, code {code}")
            bottom.semilogx(freqs, np.degrees(np.unwrap(np.angle(gain))), style)
    top.axhline(0, color="grey", lw=0.5)
    top.set_ylabel("loop gain (dB)")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.legend(fontsize=7)
    top.set_title(f"bias mirror loop gain, extracted core ({RUN})", fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT / "bias_loop.png", dpi=80)


def array_if(spec):
    folder = spec / "array" / "tt"
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for run in ("main", "null"):
        time, data = measure.read_wrdata(folder / f"{run}.txt")
        axis.plot(time * 1e9, 1e3 * (data["v(b1p)"] - data["v(b1n)"]), label=f"bus 1, {run} run")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("differential bus voltage (mV)")
    axis.set_title(f"four slices at typical, -30 dBm an antenna, extracted core ({RUN})", fontsize=9)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "array_if.png", dpi=80)


def compression(spec):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for corner in CORNERS:
        folder = spec / "p1db" / corner
        gains = [post.mixer_gain_db(folder / f"level{index}.txt", 1) for index in range(len(post.P1DB_LEVELS))]
        axis.plot(post.P1DB_LEVELS, np.array(gains) - gains[0], "o-", label=corner)
    axis.axhline(-1, color="grey", lw=0.5)
    axis.set_xlabel("available input power (dBm)")
    axis.set_ylabel("gain change (dB)")
    axis.set_title(f"in-beam compression of one slice, mixer 1, extracted core ({RUN})", fontsize=9)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "p1db.png", dpi=80)


def settle(folder, run):
    time, data = measure.read_wrdata(folder / "settle.txt")
    period = 1 / post.LO_FREQUENCY
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for name, values in data.items():
        starts, mean = post.period_means(time, values, period)
        final = post.time_mean(time, values, time[-1] - 6 * period, time[-1])
        axis.plot((starts + period / 2) * 1e9, 1e3 * (mean - final), label=name[2:-1].replace("xslice.", ""))
    axis.axvline(post.SETTLE * 1e9, color="grey", lw=0.5)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("LO-period mean - final (mV)")
    axis.set_title(f"start-up of one slice, mixer 1\n{run}", fontsize=9)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(OUT / "settle.png", dpi=80)


def trim_sweep(table, run, log=None):
    # records/trim_sweep.csv, written by make trim-sweep, and the bench's printed transistor checks
    rows = [line.split(",") for line in Path(table).read_text().splitlines()
            if line and not line.startswith("#") and not line.startswith("subcell")]
    checks = []
    if log is not None:
        checks = [fields for fields in map(str.split, Path(log).read_text().splitlines())
                  if len(fields) == 7 and fields[0] == "a" and fields[1].isdigit()]
        if not checks:
            raise SystemExit(f"{log}: no transistor checks")
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.5), sharey=True)
    for axis, cell in zip(axes, "ac"):
        for mixer in sorted({int(row[2]) for row in rows}):
            mine = [row for row in rows if row[0] == cell and int(row[2]) == mixer]
            codes = [int(row[1]) for row in mine]
            axis.plot(codes, [float(row[3]) for row in mine], "-", label=f"HR3, mixer {mixer}")
            axis.plot(codes, [float(row[4]) for row in mine], ":", color=axis.lines[-1].get_color(),
                      label=f"HR5, mixer {mixer}")
        axis.set_xlabel(f"code of subcell {cell.upper()}, the other held")
        axis.grid(lw=0.3)
    if checks:
        codes = [int(fields[1]) for fields in checks]
        points = [axes[0].plot(codes, [float(fields[4]) for fields in checks], "ko", ms=4, mfc="none",
                               label="HR3, transistors")[0],
                  axes[0].plot(codes, [float(fields[6]) for fields in checks], "ks", ms=4, mfc="none",
                               label="HR5, transistors")[0]]
        axes[0].legend(handles=points, fontsize=6)
    axes[0].set_ylabel("rejection (dBc)")
    axes[1].legend(fontsize=6, ncol=2)
    figure.suptitle("trim sweep at tt, no mismatch: curves from the model's corner set, points from transistors "
                    f"with the extracted core\n({run})", fontsize=8)
    figure.tight_layout()
    figure.savefig(OUT / "trim_sweep.png", dpi=80)


def desens(folder, run):
    # the model_desens run folder of make desens, one sample a curve
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for log in sorted(Path(folder).glob("tt_sample_*/command.log")):
        points = [line.split() for line in log.read_text().splitlines() if line.startswith("interferer ")]
        levels = [float(fields[1]) for fields in points]
        drops = [float(fields[5]) for fields in points]
        if not points:
            raise SystemExit(f"{log}: no interferer levels")
        axis.semilogy(levels, drops, "o-", ms=3, label=log.parent.name.replace("tt_sample_", "seed "))
    axis.axhline(1, color="grey", lw=0.5)
    axis.set_xlabel("interferer in beam 1's null, each antenna (dBm)")
    axis.set_ylabel("drop of the wanted on bus 1 (dB)")
    axis.set_title(f"desensitisation of beam 1, model array at tt ({run})", fontsize=7)
    axis.legend(fontsize=8)
    axis.grid(lw=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "desens.png", dpi=80)


def main():
    OUT.mkdir(exist_ok=True)
    if sys.argv[1:2] == ["desens"]:
        desens(sys.argv[2], sys.argv[3])
        print("wrote desens")
        return
    if sys.argv[1:2] == ["trim-sweep"]:
        trim_sweep(sys.argv[2], sys.argv[3], sys.argv[4] if len(sys.argv) > 4 else None)
        print("wrote trim_sweep")
        return
    if sys.argv[1:2] == ["settle"]:
        settle(Path(sys.argv[2]), sys.argv[3])
        print("wrote settle")
        return
    global RUN
    spec = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/beam_mixer/spec")
    if len(sys.argv) > 2:
        RUN = sys.argv[2]
    for plot in (loop_gain, array_if, compression):
        plot(spec)
        print(f"wrote {plot.__name__}")


if __name__ == "__main__":
    main()
