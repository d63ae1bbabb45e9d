import cmath
import itertools
import math

import pytest

from beammixer import search
from beammixer.measure import MeasureError

MIDDLE = 16

# A's share of H3 lies 135 degrees behind the reference and C's 135 degrees ahead
SLOPE_A = 1e-3 * cmath.exp(1j * (0.4 - 0.75 * math.pi))
SLOPE_C = 1e-3 * cmath.exp(1j * (0.4 + 0.75 * math.pi))


class Model:
    def __init__(self, offsets, slopes=None, curvature=None):
        # offsets: {mixer: (a, c)} real codes that null the linear part
        self.slopes = slopes or {mixer: (SLOPE_A, SLOPE_C) for mixer in offsets}
        self.residual = {mixer: -(self.slopes[mixer][0] * (a - MIDDLE) + self.slopes[mixer][1] * (c - MIDDLE))
                         for mixer, (a, c) in offsets.items()}
        self.curvature = curvature or {}
        self.calls = []

    def h3(self, mixer, a, c):
        slope_a, slope_c = self.slopes[mixer]
        x, y = a - MIDDLE, c - MIDDLE
        return self.residual[mixer] + slope_a * x + slope_c * y + self.curvature.get(mixer, 0) * x * x

    def __call__(self, codes):
        self.calls.append(1)
        return {mixer: self.h3(mixer, a, c) for mixer, (a, c) in codes.items()}

    def many(self, batch):
        self.calls.append(len(batch))
        return [{mixer: self.h3(mixer, a, c) for mixer, (a, c) in codes.items()} for codes in batch]

    def brute(self, mixer):
        return min(itertools.product(range(32), repeat=2), key=lambda codes: abs(self.h3(mixer, *codes)))


def check(model, **settings):
    codes, record = search.search_codes(model, mixers=tuple(model.residual), evaluate_many=model.many, **settings)
    for mixer in model.residual:
        assert codes[mixer] == model.brute(mixer), f"mixer {mixer}"
    assert record.unsettled == ()
    return codes, record


def test_linear_model_gives_the_best_codes():
    slopes = {1: (SLOPE_A, SLOPE_C), 2: (2e-3j, 1.5e-3), 3: (SLOPE_A * cmath.exp(0.5j), SLOPE_C * 1.3),
              4: (1e-3, 1e-3 * cmath.exp(2j))}
    model = Model({1: (12.3, 19.8), 2: (16.2, 15.6), 3: (7.6, 24.4), 4: (20.5, 11.4)}, slopes)
    codes, record = check(model)
    assert model.calls == [3, 4]

    # rounding is the integer optimum only where the slopes are at right angles
    assert [mixer for mixer in codes if codes[mixer] != record.solved[mixer]] == [3, 4]

    # the neighbour grid finds the same codes in more runs
    model.calls.clear()
    grid, _ = check(model, method="grid")
    assert grid == codes and model.calls == [3, 9, 3]


def test_both_outer_dacs_both_ways():
    # mixer 1 needs A up and C down, mixer 2 the reverse
    model = Model({1: (23.3, 6.8), 2: (5.7, 26.2)})
    codes, _ = check(model)
    assert codes[1][0] > MIDDLE > codes[1][1]
    assert codes[2][0] < MIDDLE < codes[2][1]


def test_range_ends_clamp():
    model = Model({1: (38.0, -6.0), 2: (-4.0, 35.0), 3: (31.4, 0.3), 4: (16.0, 60.0)})
    codes, record = check(model)
    assert codes == {1: (31, 0), 2: (0, 31), 3: (31, 0), 4: (16, 31)}
    assert all(0 <= code <= 31 for row in record.evaluations for code in row.codes)


def test_weak_curvature_moves_the_rounded_solution():
    offsets = {1: (22.4, 9.3), 2: (8.8, 9.3), 3: (22.4, 21.2), 4: (8.8, 21.2)}
    model = Model(offsets, curvature={1: 3e-5j, 2: 2e-5j, 3: -3e-5, 4: -2e-5})
    codes, record = check(model)
    moved = [mixer for mixer in offsets if record.solved[mixer] != codes[mixer]]
    assert moved == [1, 2, 3, 4]
    assert max(abs(a - b) for mixer in moved for a, b in zip(record.solved[mixer], codes[mixer])) == 2
    assert {row.stage for row in record.evaluations} == {"mid-code", "step A", "step C", "box", "refit 1"}
    assert model.calls == [3, 4, 1]

    # one round runs the refit's pair but cannot confirm it
    _, short = search.search_codes(model, evaluate_many=model.many, rounds=1)
    assert short.unsettled == (2, 4)

    model.calls.clear()
    grid, record = check(model, method="grid")
    assert grid == codes and model.calls == [3, 9, 5, 7]
    assert {row.stage for row in record.evaluations} == {"mid-code", "step A", "step C", "grid 1", "grid 2", "grid 3"}
    _, short = search.search_codes(model, evaluate_many=model.many, rounds=1, method="grid")
    assert short.unsettled == (1, 2, 3, 4)


