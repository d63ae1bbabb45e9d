import math
import re
import threading
from pathlib import Path

import numpy as np
from scipy import interpolate

MIN_POINTS = 10


class MeasureError(ValueError):
    pass


# the last few files read, since each bus of a run is measured from the same file; benches read from
# several threads
_READ = {}
_READ_KEEP = 4
_READ_LOCK = threading.Lock()


def read_wrdata(path, names=None):
    path = Path(path)
    try:
        stat = path.stat()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from error
    key = (str(path.resolve()), stat.st_mtime_ns, stat.st_size, None if names is None else tuple(names))
    with _READ_LOCK:
        found = _READ.get(key)
    if found is None:
        found = _read_wrdata(path, names)
        for array in (found[0], *found[1].values()):
            array.setflags(write=False)
        with _READ_LOCK:
            while len(_READ) >= _READ_KEEP:
                _READ.pop(next(iter(_READ)))
            _READ[key] = found
    time, vectors = found
    return time, dict(vectors)


def _read_wrdata(path, names):
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from error
    rows = [(number, line.split()) for number, line in enumerate(lines, start=1) if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: empty file")

    # with wr_vecnames the first line holds the names
    header = None
    if not _numeric(rows[0][1]):
        header = rows[0][1]
        rows = rows[1:]
    if not rows:
        raise MeasureError(f"{path}: no data")
    width = len(rows[0][1])
    if width % 2:
        raise MeasureError(f"{path} line {rows[0][0]}: {width} columns, expected x y pairs")
    data = _fast_rows(rows, width)
    for index, (number, fields) in enumerate(rows if data is None else ()):
        if len(fields) != width:
            raise MeasureError(f"{path} line {number}: {len(fields)} columns, expected {width}")
        if not _numeric(fields):
            raise MeasureError(f"{path} line {number}: not numeric: {' '.join(fields)[:60]}")
        if index == 0:
            data = np.empty((len(rows), width))
        data[index] = [float(field) for field in fields]
        if not np.all(np.isfinite(data[index])):
            raise MeasureError(f"{path} line {number}: NaN or infinite value")
    if len(rows) < MIN_POINTS:
        raise MeasureError(f"{path}: {len(rows)} points, expected at least {MIN_POINTS}")

    # vector names to pair indices
    if header is not None:
        if len(header) != width:
            raise MeasureError(f"{path} line 1: {len(header)} names for {width} columns")
        found = {}
        for pair in range(width // 2):
            found.setdefault(header[2 * pair + 1], pair)
        names = list(found) if names is None else list(names)
        missing = [name for name in names if name not in found]
        if missing:
            raise MeasureError(f"{path}: no vector {', '.join(missing)} (has {', '.join(found)})")
        pairs = [found[name] for name in names]
    else:
        if names is None or len(names) != width // 2:
            raise MeasureError(f"{path}: {width // 2} vectors without a header, "
                               f"names given: {None if names is None else len(names)}")
        names = list(names)
        pairs = range(len(names))

    time = data[:, 0]
    steps = np.diff(time)
    back = np.nonzero(steps < 0)[0]
    if back.size:
        raise MeasureError(f"{path} line {rows[back[0] + 1][0]}: time does not increase")
    # a step shorter than the printed time's resolution (10 digits, an attosecond near 16 ns) prints the
    # time of the row before; such a row adds no time and is dropped, the earlier one kept
    repeated = np.nonzero(steps == 0)[0] + 1
    if repeated.size:
        data = np.delete(data, repeated, axis=0)
        time = data[:, 0]
    vectors = {}
    for name, pair in zip(names, pairs):
        if not np.allclose(data[:, 2 * pair], time, rtol=1e-9, atol=0):
            raise MeasureError(f"{path}: vector {name} has a different scale from the first")
        vectors[name] = data[:, 2 * pair + 1]
    return time, vectors


def _fast_rows(rows, width):
    """All rows as one array when every row has the width and finite numbers, else None, and the row by row
    reading finds the line at fault."""
    if any(len(fields) != width for _, fields in rows):
        return None
    try:
        data = np.array([field for _, fields in rows for field in fields], dtype=float).reshape(len(rows), width)
    except ValueError:
        return None
    return data if np.all(np.isfinite(data)) else None


def _numeric(fields):
    try:
        [float(field) for field in fields]
    except ValueError:
        return False
    return True


# knots closer than this share of the mean sample spacing are dropped before the spline
KNOT_FLOOR = 0.02


def _spaced(t, v, floor=KNOT_FLOOR):
    """Samples with every knot at least floor times the mean spacing after the one kept before it.

    A simulator can take steps of a few attoseconds at a sharp edge, near the 10-digit resolution of its
    printed time, and a cubic spline through such knots rings by far more than the harmonic being measured."""
    least = floor * (t[-1] - t[0]) / (len(t) - 1)
    if np.min(np.diff(t)) >= least:
        return t, v
    keep = [0]
    for index in range(1, len(t)):
        if t[index] - t[keep[-1]] >= least:
            keep.append(index)
    if keep[-1] != len(t) - 1:
        keep[-1] = len(t) - 1
    return t[keep], v[keep]


def fourier_component(t, v, freq, start, periods=1):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasureError("time and value must be one-dimensional arrays of equal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("NaN or infinite sample")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    if not (freq > 0 and periods > 0):
        raise MeasureError(f"bad frequency {freq} or period count {periods}")
    span = periods / freq
    stop = start + span
    slack = 1e-9 * span
    if start < t[0] - slack or stop > t[-1] + slack:
        raise MeasureError(f"window {start:.6g} s to {stop:.6g} s lies outside the data "
                           f"({t[0]:.6g} s to {t[-1]:.6g} s)")

    # A cubic spline is integrated exactly rather than straight lines, because straight lines lose
    # about 1e-4 at 150 points per period. Value, slope and curvature are continuous at the knots,
    # so only the third-derivative term is summed step by step.
    t, v = _spaced(t, v)
    spline = interpolate.CubicSpline(t, v)
    omega = 2 * np.pi * freq
    scale = 1 / (-1j * omega)

    def antiderivative(x):
        return np.exp(-1j * omega * x) * (spline(x) * scale - spline(x, 1) * scale**2 + spline(x, 2) * scale**3)

    grid = np.concatenate(([start], t[(t > start) & (t < stop)], [stop]))
    jerk = spline((grid[:-1] + grid[1:]) / 2, 3)
    steps = np.diff(np.exp(-1j * omega * grid))
    integral = antiderivative(stop) - antiderivative(start) - np.sum(jerk * steps) * scale**4
    return complex(2 * integral / span)


def _positive(value, what):
    array = np.abs(value) if np.iscomplexobj(value) else np.asarray(value, dtype=float)
    if array.size == 0 or not np.all(array > 0) or not np.all(np.isfinite(array)):
        raise MeasureError(f"{what} needs positive finite values, got {value!r}")
    return array


def _result(array):
    return float(array) if np.ndim(array) == 0 else array


def db20(value):
    return _result(20 * np.log10(_positive(value, "db20")))


def db10(value):
    return _result(10 * np.log10(_positive(value, "db10")))


def dbm_from_volts(v_peak, r=50):
    _positive(r, "load resistance")
    return db10(_positive(v_peak, "source amplitude") ** 2 / (8 * r) / 1e-3)


def volts_from_dbm(dbm, r=50):
    _positive(r, "load resistance")
    dbm = np.asarray(dbm, dtype=float)
    if not np.all(np.isfinite(dbm)):
        raise MeasureError(f"power must be finite, got {dbm!r}")
    return _result(np.sqrt(8 * r * 1e-3 * 10 ** (dbm / 10)))


def p1db(levels_dbm, gains_db):
    levels = np.asarray(levels_dbm, dtype=float)
    gains = np.asarray(gains_db, dtype=float)
    if levels.ndim != 1 or levels.shape != gains.shape:
        raise MeasureError("levels and gains must be sequences of equal length")
    if len(levels) < 3:
        raise MeasureError(f"{len(levels)} levels, expected at least 3")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(gains))):
        raise MeasureError("NaN or infinite level or gain")
    order = np.argsort(levels)
    levels, gains = levels[order], gains[order]
    if np.any(np.diff(levels) == 0):
        raise MeasureError("repeated input level")

    target = gains[0] - 1
    compressed = np.nonzero(gains <= target)[0]
    if not compressed.size:
        raise MeasureError(f"1 dB compression point lies above the range {levels[0]:g} to {levels[-1]:g} dBm "
                           f"(gain falls at most {gains[0] - gains.min():.2f} dB)")
    upper = compressed[0]
    lower = upper - 1
    fraction = (target - gains[lower]) / (gains[upper] - gains[lower])
    return float(levels[lower] + fraction * (levels[upper] - levels[lower]))


def worst(named_values, kind="min"):
    if kind not in ("min", "max"):
        raise MeasureError(f"kind must be 'min' or 'max', got {kind!r}")
    if not named_values:
        raise MeasureError("no values")
    values = {name: float(value) for name, value in named_values.items()}
    undefined = [name for name, value in values.items() if math.isnan(value)]
    if undefined:
        raise MeasureError(f"NaN value for {', '.join(undefined)}")
    name = (min if kind == "min" else max)(values, key=values.get)
    return name, values[name]


def nf_db(total_psd, source_psd):
    total = np.asarray(total_psd, dtype=float)
    source = np.asarray(source_psd, dtype=float)
    if total.ndim != 1 or total.size == 0:
        raise MeasureError("no noise states")
    if total.shape != source.shape:
        raise MeasureError(f"{total.size} total and {source.size} source noise states")
    for what, array in (("total", total), ("source", source)):
        if not (np.all(array > 0) and np.all(np.isfinite(array))):
            raise MeasureError(f"{what} noise must be positive and finite, got {array}")
    below = np.nonzero(total < source)[0]
    if below.size:
        state = below[0]
        raise MeasureError(f"state {state}: total noise {total[state]:.3e} is below "
                           f"source noise {source[state]:.3e} V^2/Hz")
    return float(10 * np.log10(total.mean() / source.mean()))


def dac_codes(text, count=32):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] != ["dac_code"]:
            continue
        try:
            code = int(fields[1])
            values = tuple(float(field) for field in fields[2:])
        except (IndexError, ValueError):
            raise MeasureError(f"garbled DAC line: {line.strip()}") from None
        if len(values) != 2 or not all(math.isfinite(value) for value in values):
            raise MeasureError(f"expected a weight and a sink current: {line.strip()}")
        if code in found:
            raise MeasureError(f"code {code} printed twice")
        found[code] = values
    missing = [code for code in range(count) if code not in found]
    if missing:
        raise MeasureError(f"no DAC line for code {', '.join(map(str, missing))}")
    extra = sorted(set(found) - set(range(count)))
    if extra:
        raise MeasureError(f"code {extra[0]} lies outside 0 to {count - 1}")
    weights, sinks = zip(*(found[code] for code in range(count)))
    return np.array(weights), np.array(sinks)


