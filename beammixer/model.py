import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy import optimize
from scipy import signal as signal_filter

from . import measure, nets, post, taps
from .measure import MeasureError
from .stress import FIXTURE, command_bench, run_decks

MIXERS = (1, 2, 3, 4)
SUBCELLS = "abc"
MID = 16
BITS = 5
TONES = {1: 2.40e9, 3: 7.12e9, 5: 11.84e9}
SEARCH_TEMP, SEARCH_VDD = 27.0, 3.3
MODEL_FIXTURE = "benches/fixtures/model_fixture.spice"
WEIGHTS = "build/slices/weight_forcing.spice"
WEIGHT_SOURCES = 24
BUSES = [f"v(if{mixer}{side})" for mixer in MIXERS for side in "pn"] + ["v(rfp)", "v(rfn)"]
SWEEP = (-0.2, 0.2, 0.01)
LO_PERIOD = 1 / post.LO_FREQUENCY
TRANSISTOR_RUN = "tran 2p 30n 0 4p"
MODEL_RUN = "tran 2p 30n 0 2p"

# the model's harmonic residuals sit near 1e-4 of the fundamental, where the sign-off's reltol of 1e-4
# leaves about 1e-3 of step-to-step noise, so model decks tighten it
MODEL_OPTIONS = ".options reltol=1e-6 vntol=1e-9 abstol=1e-15"

# model runs whose time step stalls at an LO edge (seen at fast_hot and with a skewed LO line) go on at the
# next looser reltol, and the log says so
MODEL_RETRIES = ("reltol=2e-6", "reltol=5e-6")

# each bit alone and two mixes, where the DAC's current must be the sum of its full-code bits
CHECK_CODES = (1, 2, 4, 8, 16, 10, 21)
DAC_TOLERANCE_LSB = 0.25

# collector current probes of every DAC bit
BIT_PROBES = {(mixer, cell, bit): f"@q.xslice.xm{mixer}.xtrim{cell}.xq{bit}.qnpn13g2[ic]"
              for mixer in MIXERS for cell in "ac" for bit in range(BITS)}


def view(root):
    """View of mixer_core that build/slices was written for (make slices VIEW=...)."""
    found = [path.suffix[1:] for path in (Path(root) / "build/slices").glob("view.*")]
    if len(found) != 1 or found[0] not in nets.VIEWS:
        raise MeasureError(f"build/slices holds view markers {found or 'none'}, expected one of {', '.join(nets.VIEWS)}")
    return found[0]


def base_nodes(view_name):
    """{(mixer, subcell): (positive, negative)} switch-base nets of slice0, and each subcell's LO line."""
    nodes, lines = {}, {}
    table = {tap.mixer: tap for tap in taps.compute_table() if tap.slice == 0}
    for mixer in MIXERS:
        for cell, offset, _ in taps.SUBCELLS:
            cell = cell.lower()
            core = f"xslice.xm{mixer}.xcore"
            nodes[mixer, cell] = tuple(nets.core_net(core, f"xq{cell}.b{side}", view_name) for side in "pn")
            lines[mixer, cell] = taps.line_indices(table[mixer].theta + offset)[0]
    return nodes, lines


def at_conditions(header, folder, temp, vdd, name):
    """A copy of the corner's header at another temperature and supply, same process and seed."""
    text = Path(header).read_text()
    text, temps = re.subn(r"^\.temp[ \t]+\S+[ \t]*$", f".temp {temp:g}", text, flags=re.M)
    text, supplies = re.subn(r"^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$", f".param vdd={vdd:g}", text, flags=re.M)
    if temps != 1 or supplies != 1:
        raise MeasureError(f"{header}: expected one .temp and one .param vdd line, found {temps} and {supplies}")
    path = Path(folder) / f"{name}.spice"
    path.write_text(text)
    return path


def _circuit(header, netlist, root, title, fixture=FIXTURE):
    return [title, f'.include "{header}"', f'.include "{netlist}"', *(f'.include "{root / part}"' for part in fixture),
            ".options klu"]


def code_params(codes):
    """.param lines that hold each mixer's A and C codes in the slice fixture."""
    if not codes:
        return []
    return [".param " + " ".join(f"code{mixer}{cell}={int(pair[index])}" for mixer, pair in sorted(codes.items())
                                 for index, cell in enumerate("ac"))]


