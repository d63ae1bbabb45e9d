import cmath
import math
import numbers
from dataclasses import dataclass, field

import numpy as np

from .measure import MeasureError
from .post import _say

# sine of the angle between the A and C slopes below which they cannot null
PARALLEL = 1e-3
GRID = [(da, dc) for da in (-1, 0, 1) for dc in (-1, 0, 1)]


@dataclass(frozen=True)
class Evaluation:
    run: int
    stage: str
    mixer: int
    codes: tuple
    phasor: complex
    hr3_db: float


@dataclass
class Record:
    evaluations: list = field(default_factory=list)
    solved: dict = field(default_factory=dict)
    unsettled: tuple = ()

    def lines(self):
        rows = [f"run {row.run:3d}  {row.stage:8s}  mixer {row.mixer}  a {row.codes[0]:2d}  c {row.codes[1]:2d}  "
                f"{row.hr3_db:6.2f} dBc" for row in self.evaluations]
        rows += [f"mixer {mixer}: linear solution a {a} c {c}" for mixer, (a, c) in self.solved.items()]
        rows += [f"mixer {mixer}: best still on the grid's edge after the last round" for mixer in self.unsettled]
        return rows


def hr_db(phasor):
    """Rejection in dBc of a harmonic response relative to the fundamental, positive for a small residual."""
    value = _phasor(phasor, "harmonic response")
    if value == 0:
        raise MeasureError("harmonic response is zero, so it has no level in dBc")
    return -20 * math.log10(abs(value))


def _phasor(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Complex):
        raise MeasureError(f"{what} is not a complex number: {value!r}")
    value = complex(value)
    if not cmath.isfinite(value):
        raise MeasureError(f"{what} is not finite: {value!r}")
    return value


class _Search:
    def __init__(self, evaluate, evaluate_many, mixers, low, high):
        self.evaluate = evaluate
        self.evaluate_many = evaluate_many
        self.mixers = tuple(mixers)
        self.low, self.high = low, high
        self.seen = {mixer: {} for mixer in self.mixers}
        self.record = Record()
        self.runs = 0

    def clamp(self, code):
        return min(self.high, max(self.low, code))

    def run(self, batch, stages):
        if self.evaluate_many is not None:
            results = list(self.evaluate_many([dict(codes) for codes in batch]))
            if len(results) != len(batch):
                raise MeasureError(f"the model returned {len(results)} results for {len(batch)} code sets")
        else:
            results = [self.evaluate(dict(codes)) for codes in batch]

        found = []
        for codes, result, stage in zip(batch, results, stages):
            self.runs += 1
            if not isinstance(result, dict):
                raise MeasureError(f"{stage}: the model returned {type(result).__name__}, not a result for each mixer")
            values = {}
            for mixer in self.mixers:
                if mixer not in result:
                    raise MeasureError(f"{stage}: the model returned no result for mixer {mixer}")
                values[mixer] = _phasor(result[mixer], f"{stage}: mixer {mixer}'s H3")
                row = Evaluation(self.runs, stage, mixer, codes[mixer], values[mixer], hr_db(values[mixer]))
                self.record.evaluations.append(row)
                self.seen[mixer].setdefault(codes[mixer], values[mixer])
            found.append(values)
        return found

    def lowest(self, mixer):
        seen = self.seen[mixer]
        return min(seen, key=lambda codes: abs(seen[codes]))

    def best(self, mixer, centre):
        least = self.lowest(mixer)
        return centre if abs(self.seen[mixer][centre]) <= abs(self.seen[mixer][least]) else least


def _step(code, step, low, high, cell):
    for moved in (code + step, code - step):
        if low <= moved <= high:
            return moved
    raise MeasureError(f"a step of {step} on {cell} from code {code} leaves {low} to {high} both ways")


