import os
import sys
from pathlib import Path

import numpy as np

from . import measure, nets
from .measure import MeasureError

IF_FREQUENCY = 40e6
LO_FREQUENCY = 2.36e9
SETTLE = 5e-9
# window starts that the settle record also reads, against SETTLE
SHORTER_SETTLE = (3e-9, 4e-9)
P1DB_LEVELS = (-30, -9, -3)
BEAMS = (1, 2, 3, 4)
STEP_TIME = 2e-9
LO_PERIODS = 20

# 50.6 ohm of termination at 300 K behind a 50 ohm source at 290 K
TERMINATION_NF_DB = 3.06
TERMINATION_TOLERANCE_DB = 0.05
TERMINATION_TEMP = 27

# forced switch bases: four slices of four mixers in the noise bench, one mixer in dac_reach
FROZEN_SOURCES = 96
REACH_SOURCES = 6
FORCED_MIN_CURRENT = 1e-9
WEIGHT_TARGET = 2 ** -0.5


def _if(path, positive, negative, freq=IF_FREQUENCY, periods=1):
    time, data = measure.read_wrdata(path)
    try:
        signal = data[positive] - data[negative]
    except KeyError as error:
        raise MeasureError(f"{path}: no vector {error.args[0]}") from None
    return measure.fourier_component(time, signal, freq, SETTLE, periods)


def _input(path, plus="v(rfp)", minus="v(rfn)", freq=2.40e9):
    # whole RF periods fill the IF period
    return abs(_if(path, plus, minus, freq, periods=round(freq / IF_FREQUENCY)))


def mixer_gain_db(path, beam, amplitude=None):
    amplitude = _input(path) if amplitude is None else amplitude
    return measure.db20(abs(_if(path, f"v(if{beam}p)", f"v(if{beam}n)")) / amplitude)


def bias_loop_gain(folder, code):
    runs = []
    for run in ("voltage", "current"):
        path = folder / f"loop{code}_{run}.txt"
        freqs, data = measure.read_wrdata(path)
        try:
            runs.append((data["xre"] + 1j * data["xim"], data["yre"] + 1j * data["yim"], data["ire"] + 1j * data["iim"]))
        except KeyError as error:
            raise MeasureError(f"{path}: no vector {error.args[0]}") from None
    return freqs, measure.loop_gain(*runs)


def _say(name, value):
    print(f"{name} = {value:.6g}")


def array(folder):
    buses = {}
    for run in ("main", "null"):
        for beam in BEAMS:
            buses[run, beam] = abs(_if(folder / f"{run}.txt", f"v(b{beam}p)", f"v(b{beam}n)"))
            _say(f"{run}_beam{beam}_mv", 1e3 * buses[run, beam])
    inputs = [_input(folder / "main.txt", f"v(rf{k}p)", f"v(rf{k}n)") for k in range(4)]
    for k, amplitude in enumerate(inputs):
        _say(f"input{k}_mv", 1e3 * amplitude)
    _say("null_db", measure.db20(buses["main", 1] / buses["null", 1]))
    _say("cg_db", measure.db20(buses["main", 1] / sum(inputs)))


def array_beams(folder):
    # one run: the four buses for a wave from one beam's direction
    path = folder / "direction.txt"
    buses = [abs(_if(path, f"v(b{beam}p)", f"v(b{beam}n)")) for beam in BEAMS]
    for beam, value in zip(BEAMS, buses):
        _say(f"bus{beam}_mv", 1e3 * value)
    _say("bus_max_mv", 1e3 * max(buses))


