import math
import os
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

from . import measure, model, post
from .measure import MeasureError
from .stress import FIXTURE, command_bench, run_decks

ARRAY_FIXTURE = "benches/fixtures/model_array_fixture.spice"
BEAMS = (1, 2, 3, 4)
ANTENNAS = (0, 1, 2, 3)
DIRECTIONS = {1: -0.75, 2: -0.25, 3: 0.25, 4: 0.75}
ANGLES = np.arange(-90, 91)
PIN = -30
SUPERPOSITION_DB = 0.1
STEERING_TOLERANCE = 0.1
PEAK_GRID = 2001

# the sum is checked against runs with every antenna lit, from beam 1's direction and from its null
CHECKS = {"main": -0.75, "null": -0.25}

# the interferer's IF, 80 MHz, makes two periods in the 40 MHz window, so it does not leak into the wanted's reading
WANTED, INTERFERER = 2.40e9, 2.44e9
LEVELS = tuple(range(-40, 1, 2))
DESENS_DB = 1.0
PAIR = 2

BUSES = [f"v(b{beam}{side})" for beam in BEAMS for side in "pn"]
INPUTS = [f"v(rf{k}{side})" for k in ANTENNAS for side in "pn"]
SLICE_PROBES = [f"v(if1{side})" for side in "pn"] + ["v(rfp)", "v(rfn)"]


def array_deck(header, netlist, root, cards, name, settings):
    """The model array with every slice on slice0's cards, settings as fixture .params."""
    saves = " ".join(BUSES + INPUTS)
    cards_lines = [line for k in ANTENNAS for line in model.card_lines(cards, slice_index=k)]
    return "\n".join([
        f"{name}: four model slices on the beam buses",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{root / ARRAY_FIXTURE}"',
        model.MODEL_OPTIONS,
        *cards_lines,
        ".param " + " ".join(f"{key}={value:.6g}" for key, value in settings.items()),
        f".save {saves}",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        model.MODEL_RUN,
        f"wrdata {name}.txt {saves}",
        ".endc",
        ".end",
    ]) + "\n"


def single(antenna):
    """Fixture settings that drive one antenna alone at zero phase."""
    return {"u": 0, "pin": PIN, "frf": WANTED, **{f"on{k}": int(k == antenna) for k in ANTENNAS}, "inton": 0}


def wave(direction):
    return {"u": direction, "pin": PIN, "frf": WANTED, **{f"on{k}": 1 for k in ANTENNAS}, "inton": 0}


def buses(path):
    """[bus 1..4] phasors at the IF of one model array run."""
    return np.array([post._if(path, f"v(b{beam}p)", f"v(b{beam}n)") for beam in BEAMS])


def inputs(path):
    return np.array([post._input(path, f"v(rf{k}p)", f"v(rf{k}n)") for k in ANTENNAS])


def steering(u):
    """Phase of the wave at each antenna against antenna 0, as the fixture sets it: k*180*u degrees late,
    and the IF keeps the RF's phase because the LO lies below the RF."""
    return np.exp(-1j * np.pi * np.outer(ANTENNAS, np.atleast_1d(np.asarray(u, float))))


def pattern(responses, u):
    """Bus phasors [beam, direction] for a wave from each u, from the responses [beam, antenna]."""
    responses = np.asarray(responses, complex)
    if responses.shape != (len(BEAMS), len(ANTENNAS)) or not np.all(np.isfinite(responses)):
        raise MeasureError(f"responses must be a finite {len(BEAMS)} x {len(ANTENNAS)} matrix")
    return responses @ steering(u)


def peak(responses, beam):
    """(u, amplitude) of a beam's largest response over u from -1 to 1."""
    grid = np.linspace(-1, 1, PEAK_GRID)
    values = np.abs(pattern(responses, grid)[beam - 1])
    index = int(np.argmax(values))
    low, high = grid[max(index - 1, 0)], grid[min(index + 1, len(grid) - 1)]
    found = optimize.minimize_scalar(lambda u: -abs(pattern(responses, u)[beam - 1, 0]), bounds=(low, high),
                                     method="bounded", options={"xatol": 1e-7})
    if -found.fun < values[index]:
        return float(grid[index]), float(values[index])
    return float(found.x), float(-found.fun)


def worst_null(top, others):
    """(direction, depth in dB) of the largest response among the other beams' directions {u: amplitude},
    the depth being the peak over that response."""
    if not others or top <= 0:
        raise MeasureError("no peak or no other directions")
    direction = max(others, key=others.get)
    if others[direction] <= 0:
        raise MeasureError(f"no response at u = {direction}")
    return direction, measure.db20(top / others[direction])


