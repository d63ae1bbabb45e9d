import math

import numpy as np
from scipy import optimize
from scipy import signal as signal_filter

from . import post
from .measure import MeasureError
from .model_decks import LAG_FREQUENCIES, MID, MIXERS, MODEL_OPTIONS, RF_ORDERS, SUBCELLS, TONES, model_deck
from .model_reading import _complex, _line_delay, _printed, _read_line_delay, bus_phasors
from .runner import run_decks

# model runs whose time step stalls at an LO edge (seen at fast_hot and with a skewed LO line) go on at the
# next looser reltol, and the log says so
MODEL_RETRIES = ("reltol=2e-6", "reltol=5e-6")

# the LO line run is read on a uniform grid of 0.05 ps for the line pole
LINE_SETTLE = 1e-9
LINE_GRID = 5e-14
LINE_POLE_REACH = 2e-10

# the tanh is fitted where the signals lie, up to about -10 dBm: a degenerated pair stays linear and then
# limits hard, so a fit over the whole sweep compressed the model about three times too early
COMPRESSION_SPAN = 0.1


def compression(rf, if_voltage, span=COMPRESSION_SPAN):
    """Slope and compression voltage of a tanh fitted to the frozen-LO DC sweep within +-span of the RF
    voltage, vc tanh(v / vc)."""
    rf, if_voltage = np.asarray(rf, float), np.asarray(if_voltage, float)
    inside = np.abs(rf) <= span
    rf, if_voltage = rf[inside], if_voltage[inside]
    if rf.size < 8 or np.ptp(rf) <= 0:
        raise MeasureError("the compression sweep has too few points")

    def shape(v, slope, vc, offset, centre):
        return slope * vc * np.tanh((v - centre) / vc) + offset

    middle = np.argmin(np.abs(rf))
    guess = np.polyfit(rf[max(middle - 2, 0):middle + 3], if_voltage[max(middle - 2, 0):middle + 3], 1)[0]
    scale = max(span, 0.1)
    try:
        fitted, _ = optimize.curve_fit(shape, rf, if_voltage, p0=(guess, 3 * scale, float(np.mean(if_voltage)), 0.0),
                                       maxfev=20000)
    except RuntimeError as error:
        raise MeasureError(f"compression fit failed: {error}") from None
    slope, vc = fitted[0], abs(fitted[1])
    if not (np.isfinite(vc) and 0 < vc < 10):
        raise MeasureError(f"compression voltage {vc} V out of range")
    return slope, vc


def _filtered(time, signal, pole):
    """A signal on a uniform grid through one pole of time constant pole."""
    if pole <= 0:
        return signal
    factor = math.exp(-(time[1] - time[0]) / pole)
    out, _ = signal_filter.lfilter([1 - factor], [1, -factor], signal, zi=[factor * signal[0]])
    return out


def lo_timing(tone_path, lines_path, delays):
    """{mixer: {tlo, tsw}}: the pole that delays the model's unloaded LO lines as far as the switch bases load
    the transistors' lines, and each mixer's mean base crossing behind its loaded lines."""
    loaded = _read_line_delay(tone_path, post.SETTLE)[2]
    time, data, bare = _read_line_delay(lines_path, LINE_SETTLE)
    grid = np.arange(time[0], time[-1], LINE_GRID)
    uniform = {f"v(lo{line})": np.interp(grid, time, data[f"v(lo{line})"]) for line in range(8)}

    def extra(pole):
        moved = {key: _filtered(grid, values, pole) for key, values in uniform.items()}
        return _line_delay(grid, moved, LINE_SETTLE) - loaded

    if loaded - bare <= 0:
        pole = 0.0
    else:
        try:
            pole = optimize.brentq(extra, 0.0, LINE_POLE_REACH, xtol=1e-15)
        except ValueError:
            raise MeasureError(f"the transistors' LO lines cross {1e12 * (loaded - bare):.1f} ps after the model's, "
                               f"past what a pole of {1e12 * LINE_POLE_REACH:.0f} ps gives") from None
    post._say("lo_line_delay_ps", 1e12 * (loaded - bare))
    post._say("lo_line_pole_ps", 1e12 * pole)
    found = {}
    for mixer in MIXERS:
        common = float(np.mean([delays[mixer, cell] for cell in SUBCELLS]))
        post._say(f"mixer{mixer}_base_delay_ps", 1e12 * common)
        found[mixer] = {"tlo": pole, "tsw": common}
    return found


