import re

import numpy as np

from . import measure, post
from .measure import MeasureError
from .model_decks import BIT_PROBES, BITS, CHECK_CODES, MIXERS, SUBCELLS, base_nodes

LO_PERIOD = 1 / post.LO_FREQUENCY

DAC_TOLERANCE_LSB = 0.25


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


def _complex(printed, key, source):
    try:
        return complex(printed[(*key, "re")], printed[(*key, "im")])
    except KeyError:
        raise MeasureError(f"{source}: no {'_'.join(key)} printed") from None


def bit_currents(log, source):
    """{(mixer, subcell, bit): collector current at full code} from a deck that ran bit_lines."""
    printed = _printed(log, r"bit_(\d)([ac])(\d)", source)
    found = {(int(m), c, int(b)): value for (m, c, b), value in printed.items()}
    missing = sorted(set(BIT_PROBES) - set(found))
    if missing:
        raise MeasureError(f"{source}: no current for DAC bit {', '.join(f'{m}{c}{b}' for m, c, b in missing[:4])}"
                           f"{' and more' if len(missing) > 4 else ''}")
    if min(found.values()) <= 0:
        raise MeasureError(f"{source}: a DAC bit carries no current at full code")
    return found


def same_draws(logs, tolerance=1e-3):
    """Largest relative spread of each DAC bit's current over decks at one supply and temperature; another
    draw of mismatch would show as percent."""
    runs = {name: bit_currents(log, f"{name}.log") for name, log in logs.items()}
    spread = 0.0
    for bit in BIT_PROBES:
        values = [found[bit] for found in runs.values()]
        spread = max(spread, (max(values) - min(values)) / max(values))
    if spread > tolerance:
        raise MeasureError(f"decks {', '.join(runs)} disagree on the DAC bit currents by {100 * spread:.2f} %, "
                           "so they did not draw the same mismatch")
    return spread


def dac(code, bits):
    """The model's DAC current at a code from its bit currents, LSB first."""
    return sum(current for bit, current in enumerate(bits) if int(code) >> bit & 1)


def check_dac(log, bits, source):
    """Worst miss in LSB of the DAC currents at the check codes against the model's sum of bits."""
    printed = _printed(log, r"dac_(\d+)_(\d)([ac])", source)
    worst = 0.0
    for code in CHECK_CODES:
        for mixer in MIXERS:
            for cell in "ac":
                try:
                    measured = printed[str(code), str(mixer), cell]
                except KeyError:
                    raise MeasureError(f"{source}: no DAC current of {mixer}{cell} at code {code}") from None
                own = [bits[mixer, cell, bit] for bit in range(BITS)]
                miss = abs(measured - dac(code, own)) / own[0]
                if miss > DAC_TOLERANCE_LSB:
                    raise MeasureError(f"{source}: DAC {mixer}{cell} carries {measured * 1e6:.2f} uA at code {code}, "
                                       f"its bits make {dac(code, own) * 1e6:.2f} uA, so the model's code map is wrong")
                worst = max(worst, miss)
    return worst


def read_characterisation(log, sweep_path, source):
    """Model parameters of slice0's four mixers that the runs set directly, before the switching runs."""
    bits = bit_currents(log, source)
    dac_miss = check_dac(log, bits, source)
    weights = _printed(log, r"weight_([abc])(\d)_(\d)", source)
    icm = _printed(log, r"icm_(\d)", source)
    missing = [f"weight {c}{s} of mixer {m}" for m in MIXERS for c, s in (("a", 0), ("a", 1), ("b", 0), ("c", 0), ("c", 1))
                if (c, str(s), str(m)) not in weights]
    missing += [f"load current of mixer {m}" for m in MIXERS if (str(m),) not in icm]
    if missing:
        raise MeasureError(f"{source}: no {', '.join(missing[:4])}{' and more' if len(missing) > 4 else ''}")
    time, data = measure.read_wrdata(sweep_path)
    rf = data["v(rfp)"] - data["v(rfn)"]
    found = {}
    for mixer in MIXERS:
        values = {f"i{cell}{bit}": bits[mixer, cell, bit] for cell in "ac" for bit in range(BITS)}
        gain = {key: weights[key[0], str(key[1]), str(mixer)] for key in (("a", 0), ("a", 1), ("b", 0), ("c", 0), ("c", 1))}
        if min(gain.values()) <= 0:
            raise MeasureError(f"{source}: a subcell weight of mixer {mixer} is not positive")
        if_voltage = data[f"v(if{mixer}p)"] - data[f"v(if{mixer}n)"]
        found[mixer] = {"values": values, "gain": gain, "icm_volts": icm[str(mixer),],
                        "sweep": (rf, if_voltage), "dac_miss_lsb": dac_miss}
    return found