def test_evaluate_alone_matches_the_batched_search():
    model = Model({1: (12.3, 19.8), 2: (5.7, 26.2), 3: (22.4, 9.3), 4: (16.3, 15.8)}, curvature={3: 3e-5j})
    batched = search.search_codes(model, evaluate_many=model.many)
    model.calls.clear()
    alone = search.search_codes(model)
    assert set(model.calls) == {1}
    assert alone[0] == batched[0]
    assert [(row.stage, row.mixer, row.codes) for row in alone[1].evaluations] == \
           [(row.stage, row.mixer, row.codes) for row in batched[1].evaluations]


def test_a_step_off_the_range_goes_the_other_way():
    batches = []
    model = Model({1: (29.2, 3.4), 2: (20.3, 19.6)})

    def many(batch):
        batches.append(batch)
        return model.many(batch)

    _, record = search.search_codes(model, mixers=(1, 2), evaluate_many=many, start={1: (30, 2)})
    assert record.evaluations[0].stage == "start"
    middle, step_a, step_c = batches[0]
    assert model.calls[0] == 3
    assert middle == {1: (30, 2), 2: (16, 16)}
    assert step_a == {1: (26, 2), 2: (20, 16)}
    assert step_c == {1: (30, 6), 2: (16, 20)}

    batches.clear()
    search.search_codes(model, mixers=(1, 2), evaluate_many=many, step=16)
    assert batches[0][1] == {1: (0, 16), 2: (0, 16)}
    with pytest.raises(MeasureError, match="both ways"):
        search.search_codes(model, mixers=(1, 2), step=17)


def test_parallel_slopes_cannot_null():
    model = Model({1: (12.2, 19.7), 2: (12.2, 19.7)}, {1: (SLOPE_A, SLOPE_C), 2: (1e-3j, -2e-3j)})
    with pytest.raises(MeasureError, match="mixer 2: the A and C slopes are parallel"):
        search.search_codes(model, mixers=(1, 2))
    model = Model({1: (12.2, 19.7)}, {1: (0j, SLOPE_C)})
    with pytest.raises(MeasureError, match="parallel"):
        search.search_codes(model, mixers=(1,))


@pytest.mark.parametrize("garble, message", [
    (lambda result: {mixer: value for mixer, value in result.items() if mixer != 3}, "no result for mixer 3"),
    (lambda result: {**result, 2: complex("nan")}, "mixer 2's H3 is not finite"),
    (lambda result: {**result, 2: float("inf")}, "not finite"),
    (lambda result: {**result, 4: "1e-3+2e-3j"}, "mixer 4's H3 is not a complex number"),
    (lambda result: {**result, 1: None}, "not a complex number"),
    (lambda result: {**result, 1: True}, "not a complex number"),
    (lambda result: {**result, 1: 0j}, "zero"),
    (lambda result: list(result.values()), "not a result for each mixer"),
])
def test_garbled_model_output_fails(garble, message):
    model = Model({1: (12.3, 19.8), 2: (5.7, 26.2), 3: (22.4, 9.3), 4: (16.3, 15.8)})
    with pytest.raises(MeasureError, match=message):
        search.search_codes(lambda codes: garble(model(codes)))


def test_short_batch_fails():
    model = Model({1: (12.3, 19.8)})
    with pytest.raises(MeasureError, match="2 results for 3 code sets"):
        search.search_codes(model, mixers=(1,), evaluate_many=lambda batch: model.many(batch)[:2])


def test_bad_settings_fail():
    model = Model({1: (12.3, 19.8)})
    with pytest.raises(MeasureError, match="bad search settings"):
        search.search_codes(model, mixers=(1,), rounds=0)
    with pytest.raises(MeasureError, match="unknown search method"):
        search.search_codes(model, mixers=(1,), method="newton")
    with pytest.raises(MeasureError, match="start codes"):
        search.search_codes(model, mixers=(1,), start={1: (32, 16)})


def test_hr_db():
    assert search.hr_db(1e-3) == pytest.approx(60)
    assert search.hr_db(-1e-3j) == pytest.approx(60)
    assert search.hr_db(3 + 4j) == pytest.approx(-20 * math.log10(5))
    for bad in (0, 0j, complex("nan"), float("inf"), "1e-3", None):
        with pytest.raises(MeasureError):
            search.hr_db(bad)


def test_report(capsys):
    model = Model({1: (12.3, 19.8), 2: (5.7, 26.2)})
    codes, record = search.search_codes(model, mixers=(1, 2), evaluate_many=model.many)
    search.report(codes, record)
    out = capsys.readouterr().out
    assert f"mixer1_code_a = {codes[1][0]}" in out
    assert f"mixer2_code_c = {codes[2][1]}" in out
    assert "search_unsettled = 0" in out
    hr3 = float(out.split("mixer1_model_hr3_db = ")[1].split()[0])
    assert hr3 == pytest.approx(search.hr_db(model.h3(1, *codes[1])), abs=1e-3)