def rf_path(char_log, termination_log, source):
    """{mixer: {gin, cin, trf}} from the frozen-LO runs at the tone frequencies.

    The four mixers' input admittance is what the transistor slice adds to the model slice's termination,
    shared equally, and taken at the third harmonic's frequency where the trim is most sensitive to it. The
    RF pole comes from the magnitude of the Norton IF current per RF voltage at 7.12 GHz over that at 2.40 GHz."""
    printed = _printed(char_log, r"(zin|rf|zif)_(\d)(?:_(\d))?_(re|im)", source)
    printed = {(name, order, mixer or "", part): value for (name, order, mixer, part), value in printed.items()}
    bare = _printed(termination_log, r"(zin)_(\d)_(re|im)", source)
    bare = {(name, order, "", part): value for (name, order, part), value in bare.items()}
    omega = {order: 2 * math.pi * TONES[order] for order in RF_ORDERS}
    admittance = {order: (1 / (2 * _complex(printed, ("zin", str(order), ""), source))
                          - 1 / (2 * _complex(bare, ("zin", str(order), ""), source))) / len(MIXERS)
                  for order in RF_ORDERS}
    gin, cin = admittance[3].real, admittance[3].imag / omega[3]
    if gin < 0 or cin <= 0:
        raise MeasureError(f"{source}: mixer input admittance {admittance[3]:.4g} S at 7.12 GHz is not a lossy capacitance")
    post._say("mixer_input_g_us", 1e6 * gin)
    post._say("mixer_input_c_ff", 1e15 * cin)
    post._say("mixer_input_c_2g4_ff", 1e15 * admittance[1].imag / omega[1])
    found = {}
    for mixer in MIXERS:
        current = {order: _complex(printed, ("rf", str(order), str(mixer)), source)
                   / _complex(printed, ("zif", str(order), str(mixer)), source) for order in RF_ORDERS}
        ratio = current[3] / current[1]
        pole = _pole(abs(ratio), omega[1], omega[3])
        pole_phase = math.degrees(math.atan(omega[1] * pole) - math.atan(omega[3] * pole))
        post._say(f"mixer{mixer}_rf_ratio", abs(ratio))
        post._say(f"mixer{mixer}_rf_phase_deg", math.degrees(np.angle(ratio)))
        post._say(f"mixer{mixer}_rf_pole_phase_deg", pole_phase)
        found[mixer] = {"gin": gin, "cin": cin, "trf": pole}
    return found


def _pole(ratio, low, high):
    """Time constant of the one pole whose magnitude at angular frequency high over that at low is ratio."""
    squared = min(ratio, 1.0) ** 2
    return math.sqrt(max(0.0, (1 - squared) / (squared * high ** 2 - low ** 2)))