def load_impedance(log, source):
    found = _printed(log, r"(z)(re|im)", source)
    try:
        impedance = complex(found["z", "re"], found["z", "im"])
    except KeyError:
        raise MeasureError(f"{source}: no load impedance printed") from None
    if not 10 < abs(impedance) < 1e4:
        raise MeasureError(f"{source}: load impedance {abs(impedance):.4g} ohm is implausible")
    return impedance


def crossings(time, signal, start, falling=True):
    """Times where a signal crosses zero in one direction, after start, by linear interpolation."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    sign = -1 if falling else 1
    index = np.nonzero((sign * signal[:-1] < 0) & (sign * signal[1:] >= 0) & (time[1:] > start))[0]
    if index.size < 3:
        raise MeasureError(f"fewer than three {'falling' if falling else 'rising'} crossings after {start:g} s")
    t0, t1, v0, v1 = time[index], time[index + 1], signal[index], signal[index + 1]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


def circular_delay(times, nominal, period=LO_PERIOD):
    """Mean delay of edges behind their nominal instants, modulo one period, within +- half a period."""
    angles = 2 * np.pi * ((np.asarray(times) - nominal) / period)
    mean = np.angle(np.mean(np.exp(1j * angles)))
    return float(mean / (2 * np.pi) * period)


def _line_delay(time, data, start):
    """Mean delay of the eight LO line pairs' crossings behind their nominal instants."""
    return float(np.mean([circular_delay(crossings(time, data[f"v(lo{line})"] - data[f"v(lo{(line + 4) % 8})"], start),
                                         line * LO_PERIOD / 8) for line in range(8)]))


def _read_line_delay(path, start):
    """time, vectors and the LO lines' mean delay of a wave file."""
    time, data = measure.read_wrdata(path)
    try:
        return time, data, _line_delay(time, data, start)
    except KeyError as error:
        raise MeasureError(f"{path}: no vector {error.args[0]}") from None


def switch_delays(path, view_name, start=post.SETTLE):
    """{(mixer, subcell): delay of its switch-base LO behind its LO line pair at the driver} from a tone run.

    The model's LO pins see the driver's lines, so only what lies between a line and the switch bases is
    the subcell's own; a line that the driver itself moves is already in the model's input."""
    nodes, lines = base_nodes(view_name)
    time, data = measure.read_wrdata(path)

    def delay(positive, negative, line):
        try:
            signal = data[f"v({positive})"] - data[f"v({negative})"]
        except KeyError as error:
            raise MeasureError(f"{path}: no vector {error.args[0]}") from None
        return circular_delay(crossings(time, signal, start), line * LO_PERIOD / 8)

    delays = {}
    for key, (positive, negative) in nodes.items():
        line = lines[key]
        delays[key] = delay(positive, negative, line) - delay(f"lo{line}", f"lo{(line + 4) % 8}", line)
    return delays


def relative_shifts(delays):
    """Each subcell's switching time from the mean of its mixer."""
    shifts = {}
    for mixer in MIXERS:
        mean = np.mean([delays[mixer, cell] for cell in SUBCELLS])
        for cell in SUBCELLS:
            shifts[mixer, cell] = delays[mixer, cell] - mean
    return shifts


def bus_phasors(path):
    """{mixer: IF phasor at the IF} and the RF input amplitude of one tone run, model or transistors."""
    found = {mixer: post._if(path, f"v(if{mixer}p)", f"v(if{mixer}n)") for mixer in MIXERS}
    return found, post._input(path)
