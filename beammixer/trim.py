import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import post
from .measure import MeasureError
from .stress import FIXTURE, command_bench, run_decks

TONES = {1: 2.40e9, 3: 7.12e9, 5: 11.84e9}
MIXERS = (1, 2, 3, 4)
CODE = 16
CODE_RANGE = (2, 29)
WEIGHTS = "build/slices/weight_forcing.spice"
STEP_TABLE = "records/trim_steps.csv"
WEIGHT_SOURCES = 24
DRAW_TOLERANCE = 1e-3
BUSES = " ".join(f"v(if{k}p) v(if{k}n)" for k in MIXERS) + " v(rfp) v(rfn)"

# the top bit of every outer DAC, the only one on at mid-code
DAC_BITS = {f"{mixer}{cell}": f"@q.xslice.xm{mixer}.xtrim{cell}.xq4.qnpn13g2[ic]" for mixer in MIXERS for cell in "ac"}


def _circuit(header, netlist, root, title, parameters):
    return [title, f'.include "{header}"', f'.include "{netlist}"', *(f'.include "{root / part}"' for part in FIXTURE),
            ".options klu", f".param code={CODE} pin=-30 {parameters}"]


def _dac_bits():
    lines = ["op"]
    for name, probe in DAC_BITS.items():
        lines += [f"let dac_bit_{name} = {probe}", f"print dac_bit_{name}"]
    return lines


def tone_deck(header, netlist, root, order, stepa=0, stepc=0):
    name = tone_name(order, stepa, stepc)
    return "\n".join([
        *_circuit(header, netlist, root, f"trim {name}: the four mixers of slice0, one tone near {order} LO",
                  f"frf={TONES[order]:.6g} stepa={stepa} stepc={stepc}"),
        f".save {BUSES}",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        *_dac_bits(),
        "set wr_vecnames",
        "tran 2p 30n 0 4p",
        f"wrdata {name}.txt {BUSES}",
        ".endc",
        ".end",
    ]) + "\n"


def tone_name(order, stepa=0, stepc=0):
    return f"tone{order}" + (f"_a{stepa:+d}" if stepa else "") + (f"_c{stepc:+d}" if stepc else "")


def weight_deck(header, netlist, root):
    # each subcell alone with the LO frozen, and each outer one again a code up
    runs = [("b", 0, "fb=1"), ("a", 0, "fa=1"), ("a", 1, "fa=1 stepa=1"), ("c", 0, "fc=1"), ("c", 1, "fc=1 stepc=1")]
    lines = [*_circuit(header, netlist, root, "trim weights: subcells of slice0's four mixers alone, LO frozen", "rfon=0"),
             f'.include "{root / WEIGHTS}"',
             "vrfac rfac 0 dc 0 ac 1",
             "rrfacp rfac rfp 1meg",
             ".control",
             "set num_threads=1",
             "set numdgt=10",
             *_dac_bits()]
    for cell, step, setting in runs:
        for parameter in ("fa=0", "fb=0", "fc=0", "stepa=0", "stepc=0", *setting.split()):
            lines.append(f"alterparam {parameter}")
        lines += ["reset", "ac lin 1 40e6 40e6"]
        for mixer in MIXERS:
            lines += [f"let weight_{cell}{step}_{mixer} = abs(v(if{mixer}p) - v(if{mixer}n))", f"print weight_{cell}{step}_{mixer}"]
    return "\n".join([*lines, ".endc", ".end"]) + "\n"


def _printed(text, pattern, source):
    found = {}
    for line in text.splitlines():
        match = re.match(rf"^{pattern} = (\S+)\s*$", line.strip())
        if match:
            try:
                found[match.groups()[:-1]] = float(match[match.lastindex])
            except ValueError:
                raise MeasureError(f"{source}: garbled line: {line.strip()}") from None
    return found


def dac_bits(text, source):
    found = {key[0]: value for key, value in _printed(text, r"dac_bit_(\w+)", source).items()}
    if sorted(found) != sorted(DAC_BITS):
        raise MeasureError(f"{source}: DAC bits {', '.join(sorted(found)) or 'none'}, expected {', '.join(sorted(DAC_BITS))}")
    return found


def same_draws(runs):
    """Largest relative spread of each DAC bit's current over the runs; a second draw of mismatch would show as percent."""
    names = list(runs)
    spread = 0.0
    for bit in DAC_BITS:
        values = [runs[name][bit] for name in names]
        reference = max(abs(value) for value in values)
        if reference <= 0:
            raise MeasureError(f"DAC bit {bit} carries no current")
        spread = max(spread, (max(values) - min(values)) / reference)
    if spread > DRAW_TOLERANCE:
        raise MeasureError(f"the runs disagree on the DAC bit currents by {100 * spread:.2f} %, "
                           "so they did not draw the same mismatch")
    return spread