def switch_lag(char_log, source):
    """{mixer: {tsp}}: the pole of the switch currents behind their bases, from the balanced pairs' Norton IF
    current per base voltage at the LO and at its third harmonic."""
    printed = _printed(char_log, r"(lo|zlo)_(\d)_(\d)_(re|im)", source)
    omega = [2 * math.pi * frequency for frequency in LAG_FREQUENCIES]
    found = {}
    for mixer in MIXERS:
        current = [_complex(printed, ("lo", str(index), str(mixer)), source)
                   / _complex(printed, ("zlo", str(index), str(mixer)), source) for index in range(len(LAG_FREQUENCIES))]
        wanted, third = current[1] / current[0], current[2] / current[0]
        pole = _pole(abs(third) / abs(wanted), omega[1], omega[2])
        excess = -(np.angle(third) + math.atan(omega[2] * pole)) / omega[2]
        post._say(f"mixer{mixer}_switch_ratio", abs(third) / abs(wanted))
        post._say(f"mixer{mixer}_switch_lag_lo_ps", -1e12 * np.angle(wanted) / omega[1])
        post._say(f"mixer{mixer}_switch_pole_ps", 1e12 * pole)
        post._say(f"mixer{mixer}_switch_excess_ps", 1e12 * excess)
        found[mixer] = {"tsp": pole}
    return found


def frequency_response(char_log, termination_log, source, tone_path, lines_path, delays):
    """{mixer: card values} of the RF input load, the RF pole, the LO lines' pole, the bases' common delay
    and the switching pole."""
    parts = (rf_path(char_log, termination_log, source), switch_lag(char_log, source),
             lo_timing(tone_path, lines_path, delays))
    return {mixer: {key: value for part in parts for key, value in part[mixer].items()} for mixer in MIXERS}


def parameters(characterised, shifts, impedance, rf=None):
    """Model card values of the four mixers at mid-code, before the switching-run corrections; rf holds each
    mixer's frequency response (frequency_response), else it stays off."""
    cards = {}
    for mixer, found in characterised.items():
        gain, values = found["gain"], found["values"]
        weight = {cell: gain[cell, 0] / abs(impedance) for cell in SUBCELLS}
        card = {f"g{cell}": weight[cell] for cell in SUBCELLS}
        card.update(values)
        for cell in "ac":
            card[f"k{cell}"] = (gain[cell, 1] - gain[cell, 0]) / abs(impedance) / values[f"i{cell}0"]
            card[f"q{cell}"] = 0.0
        card.update({f"t{cell}": shifts[mixer, cell] for cell in SUBCELLS})
        slope, vc = compression(*found["sweep"])
        card["vc"] = vc
        card["icm"] = found["icm_volts"] / impedance.real
        card.update({"gin": 0.0, "cin": 0.0, "trf": 0.0, "tsp": 0.0, "tlo": 0.0, "tsw": 0.0, **(rf[mixer] if rf else {})})
        cards[mixer] = card
    return cards


class Runner:
    """Model runs of one set of conditions, side by side, each a deck of its own in the run folder."""

    def __init__(self, folder, header, netlist, root, label, extra=()):
        self.folder, self.header, self.netlist, self.root, self.label = folder, header, netlist, root, label
        self.extra = tuple(extra)
        self.count = 0
        self.level = 0

    def phasors(self, batch):
        """[(cards, order, codes)] -> [{mixer: IF phasor}], run side by side.

        A batch whose time step stalls runs again whole at the next looser tolerance, which the runner keeps
        from then on, so that the runs that a fit compares share one tolerance."""
        decks, names = {}, []
        for cards, order, codes in batch:
            self.count += 1
            name = f"model_{self.label}_{self.count:03d}"
            decks[name] = model_deck(self.header, self.netlist, self.root, cards, order, name, codes, self.extra)
            names.append(name)
        while True:
            looser = MODEL_RETRIES[self.level - 1] if self.level else None
            texts = {name: deck if looser is None else deck.replace(MODEL_OPTIONS, f"{MODEL_OPTIONS}\n.options {looser}")
                     for name, deck in decks.items()}
            try:
                run_decks(texts, self.folder)
                break
            except MeasureError as error:
                if "timestep too small" not in str(error).lower() or self.level == len(MODEL_RETRIES):
                    raise
                self.level += 1
                print(f"{self.label}: time step stalled, model runs go on at {MODEL_RETRIES[self.level - 1]}")
        return [bus_phasors(self.folder / f"{name}.txt")[0] for name in names]


