import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import model, post, search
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
             "# no mismatch; written by make trim-slope (python3 -m beammixer.trim table), do not edit; the",
             "# _27 rows are the extremes' process at 27 C and 3.3 V, where the trim's search set is taken",
             "corner,subcell,ratio,angle_deg"]
    for corner, pair in table.items():
        for cell, value in zip("ac", pair):
            lines.append(f"{corner},{cell},{abs(value):.4f},{math.degrees(np.angle(value)):.2f}")
    Path(path).write_text("\n".join(lines) + "\n")


def _key(corner, own):
    return corner if own else f"{corner}_27"


def _slope_targets(gains, fundamental, correction):
    return {mixer: steps(fundamental[mixer], {key: values[mixer] for key, values in gains.items()}, correction)
            for mixer in MIXERS}


def _gains(characterised):
    return {key: {mixer: found["gain"][key] for mixer, found in characterised.items()}
            for key in (("a", 0), ("a", 1), ("b", 0), ("c", 0), ("c", 1))}


def _worst(name, responses, label):
    """Worst rejection in dBc over the mixers, printed with every mixer's."""
    values = {mixer: search.hr_db(response) for mixer, response in responses.items()}
    for mixer, value in values.items():
        post._say(f"mixer{mixer}_{name}", value)
    worst = min(values, key=values.get)
    print(f"{name}: {label}, worst mixer {worst}")
    post._say(name, values[worst])
    return values


def _model_set(folder, header, netlist, root, label, logs, tone_path, table, key):
    """Model cards of one set of conditions from its characterisation and a tone run's switch-base crossings,
    with the code slopes of switching operation."""
    characterised = model.read_characterisation(logs[f"char_{label}"], folder / f"char_{label}_sweep.txt",
                                                f"char_{label}.log")
    impedance = model.load_impedance(logs[f"load_{label}"], f"load_{label}.log")
    shifts = model.relative_shifts(model.switch_delays(tone_path, model.view(root)))
    cards = model.parameters(characterised, shifts, impedance)
    runner = model.Runner(folder, header, netlist, root, label)
    return characterised, cards, runner, read_corrections(table, key)