def nulls(responses):
    """{beam: (peak u, peak amplitude, worst direction, depth dB)}."""
    found = {}
    for beam in BEAMS:
        where, top = peak(responses, beam)
        others = {u: abs(pattern(responses, u)[beam - 1, 0]) for b, u in DIRECTIONS.items() if b != beam}
        found[beam] = (where, top, *worst_null(top, others))
    return found


def superposition(responses, direct, direction):
    """Per bus, the direct run's error vector from the sum over the run's largest bus, in dB below it.

    A null can sit at the simulator's floor, where two runs never agree in dB, so every bus is judged
    against the lit one."""
    summed = pattern(responses, direction)[:, 0]
    direct = np.asarray(direct, complex)
    if direct.shape != summed.shape or not np.all(np.isfinite(direct)):
        raise MeasureError(f"expected {len(BEAMS)} finite bus phasors of the direct run")
    lit = np.max(np.abs(direct))
    if lit <= 0:
        raise MeasureError("no bus responds in the direct run")
    return np.array([measure.db20(max(abs(d - s), 1e-300) / lit) for d, s in zip(direct, summed)])


def check_superposition(errors, label):
    """The largest change in dB that the errors can make to the lit bus, which must stay within 0.1 dB."""
    worst = int(np.argmax(errors))
    change = measure.db20(1 + 10 ** (errors[worst] / 20))
    if change > SUPERPOSITION_DB:
        raise MeasureError(f"{label}: bus {BEAMS[worst]} of the direct run is {errors[worst]:.1f} dB below the lit bus "
                           f"from the sum of the single-antenna runs, {change:.3f} dB, more than {SUPERPOSITION_DB} dB")
    return change


def write_pattern(path, responses, title):
    u = np.sin(np.radians(ANGLES))
    values = np.abs(pattern(responses, u))
    lines = [f"# {title}", "angle_deg,u," + ",".join(f"bus{beam}_mv" for beam in BEAMS)]
    for index, angle in enumerate(ANGLES):
        lines.append(f"{angle:d},{u[index]:.6f}," + ",".join(f"{1e3 * values[row, index]:.6g}" for row in range(len(BEAMS))))
    Path(path).write_text("\n".join(lines) + "\n")


def read_pattern(path):
    """(angles, u, [beam, angle] amplitudes in mV, title) of a pattern CSV."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    if len(lines) < 3 or not lines[0].startswith("# "):
        raise MeasureError(f"{path}: expected a title line, a header and rows")
    columns = ["angle_deg", "u", *(f"bus{beam}_mv" for beam in BEAMS)]
    if lines[1].split(",") != columns:
        raise MeasureError(f"{path} line 2: expected {','.join(columns)}")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        try:
            fields = [float(field) for field in line.split(",")]
        except ValueError:
            raise MeasureError(f"{path} line {number}: not numeric: {line[:60]}") from None
        if len(fields) != len(columns) or not all(map(math.isfinite, fields)):
            raise MeasureError(f"{path} line {number}: expected {len(columns)} finite numbers")
        rows.append(fields)
    data = np.array(rows)
    return data[:, 0], data[:, 1], data[:, 2:].T, lines[0][2:]


def _characterise(folder, header, netlist, root):
    cards, logs = model.characterise(folder, header, netlist, root, {"corner": Path(header)})
    return cards["corner"], logs


def _pairs(decks, folder):
    """Decks run two at a time, one thread each."""
    names = list(decks)
    logs = {}
    for start in range(0, len(names), PAIR):
        logs.update(run_decks({name: decks[name] for name in names[start:start + PAIR]}, folder))
    return logs


def run_beams(folder, header, netlist, root):
    cards, _ = _characterise(folder, header, netlist, root)

    # one antenna at a time, then the two checks of the sum
    decks = {f"antenna{k}": array_deck(header, netlist, root, cards, f"antenna{k}", single(k)) for k in ANTENNAS}
    decks.update({name: array_deck(header, netlist, root, cards, name, wave(u)) for name, u in CHECKS.items()})
    _pairs(decks, folder)
    corner, seed = os.environ.get("SIGNOFF_CORNER", "?"), os.environ.get("SIGNOFF_SEED") or "none"
    report_beams(folder, f"model beam patterns, {corner}, seed {seed}, {PIN} dBm an antenna at 2.40 GHz, "
                         "slice0's cards on every slice, u = sin(angle)")


def report_beams(folder, title=None):
    """Figures of the model array runs in a folder, and the pattern CSV under a title."""
    responses = np.array([buses(folder / f"antenna{k}.txt") for k in ANTENNAS]).T
    for k in ANTENNAS:
        post._say(f"input{k}_mv", 1e3 * inputs(folder / f"antenna{k}.txt")[k])
    for name, u in CHECKS.items():
        direct = buses(folder / f"{name}.txt")
        errors = superposition(responses, direct, u)
        for beam, value in zip(BEAMS, errors):
            post._say(f"{name}_bus{beam}_sum_error_dbc", value)
        lit = int(np.argmax(np.abs(direct)))
        post._say(f"{name}_lit_bus", BEAMS[lit])
        post._say(f"{name}_lit_bus_sum_db", measure.db20(abs(direct[lit]) / abs(pattern(responses, u)[lit, 0])))
        post._say(f"{name}_sum_error_db", check_superposition(errors, f"u = {u}"))

    main = buses(folder / "main.txt")
    post._say("cg_db", measure.db20(abs(main[0]) / sum(inputs(folder / "main.txt"))))

    found = nulls(responses)
    print("model array, slice0's cards on every slice; depth is the peak over the largest response at the "
          "other beams' directions")
    for beam, (where, top, direction, depth) in found.items():
        post._say(f"beam{beam}_peak_mv", 1e3 * top)
        post._say(f"beam{beam}_peak_u", where)
        for other, u in DIRECTIONS.items():
            if other != beam:
                post._say(f"beam{beam}_direction{other}_db", measure.db20(top / abs(pattern(responses, u)[beam - 1, 0])))
        post._say(f"beam{beam}_null_u", direction)
        post._say(f"beam{beam}_null_db", depth)
    offsets = {beam: abs(found[beam][0] - DIRECTIONS[beam]) for beam in BEAMS}
    farthest = max(offsets, key=offsets.get)
    post._say("peak_offset_u", offsets[farthest])
    if offsets[farthest] > STEERING_TOLERANCE:
        raise MeasureError(f"beam {farthest} peaks at u = {found[farthest][0]:.3f}, away from its direction "
                           f"{DIRECTIONS[farthest]}: the steering sign is wrong")
    worst = min(BEAMS, key=lambda beam: found[beam][3])
    print(f"shallowest null: beam {worst} at u = {found[worst][2]}")
    post._say("null_db", found[worst][3])
    if title:
        write_pattern(folder / "pattern.csv", responses, title)


def desens_settings(level=None):
    """The wanted from beam 1's direction and, at a level, the interferer from its null."""
    return {**wave(DIRECTIONS[1]), "ui": DIRECTIONS[2], "fint": INTERFERER,
            "pint": LEVELS[0] if level is None else level, "inton": int(level is not None)}