def fit_delay(runner, cards, transistor, codes=None, passes=2):
    """Moves each mixer's common switching delay so that the model's wanted IF output takes the phase of the
    transistors' {mixer: phasor}.

    The switch currents do not turn over where the bases cross: the wanted output of a tone run puts the
    effective switching about 9 ps ahead of the crossings, so the crossings only start the fit. A delay common
    to a mixer's subcells leaves its harmonic rejection alone, so the residual fits cannot see it, but it turns
    the third harmonic's response to one late LO line three times as far as the wanted output."""
    start = {mixer: card["tsw"] for mixer, card in cards.items()}
    for _ in range(passes):
        found = runner.phasors([(cards, 1, codes)])[0]
        step = {mixer: np.angle(transistor[mixer] / found[mixer]) / (2 * math.pi * post.LO_FREQUENCY) for mixer in MIXERS}
        cards = _changed(cards, {mixer: {"tsw": step[mixer]} for mixer in MIXERS})
    for mixer in MIXERS:
        post._say(f"mixer{mixer}_tsw_ps", 1e12 * cards[mixer]["tsw"])
        post._say(f"mixer{mixer}_tsw_from_crossings_ps", 1e12 * (cards[mixer]["tsw"] - start[mixer]))
        post._say(f"mixer{mixer}_tsw_last_step_ps", 1e12 * step[mixer])
    return cards


def relative(phasors, fundamental):
    return {mixer: phasors[mixer] / abs(fundamental[mixer]) for mixer in MIXERS}


def _changed(cards, change):
    """Cards with change {mixer: {key: delta}} added."""
    return {mixer: {key: value + change.get(mixer, {}).get(key, 0.0) for key, value in card.items()}
            for mixer, card in cards.items()}


def _replaced(cards, values):
    return {mixer: {**card, **values.get(mixer, {})} for mixer, card in cards.items()}


# time step per ampere of DAC current that spans the code's switching-time basis, about 0.05 ps an LSB
TIME_BASIS = 4e-9

# the slope runs step bit 2 (four LSBs), so the step stands well above the model's numerical floor
SLOPE_CODE = MID + 4


def fit_code_slopes(runner, cards, targets, fundamental):
    """Scales the weight step and sets the time step of each outer subcell so that the model's HR3 step per
    code matches the target, {mixer: (step A, step C)} relative to the fundamental, one LSB a code."""
    runs = [(cards, 3, None)]
    for cell, codes in (("a", (SLOPE_CODE, MID)), ("c", (MID, SLOPE_CODE))):
        held = {mixer: codes for mixer in MIXERS}
        runs.append((_replaced(cards, {m: {f"q{cell}": 0.0} for m in MIXERS}), 3, held))
        runs.append((_replaced(cards, {m: {f"k{cell}": 0.0, f"q{cell}": TIME_BASIS} for m in MIXERS}), 3, held))
    middle, a_weight, a_time, c_weight, c_time = (relative(found, fundamental) for found in runner.phasors(runs))
    fitted = {}
    for mixer in MIXERS:
        fitted[mixer] = {}
        for index, (cell, weight, time) in enumerate((("a", a_weight, a_time), ("c", c_weight, c_time))):
            by_weight, by_time = weight[mixer] - middle[mixer], time[mixer] - middle[mixer]
            target = targets[mixer][index] * cards[mixer][f"i{cell}2"] / cards[mixer][f"i{cell}0"]
            matrix = np.array([[by_weight.real, by_time.real], [by_weight.imag, by_time.imag]])
            if abs(np.linalg.det(matrix)) < 1e-6 * abs(by_weight) * abs(by_time):
                raise MeasureError(f"mixer {mixer}: the weight and time steps of {cell.upper()} are parallel in the model")
            scale, time_scale = np.linalg.solve(matrix, [target.real, target.imag])
            fitted[mixer][f"k{cell}"] = scale * cards[mixer][f"k{cell}"]
            fitted[mixer][f"q{cell}"] = time_scale * TIME_BASIS
    return _replaced(cards, fitted)