def run(folder, header, netlist, root):
    corner = os.environ.get("SIGNOFF_CORNER", "")
    temp, vdd = model._environment_float("SIGNOFF_TEMP"), model._environment_float("SIGNOFF_VDD")
    own = (temp, vdd) == (model.SEARCH_TEMP, model.SEARCH_VDD)
    search_header = Path(header) if own else model.at_conditions(header, folder, model.SEARCH_TEMP, model.SEARCH_VDD,
                                                                   "header_search")
    nodes, _ = model.base_nodes(model.view(root))
    bases = [node for pair in nodes.values() for node in pair]
    table = root / STEP_TABLE

    # calibration at 27 C and 3.3 V, characterisation of both sets
    decks = {"cal1": model.tone_deck(search_header, netlist, root, 1, "cal1", bases=bases),
             "cal3": model.tone_deck(search_header, netlist, root, 3, "cal3"),
             "char_search": model.characterisation_deck(search_header, netlist, root, "char_search"),
             "load_search": model.load_deck(search_header, "load_search")}
    if not own:
        decks["char_corner"] = model.characterisation_deck(header, netlist, root, "char_corner")
        decks["load_corner"] = model.load_deck(header, "load_corner")
    logs = run_decks(decks, folder)
    post.forced_currents(logs["char_search"], "vw", WEIGHT_SOURCES, post.FORCED_MIN_CURRENT)
    post._say("draw_spread_search_pct", 100 * model.same_draws({name: logs[name] for name in ("cal1", "cal3", "char_search")}))

    # search set: residual and code slopes of the 27 C runs
    characterised, cards, runner, correction = _model_set(folder, search_header, netlist, root, "search", logs,
                                                          folder / "cal1.txt", table, _key(corner, own))
    fundamental, _ = model.bus_phasors(folder / "cal1.txt")
    third = model.relative(model.bus_phasors(folder / "cal3.txt")[0], fundamental)
    _worst("hr3_pre_27c_transistor_db", third, "transistors at mid-code, 27 C and 3.3 V")
    cards = model.fit_code_slopes(runner, cards, _slope_targets(_gains(characterised), fundamental, correction),
                                  fundamental)
    cards, _ = model.fit_residuals(runner, cards, {3: third})

    # search on the model at 7.12 GHz
    middle = runner.phasors([(cards, 1, None)])[0]

    def evaluate_many(batch):
        return [model.relative(found, middle) for found in runner.phasors([(cards, 3, codes) for codes in batch])]

    codes, record = search.search_codes(lambda codes: evaluate_many([codes])[0], evaluate_many=evaluate_many)
    search.report(codes, record)
    if record.unsettled:
        raise MeasureError(f"the search did not settle for mixers {', '.join(map(str, record.unsettled))}")
    held_model = {row.mixer: row.phasor for row in record.evaluations if row.codes == codes[row.mixer]}

    # held codes on transistors at the corner's own supply and temperature
    verification = {f"ver{order}": model.tone_deck(header, netlist, root, order, f"ver{order}", codes=codes,
                                                   bases=bases if order == 1 else ()) for order in (1, 3, 5)}
    logs.update(run_decks(verification, folder))
    reference = ["char_search"] if own else ["char_corner"]
    post._say("draw_spread_corner_pct", 100 * model.same_draws({name: logs[name] for name in [*verification, *reference]}))
    held = model.bus_phasors(folder / "ver1.txt")[0]
    responses = {order: model.relative(model.bus_phasors(folder / f"ver{order}.txt")[0], held) for order in (3, 5)}
    print("held codes on transistors at the corner's own supply and temperature")
    _worst("hr3_db", responses[3], "transistors at the held codes")
    _worst("hr5_db", responses[5], "transistors at the held codes")
    for mixer in MIXERS:
        post._say(f"mixer{mixer}_search_model_hr3_db", search.hr_db(held_model[mixer]))

    # corner set: its residuals from the held codes, then mid-code for the pre-trim figures
    label = "search" if own else "corner"
    characterised, cards, runner, correction = _model_set(folder, header, netlist, root, f"{label}", logs,
                                                          folder / "ver1.txt", table, corner)
    runner.label = "corner"
    cards = model.fit_code_slopes(runner, cards, _slope_targets(_gains(characterised), held, correction), held)
    cards, before = model.fit_residuals(runner, cards, responses, codes,
                                        ("weight_a", "weight_c", "time_b", "time_ac"))
    for mixer in MIXERS:
        post._say(f"mixer{mixer}_corner_model_hr3_unfitted_db", search.hr_db(before[3][mixer]))
    found = runner.phasors([(cards, order, None) for order in (1, 3, 5)])
    print("pre-trim figures from the model at mid-code, at the corner's own supply and temperature")
    _worst("hr3_pre_db", model.relative(found[1], found[0]), "model at mid-code")
    _worst("hr5_pre_db", model.relative(found[2], found[0]), "model at mid-code")
    post._say("model_runs", runner.count + 0)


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


def _table_rows(path):
    rows = {}
    if not Path(path).exists():
        return rows
    for line in Path(path).read_text().splitlines():
        fields = line.split(",")
        if line.startswith("#") or fields[0] == "corner" or not line.strip():
            continue
        rows.setdefault(fields[0], {})[fields[1]] = float(fields[2]) * np.exp(1j * math.radians(float(fields[3])))
    return {corner: (cells["a"], cells["c"]) for corner, cells in rows.items()}


def collect(table, folders):
    """Writes the trim_slope runs into the step table, one folder a corner named after it; rows of other
    corners already in the table stay."""
    found = _table_rows(table)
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