# steps in units of the mean step from the first code to the last
def dac_steps(values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 3 or not np.all(np.isfinite(values)):
        raise MeasureError("a DAC needs at least three finite values")
    lsb = (values[-1] - values[0]) / (len(values) - 1)
    if lsb <= 0:
        raise MeasureError(f"the last code lies {values[-1] - values[0]:.3g} from the first, not above it")
    steps = np.diff(values) / lsb
    return float(steps.min()), float(steps.max()), bool(np.all(steps > 0))


def hbt_terminals(listing):
    found = {}
    for line in listing.splitlines():
        match = re.match(r"\s*\d+\s*:\s*(q\.\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s", line, re.I)
        if match:
            name = match[1].lower()
            instance = name[2:].rsplit(".", 1)[0]
            found[instance] = tuple(node.lower() for node in match.group(2, 3, 4))
    if not found:
        raise MeasureError("the expanded netlist lists no bipolar transistor")
    return found


# Middlebrook's double injection at one break point: each run gives the return-side voltage, the
# forward-side voltage and the current into the forward side
def loop_gain(voltage_run, current_run):
    v_return, v_forward, _ = (np.asarray(part, dtype=complex) for part in voltage_run)
    node, _, i_forward = (np.asarray(part, dtype=complex) for part in current_run)
    if np.any(v_forward == 0) or np.any(i_forward == 0) or np.any(1 - i_forward == 0):
        raise MeasureError("an injection left the break point without signal")
    voltage_ratio = -v_return / v_forward
    current_ratio = (1 - i_forward) / i_forward
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(freqs, gain):
    freqs = np.asarray(freqs, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freqs.ndim != 1 or freqs.shape != gain.shape or len(freqs) < 3:
        raise MeasureError("frequencies and loop gain must be sequences of equal length")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(gain))) or np.any(np.diff(freqs) <= 0):
        raise MeasureError("loop gain has NaN values or frequencies that do not increase")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain {magnitude[0]:.3g} at {freqs[0]:.3g} Hz is not above 1")
    crossings = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if not crossings.size:
        raise MeasureError(f"loop gain stays above 1 up to {freqs[-1]:.3g} Hz")
    index = crossings[0]
    phase = np.degrees(np.unwrap(np.angle(gain)))
    fraction = np.log(magnitude[index]) / (np.log(magnitude[index]) - np.log(magnitude[index + 1]))
    crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
    crossing = np.exp(np.log(freqs[index]) + fraction * (np.log(freqs[index + 1]) - np.log(freqs[index])))
    return float(180 + crossing_phase), float(crossing)


def settle_time(t, v, t_step, tolerance=0.02, average=0.0):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or len(t) < MIN_POINTS or not np.all(np.isfinite(v)):
        raise MeasureError("a step response needs finite samples")

    # a running mean over one period removes a known ripple, such as the LO's
    if average > 0:
        grid = np.arange(t[0], t[-1], average / 50)
        v = np.convolve(np.interp(grid, t, v), np.ones(50) / 50, "valid")
        t = grid[49:]

    before = v[t < t_step]
    tail = v[t >= t[-1] - 0.1 * (t[-1] - t_step)]
    if not before.size or t[-1] <= t_step:
        raise MeasureError(f"the record does not span the step at {t_step:.3g} s")
    final = tail.mean()
    step = final - before[-1]
    if abs(step) < 1e-9 or np.ptp(tail) > tolerance * abs(step):
        raise MeasureError("the response has not settled by the end of the record")
    outside = np.nonzero((t > t_step) & (np.abs(v - final) > tolerance * abs(step)))[0]
    return float(t[outside[-1]] - t_step) if outside.size else 0.0