def bit_lines(codes=None):
    """Control lines that print every DAC bit's current at full code, then restore the deck's codes."""
    names = [f"code{mixer}{cell}" for mixer in MIXERS for cell in "ac"] if codes else ["code"]
    held = [f"{int(pair[index])}" for _, pair in sorted(codes.items()) for index in range(2)] if codes else [f"{MID}"]
    lines = [*(f"alterparam {name}=31" for name in names), "reset", "op"]
    for (mixer, cell, bit), probe in BIT_PROBES.items():
        lines += [f"let bit_{mixer}{cell}{bit} = {probe}", f"print bit_{mixer}{cell}{bit}"]
    return [*lines, *(f"alterparam {name}={value}" for name, value in zip(names, held)), "reset"]


def tone_deck(header, netlist, root, order, name, codes=None, bases=(), bits=True, extra=()):
    lines = [f"v(lo{line})" for line in range(8)] if bases else []
    saves = " ".join(BUSES + [f"v({node})" for node in bases] + lines)
    return "\n".join([
        *_circuit(header, netlist, root, f"{name}: the four mixers of slice0, one tone near {order} LO"),
        *extra,
        f".param frf={TONES[order]:.6g}",
        *code_params(codes),
        f".save {saves}",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        *(bit_lines(codes) if bits else []),
        "set wr_vecnames",
        TRANSISTOR_RUN,
        f"wrdata {name}.txt {saves}",
        ".endc",
        ".end",
    ]) + "\n"


def code_map_lines():
    """Control lines that print each DAC's current at the check codes."""
    lines = []
    for code in CHECK_CODES:
        lines += [f"alterparam code={code}", "reset", "op"]
        for mixer in MIXERS:
            for cell in "ac":
                total = " + ".join(BIT_PROBES[mixer, cell, bit] for bit in range(BITS))
                lines += [f"let dac_{code}_{mixer}{cell} = {total}", f"print dac_{code}_{mixer}{cell}"]
    return lines


def code_map_deck(header, netlist, root, name):
    """Operating points alone: the DAC bits at full code and each DAC at the check codes."""
    return "\n".join([*_circuit(header, netlist, root, f"{name}: slice0's DAC code map, LO frozen"),
                      ".control", "set num_threads=1", "set numdgt=10", *bit_lines(), *code_map_lines(),
                      ".endc", ".end"]) + "\n"


# the RF drive enters rfp alone through 1 Mohm, so half its current is differential
RF_ORDERS = (1, 3)
INPUT_IMPEDANCE = "(v(rfp) - v(rfn)) / ((1 - v(rfp)) / 1e6)"


# the model slice's own LO lines: a short run, read on a uniform grid of 0.05 ps for the line pole
LINE_RUN = "tran 0.2p 3n 0 0.2p"
LINE_SETTLE = 1e-9
LINE_GRID = 5e-14
LINE_POLE_REACH = 2e-10

# the switching lag is read at the LO and its third harmonic against 40 MHz, with about 50 mV of RF held
LAG_FREQUENCIES = (40e6, post.LO_FREQUENCY, 3 * post.LO_FREQUENCY)
LAG_OFFSET = 0.1


def _complex_lines(name, expression):
    return [f"let {name}_re = real({expression})", f"let {name}_im = imag({expression})", f"print {name}_re {name}_im"]


def _complex(printed, key, source):
    try:
        return complex(printed[(*key, "re")], printed[(*key, "im")])
    except KeyError:
        raise MeasureError(f"{source}: no {'_'.join(key)} printed") from None


def termination_deck(header, netlist, root, name, extra=()):
    """The model slice's RF termination and wire loads at the tone frequencies, its mixers drawing nothing."""
    lines = [*_circuit(header, netlist, root, f"{name}: slice0's RF termination without mixer current",
                       fixture=(MODEL_FIXTURE,)),
             *extra,
             *(f".model {taps.model_card(0, mixer)} mixer" for mixer in MIXERS),
             "vrfac rfac 0 dc 0 ac 1",
             "rrfac rfac rfp 1meg",
             ".control", "set num_threads=1", "set numdgt=10"]
    for order in RF_ORDERS:
        lines.append(f"ac lin 1 {TONES[order]:.6g} {TONES[order]:.6g}")
        lines += _complex_lines(f"zin_{order}", INPUT_IMPEDANCE)
    lo_lines = " ".join(f"v(lo{line})" for line in range(8))
    lines += ["set wr_vecnames", LINE_RUN, f"wrdata {name}_lo.txt {lo_lines}"]
    return "\n".join([*lines, ".endc", ".end"]) + "\n"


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


