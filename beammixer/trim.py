import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import model, model_decks, model_fitting, model_reading, post, search
from .measure import MeasureError
from .runner import command_bench, run_decks

MIXERS = model_decks.MIXERS
CODE = model_decks.MID
STEP_TABLE = "records/trim_steps.csv"
SEARCH_SET = "search_set.json"
WEIGHT_SOURCES = model_decks.WEIGHT_SOURCES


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


class Trim:
    """The production trim of one corner and sample: calibration and search set at 27 C and 3.3 V, the search
    on the model, the held codes on transistors at the corner's own supply and temperature, and for the
    sweep record the corner set fitted there. extra holds deck lines that every transistor and model deck
    takes (a record's change)."""

    def __init__(self, folder, header, netlist, root, extra=(), tag=""):
        self.folder, self.header, self.netlist, self.root = Path(folder), Path(header), netlist, Path(root)
        self.extra = tuple(extra)
        self.tag = tag
        self.corner = os.environ.get("SIGNOFF_CORNER", "")
        temp, vdd = model._environment_float("SIGNOFF_TEMP"), model._environment_float("SIGNOFF_VDD")
        self.own = (temp, vdd) == (model.SEARCH_TEMP, model.SEARCH_VDD)
        self.search_header = self.header if self.own else model_decks.at_conditions(
            header, folder, model.SEARCH_TEMP, model.SEARCH_VDD, "header_search")
        nodes, _ = model_decks.base_nodes(model_decks.view(self.root))
        self.bases = [node for pair in nodes.values() for node in pair]
        self.table = self.root / STEP_TABLE
        self.logs = {}

    def _run(self, decks):
        self.logs.update(run_decks(decks, self.folder))

    def _set(self, label, header, tone, key, runner_label):
        """Model cards of one set from its characterisation and a tone run's switch-base crossings."""
        characterised = model_reading.read_characterisation(self.logs[f"char_{label}"], self.folder / f"char_{label}_sweep.txt",
                                                    f"char_{label}.log")
        post._say(f"{self.tag}dac_model_miss_{label}_lsb", characterised[MIXERS[0]]["dac_miss_lsb"])
        impedance = model_reading.load_impedance(self.logs[f"load_{label}"], f"load_{label}.log")
        delays = model_reading.switch_delays(self.folder / f"{tone}.txt", model_decks.view(self.root))
        shifts = model_reading.relative_shifts(delays)
        rf = model_fitting.frequency_response(self.logs[f"char_{label}"], self.logs[f"term_{label}"], f"char_{label}.log",
                                      self.folder / f"{tone}.txt", self.folder / f"term_{label}_lo.txt", delays)
        cards = model_fitting.parameters(characterised, shifts, impedance, rf)
        runner = model_fitting.Runner(self.folder, header, self.netlist, self.root, runner_label, self.extra)
        return characterised, cards, runner, read_corrections(self.table, key)

    def calibrate(self, fifth=False):
        """Mid-code calibration at 27 C and 3.3 V, and the search set fitted to it. fifth adds the tone near
        5 LO, whose only use is the pre-trim HR5."""
        orders = (1, 3, 5) if fifth else (1, 3)
        decks = {f"cal{order}": model_decks.tone_deck(self.search_header, self.netlist, self.root, order, f"cal{order}",
                                                bases=self.bases if order == 1 else (), extra=self.extra)
                 for order in orders}
        decks.update({"char_search": model_decks.characterisation_deck(self.search_header, self.netlist, self.root,
                                                                   "char_search", self.extra),
                      "load_search": model_decks.load_deck(self.search_header, "load_search"),
                      "term_search": model_decks.termination_deck(self.search_header, self.netlist, self.root,
                                                              "term_search", self.extra)})
        self._run(decks)
        post.forced_currents(self.logs["char_search"], "vw", WEIGHT_SOURCES, post.FORCED_MIN_CURRENT)
        post._say(f"{self.tag}draw_spread_search_pct",
                  100 * model_reading.same_draws({name: self.logs[name] for name in decks
                                                  if name.startswith(("cal", "char"))}))

        characterised, cards, self.search_runner, correction = self._set(
            "search", self.search_header, "cal1", _key(self.corner, self.own), "search")
        fundamental, _ = model_reading.bus_phasors(self.folder / "cal1.txt")
        self.pre_transistor = model_fitting.relative(model_reading.bus_phasors(self.folder / "cal3.txt")[0], fundamental)
        if fifth:
            self.pre_transistor5 = model_fitting.relative(model_reading.bus_phasors(self.folder / "cal5.txt")[0],
                                                          fundamental)
        _worst(f"{self.tag}hr3_pre_27c_transistor_db", self.pre_transistor, "transistors at mid-code, 27 C and 3.3 V")
        cards = model_fitting.fit_delay(self.search_runner, cards, fundamental)
        gains = _gains(characterised)
        for mixer in MIXERS:
            mine = {key: values[mixer] for key, values in gains.items()}
            third = self.pre_transistor[mixer] * abs(fundamental[mixer])
            for cell, code in zip("ac", null_codes(fundamental[mixer], third, mine, correction)):
                post._say(f"{self.tag}mixer{mixer}_linear_code_{cell}", code)
        cards = model_fitting.fit_code_slopes(self.search_runner, cards, _slope_targets(gains, fundamental, correction),
                                      fundamental)
        self.search_cards, before = model_fitting.fit_residuals(self.search_runner, cards, {3: self.pre_transistor})
        self.pre_unfitted = before[3]
        self.search_fundamental = self.search_runner.phasors([(self.search_cards, 1, None)])[0]
        for mixer in MIXERS:
            post._say(f"{self.tag}mixer{mixer}_wanted_phase_miss_deg",
                      math.degrees(np.angle(self.search_fundamental[mixer] / fundamental[mixer])))
        self.saved = {"search_header": str(self.search_header), "header": str(self.header),
                      "netlist": str(self.netlist), "extra": list(self.extra),
                      "cards": {str(mixer): {key: float(value) for key, value in card.items()}
                                for mixer, card in self.search_cards.items()},
                      "fundamental": {str(mixer): [value.real, value.imag]
                                      for mixer, value in self.search_fundamental.items()}}
        self._save()

    def _save(self):
        (self.folder / SEARCH_SET).write_text(json.dumps(self.saved, indent=1) + "\n")

    def search_model(self, batch, order=3, cards=None):
        """HR responses of the search set at each code set of batch, side by side."""
        cards = self.search_cards if cards is None else cards
        return [model_fitting.relative(found, self.search_fundamental)
                for found in self.search_runner.phasors([(cards, order, codes) for codes in batch])]

    def search(self):
        codes, record = search.search_codes(lambda codes: self.search_model([codes])[0],
                                            evaluate_many=self.search_model)
        search.report(codes, record)
        if record.unsettled:
            raise MeasureError(f"the search did not settle for mixers {', '.join(map(str, record.unsettled))}")
        self.held_model = {row.mixer: row.phasor for row in record.evaluations if row.codes == codes[row.mixer]}
        every = [code for pair in codes.values() for code in pair]
        post._say("held_code_min", min(every))
        post._say("held_code_max", max(every))
        return codes

    def verify(self, codes, prefix="ver", orders=(1, 3, 5)):
        """Responses over the fundamental on transistors at the corner's own supply and temperature."""
        decks = held_decks(self.header, self.netlist, self.root, codes, prefix, orders, self.bases, self.extra)
        self._run(decks)
        reference = ["char_search"] if self.own else [name for name in ("char_corner",) if name in self.logs]
        post._say(f"draw_spread_{prefix}_pct", 100 * model_reading.same_draws({name: self.logs[name]
                                                                       for name in [*decks, *reference]}))
        return held_responses(self.folder, prefix, orders)

    def corner_set(self, codes, fundamental, responses, tone="ver1"):
        """The model at the corner's own supply and temperature, its residuals fitted at the held codes."""
        label = "search" if self.own else "corner"
        if not self.own:
            self._run({"char_corner": model_decks.characterisation_deck(self.header, self.netlist, self.root,
                                                                        "char_corner", self.extra),
                       "load_corner": model_decks.load_deck(self.header, "load_corner"),
                       "term_corner": model_decks.termination_deck(self.header, self.netlist, self.root, "term_corner",
                                                                   self.extra)})
        characterised, cards, runner, correction = self._set(label, self.header, tone, self.corner, "corner")
        cards = model_fitting.fit_delay(runner, cards, fundamental, codes)
        cards = model_fitting.fit_code_slopes(runner, cards, _slope_targets(_gains(characterised), fundamental, correction),
                                      fundamental)

        # HR3 and HR5 where the fit holds, else HR3 alone, else none; the output says which
        for targets, corrections, carried in (
                (responses, ("weight_a", "weight_c", "time_b", "time_ac"), "HR3 and HR5"),
                ({3: responses[3]}, ("weight_a", "weight_c"), "HR3 alone")):
            try:
                fitted, _ = model_fitting.fit_residuals(runner, cards, targets, codes, corrections)
            except MeasureError as error:
                print(f"corner set: the residual fit of {carried} failed: {error}")
                continue
            print(f"corner set carries the residual {carried} of the held codes")
            return fitted, runner
        print("corner set carries no residual: the pre-trim figures are those of the frozen-LO model")
        return cards, runner