def _solve(middle, slope_a, slope_c, mixer):
    cross = slope_a.real * slope_c.imag - slope_a.imag * slope_c.real
    if abs(slope_a) == 0 or abs(slope_c) == 0 or abs(cross) < PARALLEL * abs(slope_a) * abs(slope_c):
        raise MeasureError(f"mixer {mixer}: the A and C slopes are parallel, so they cannot null H3 "
                           f"(A {slope_a:.3g}, C {slope_c:.3g} a code)")
    matrix = np.array([[slope_a.real, slope_c.real], [slope_a.imag, slope_c.imag]])
    return np.linalg.solve(matrix, [-middle.real, -middle.imag])


def _fit(points, centre):
    """(H3 at centre, slope A, slope C) of the plane through {(a, c): H3} in the least-squares sense."""
    rows = np.array([[1, a - centre[0], c - centre[1]] for a, c in points], dtype=complex)
    values = np.array(list(points.values()))
    solution, *_ = np.linalg.lstsq(rows, values, rcond=None)
    return complex(solution[0]), complex(solution[1]), complex(solution[2])


def _lowest(middle, slope_a, slope_c, centre, low, high, reach=2):
    """The code pair within reach of the plane's real null, or of centre, that the plane puts lowest."""
    try:
        offset_a, offset_c = _solve(middle, slope_a, slope_c, None)
        target = (centre[0] + offset_a, centre[1] + offset_c)
    except MeasureError:
        target = centre
    base = (math.floor(target[0]), math.floor(target[1]))
    pairs = {(min(high, max(low, base[0] + da)), min(high, max(low, base[1] + dc)))
             for da in range(1 - reach, reach + 1) for dc in range(1 - reach, reach + 1)}
    return min(sorted(pairs), key=lambda pair: abs(middle + slope_a * (pair[0] - centre[0]) + slope_c * (pair[1] - centre[1])))


def search_codes(evaluate, mixers=(1, 2, 3, 4), step=4, low=0, high=31, rounds=3, evaluate_many=None, start=None,
                 method="plane"):
    """Outer codes (A, C) of every mixer that minimise |H3|, and the record of every model evaluation.

    evaluate(codes) takes {mixer: (code_a, code_c)} and returns {mixer: complex H3 over the fundamental}.
    evaluate_many(list of codes), where given, returns the results of code sets that can run side by side.
    Both methods start from the plane through mid-code and one step on each outer DAC. method "plane" then
    runs the four code pairs around the plane's null and the pair that the plane puts lowest, refits the
    plane to the runs nearest the best and runs its lowest pair until that pair has run. method "grid" runs
    the eight neighbours of the rounded null and moves to the best until it stays. rounds counts the rounds
    after the first plane, and a mixer still moving after the last is listed in the record as unsettled and
    keeps the best codes found.
    """
    if not mixers:
        raise MeasureError("no mixers to search")
    if not (isinstance(step, int) and step >= 1 and low < high and rounds >= 1):
        raise MeasureError(f"bad search settings: step {step}, codes {low} to {high}, rounds {rounds}")
    if method not in ("plane", "grid"):
        raise MeasureError(f"unknown search method {method!r}")
    search = _Search(evaluate, evaluate_many, mixers, low, high)
    middle = (low + high + 1) // 2
    start = {} if start is None else start
    centre = {}
    for mixer in search.mixers:
        codes = tuple(start.get(mixer, (middle, middle)))
        if len(codes) != 2 or not all(isinstance(code, int) and low <= code <= high for code in codes):
            raise MeasureError(f"mixer {mixer}: start codes {codes} not two integers from {low} to {high}")
        centre[mixer] = codes

    # start and one step on each outer DAC
    stepped_a = {mixer: (_step(a, step, low, high, "A"), c) for mixer, (a, c) in centre.items()}
    stepped_c = {mixer: (a, _step(c, step, low, high, "C")) for mixer, (a, c) in centre.items()}
    first = "mid-code" if all(codes == (middle, middle) for codes in centre.values()) else "start"
    at_centre, at_a, at_c = search.run([centre, stepped_a, stepped_c], [first, "step A", "step C"])

    # linear solution
    boxes = {}
    for mixer in search.mixers:
        a, c = centre[mixer]
        slope_a = (at_a[mixer] - at_centre[mixer]) / (stepped_a[mixer][0] - a)
        slope_c = (at_c[mixer] - at_centre[mixer]) / (stepped_c[mixer][1] - c)
        offset_a, offset_c = _solve(at_centre[mixer], slope_a, slope_c, mixer)
        null_a, null_c = a + offset_a, c + offset_c
        centre[mixer] = (search.clamp(math.floor(null_a + 0.5)), search.clamp(math.floor(null_c + 0.5)))
        search.record.solved[mixer] = centre[mixer]
        box = {(search.clamp(math.floor(null_a) + da), search.clamp(math.floor(null_c) + dc))
               for da in (0, 1) for dc in (0, 1)}
        box.add(_lowest(at_centre[mixer], slope_a, slope_c, (a, c), low, high))
        boxes[mixer] = sorted(box)

    if method == "grid":
        search.record.unsettled = tuple(sorted(_grid_rounds(search, centre, rounds)))
        return centre, search.record
    search.record.unsettled = tuple(sorted(_plane_rounds(search, boxes, rounds)))
    return {mixer: search.lowest(mixer) for mixer in search.mixers}, search.record