def characterisation_deck(header, netlist, root, name, extra=()):
    """Operating points for the DAC bits, frozen-LO AC for the subcell weights, a DC sweep for compression."""
    lines = [*_circuit(header, netlist, root, f"{name}: slice0 for the mixer model, LO frozen"),
             *extra,
             f'.include "{root / WEIGHTS}"',
             ".param rfon=0",
             "vrfac rfac 0 dc 0 ac 1",
             "rrfac rfac rfp 1meg",
             *(f"izif{mixer} if{mixer}n if{mixer}p dc 0 ac 0" for mixer in MIXERS),
             ".control",
             "set num_threads=1",
             "set numdgt=10",
             *bit_lines(),
             *code_map_lines()]
    lines += [f"alterparam code={MID}", "reset", "op"]
    for mixer in MIXERS:
        lines += [f"let icm_{mixer} = v(vcc) - v(if{mixer}p)", f"print icm_{mixer}"]

    # each subcell alone, and each outer one a code up
    for cell, step, setting in (("a", 0, "fa=1"), ("a", 1, "fa=1 stepa=1"), ("b", 0, "fb=1"), ("c", 0, "fc=1"),
                                ("c", 1, "fc=1 stepc=1")):
        for parameter in ("fa=0", "fb=0", "fc=0", "stepa=0", "stepc=0", *setting.split()):
            lines.append(f"alterparam {parameter}")
        lines += ["reset", "ac lin 1 40e6 40e6"]
        for mixer in MIXERS:
            lines += [f"let weight_{cell}{step}_{mixer} = abs((v(if{mixer}p) - v(if{mixer}n)) / (v(rfp) - v(rfn)))",
                      f"print weight_{cell}{step}_{mixer}"]

    # the RF path at the tone frequencies, every subcell forced: the input impedance, the IF voltage per RF
    # voltage, and each IF pin pair's impedance with the core on it
    for parameter in ("fa=1", "fb=1", "fc=1", "stepa=0", "stepc=0"):
        lines.append(f"alterparam {parameter}")
    lines.append("reset")
    for order in RF_ORDERS:
        lines.append(f"ac lin 1 {TONES[order]:.6g} {TONES[order]:.6g}")
        lines += _complex_lines(f"zin_{order}", INPUT_IMPEDANCE)
        for mixer in MIXERS:
            lines += _complex_lines(f"rf_{order}_{mixer}", f"(v(if{mixer}p) - v(if{mixer}n)) / (v(rfp) - v(rfn))")
    lines += ["alter @vrfac[acmag] = 0", *(f"alter @izif{mixer}[acmag] = 1" for mixer in MIXERS)]
    for order in RF_ORDERS:
        lines.append(f"ac lin 1 {TONES[order]:.6g} {TONES[order]:.6g}")
        for mixer in MIXERS:
            lines += _complex_lines(f"zif_{order}_{mixer}", f"v(if{mixer}p) - v(if{mixer}n)")

    # every switch pair balanced and the RF input held off centre, so that a base voltage steers current to
    # the IF: its transfer at the LO and its third harmonic against 40 MHz, then each IF pin pair's impedance
    forcing = [f"vw{mixer}{cell}{side}" for mixer in MIXERS for cell in SUBCELLS for side in "pn"]
    for parameter in ("fa=0", "fb=0", "fc=0"):
        lines.append(f"alterparam {parameter}")
    lines += ["reset", f"alter @vant[dc] = {LAG_OFFSET:g}", "alter @vrfac[acmag] = 0",
              *(f"alter @{name}[acmag] = 0.5" for name in forcing),
              *(f"alter @{name}[acphase] = 180" for name in forcing if name.endswith("n"))]
    for index, frequency in enumerate(LAG_FREQUENCIES):
        lines.append(f"ac lin 1 {frequency:.6g} {frequency:.6g}")
        for mixer in MIXERS:
            lines += _complex_lines(f"lo_{index}_{mixer}", f"v(if{mixer}p) - v(if{mixer}n)")
    lines += [*(f"alter @{name}[acmag] = 0" for name in forcing), *(f"alter @izif{mixer}[acmag] = 1" for mixer in MIXERS)]
    for index, frequency in enumerate(LAG_FREQUENCIES):
        lines.append(f"ac lin 1 {frequency:.6g} {frequency:.6g}")
        for mixer in MIXERS:
            lines += _complex_lines(f"zlo_{index}_{mixer}", f"v(if{mixer}p) - v(if{mixer}n)")

    # the antenna's own source carries the sweep
    for parameter in ("fa=1", "fb=1", "fc=1", "stepa=0", "stepc=0"):
        lines.append(f"alterparam {parameter}")
    lines += ["reset", f"dc vant {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}", "set wr_vecnames",
              f"wrdata {name}_sweep.txt {' '.join(BUSES)}"]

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