def held_decks(header, netlist, root, codes, prefix, orders=(1, 3, 5), bases=(), extra=()):
    """Tone decks at one set of codes, named prefix and the order; the fundamental's also records bases."""
    return {f"{prefix}{order}": model_decks.tone_deck(header, netlist, root, order, f"{prefix}{order}", codes=codes,
                                                    bases=bases if order == 1 else (), extra=extra)
            for order in orders}


def held_responses(folder, prefix, orders=(1, 3, 5)):
    """The fundamental's phasors, and each harmonic's response over them, from the decks of held_decks."""
    fundamental = model_reading.bus_phasors(Path(folder) / f"{prefix}1.txt")[0]
    return fundamental, {order: model_fitting.relative(model_reading.bus_phasors(Path(folder) / f"{prefix}{order}.txt")[0],
                                                       fundamental)
                         for order in orders if order != 1}


def run(folder, header, netlist, root):
    trim = Trim(folder, header, netlist, root)
    trim.calibrate(fifth=True)
    print("pre-trim figures from the calibration tones: transistors at mid-code, the corner's process, 27 C and 3.3 V")
    _worst("hr3_pre_db", trim.pre_transistor, "transistors at mid-code, 27 C and 3.3 V")
    _worst("hr5_pre_db", trim.pre_transistor5, "transistors at mid-code, 27 C and 3.3 V")
    codes = trim.search()

    fundamental, responses = trim.verify(codes)
    print("held codes on transistors at the corner's own supply and temperature")
    _worst("hr3_db", responses[3], "transistors at the held codes")
    _worst("hr5_db", responses[5], "transistors at the held codes")
    trim.saved["held"] = {str(mixer): list(pair) for mixer, pair in codes.items()}
    trim.saved["held_hr"] = {str(order): {str(mixer): search.hr_db(value) for mixer, value in found.items()}
                             for order, found in responses.items()}
    trim._save()
    print("the search set's HR3 at the held codes, beside the transistors'")
    for mixer in MIXERS:
        post._say(f"mixer{mixer}_search_model_hr3_db", search.hr_db(trim.held_model[mixer]))
    post._say("model_runs", trim.search_runner.count)