# corrections that carry the switching runs' residual harmonics: both outer weights, and for the
# fifth harmonic too B's time and an opposite shift of A and C. the steps stand well above the model's
# numerical floor, about 1e-5 of the fundamental
WEIGHT_STEP = 1e-2
TIME_STEP = 5e-13
WEIGHT_REACH = 0.1
TIME_REACH = 2e-12
CORRECTIONS = {
    "weight_a": lambda card: {"ga": WEIGHT_STEP * card["ga"]},
    "weight_c": lambda card: {"gc": WEIGHT_STEP * card["gc"]},
    "time_b": lambda card: {"tb": TIME_STEP},
    "time_ac": lambda card: {"ta": TIME_STEP, "tc": -TIME_STEP},
}


def fit_residuals(runner, cards, targets, codes=None, corrections=("weight_a", "weight_c"), passes=2):
    """Corrects each mixer's weights and shifts so that the model's harmonic responses at the codes match the
    switching runs' targets {order: {mixer: response over the fundamental}}; returns the cards and the
    model's responses before the fit. Later passes take out what the first left by the model's curvature, with
    the first pass's sensitivities, so they run the model at the codes alone."""
    first = sensitivities = None
    for _ in range(passes):
        cards, before, sensitivities = _fit_residuals_once(runner, cards, targets, codes, corrections, sensitivities)
        first = first or before
    return cards, first


def _fit_residuals_once(runner, cards, targets, codes, corrections, sensitivities=None):
    orders = sorted(targets)
    base = [(cards, order, codes) for order in [1, *orders]]
    perturbed = []
    if sensitivities is None:
        for name in corrections:
            changed = _changed(cards, {mixer: CORRECTIONS[name](card) for mixer, card in cards.items()})
            perturbed += [(changed, order, codes) for order in orders]
    found = runner.phasors(base + perturbed)
    fundamental = found[0]
    before = {order: relative(found[1 + index], fundamental) for index, order in enumerate(orders)}
    if sensitivities is None:
        sensitivities = {}
        for mixer in MIXERS:
            columns = []
            for index, name in enumerate(corrections):
                moved = [relative(found[1 + len(orders) + index * len(orders) + k], fundamental)[mixer]
                         - before[order][mixer] for k, order in enumerate(orders)]
                columns.append([part for value in moved for part in (value.real, value.imag)])
            sensitivities[mixer] = np.array(columns).T
    fitted = {}
    for mixer in MIXERS:
        miss = [targets[order][mixer] - before[order][mixer] for order in orders]
        solution, *_ = np.linalg.lstsq(sensitivities[mixer], [part for value in miss for part in (value.real, value.imag)],
                                       rcond=None)
        change = {}
        for amount, name in zip(solution, corrections):
            for key, step in CORRECTIONS[name](cards[mixer]).items():
                change[key] = change.get(key, 0.0) + amount * step
        fitted[mixer] = change
        weights = [abs(change.get(key, 0.0)) / cards[mixer][key] for key in ("ga", "gc")]
        times = [abs(change.get(key, 0.0)) for key in ("ta", "tb", "tc")]
        if max(weights) > WEIGHT_REACH or max(times) > TIME_REACH:
            raise MeasureError(f"mixer {mixer}: the residual fit asks {100 * max(weights):.1f} % of an outer weight and "
                               f"{max(times) * 1e12:.2f} ps, past {100 * WEIGHT_REACH:.0f} % and "
                               f"{TIME_REACH * 1e12:.0f} ps, so the model cannot carry this residual")
        print(f"mixer {mixer} residual fit: " + ", ".join(f"{key} {value:+.4g}" for key, value in sorted(change.items())))
    return _changed(cards, fitted), before, sensitivities