def load_deck(header, name):
    """One IF pin's load alone, driven by 1 A at the IF."""
    return "\n".join([f"{name}: one IF load", f'.include "{header}"', "vcc vcc 0 {vdd}",
                      "xzload vcc zload 0 rppd w=1u l=1.3u b=0 m=1", "xzcap zload 0 cap_cmim w=20u l=20u m=1",
                      "izload 0 zload dc 0 ac 1",
                      ".control", "set num_threads=1", "set numdgt=10", "ac lin 1 40e6 40e6",
                      "let zre = real(v(zload))", "let zim = imag(v(zload))", "print zre zim", ".endc", ".end"]) + "\n"


def load_impedance(log, source):
    found = _printed(log, r"(z)(re|im)", source)
    try:
        impedance = complex(found["z", "re"], found["z", "im"])
    except KeyError:
        raise MeasureError(f"{source}: no load impedance printed") from None
    if not 10 < abs(impedance) < 1e4:
        raise MeasureError(f"{source}: load impedance {abs(impedance):.4g} ohm is implausible")
    return impedance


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


def card_lines(cards, codes=None, slice_index=0):
    lines = []
    for mixer, card in sorted(cards.items()):
        code_a, code_c = codes.get(mixer, (MID, MID)) if codes else (MID, MID)
        values = " ".join(f"{key}={value:.9g}" for key, value in sorted(card.items()))
        lines.append(f".model {taps.model_card(slice_index, mixer)} mixer codea={int(code_a)} codec={int(code_c)} {values}")
    return lines


def model_deck(header, netlist, root, cards, order, name, codes=None, extra=()):
    saves = " ".join(BUSES)
    return "\n".join([
        *_circuit(header, netlist, root, f"{name}: the mixer model of slice0, one tone near {order} LO",
                  fixture=(MODEL_FIXTURE,)),
        MODEL_OPTIONS,
        *extra,
        *card_lines(cards, codes),
        f".param frf={TONES[order]:.6g}",
        f".save {saves}",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        MODEL_RUN,
        f"wrdata {name}.txt {saves}",
        ".endc",
        ".end",
    ]) + "\n"


def bus_phasors(path):
    """{mixer: IF phasor at the IF} and the RF input amplitude of one tone run, model or transistors."""
    found = {mixer: post._if(path, f"v(if{mixer}p)", f"v(if{mixer}n)") for mixer in MIXERS}
    return found, post._input(path)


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
    model's responses before the fit. The second pass takes out what the first left by the model's curvature."""
    first = None
    for _ in range(passes):
        cards, before = _fit_residuals_once(runner, cards, targets, codes, corrections)
        first = first or before
    return cards, first


def _fit_residuals_once(runner, cards, targets, codes, corrections):
    orders = sorted(targets)
    base = [(cards, order, codes) for order in [1, *orders]]
    perturbed = []
    for name in corrections:
        changed = _changed(cards, {mixer: CORRECTIONS[name](card) for mixer, card in cards.items()})
        perturbed += [(changed, order, codes) for order in orders]
    found = runner.phasors(base + perturbed)
    fundamental = found[0]
    before = {order: relative(found[1 + index], fundamental) for index, order in enumerate(orders)}
    fitted = {}
    for mixer in MIXERS:
        columns = []
        for index, name in enumerate(corrections):
            moved = [relative(found[1 + len(orders) + index * len(orders) + k], fundamental)[mixer] - before[order][mixer]
                     for k, order in enumerate(orders)]
            columns.append([part for value in moved for part in (value.real, value.imag)])
        miss = [targets[order][mixer] - before[order][mixer] for order in orders]
        solution, *_ = np.linalg.lstsq(np.array(columns).T, [part for value in miss for part in (value.real, value.imag)],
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
    return _changed(cards, fitted), before


def _environment_float(name):
    import os
    try:
        return float(os.environ[name])
    except (KeyError, ValueError):
        raise MeasureError(f"{name} is not set to a number; run it as a signoff command bench") from None


def characterise(folder, header, netlist, root, sets, tone_bases=True):
    """Transistor runs of one corner and sample: per set of conditions the DAC bits, weights, compression
    and load, and one mid-code tone at the corner's own conditions for the switch-base crossings.

    sets maps a name to its header; the first set is the corner's own."""
    view_name = view(root)
    nodes, _ = base_nodes(view_name)
    bases = [node for pair in nodes.values() for node in pair]
    decks = {"tone1": tone_deck(header, netlist, root, 1, "tone1", bases=bases if tone_bases else (), bits=True)}
    for name, set_header in sets.items():
        decks[f"char_{name}"] = characterisation_deck(set_header, netlist, root, f"char_{name}")
        decks[f"load_{name}"] = load_deck(set_header, f"load_{name}")
        decks[f"term_{name}"] = termination_deck(set_header, netlist, root, f"term_{name}")
    logs = run_decks(decks, folder)
    own = f"char_{next(iter(sets))}"
    post.forced_currents(logs[own], "vw", WEIGHT_SOURCES, post.FORCED_MIN_CURRENT)
    post._say("draw_spread_pct", 100 * same_draws({name: logs[name] for name in ("tone1", own)}))
    delays = switch_delays(folder / "tone1.txt", view_name)
    shifts = relative_shifts(delays)
    cards = {}
    for name in sets:
        characterised = read_characterisation(logs[f"char_{name}"], folder / f"char_{name}_sweep.txt", f"char_{name}.log")
        post._say(f"dac_model_miss_{name}_lsb", characterised[MIXERS[0]]["dac_miss_lsb"])
        impedance = load_impedance(logs[f"load_{name}"], f"load_{name}.log")
        rf = frequency_response(logs[f"char_{name}"], logs[f"term_{name}"], f"char_{name}.log", folder / "tone1.txt",
                                folder / f"term_{name}_lo.txt", delays)
        cards[name] = parameters(characterised, shifts, impedance, rf)
    return cards, logs