def _batch(search, wanted, stage):
    """Runs each mixer's wanted pairs that have not run yet, side by side; a mixer with fewer pairs than the
    longest list takes its lowest pair so far in the other code sets."""
    pending = {mixer: [pair for pair in dict.fromkeys(pairs) if pair not in search.seen[mixer]]
               for mixer, pairs in wanted.items()}
    count = max(map(len, pending.values()), default=0)
    if not count:
        return
    batch = []
    for index in range(count):
        codes = {}
        for mixer in search.mixers:
            pairs = pending.get(mixer, [])
            codes[mixer] = pairs[index] if index < len(pairs) else search.lowest(mixer)
        batch.append(codes)
    search.run(batch, [stage] * count)


def _plane_rounds(search, boxes, rounds):
    _batch(search, boxes, "box")
    moving = set(search.mixers)
    for round_number in range(1, rounds + 1):
        wanted = {}
        for mixer in sorted(moving):
            seen = search.seen[mixer]
            best = search.lowest(mixer)
            near = {pair: value for pair, value in seen.items()
                    if max(abs(pair[0] - best[0]), abs(pair[1] - best[1])) <= 1}
            if len(near) < 3:
                near = seen
            try:
                plane = _fit(near, best)
                lowest = _lowest(*plane, best, search.low, search.high)
            except (MeasureError, np.linalg.LinAlgError):
                lowest = best
            if lowest in seen:
                moving.discard(mixer)
            else:
                wanted[mixer] = [lowest]
        if not wanted:
            break
        _batch(search, wanted, f"refit {round_number}")
    return moving


def _grid_rounds(search, centre, rounds):
    moving = set(search.mixers)
    for round_number in range(1, rounds + 1):
        batch, stages = [], []
        for da, dc in GRID:
            codes = {mixer: (search.clamp(a + da), search.clamp(c + dc)) for mixer, (a, c) in centre.items()}
            if all(codes[mixer] in search.seen[mixer] for mixer in moving):
                continue
            batch.append(codes)
            stages.append(f"grid {round_number}")
        if batch:
            search.run(batch, stages)

        for mixer in sorted(moving):
            best = search.best(mixer, centre[mixer])
            if best == centre[mixer]:
                moving.discard(mixer)
            centre[mixer] = best
        if not moving:
            break
    return moving


def report(codes, record):
    for line in record.lines():
        print(line)
    for mixer, (a, c) in codes.items():
        best = next(row.hr3_db for row in record.evaluations if row.mixer == mixer and row.codes == (a, c))
        _say(f"mixer{mixer}_code_a", a)
        _say(f"mixer{mixer}_code_c", c)
        _say(f"mixer{mixer}_model_hr3_db", best)
    _say("search_runs", max(row.run for row in record.evaluations))
    _say("search_unsettled", len(record.unsettled))
