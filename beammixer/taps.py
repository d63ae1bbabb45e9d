import argparse
import csv
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy import optimize

from .nets import VIEWS, core_net

BEAM_DIRECTIONS = (-0.75, -0.25, 0.25, 0.75)
BEAM_OFFSETS = (0, 45, 90, 135)
SLICES = 4
LO_LINES = 8
SUBCELLS = (("A", -45, 5), ("B", 0, 7), ("C", 45, 5))
LINE_UNITS = 17
COLUMNS = ("slice", "mixer", "bus", "theta_deg")
DEFAULT_TEMPLATE = Path("spice/slice_template.spice")
MODEL_TEMPLATE = Path("spice/model_slice_template.spice")
TOLERANCE = 1e-9


class TapError(ValueError):
    pass


class Tap(NamedTuple):
    slice: int
    mixer: int
    bus: int
    theta: int


def compute_table(directions=BEAM_DIRECTIONS, offsets=BEAM_OFFSETS):
    table = []
    for k in range(SLICES):
        for beam, (direction, offset) in enumerate(zip(directions, offsets), start=1):
            phase = k * 180 * direction + offset
            step = round(phase / 45)
            if abs(phase - 45 * step) > TOLERANCE:
                raise TapError(f"slice {k} beam {beam}: tap {phase:g} deg is not a multiple of 45")
            table.append(Tap(k, beam, beam, (45 * step) % 360))
    return table