def beams(root):
    # bus b against direction d for each mismatch sample, from the runs of array_beams
    samples = sorted({int(path.name.rsplit("_", 1)[1]) for path in root.glob("tt_beam_*_sample_*")})
    if not samples:
        raise MeasureError(f"{root}: no array_beams runs (tt_beam_D_sample_S)")
    worst = {}
    for sample in samples:
        buses = np.zeros((len(BEAMS), len(BEAMS)))
        for column, direction in enumerate(BEAMS):
            path = root / f"tt_beam_{float(direction)}_sample_{sample}" / "direction.txt"
            for row, beam in enumerate(BEAMS):
                buses[row, column] = abs(_if(path, f"v(b{beam}p)", f"v(b{beam}n)"))
        crosstalk = {}
        for row, beam in enumerate(BEAMS):
            print(f"sample {sample} bus {beam} (mV): " + " ".join(f"{1e3 * value:9.4f}" for value in buses[row]))
            for column, direction in enumerate(BEAMS):
                if row != column:
                    crosstalk[f"sample{sample}_beam{beam}_at_direction{direction}"] = \
                        measure.db20(buses[row, row] / buses[row, column])
        for name, value in crosstalk.items():
            _say(f"{name}_db", value)
        _say(f"sample{sample}_null_db", crosstalk[f"sample{sample}_beam1_at_direction2"])
        name, value = measure.worst(crosstalk, "min")
        worst[name] = value
    name, value = measure.worst(worst, "min")
    print(f"lowest: {name}")
    _say("crosstalk_db", value)


def p1db(folder):
    levels, gains = [], {beam: [] for beam in BEAMS}
    for index, level in enumerate(P1DB_LEVELS):
        path = folder / f"level{index}.txt"
        amplitude = _input(path)

        # a matched 50 ohm source puts half its open-circuit swing across the termination
        implied = measure.dbm_from_volts(2 * amplitude)
        if abs(implied - level) > 1:
            raise MeasureError(f"{path}: the input swing implies {implied:.1f} dBm, not the {level} dBm listed for this run")
        levels.append(level)
        for beam in BEAMS:
            gains[beam].append(mixer_gain_db(path, beam, amplitude))
    points = {f"mixer{beam}": measure.p1db(levels, gains[beam]) for beam in BEAMS}
    for name, value in points.items():
        _say(f"{name}_p1db_dbm", value)
    name, value = measure.worst(points, "min")
    print(f"lowest: {name}")
    _say("p1db_dbm", value)


def trim(folder):
    wanted, third, fifth = ({beam: abs(_if(folder / f"tone{order}.txt", f"v(if{beam}p)", f"v(if{beam}n)"))
                            for beam in BEAMS} for order in (1, 3, 5))
    hr3 = {f"mixer{beam}": measure.db20(wanted[beam] / third[beam]) for beam in BEAMS}
    hr5 = {f"mixer{beam}": measure.db20(wanted[beam] / fifth[beam]) for beam in BEAMS}
    for beam in BEAMS:
        _say(f"mixer{beam}_hr3_pre_db", hr3[f"mixer{beam}"])
        _say(f"mixer{beam}_hr5_pre_db", hr5[f"mixer{beam}"])
    for figure, values in (("hr3_pre_db", hr3), ("hr5_pre_db", hr5)):
        name, value = measure.worst(values, "min")
        print(f"lowest {figure.split('_')[0]}: {name}")
        _say(figure, value)


def noise(folder, temperature=None):
    text = (folder / "run.log").read_text(errors="replace")
    forcing = forced_currents(text, "vfrozen", FROZEN_SOURCES, FORCED_MIN_CURRENT)
    states, termination = [], None
    for line in text.splitlines():
        fields = line.split()
        try:
            if fields[:1] == ["noise_state"]:
                states.append([float(field) for field in fields[1:]])
            elif fields[:2] == ["term_nf_db", "="]:
                termination = float(fields[2])
        except (ValueError, IndexError):
            raise MeasureError(f"garbled noise line: {line}") from None
    if len(states) != 8 or any(len(state) != 10 for state in states):
        raise MeasureError(f"expected eight noise states of ten numbers, found {len(states)}")
    if termination is None:
        raise MeasureError("no term_nf_db line: the termination check did not run")

    _say("frozen_min_ua", 1e6 * min(abs(current) for current in forcing.values()))

    # the sources' noise temperature, checked where its answer is known
    _say("termination_nf_db", termination)
    if temperature is not None and float(temperature) == TERMINATION_TEMP:
        if abs(termination - TERMINATION_NF_DB) > TERMINATION_TOLERANCE_DB:
            raise MeasureError(f"the termination reads {termination:.3f} dB from its 290 K source, "
                               f"not {TERMINATION_NF_DB} dB: the source noise temperature is wrong")
    else:
        print(f"termination check: known only at {TERMINATION_TEMP} C, not judged at {temperature} C")

    total = [state[1] ** 2 for state in states]
    source = [sum(value ** 2 for value in state[2:]) for state in states]
    print("estimate: .noise with the switches frozen in each of the eight LO states")
    _say("nf_dsb_db", measure.nf_db(total, source))