def drop_db(reference, value):
    if reference <= 0 or value <= 0:
        raise MeasureError("no wanted output")
    return measure.db20(reference / value)


def crossing(levels, drops, target=DESENS_DB):
    """Interferer level where the drop first reaches the target, linear in dB between the two levels around it;
    None when the drop stays below it."""
    levels, drops = np.asarray(levels, float), np.asarray(drops, float)
    if levels.shape != drops.shape or levels.size == 0 or not (np.all(np.isfinite(levels)) and np.all(np.isfinite(drops))):
        raise MeasureError("levels and drops must be finite and of equal length")
    if np.any(np.diff(levels) <= 0):
        raise MeasureError("levels must rise")
    reached = np.nonzero(drops >= target)[0]
    if not reached.size:
        return None
    index = int(reached[0])
    if index == 0:
        raise MeasureError(f"the drop is already {drops[0]:.3f} dB at the first level, {levels[0]:g} dBm")
    low, high = drops[index - 1], drops[index]
    return float(levels[index - 1] + (target - low) * (levels[index] - levels[index - 1]) / (high - low))


def _wanted(path, positive, negative):
    return abs(post._if(path, positive, negative))


def interferer_source(level, node_plus="rfp", node_minus="rfn"):
    """The interferer as the Norton equivalent of a 50 ohm source, placed across the fixture's own antenna so that
    the fixture stays as it is."""
    current = math.sqrt(8 * 50 * 1e-3 * 10 ** (level / 10)) / 50
    return f"iint {node_minus} {node_plus} dc 0 sin(0 {current:.6g} {INTERFERER:.6g} 0 0 0)"


