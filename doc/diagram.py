# draws the block diagram of one slice and its four beam buses into doc/img/block_diagram.png
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import FancyArrowPatch, Rectangle

OUT = Path(__file__).resolve().parent / "img" / "block_diagram.png"
SMALL = 6.5
TEXT = 7.5


def box(axis, x, y, width, height, text, size=TEXT, fill="white", weight="normal"):
    axis.add_patch(Rectangle((x, y), width, height, facecolor=fill, edgecolor="black", lw=0.8))
    axis.text(x + width / 2, y + height / 2, text, ha="center", va="center", fontsize=size, weight=weight)


def wire(axis, points, lw=0.8, color="black"):
    xs, ys = zip(*points)
    axis.plot(xs, ys, color=color, lw=lw, solid_capstyle="butt")


def arrow(axis, start, end, color="black"):
    axis.add_patch(FancyArrowPatch(start, end, arrowstyle="-|>", mutation_scale=8, color=color, lw=0.8))


def dot(axis, x, y):
    axis.plot([x], [y], "o", color="black", ms=2.5)


def main():
    figure, axis = plt.subplots(figsize=(10, 6.6))
    axis.set_xlim(0, 100)
    axis.set_ylim(0, 66)
    axis.axis("off")

    # slice boundary
    axis.add_patch(Rectangle((10, 16), 88, 48, fill=False, ls="--", lw=0.8, edgecolor="grey"))
    axis.text(11, 17.5, "slice (one antenna)", fontsize=TEXT, color="grey", va="center")

    # eight LO lines
    lo_top = 60.5
    for line in range(8):
        y = lo_top - 0.5 * line
        wire(axis, [(2, y), (96, y)], lw=0.5, color="tab:blue")
    axis.text(1, lo_top + 1.6, "LO0 to LO7, eight CML phases at 2.36 GHz", fontsize=TEXT, color="tab:blue")

    # RF input and termination
    axis.text(1, 50.5, "RFP, RFN\n50 ohm source", fontsize=TEXT, va="center")
    arrow(axis, (7, 50.5), (12, 50.5))
    box(axis, 12, 46, 13, 9, "rf_term\n2 x 25 ohm rppd\ncentre tap 0.55 VCC")
    rf_y = 52.5
    wire(axis, [(25, rf_y), (96, rf_y)], color="tab:red")
    axis.text(26, rf_y + 0.7, "RF", fontsize=SMALL, color="tab:red")

    # bias
    axis.text(1, 24, "IREF\n100 uA", fontsize=TEXT, va="center")
    arrow(axis, (6, 24), (12, 24))
    box(axis, 12, 19, 13, 10, "bias\nnpn13G2 mirror\nwith beta helper")
    vbt_y, vlob_y = 22.5, 19.5
    wire(axis, [(25, vbt_y), (96, vbt_y)], color="tab:green")
    wire(axis, [(25, vlob_y), (96, vlob_y)], color="tab:purple")
    axis.text(26, vbt_y + 0.6, "VBT (tails, DACs)", fontsize=SMALL, color="tab:green")
    axis.text(26, vlob_y + 0.6, "VLOB (switch bases)", fontsize=SMALL, color="tab:purple")

    # four mixers, each of subcells A, B and C with the A and C trim DACs and the B sink
    width, left, pitch = 16.5, 29.5, 17.2
    for mixer in range(1, 5):
        x = left + (mixer - 1) * pitch
        axis.add_patch(Rectangle((x, 26), width, 24, facecolor="whitesmoke", edgecolor="black", lw=0.8))
        axis.text(x + width / 2, 48.6, f"mixer {mixer}", ha="center", fontsize=TEXT, weight="bold")
        rows = (("A", 5, "theta - 45", "trim_dac", f"T{mixer}A<4:0>"),
                ("B", 7, "theta", "offset_sink", "309 uA"),
                ("C", 5, "theta + 45", "trim_dac", f"T{mixer}C<4:0>"))
        for row, (name, units, phase, tail, note) in enumerate(rows):
            y = 41.5 - row * 7
            box(axis, x + 0.6, y, 8.2, 6, f"subcell {name}\n{units} units\nLO {phase}", size=SMALL)
            box(axis, x + 9.4, y + 0.5, 6.5, 5, f"{tail}\n{note}", size=SMALL,
                fill="lightyellow" if tail == "trim_dac" else "white")

        # three of the eight LO lines by the tap table, RF to every unit, bias below
        lo_x, rf_x = x + 3, x + 7
        arrow(axis, (lo_x, lo_top - 3.5), (lo_x, 50), color="tab:blue")
        dot(axis, rf_x, rf_y)
        arrow(axis, (rf_x, rf_y), (rf_x, 50), color="tab:red")
        dot(axis, x + 5, vbt_y)
        arrow(axis, (x + 5, vbt_y), (x + 5, 26), color="tab:green")
        dot(axis, x + 9, vlob_y)
        arrow(axis, (x + 9, vlob_y), (x + 9, 26), color="tab:purple")

        # IF current out to its own beam bus
        if_x = x + 13
        arrow(axis, (if_x, 26), (if_x, 11))
        axis.text(if_x + 0.5, 17, f"IF{mixer}P, IF{mixer}N", fontsize=SMALL, va="center")
        box(axis, x + 0.5, 1, width - 1, 10,
            f"beam bus {mixer}\nbus_load: 100 ohm rppd\nto VCC, 2.4 pF cmim,\neach side", size=SMALL)
    axis.text(left, 12.2, "each bus also takes the same mixer of the other three slices",
              fontsize=SMALL, style="italic")
    axis.text(96, lo_top + 1.6, "each mixer takes three lines, chosen by the tap table", fontsize=SMALL,
              color="tab:blue", ha="right")

    figure.tight_layout()
    OUT.parent.mkdir(exist_ok=True)
    figure.savefig(OUT, dpi=80)
    print(f"wrote {OUT.name}")


if __name__ == "__main__":
    main()