SKEW = 1e-12
SWEEP_CODES = range(32)
CHECKS = 3
SWEEP_TABLE = "trim_sweep.csv"


def skew(folder, header, netlist, root):
    """The trim with the LO phase on lines LO1 and LO5 of the slice's driver 1 ps late.

    The model is fitted at mid-code, 27 C and 3.3 V on the slice without the skew (subfolder unskewed), and then
    run with the late lines, against the transistors with them: the record isolates what the model makes of the
    skew. The trim then runs on the skewed slice, as production would on such a chip, and HR3 after it is set
    against HR3 before it. Model runs that stall at the late edge go on at the runner's looser tolerance."""
    late = f".param loskew={SKEW:g}"
    plain_folder = Path(folder) / "unskewed"
    plain_folder.mkdir(exist_ok=True)
    plain = Trim(plain_folder, header, netlist, root, tag="unskewed_")
    plain.calibrate()
    trim = Trim(folder, header, netlist, root, extra=(late,))
    trim.calibrate()

    # the unskewed fit driven by the late lines, against the skewed transistors
    runner = model_fitting.Runner(Path(folder), plain.search_header, netlist, root, "late", (late,))
    wanted, third = runner.phasors([(plain.search_cards, 1, None), (plain.search_cards, 3, None)])
    predicted = model_fitting.relative(third, wanted)
    print("mid-code, 27 C and 3.3 V: HR3 of the model fitted without the skew and run with it, against the "
          "transistors with the skew")
    for mixer in MIXERS:
        transistor = search.hr_db(trim.pre_transistor[mixer])
        plain_transistor = search.hr_db(plain.pre_transistor[mixer])
        modelled = search.hr_db(predicted[mixer])
        post._say(f"mixer{mixer}_hr3_skewed_transistor_db", transistor)
        post._say(f"mixer{mixer}_hr3_skewed_model_db", modelled)
        post._say(f"mixer{mixer}_hr3_model_miss_db", modelled - transistor)
        post._say(f"mixer{mixer}_hr3_skew_shift_transistor_db", transistor - plain_transistor)
    post._say("hr3_model_miss_worst_db", max(abs(search.hr_db(predicted[mixer]) - search.hr_db(trim.pre_transistor[mixer]))
                                            for mixer in MIXERS))

    codes = trim.search()
    _, responses = trim.verify(codes)
    print("HR3 after the trim less HR3 before it, transistors with the skew")
    for mixer in MIXERS:
        gained = search.hr_db(responses[3][mixer]) - search.hr_db(trim.pre_transistor[mixer])
        post._say(f"mixer{mixer}_hr3_trim_gain_db", gained)
    _worst("hr3_db", responses[3], "transistors at the held codes")
    _worst("hr5_db", responses[5], "transistors at the held codes")