def weights(text, source="weights.log"):
    """{(cell, step): [gain of mixer 1..4]} from the weight deck's log."""
    printed = _printed(text, r"weight_([abc])(\d)_(\d)", source)
    found = {}
    for (cell, step, mixer), gain in printed.items():
        if gain <= 0:
            raise MeasureError(f"{source}: weight {cell}{step} of mixer {mixer} is {gain}, not positive")
        found.setdefault((cell, int(step)), {})[int(mixer)] = gain
    expected = [("a", 0), ("a", 1), ("b", 0), ("c", 0), ("c", 1)]
    if sorted(found) != expected or any(sorted(gains) != list(MIXERS) for gains in found.values()):
        raise MeasureError(f"{source}: weight runs {sorted(found)}, expected {expected} for mixers {MIXERS}")
    return {key: [gains[mixer] for mixer in MIXERS] for key, gains in found.items()}


def steps(fundamental, gains, correction=(1, 1)):
    """Change of the third-harmonic response over the wanted one, for one code up on A and on C.

    With the LO at phase phi the third LO harmonic converts with phase 3 phi and a third of the
    fundamental's amplitude, so subcell B's share lies at three times B's wanted phase, A's at
    135 degrees behind it and C's at 135 degrees ahead. B's wanted phase is the wanted output's,
    less the turn that unequal A and C weights give the sum. A code also moves its subcell's
    switching time, which the frozen-LO weights miss, so each step is scaled and turned by the
    correction that runs in switching operation measured (make trim-slope).
    """
    a0, a1, b, c0, c1 = (gains[key] for key in (("a", 0), ("a", 1), ("b", 0), ("c", 0), ("c", 1)))
    wanted = b + a0 * np.exp(-0.25j * math.pi) + c0 * np.exp(0.25j * math.pi)
    reference = 3 * (np.angle(fundamental) - np.angle(wanted))
    step_a = (a1 - a0) / (3 * abs(wanted)) * np.exp(1j * (reference - 0.75 * math.pi))
    step_c = (c1 - c0) / (3 * abs(wanted)) * np.exp(1j * (reference + 0.75 * math.pi))
    return complex(step_a * correction[0]), complex(step_c * correction[1])


def null_codes(fundamental, third, gains, correction=(1, 1)):
    """Codes of A and C that null the third-harmonic response, from the mid-code phasors and weight steps."""
    if abs(fundamental) <= 0:
        raise MeasureError("no wanted output")
    step_a, step_c = steps(fundamental, gains, correction)
    residual = third / abs(fundamental)
    matrix = np.array([[step_a.real, step_c.real], [step_a.imag, step_c.imag]])
    if abs(np.linalg.det(matrix)) < 1e-3 * abs(step_a) * abs(step_c):
        raise MeasureError("the A and C steps are parallel, so they cannot null the third harmonic")
    offset_a, offset_c = np.linalg.solve(matrix, [-residual.real, -residual.imag])
    return CODE + float(offset_a), CODE + float(offset_c)


def _phasors(folder, name, mixer):
    return post._if(folder / f"{name}.txt", f"v(if{mixer}p)", f"v(if{mixer}n)")