def model_gain(folder, header, netlist, root):
    """Conversion gain of the model against the transistors, each mixer of slice0 at mid-code."""
    temp, vdd = _environment_float("SIGNOFF_TEMP"), _environment_float("SIGNOFF_VDD")
    sets = {"corner": Path(header)}
    if (temp, vdd) != (SEARCH_TEMP, SEARCH_VDD):
        sets["search"] = at_conditions(header, folder, SEARCH_TEMP, SEARCH_VDD, "header_search")
    cards, _ = characterise(folder, header, netlist, root, sets)

    runner = Runner(folder, header, netlist, root, "gain")
    transistor, amplitude = bus_phasors(folder / "tone1.txt")
    cards = {name: fit_delay(runner, set_cards, transistor) for name, set_cards in cards.items()}
    start = runner.count
    runner.phasors([(set_cards, 1, None) for set_cards in cards.values()])
    errors = {}
    for index, name in enumerate(cards, start=1):
        model, model_amplitude = bus_phasors(folder / f"model_gain_{start + index:03d}.txt")
        for mixer in MIXERS:
            gain = measure.db20(abs(transistor[mixer]) / amplitude)
            predicted = measure.db20(abs(model[mixer]) / model_amplitude)
            errors[name, mixer] = predicted - gain
            post._say(f"mixer{mixer}_{name}_set_cg_db", predicted)
            if name == "corner":
                post._say(f"mixer{mixer}_cg_db", gain)
    for mixer, card in cards["corner"].items():
        for key in ("ga", "gb", "gc", "ta", "tb", "tc", "vc"):
            post._say(f"mixer{mixer}_{key}", card[key])
    worst = max(MIXERS, key=lambda mixer: abs(errors["corner", mixer]))
    print(f"model against transistors, corner's own supply and temperature: worst mixer {worst}")
    post._say("cg_error_db", abs(errors["corner", worst]))
    search = "search" if "search" in cards else "corner"
    print(f"the 27 C, 3.3 V set run at the corner's own supply and temperature{'' if search == 'search' else ' (the same set here)'}")
    post._say("cg_error_27c_db", max(abs(errors[search, mixer]) for mixer in MIXERS))


def code_map(folder, header, netlist, root):
    """The model's code map alone, a short bench: every DAC of slice0 at the check codes against the sum of
    its full-code bits, as the model bench checks it before it fits anything."""
    log = run_decks({"codemap": code_map_deck(header, netlist, root, "codemap")}, folder)["codemap"]
    post._say("dac_model_miss_lsb", check_dac(log, bit_currents(log, "codemap.log"), "codemap.log"))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        return command_bench("model", model_gain)
    if argv == ["codemap"]:
        return command_bench("model codemap", code_map)
    print("usage: python3 -m beammixer.model [codemap]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