def bias_loop(folder):
    margins = {}
    for code in (0, 31):
        margin, crossing = measure.phase_margin(*bias_loop_gain(folder, code))
        margins[f"code{code}"] = margin
        _say(f"code{code}_phase_margin_deg", margin)
        _say(f"code{code}_crossing_mhz", crossing / 1e6)
    name, value = measure.worst(margins, "min")
    print(f"lowest: {name}")
    _say("phase_margin_deg", value)
    time, data = measure.read_wrdata(folder / "step.txt")
    if "v(vbt)" not in data:
        raise MeasureError("step.txt: no vector v(vbt)")
    settle = measure.settle_time(time, data["v(vbt)"], STEP_TIME, average=1 / LO_FREQUENCY)
    _say("iref_step_settle_ns", 1e9 * settle)


def time_mean(time, values, start, stop):
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    level = np.interp(grid, time, values)
    return np.sum(np.diff(grid) * (level[1:] + level[:-1])) / 2 / (stop - start)


def period_means(time, values, period=1 / LO_FREQUENCY):
    # time-weighted: without LO breakpoints the steps are uneven, and a plain sample mean of the
    # emitter nets' 2 LO ripple (about 140 mV peak to peak) is off by up to 1 mV
    starts = np.arange(0, time[-1] - period, period)
    return starts, np.array([time_mean(time, values, start, start + period) for start in starts])


def settle(folder):
    # each node's mean over one LO period, against its mean over the last six whole periods
    time, data = measure.read_wrdata(folder / "settle.txt")
    period = 1 / LO_FREQUENCY
    worst = {}
    for name, values in data.items():
        starts, mean = period_means(time, values, period)
        final = time_mean(time, values, time[-1] - 6 * period, time[-1])
        at_window = mean[int(SETTLE / period)]
        worst[name] = abs(at_window - final)
        _say(f"{name}_start_mv", 1e3 * (mean[0] - final))
        _say(f"{name}_at_window_mv", 1e3 * (at_window - final))
        for start in SHORTER_SETTLE:
            _say(f"{name}_at_{1e9 * start:.0f}ns_mv", 1e3 * (mean[int(start / period)] - final))
    name, value = measure.worst(worst, "max")
    print(f"largest at the window's start: {name}")
    _say("window_offset_mv", 1e3 * value)


def core(folder):
    path = folder / "core.txt"

    # a loaded bus carries a quarter of what one mixer swings across its 4 R_L share
    bus = abs(_if(path, "v(ifp)", "v(ifn)")) / 4
    amplitude = _input(path)
    _say("bus_mv", 1e3 * bus)
    _say("input_mv", 1e3 * amplitude)
    _say("cg_db", measure.db20(bus / amplitude))