def sweep(folder, header, netlist, root):
    """HR3 and HR5 of the corner set against each outer code with the other held, and transistor checks at
    three codes of the A sweep."""
    trim = Trim(folder, header, netlist, root)
    trim.calibrate()
    codes = trim.search()
    fundamental, responses = trim.verify(codes)
    cards, runner = trim.corner_set(codes, fundamental, responses)

    points = [(cell, code) for cell in "ac" for code in SWEEP_CODES]
    batch = []
    for cell, code in points:
        swept = {mixer: (code, c) if cell == "a" else (a, code) for mixer, (a, c) in codes.items()}
        batch += [(cards, order, swept) for order in (1, 3, 5)]
    found = runner.phasors(batch)
    rows = ["# HR3 and HR5 of the model's corner set against one outer code, the other at its held code;",
            "# written by make trim-sweep (python3 -m beammixer.trim sweep), do not edit",
            "subcell,code,mixer,hr3_db,hr5_db"]
    curves = {}
    for index, (cell, code) in enumerate(points):
        wanted, third, fifth = found[3 * index:3 * index + 3]
        for mixer in MIXERS:
            values = (search.hr_db(third[mixer] / abs(wanted[mixer])), search.hr_db(fifth[mixer] / abs(wanted[mixer])))
            curves[cell, code, mixer] = values
            rows.append(f"{cell},{code},{mixer},{values[0]:.3f},{values[1]:.3f}")
    (folder / SWEEP_TABLE).write_text("\n".join(rows) + "\n")

    # transistor checks: the A code of every mixer moved by -8, +8 and to the far end
    offsets = (-8, 8, 15)
    print("code  mixer  model HR3  transistor HR3  model HR5  transistor HR5")
    moves = [{mixer: (min(max(a + offset, 0), 31), c) for mixer, (a, c) in codes.items()} for offset in offsets[:CHECKS]]
    with ThreadPoolExecutor(max_workers=len(moves)) as pool:
        jobs = [pool.submit(trim.verify, moved, f"check{number}_tone", (1, 3, 5)) for number, moved in enumerate(moves, 1)]
        results = [job.result()[1] for job in jobs]
    for number, (moved, checked) in enumerate(zip(moves, results), start=1):
        for mixer, (a, _) in moved.items():
            model3, model5 = curves["a", a, mixer]
            transistor3, transistor5 = search.hr_db(checked[3][mixer]), search.hr_db(checked[5][mixer])
            print(f"a {a:2d}  {mixer:5d}  {model3:9.2f}  {transistor3:14.2f}  {model5:9.2f}  {transistor5:13.2f}")
            post._say(f"check{number}_mixer{mixer}_hr3_miss_db", model3 - transistor3)
            post._say(f"check{number}_mixer{mixer}_hr5_miss_db", model5 - transistor5)


def slope(folder, header, netlist, root):
    """HR3 step per code in switching operation against the frozen-LO prediction, runs one code up on A and on C."""
    decks = {f"tone{order}": model_decks.tone_deck(header, netlist, root, order, f"tone{order}") for order in (1, 3)}
    for cell, codes in (("a", (CODE + 1, CODE)), ("c", (CODE, CODE + 1))):
        decks[f"tone3_{cell}"] = model_decks.tone_deck(header, netlist, root, 3, f"tone3_{cell}",
                                                 codes={mixer: codes for mixer in MIXERS})
    decks["char"] = model_decks.characterisation_deck(header, netlist, root, "char")
    logs = run_decks(decks, folder)
    post._say("draw_spread_pct", 100 * model_reading.same_draws(logs))

    gains = _gains(model_reading.read_characterisation(logs["char"], folder / "char_sweep.txt", "char.log"))
    fundamental = model_reading.bus_phasors(folder / "tone1.txt")[0]
    middle = model_fitting.relative(model_reading.bus_phasors(folder / "tone3.txt")[0], fundamental)
    stepped = {cell: model_fitting.relative(model_reading.bus_phasors(folder / f"tone3_{cell}.txt")[0], fundamental) for cell in "ac"}
    predicted = _slope_targets(gains, fundamental, (1, 1))
    print("mixer  subcell  predicted |step|  measured |step|  ratio  angle/deg")
    corrections = {"a": [], "c": []}
    for mixer in MIXERS:
        for index, cell in enumerate("ac"):
            measured = stepped[cell][mixer] - middle[mixer]
            ratio = measured / predicted[mixer][index]
            corrections[cell].append(ratio)
            print(f"{mixer:5d}  {cell:7s}  {abs(predicted[mixer][index]):16.4e}  {abs(measured):15.4e}  "
                  f"{abs(ratio):5.3f}  {math.degrees(np.angle(ratio)):+7.1f}")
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