def read_corrections(path, corner):
    """(A, C) step corrections of one corner from the table that make trim-slope writes."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror}), run make trim-slope") from None
    found = {}
    for number, line in enumerate(lines, start=1):
        fields = [field.strip() for field in line.split(",")]
        if not line.strip() or line.startswith("#") or fields[0] == "corner":
            continue
        try:
            name, cell, ratio, angle = fields
            found[name, cell] = float(ratio) * np.exp(1j * math.radians(float(angle)))
        except ValueError:
            raise MeasureError(f"{path} line {number}: expected corner,subcell,ratio,angle_deg: {line}") from None
    missing = [cell for cell in "ac" if (corner, cell) not in found]
    if missing:
        raise MeasureError(f"{path}: no step correction for subcell {', '.join(missing)} at {corner}, run make trim-slope")
    return complex(found[corner, "a"]), complex(found[corner, "c"])


def write_corrections(path, table):
    lines = ["# HR3 step per code in switching operation over the frozen-LO weight step, mean of the four mixers,",
             "# no mismatch; written by make trim-slope (python3 -m beammixer.trim table), do not edit",
             "corner,subcell,ratio,angle_deg"]
    for corner, pair in table.items():
        for cell, value in zip("ac", pair):
            lines.append(f"{corner},{cell},{abs(value):.4f},{math.degrees(np.angle(value)):.2f}")
    Path(path).write_text("\n".join(lines) + "\n")


def run(folder, header, netlist, root):
    decks = {tone_name(order): tone_deck(header, netlist, root, order) for order in TONES}
    decks["weights"] = weight_deck(header, netlist, root)

    report(folder, run_decks(decks, folder), os.environ.get("SIGNOFF_CORNER", ""), root / STEP_TABLE)


def _draw_spread(logs):
    post._say("draw_spread_pct", 100 * same_draws({name: dac_bits(log, f"{name}.log") for name, log in logs.items()}))


def report(folder, logs, corner, table):
    post.trim(folder)
    post.forced_currents(logs["weights"], "vw", WEIGHT_SOURCES, post.FORCED_MIN_CURRENT)
    _draw_spread(logs)

    correction = read_corrections(table, corner)
    for cell, value in zip("AC", correction):
        print(f"step correction {cell} at {corner}: {abs(value):.3f} at {math.degrees(np.angle(value)):+.1f} deg")
    gains = weights(logs["weights"])
    codes = {}
    for index, mixer in enumerate(MIXERS):
        mine = {key: values[index] for key, values in gains.items()}
        codes[mixer] = null_codes(_phasors(folder, "tone1", mixer), _phasors(folder, "tone3", mixer), mine, correction)
        post._say(f"mixer{mixer}_weight_step_a_pct", 100 * (mine["a", 1] / mine["a", 0] - 1))
        post._say(f"mixer{mixer}_weight_step_c_pct", 100 * (mine["c", 1] / mine["c", 0] - 1))
        post._say(f"mixer{mixer}_hr3_null_code_a", codes[mixer][0])
        post._say(f"mixer{mixer}_hr3_null_code_c", codes[mixer][1])
    every = [code for pair in codes.values() for code in pair]
    post._say("hr3_null_code_min", min(every))
    post._say("hr3_null_code_max", max(every))
    inside = CODE_RANGE[0] <= min(every) and max(every) <= CODE_RANGE[1]
    print(f"hr3 null codes inside {CODE_RANGE[0]} to {CODE_RANGE[1]}: {'yes' if inside else 'no'}")


def slope(folder, header, netlist, root):
    """HR3 step per code in switching operation against the frozen-LO prediction, runs one code up on A and on C."""
    decks = {tone_name(order): tone_deck(header, netlist, root, order) for order in (1, 3)}
    decks.update({tone_name(3, *step): tone_deck(header, netlist, root, 3, *step) for step in ((1, 0), (0, 1))})
    decks["weights"] = weight_deck(header, netlist, root)
    logs = run_decks(decks, folder)
    _draw_spread(logs)

    gains = weights(logs["weights"])
    print("mixer  subcell  predicted |step|  measured |step|  ratio  angle/deg")
    corrections = {"a": [], "c": []}
    for index, mixer in enumerate(MIXERS):
        mine = {key: values[index] for key, values in gains.items()}
        fundamental = _phasors(folder, "tone1", mixer)
        middle = _phasors(folder, "tone3", mixer) / abs(fundamental)
        for cell, predicted in zip("ac", steps(fundamental, mine)):
            name = tone_name(3, *((1, 0) if cell == "a" else (0, 1)))
            measured = _phasors(folder, name, mixer) / abs(fundamental) - middle
            corrections[cell].append(measured / predicted)
            ratio, angle = abs(measured / predicted), math.degrees(np.angle(measured / predicted))
            print(f"{mixer:5d}  {cell:7s}  {abs(predicted):16.4e}  {abs(measured):15.4e}  {ratio:5.3f}  {angle:+7.1f}")
    lines = []
    for cell, values in corrections.items():
        mean = complex(np.mean(values))
        post._say(f"step_ratio_{cell}", abs(mean))
        post._say(f"step_angle_{cell}_deg", math.degrees(np.angle(mean)))
        post._say(f"step_spread_{cell}_pct", 100 * max(abs(value / mean - 1) for value in values))
        lines.append(f"{cell},{mean.real:.6g},{mean.imag:.6g}")
    (folder / "steps.csv").write_text("\n".join(lines) + "\n")


def collect(table, folders):
    """Writes the step table from the trim_slope runs, one folder a corner named after it."""
    found = {}
    for folder in map(Path, folders):
        values = {}
        try:
            for line in (folder / "steps.csv").read_text().splitlines():
                cell, real, imag = line.split(",")
                values[cell] = complex(float(real), float(imag))
        except (OSError, ValueError) as error:
            raise MeasureError(f"{folder / 'steps.csv'}: {error}") from None
        if sorted(values) != ["a", "c"]:
            raise MeasureError(f"{folder / 'steps.csv'}: expected subcells a and c")
        found[folder.name] = (values["a"], values["c"])
    write_corrections(table, found)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        return command_bench("trim", run)
    if argv == ["slope"]:
        return command_bench("trim slope", slope)
    if len(argv) >= 3 and argv[0] == "table":
        try:
            collect(argv[1], argv[2:])
        except (MeasureError, OSError) as error:
            print(f"trim table: {error}", file=sys.stderr)
            return 1
        return 0
    print("usage: python3 -m beammixer.trim [slope | table TABLE FOLDER...]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