def read_table(path):
    path = Path(path)
    try:
        with path.open(newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None:
                raise TapError(f"{path}: empty file")
            reader.fieldnames = [name.strip() for name in reader.fieldnames]
            missing = [column for column in COLUMNS if column not in reader.fieldnames]
            if missing:
                raise TapError(f"{path} line 1: missing column {', '.join(missing)}")
            table = []
            seen = {}
            for row in reader:
                tap = _parse_row(path, reader.line_num, row)
                key = (tap.slice, tap.mixer)
                if key in seen:
                    raise TapError(f"{path} line {reader.line_num}: slice {tap.slice} mixer {tap.mixer} "
                                   f"already given on line {seen[key]}")
                seen[key] = reader.line_num
                table.append(tap)
    except OSError as error:
        raise TapError(f"{path}: cannot read ({error.strerror})") from error
    if len(table) != SLICES * len(BEAM_DIRECTIONS):
        raise TapError(f"{path}: {len(table)} rows, expected {SLICES * len(BEAM_DIRECTIONS)}")
    return table


def _parse_row(path, line, row):
    if None in row:
        raise TapError(f"{path} line {line}: too many fields")
    values = []
    for column in COLUMNS:
        text = (row[column] or "").strip()
        if not text:
            raise TapError(f"{path} line {line}: missing {column}")
        try:
            value = float(text)
        except ValueError:
            raise TapError(f"{path} line {line}: {column} '{text}' is not a number") from None
        if not np.isfinite(value) or value != int(value):
            raise TapError(f"{path} line {line}: {column} '{text}' is not an integer")
        values.append(int(value))
    slice_index, mixer, bus, theta = values
    if not 0 <= slice_index < SLICES:
        raise TapError(f"{path} line {line}: slice {slice_index} out of range 0..{SLICES - 1}")
    for column, value in (("mixer", mixer), ("bus", bus)):
        if not 1 <= value <= len(BEAM_DIRECTIONS):
            raise TapError(f"{path} line {line}: {column} {value} out of range 1..{len(BEAM_DIRECTIONS)}")
    if theta % 45:
        raise TapError(f"{path} line {line}: theta_deg {theta} is not a multiple of 45")
    return Tap(slice_index, mixer, bus, theta % 360)


def write_table(table, path):
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        writer.writerows(sorted(table))


def phase_matrix(table):
    phases = np.zeros((SLICES, len(BEAM_DIRECTIONS)))
    for tap in table:
        phases[tap.slice, tap.bus - 1] = tap.theta
    return phases


def array_factor(phases, u):
    k = np.arange(len(phases))[:, None]
    u = np.atleast_1d(np.asarray(u, dtype=float))[None, :]
    terms = np.exp(1j * np.radians(np.asarray(phases)[:, None] - k * 180 * u))
    return terms.sum(axis=0)


def beam_peak(phases):
    grid = np.linspace(-1, 1, 401)
    start = grid[np.argmax(np.abs(array_factor(phases, grid)))]
    result = optimize.minimize_scalar(lambda u: -abs(array_factor(phases, u)[0]),
                                      bounds=(start - 0.01, start + 0.01), method="bounded",
                                      options={"xatol": 1e-9})
    return (result.x + 1) % 2 - 1


def check_buses(table):
    for bus in range(1, len(BEAM_DIRECTIONS) + 1):
        for k in range(SLICES):
            mixers = [tap.mixer for tap in table if tap.bus == bus and tap.slice == k]
            if len(mixers) != 1:
                raise TapError(f"bus {bus} takes {len(mixers)} mixers of slice {k} "
                               f"(mixers {mixers}), expected exactly one")


def check_beams(table, directions=BEAM_DIRECTIONS):
    phases = phase_matrix(table)
    for beam, own in enumerate(directions, start=1):
        column = phases[:, beam - 1]
        for other, direction in enumerate(directions, start=1):
            level = abs(array_factor(column, direction)[0])
            if other == beam and abs(level - SLICES) > TOLERANCE:
                raise TapError(f"beam {beam} main lobe is not at u = {own:+.2f} (|AF| = {level:.3f}, "
                               f"peak at u = {beam_peak(column):+.3f})")
            if other != beam and level > TOLERANCE:
                raise TapError(f"beam {beam} has no null at u = {direction:+.2f} (|AF| = {level:.3f}, "
                               f"peak at u = {beam_peak(column):+.3f})")


def check_orthogonal(table):
    weights = np.exp(1j * np.radians(phase_matrix(table)))
    gram = weights.conj().T @ weights
    cross = np.abs(gram - np.diag(np.diag(gram)))
    first, second = np.unravel_index(np.argmax(cross), cross.shape)
    if cross[first, second] > TOLERANCE:
        raise TapError(f"beams {first + 1} and {second + 1} are not orthogonal "
                       f"(|inner product| = {cross[first, second]:.3f})")


def line_indices(phase):
    positive = int(phase) // 45 % LO_LINES
    return positive, (positive + LO_LINES // 2) % LO_LINES


def line_units(table):
    units = np.zeros((SLICES, LO_LINES), dtype=int)
    for tap in table:
        for _, offset, size in SUBCELLS:
            for line in line_indices(tap.theta + offset):
                units[tap.slice, line] += size
    return units


def check_units(table):
    units = line_units(table)
    for k, line in np.argwhere(units != LINE_UNITS):
        raise TapError(f"slice {k} LO{line} carries {units[k, line]} switch units, expected {LINE_UNITS}")


def check_table(table):
    check_buses(table)
    check_beams(table)
    check_orthogonal(table)
    check_units(table)


def mixer_lines(tap):
    lo_ports = [f"LO{line}" for _, offset, _ in SUBCELLS for line in line_indices(tap.theta + offset)]
    trims = [f"T{tap.mixer}{cell}{bit}" for cell in "AC" for bit in range(5)]
    ports = ["RFP", "RFN", *lo_ports, f"IF{tap.mixer}P", f"IF{tap.mixer}N", *trims, "VBT", "VLOB", "VCC", "VSS"]
    return f"* beam {tap.bus}: tap {tap.theta} deg\nxm{tap.mixer} {' '.join(ports)} mixer"


def model_card(slice_index, mixer):
    return f"mixer_s{slice_index}m{mixer}"


def model_lines(tap):
    lo_ports = [f"LO{line}" for _, offset, _ in SUBCELLS for line in line_indices(tap.theta + offset)]
    ports = ["RFP", "RFN", *lo_ports, f"IF{tap.mixer}P", f"IF{tap.mixer}N", "VSS"]
    return f"* beam {tap.bus}: tap {tap.theta} deg\nnm{tap.mixer} {' '.join(ports)} {model_card(tap.slice, tap.mixer)}"


def _template(template):
    template = Path(template)
    try:
        text = template.read_text()
    except OSError as error:
        raise TapError(f"{template}: cannot read template ({error.strerror})") from error
    for placeholder in ("{name}", "{mixers}"):
        if placeholder not in text:
            raise TapError(f"{template}: no {placeholder} placeholder")
    return text


def write_netlists(table, outdir, template=DEFAULT_TEMPLATE, model_template=MODEL_TEMPLATE):
    text = _template(template)
    model = _template(model_template)

    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    paths = []
    for k in range(SLICES):
        taps = [tap for tap in sorted(table) if tap.slice == k]
        for name, lines, source in ((f"slice{k}", mixer_lines, text), (f"model_slice{k}", model_lines, model)):
            path = outdir / f"{name}.spice"
            mixers = "\n".join(lines(tap) for tap in taps)
            path.write_text(source.replace("{name}", name).replace("{mixers}", mixers))
            paths.append(path)
    return paths


def _write_forcing(path, lines, sources):
    # a source on a net that the view does not have drives nothing, so the bench checks each one's current
    lines = [*lines, "", ".control", "set num_threads=1", "op", *(f"print i({source})" for source in sources), ".endc"]
    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path


def write_frozen_lo(table, path, view, array="xarray"):
    # line p is low at the middle of state s when (s - p) mod 8 < 4, as the bench's driver makes it
    lines = [
        "* frozen LO states of the array for the noise bench, written from the LO tap table",
        f"* by beammixer.taps (make slices) for the {view} core, do not edit: each switch base",
        "* is held 0.25 V above or below VLOB, as its LO line is at the middle of state s",
        "",
        ".param state=0",
        ".func frozen(s, p) {(s - p + 8 - 8*floor((s - p + 8)/8)) < 4 ? -0.25 : 0.25}",
        "",
    ]
    sources = []
    for tap in sorted(table):
        prefix = f"{array}.xs{tap.slice}"
        for cell, offset, _ in SUBCELLS:
            for side, index in zip("pn", line_indices(tap.theta + offset)):
                base = core_net(f"{prefix}.xm{tap.mixer}.xcore", f"xq{cell.lower()}.b{side}", view)
                sources.append(f"vfrozen{tap.slice}{tap.mixer}{cell.lower()}{side}")
                lines.append(f"{sources[-1]} {base} {prefix}.vlob dc {{frozen(state, {index})}}")

    return _write_forcing(path, lines, sources)


def _steered(view, mixers, steering, prefix, slice_="xslice"):
    lines, sources = [], []
    for mixer in mixers:
        core = f"{slice_}.xm{mixer}.xcore"
        for cell, drive in steering.items():
            for side, sign in (("p", ""), ("n", "-")):
                sources.append(f"{prefix}{mixer if len(mixers) > 1 else ''}{cell}{side}")
                level = "0" if drive == "0" else f"{{{sign}0.25*{drive}}}"
                lines.append(f"{sources[-1]} {core_net(core, f'xq{cell}.b{side}', view)} {slice_}.vlob dc {level}")
    return lines, sources


def write_reach_forcing(path, view):
    # quad A steered by fa, quad B by fb, quad C balanced, so the IF carries one subcell alone
    lines, sources = _steered(view, (1,), {"a": "fa", "b": "fb", "c": "0"}, "vf")
    header = [
        "* switch bases of mixer 1 held for the dac_reach bench, written by beammixer.taps (make slices)",
        f"* for the {view} core, do not edit",
        "",
    ]
    return _write_forcing(path, header + lines, sources)


def write_weight_forcing(path, view):
    # each quad of the four mixers steered by its subcell's selector, so each bus carries one subcell alone
    lines, sources = _steered(view, (1, 2, 3, 4), {"a": "fa", "b": "fb", "c": "fc"}, "vw")
    header = [
        "* switch bases of slice0's four mixers held for the trim bench's frozen-LO weights, written by",
        f"* beammixer.taps (make slices) for the {view} core, do not edit",
        "",
        ".param fa=0 fb=0 fc=0",
    ]
    return _write_forcing(path, header + lines, sources)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m beammixer.taps", description="beam LO taps of the four slices")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("write", help="check the taps and write the slice netlists")
    write.add_argument("outdir", type=Path)
    write.add_argument("--table", type=Path, help="tap table to use instead of the computed one")
    write.add_argument("--template", type=Path, default=DEFAULT_TEMPLATE)
    write.add_argument("--view", choices=VIEWS, default="schematic", help="view of mixer_core that the benches simulate")
    check = commands.add_parser("check", help="read and check a tap table")
    check.add_argument("file", type=Path)
    args = parser.parse_args(argv)

    try:
        if args.command == "check":
            check_table(read_table(args.file))
            print("taps ok")
            return 0
        table = read_table(args.table) if args.table else compute_table()
        check_table(table)
        paths = write_netlists(table, args.outdir, args.template)
        paths.append(write_frozen_lo(table, args.outdir / "frozen_lo.spice", args.view))
        paths.append(write_reach_forcing(args.outdir / "reach_forcing.spice", args.view))
        paths.append(write_weight_forcing(args.outdir / "weight_forcing.spice", args.view))
        write_table(table, args.outdir / "taps.csv")
    except (TapError, OSError) as error:
        print(f"taps: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
