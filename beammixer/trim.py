import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import post
from .measure import MeasureError
from .stress import FIXTURE, command_bench, run_deck

TONES = {1: 2.40e9, 3: 7.12e9, 5: 11.84e9}
MIXERS = (1, 2, 3, 4)
CODE = 16
CODE_RANGE = (2, 29)
WEIGHTS = "build/slices/weight_forcing.spice"
WEIGHT_SOURCES = 24
DRAW_TOLERANCE = 1e-3
BUSES = " ".join(f"v(if{k}p) v(if{k}n)" for k in MIXERS) + " v(rfp) v(rfn)"

# the fourth bit of every outer DAC, the only one on at mid-code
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


def steps(fundamental, gains):
    """Change of the third-harmonic response over the wanted one, for one code up on A and on C.

    With the LO at phase phi the third LO harmonic converts with phase 3 phi and a third of the
    fundamental's amplitude, so subcell B's share lies at three times B's wanted phase, A's at
    135 degrees behind it and C's at 135 degrees ahead. B's wanted phase is the wanted output's,
    less the turn that unequal A and C weights give the sum.
    """
    a0, a1, b, c0, c1 = (gains[key] for key in (("a", 0), ("a", 1), ("b", 0), ("c", 0), ("c", 1)))
    wanted = b + a0 * np.exp(-0.25j * math.pi) + c0 * np.exp(0.25j * math.pi)
    reference = 3 * (np.angle(fundamental) - np.angle(wanted))
    step_a = (a1 - a0) / (3 * abs(wanted)) * np.exp(1j * (reference - 0.75 * math.pi))
    step_c = (c1 - c0) / (3 * abs(wanted)) * np.exp(1j * (reference + 0.75 * math.pi))
    return complex(step_a), complex(step_c)


def null_codes(fundamental, third, gains):
    """Codes of A and C that null the third-harmonic response, from the mid-code phasors and weight steps."""
    if abs(fundamental) <= 0:
        raise MeasureError("no wanted output")
    step_a, step_c = steps(fundamental, gains)
    residual = third / abs(fundamental)
    matrix = np.array([[step_a.real, step_c.real], [step_a.imag, step_c.imag]])
    if abs(np.linalg.det(matrix)) < 1e-3 * abs(step_a) * abs(step_c):
        raise MeasureError("the A and C steps are parallel, so they cannot null the third harmonic")
    offset_a, offset_c = np.linalg.solve(matrix, [-residual.real, -residual.imag])
    return CODE + float(offset_a), CODE + float(offset_c)


def _phasors(folder, name, mixer):
    return post._if(folder / f"{name}.txt", f"v(if{mixer}p)", f"v(if{mixer}n)")


def run(folder, header, netlist, root):
    decks = {tone_name(order): tone_deck(header, netlist, root, order) for order in TONES}
    decks["weights"] = weight_deck(header, netlist, root)

    # the runs share nothing but the netlist and its seed, so they go side by side, one thread each
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        jobs = {name: pool.submit(run_deck, deck, folder, name) for name, deck in decks.items()}
        for job in jobs.values():
            job.result()
    report(folder)


def report(folder):
    logs = {name: (folder / f"{name}.log").read_text(errors="replace") for name in [*map(tone_name, TONES), "weights"]}
    post.trim(folder)
    post.forced_currents(logs["weights"], "vw", WEIGHT_SOURCES, post.FORCED_MIN_CURRENT)
    spread = same_draws({name: dac_bits(log, f"{name}.log") for name, log in logs.items()})
    post._say("draw_spread_pct", 100 * spread)

    gains = weights(logs["weights"])
    codes = {}
    for index, mixer in enumerate(MIXERS):
        mine = {key: values[index] for key, values in gains.items()}
        codes[mixer] = null_codes(_phasors(folder, "tone1", mixer), _phasors(folder, "tone3", mixer), mine)
        post._say(f"mixer{mixer}_weight_step_a_pct", 100 * (mine["a", 1] / mine["a", 0] - 1))
        post._say(f"mixer{mixer}_weight_step_c_pct", 100 * (mine["c", 1] / mine["c", 0] - 1))
        post._say(f"mixer{mixer}_hr3_null_code_a", codes[mixer][0])
        post._say(f"mixer{mixer}_hr3_null_code_c", codes[mixer][1])
    every = [code for pair in codes.values() for code in pair]
    post._say("hr3_null_code_min", min(every))
    post._say("hr3_null_code_max", max(every))
    inside = CODE_RANGE[0] <= min(every) and max(every) <= CODE_RANGE[1]
    print(f"hr3 null codes inside {CODE_RANGE[0]} to {CODE_RANGE[1]}: {'yes' if inside else 'no'}")


def slope(folder, root):
    """Checks the predicted steps against transistor runs one code up on A and on C, from a finished trim run."""
    header, netlist = folder / "header.spice", folder / "cells.spice"
    for path in (header, netlist, folder / "tone1.txt", folder / "tone3.txt", folder / "weights.log"):
        if not path.exists():
            raise MeasureError(f"{path}: missing, run the trim bench into this folder first")
    decks = {tone_name(3, *step): tone_deck(header, netlist, root, 3, *step) for step in ((1, 0), (0, 1))}
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
        for job in [pool.submit(run_deck, deck, folder, name) for name, deck in decks.items()]:
            job.result()

    gains = weights((folder / "weights.log").read_text(errors="replace"))
    print("mixer  subcell  predicted |step|  measured |step|  ratio  angle error/deg")
    ratios, angles = [], []
    for index, mixer in enumerate(MIXERS):
        mine = {key: values[index] for key, values in gains.items()}
        fundamental = _phasors(folder, "tone1", mixer)
        middle = _phasors(folder, "tone3", mixer) / abs(fundamental)
        for cell, predicted in zip("ac", steps(fundamental, mine)):
            name = tone_name(3, *((1, 0) if cell == "a" else (0, 1)))
            measured = _phasors(folder, name, mixer) / abs(fundamental) - middle
            ratio = abs(measured) / abs(predicted)
            angle = math.degrees(np.angle(measured / predicted))
            ratios.append(ratio)
            angles.append(angle)
            print(f"{mixer:5d}  {cell:7s}  {abs(predicted):16.4e}  {abs(measured):15.4e}  {ratio:5.3f}  {angle:+7.1f}")
    post._say("step_ratio_min", min(ratios))
    post._say("step_ratio_max", max(ratios))
    post._say("step_angle_worst_deg", max(angles, key=abs))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        return command_bench("trim", run)
    if len(argv) == 2 and argv[0] == "slope":
        try:
            slope(Path(argv[1]), Path.cwd())
        except (MeasureError, OSError) as error:
            print(f"trim slope: {error}", file=sys.stderr)
            return 1
        return 0
    print("usage: python3 -m beammixer.trim [slope FOLDER]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