def core_lo(folder):
    path = folder / "core_lo.txt"
    time, data = measure.read_wrdata(path)
    phases = {}
    for subcell in "abc":
        bases = []
        for side in ("bp", "bn"):
            names = [f"v({nets.core_net('xcore', f'xq{subcell}.b{side[1]}', view)})" for view in nets.VIEWS]
            found = [data[name] for name in names if name in data]
            if not found:
                raise MeasureError(f"{path}: no vector {' or '.join(names)}")
            bases.append(found[0])
        signal = bases[0] - bases[1]
        value = measure.fourier_component(time, signal, LO_FREQUENCY, SETTLE, periods=LO_PERIODS)
        phases[subcell] = np.degrees(np.angle(value))
        _say(f"lo_{subcell}_mv", 1e3 * abs(value))

    # A leads B by 45 degrees and C lags it by 45: report the A-to-C error and B's shift from their mean
    spread = (phases["a"] - phases["c"] + 180) % 360 - 180 - 90
    shift = (phases["b"] - (phases["a"] + phases["c"]) / 2 + 180) % 360 - 180
    _say("lo_ac_deg", spread)
    _say("lo_ac_ps", 1e12 * spread / 360 / LO_FREQUENCY)
    _say("lo_b_shift_deg", shift)
    _say("lo_b_shift_ps", 1e12 * shift / 360 / LO_FREQUENCY)


def forced_currents(text, prefix, count, least):
    # a source on a net that the view does not have drives nothing
    currents = {}
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] and fields[0].startswith(f"i({prefix}") and fields[1:2] == ["="]:
            try:
                currents[fields[0][2:-1]] = float(fields[2])
            except (IndexError, ValueError):
                raise MeasureError(f"garbled forcing line: {line.strip()}") from None
    if len(currents) != count:
        raise MeasureError(f"found {len(currents)} {prefix} source currents, expected {count}")
    idle = sorted(name for name, current in currents.items() if abs(current) < least)
    if idle:
        raise MeasureError(f"{len(idle)} {prefix} sources drive no current, so their nets are not in this view: "
                           f"{', '.join(idle[:4])}")
    return currents


def dac_reach(folder):
    text = (folder / "run.log").read_text(errors="replace")
    forced_currents(text, "vf", REACH_SOURCES, FORCED_MIN_CURRENT)
    weights, sinks = measure.dac_codes(text)
    step_min, step_max, rising = measure.dac_steps(sinks)
    weight_min, weight_max, weight_rising = measure.dac_steps(weights)
    lsb = (sinks[-1] - sinks[0]) / (len(sinks) - 1)
    print("code  weight    sink/uA   step/LSB")
    for code, (weight, sink) in enumerate(zip(weights, sinks)):
        step = f"{(sink - sinks[code - 1]) / lsb:9.4f}" if code else ""
        print(f"{code:4d}  {weight:.6f}  {1e6 * sink:8.3f}  {step}")
    for code in (0, 16, 31):
        _say(f"code{code}_weight", weights[code])
    _say("span_pct", 100 * (weights[-1] - weights[0]) / weights[16])
    _say("reach_below_pct", 100 * (1 - weights[0] / WEIGHT_TARGET))
    _say("reach_above_pct", 100 * (weights[-1] / WEIGHT_TARGET - 1))
    _say("code0_sink_ua", 1e6 * sinks[0])
    _say("lsb_ua", 1e6 * lsb)
    _say("step_min_lsb", step_min)
    _say("step_max_lsb", step_max)
    _say("weight_step_min_lsb", weight_min)
    _say("weight_step_max_lsb", weight_max)
    print(f"monotonic: {'yes' if rising and weight_rising else 'no'}")
    _say("monotonic", int(rising and weight_rising))


BENCHES = {"array": array, "array_beams": array_beams, "beams": beams, "p1db": p1db, "trim": trim, "noise": noise, "bias_loop": bias_loop,
           "dac_reach": dac_reach, "core": core, "core_lo": core_lo, "settle": settle}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in BENCHES:
        print(f"usage: python3 -m beammixer.post {{{'|'.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        if argv[0] == "noise":
            noise(folder, os.environ.get("SIGNOFF_TEMP"))
        else:
            BENCHES[argv[0]](folder)
    except (MeasureError, OSError) as error:
        print(f"post {argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