def slice_deck(header, netlist, root, name, level, cards=None):
    """Transistor slice (cards None) or model slice with the wanted and the interferer on its one antenna."""
    saves = " ".join(SLICE_PROBES)
    fixture = (model.MODEL_FIXTURE,) if cards else FIXTURE
    lines = [f"{name}: slice0, wanted at 2.40 GHz and interferer at {level:.2f} dBm at 2.44 GHz",
             f'.include "{header}"', f'.include "{netlist}"', *(f'.include "{root / part}"' for part in fixture)]
    if cards:
        lines += [model.MODEL_OPTIONS, *model.card_lines(cards)]
    lines += [interferer_source(level), f".save {saves}", ".control", "set num_threads=1", "set numdgt=10"]
    if not cards:
        lines += model.bit_lines()
    lines += ["set wr_vecnames", model.MODEL_RUN if cards else model.TRANSISTOR_RUN, f"wrdata {name}.txt {saves}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_desens(folder, header, netlist, root):
    cards, logs = _characterise(folder, header, netlist, root)

    # the wanted alone, on the array and on the model slice
    decks = {"array_wanted": array_deck(header, netlist, root, cards, "array_wanted", desens_settings()),
             "model_wanted": model.model_deck(header, netlist, root, cards, 1, "model_wanted")}
    run_decks(decks, folder)
    reference = abs(buses(folder / "array_wanted.txt")[0])
    post._say("wanted_mv", 1e3 * reference)

    # interferer sweep, two levels at a time, until the wanted has dropped by 1 dB
    levels, drops = [], []
    for start in range(0, len(LEVELS), PAIR):
        batch = LEVELS[start:start + PAIR]
        names = {level: f"array_{'m' if level < 0 else 'p'}{abs(level):02d}" for level in batch}
        run_decks({names[level]: array_deck(header, netlist, root, cards, names[level], desens_settings(level))
                   for level in batch}, folder)
        for level in batch:
            levels.append(level)
            drops.append(drop_db(reference, abs(buses(folder / f"{names[level]}.txt")[0])))
            print(f"interferer {level:+4d} dBm: wanted drop {drops[-1]:.4f} dB")
        if drops[-1] >= DESENS_DB:
            break
    point = crossing(levels, drops)
    post._say("levels_run", len(levels))
    if point is None:
        raise MeasureError(f"the wanted dropped by {max(drops):.3f} dB at most up to {levels[-1]} dBm, "
                           f"short of {DESENS_DB} dB")
    point = round(point, 2)
    post._say("desens_dbm", point)

    # one slice at that level, transistors against the model
    decks = {"slice_two_tone": slice_deck(header, netlist, root, "slice_two_tone", point),
             "model_two_tone": slice_deck(header, netlist, root, "model_two_tone", point, cards)}
    logs.update(run_decks(decks, folder))
    post._say("draw_spread_two_tone_pct", 100 * model.same_draws({name: logs[name] for name in ("tone1", "slice_two_tone")}))
    transistor = drop_db(_wanted(folder / "tone1.txt", "v(if1p)", "v(if1n)"),
                         _wanted(folder / "slice_two_tone.txt", "v(if1p)", "v(if1n)"))
    modelled = drop_db(_wanted(folder / "model_wanted.txt", "v(if1p)", "v(if1n)"),
                       _wanted(folder / "model_two_tone.txt", "v(if1p)", "v(if1n)"))
    print(f"one slice, both tones on its antenna at {point:.2f} dBm: compression, not the beam null")
    post._say("slice_transistor_drop_db", transistor)
    post._say("slice_model_drop_db", modelled)
    post._say("slice_drop_error_db", modelled - transistor)


def collect(out, spec, run):
    """Copies the tt patterns of both seeds into one CSV for the datasheet's plot."""
    rows = []
    found = sorted(Path(spec).glob("tt_sample_*/pattern.csv"))
    if not found:
        raise MeasureError(f"{spec}: no tt_sample_*/pattern.csv")
    for path in found:
        angles, u, values, _ = read_pattern(path)
        sample = path.parent.name.rsplit("_", 1)[1]
        for index, angle in enumerate(angles):
            rows.append(f"{sample},{int(angle)},{u[index]:.6f}," + ",".join(f"{value:.6g}" for value in values[:, index]))
    lines = [f"# model beam patterns at tt, -{abs(PIN)} dBm an antenna at 2.40 GHz, u = sin(angle); from {run}; "
             "written by python3 -m beammixer.patterns collect, do not edit",
             "sample,angle_deg,u," + ",".join(f"bus{beam}_mv" for beam in BEAMS), *rows]
    Path(out).write_text("\n".join(lines) + "\n")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv == ["beams"]:
        return command_bench("model beams", run_beams)
    if argv == ["desens"]:
        return command_bench("model desens", run_desens)
    if len(argv) == 2 and argv[0] == "report":
        try:
            report_beams(Path(argv[1]))
        except (MeasureError, OSError) as error:
            print(f"patterns report: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) == 4 and argv[0] == "collect":
        try:
            collect(*argv[1:])
        except (MeasureError, OSError) as error:
            print(f"patterns collect: {error}", file=sys.stderr)
            return 1
        return 0
    print("usage: python3 -m beammixer.patterns {beams | desens | report FOLDER | collect OUT SPEC_FOLDER RUN}",
          file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