def compare(folder, root):
    """The neighbour-grid search on a trim run's search set, against the codes that the run held; codes that
    differ are run on transistors at the corner's own supply and temperature, on the run's netlist and seed."""
    folder = Path(folder)
    try:
        saved = json.loads((folder / SEARCH_SET).read_text())
        cards = {int(mixer): card for mixer, card in saved["cards"].items()}
        fundamental = {int(mixer): complex(*value) for mixer, value in saved["fundamental"].items()}
        held = {int(mixer): tuple(pair) for mixer, pair in saved["held"].items()}
        held_hr = {int(order): {int(mixer): value for mixer, value in found.items()}
                   for order, found in saved["held_hr"].items()}
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"{folder / SEARCH_SET}: cannot read the run's search set ({error})") from None
    out = folder / "grid"
    out.mkdir(exist_ok=True)
    runner = model_fitting.Runner(out, saved["search_header"], saved["netlist"], Path(root), "grid", saved["extra"])

    def evaluate_many(batch):
        return [model_fitting.relative(found, fundamental) for found in runner.phasors([(cards, 3, codes) for codes in batch])]

    codes, record = search.search_codes(lambda codes: evaluate_many([codes])[0], evaluate_many=evaluate_many,
                                        method="grid")
    post._say("grid_runs", max(row.run for row in record.evaluations))
    post._say("grid_unsettled", len(record.unsettled))
    grid_hr = held_hr
    if codes != held:
        logs = run_decks(held_decks(saved["header"], saved["netlist"], root, codes, "grid", extra=saved["extra"]), out)
        logs.update({name: (folder / f"{name}.log").read_text() for name in ("ver1", "ver3", "ver5")})
        post._say("grid_draw_spread_pct", 100 * model_reading.same_draws(logs))
        _, found = held_responses(out, "grid")
        grid_hr = {order: {mixer: search.hr_db(value) for mixer, value in found[order].items()} for order in (3, 5)}
    print("mixer  held a c  grid a c  held HR3  grid HR3  held HR5  grid HR5")
    for mixer in MIXERS:
        print(f"{mixer:5d}  {held[mixer][0]:6d} {held[mixer][1]:2d}  {codes[mixer][0]:6d} {codes[mixer][1]:2d}  "
              f"{held_hr[3][mixer]:8.2f}  {grid_hr[3][mixer]:8.2f}  {held_hr[5][mixer]:8.2f}  {grid_hr[5][mixer]:8.2f}")
    post._say("codes_differ", sum(codes[mixer] != held[mixer] for mixer in MIXERS))
    for order in (3, 5):
        post._say(f"held_hr{order}_worst_db", min(held_hr[order].values()))
        post._say(f"grid_hr{order}_worst_db", min(grid_hr[order].values()))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        return command_bench("trim", run)
    if len(argv) >= 2 and argv[0] == "compare":
        try:
            for folder in argv[1:]:
                print(f"{folder}:")
                compare(folder, Path.cwd())
        except (MeasureError, OSError) as error:
            print(f"trim compare: {error}", file=sys.stderr)
            return 1
        return 0
    if argv == ["slope"]:
        return command_bench("trim slope", slope)
    if argv == ["skew"]:
        return command_bench("trim skew", skew)
    if argv == ["sweep"]:
        return command_bench("trim sweep", sweep)
    if len(argv) >= 3 and argv[0] == "table":
        try:
            collect(argv[1], argv[2:])
        except (MeasureError, OSError) as error:
            print(f"trim table: {error}", file=sys.stderr)
            return 1
        return 0
    print("usage: python3 -m beammixer.trim [slope | skew | sweep | table TABLE FOLDER... | compare FOLDER...]",
          file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
