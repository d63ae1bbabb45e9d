import math
import re
from pathlib import Path

import numpy as np
import pytest

from beammixer import patterns
from beammixer.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]


def _ideal(errors=None):
    """Responses [beam, antenna] of four equal elements whose taps steer each bus to its beam's direction."""
    responses = np.array([[np.exp(1j * np.pi * k * patterns.DIRECTIONS[beam]) for k in patterns.ANTENNAS]
                          for beam in patterns.BEAMS])
    for (beam, k), factor in (errors or {}).items():
        responses[beam - 1, k] *= factor
    return responses


def test_sum_of_steered_elements_peaks_on_its_own_bus():
    for beam, u in patterns.DIRECTIONS.items():
        found = np.abs(patterns.pattern(_ideal(), u)[:, 0])
        assert found[beam - 1] == pytest.approx(4.0)
        assert np.delete(found, beam - 1) == pytest.approx(np.zeros(3), abs=1e-12)


def test_sum_of_a_known_pattern():
    # 4 equal elements: |sin(2 pi x) / sin(pi x / 2)| with x the distance from the beam in u
    responses = _ideal()
    u = np.array([-0.6, 0.1, 0.9])
    expected = np.abs(np.sin(2 * np.pi * (u + 0.75)) / np.sin(np.pi * (u + 0.75) / 2))
    assert np.abs(patterns.pattern(responses, u)[0]) == pytest.approx(expected)


def _phase_degrees(text, k, u):
    found = re.search(rf"^vant{k} .*sin\(.*\{{(-{k}\*180\*u)\}}\)\s*$", text, re.M)
    assert found, f"antenna {k}"
    return eval(found[1], {"u": u})


def test_steering_sign_follows_both_fixtures():
    for name in ("array_fixture.spice", "model_array_fixture.spice"):
        text = (ROOT / "benches/fixtures" / name).read_text()
        for k in patterns.ANTENNAS:
            phase = math.radians(_phase_degrees(text, k, -0.75))
            assert patterns.steering(-0.75)[k, 0] == pytest.approx(np.exp(1j * phase))


def test_superposition_of_the_sum_itself_and_of_a_scaled_run():
    responses = _ideal({(1, 2): 1.01})
    summed = patterns.pattern(responses, -0.25)[:, 0]
    assert np.all(patterns.superposition(responses, summed, -0.25) < -200)

    # bus 2 is lit from u = -0.25
    moved = summed * np.array([1, 1.01, 1, 1])
    errors = patterns.superposition(responses, moved, -0.25)
    assert errors[1] == pytest.approx(20 * math.log10(0.01 / 1.01))
    assert patterns.check_superposition(errors, "test") == pytest.approx(20 * math.log10(1 + 0.01 / 1.01))
    moved[1] *= 1.01
    with pytest.raises(MeasureError):
        patterns.check_superposition(patterns.superposition(responses, moved, -0.25), "test")

    # a null bus off by 2 % of the lit one fails as well
    moved = summed + np.array([0, 0, 0.02 * abs(summed[1]), 0])
    errors = patterns.superposition(responses, moved, -0.25)
    assert int(np.argmax(errors)) == 2
    with pytest.raises(MeasureError):
        patterns.check_superposition(errors, "test")


def test_superposition_catches_a_flipped_sign():
    responses = _ideal({(1, 1): 1.05, (2, 3): 0.97})
    flipped = patterns.pattern(responses, 0.75)[:, 0]
    with pytest.raises(MeasureError):
        patterns.check_superposition(patterns.superposition(responses, flipped, -0.75), "flipped")


def test_superposition_fails_on_garbled_runs():
    with pytest.raises(MeasureError):
        patterns.superposition(_ideal(), [1, 2, 3], -0.75)
    with pytest.raises(MeasureError):
        patterns.superposition(_ideal(), [1, np.nan, 3, 4], -0.75)
    with pytest.raises(MeasureError):
        patterns.superposition(_ideal(), [0, 0, 0, 0], -0.75)
    with pytest.raises(MeasureError):
        patterns.pattern(np.ones((3, 4)), 0.0)


def test_worst_null_takes_the_largest_response_in_either_order():
    for others in ({-0.25: 0.01, 0.25: 0.001, 0.75: 0.0001}, {0.75: 0.0001, 0.25: 0.001, -0.25: 0.01}):
        direction, depth = patterns.worst_null(1.0, others)
        assert direction == -0.25
        assert depth == pytest.approx(40.0)
    direction, depth = patterns.worst_null(2.0, {0.25: 0.002, -0.25: 0.02})
    assert (direction, depth) == (-0.25, pytest.approx(40.0))
    with pytest.raises(MeasureError):
        patterns.worst_null(1.0, {})
    with pytest.raises(MeasureError):
        patterns.worst_null(1.0, {0.25: 0.0})


def test_nulls_of_one_heavy_element():
    # one element 10 % heavy leaves 0.1 of one element at every other beam's direction
    found = patterns.nulls(_ideal({(3, 0): 1.1}))
    where, top, direction, depth = found[3]
    assert where == pytest.approx(0.25, abs=1e-3)
    assert top == pytest.approx(4.1, rel=1e-4)
    assert depth == pytest.approx(20 * math.log10(4.1 / 0.1), abs=0.01)
    assert found[1][0] == pytest.approx(-0.75, abs=1e-3)


def test_crossing_interpolates_in_db():
    assert patterns.crossing([-40, -38, -36], [0.1, 0.5, 1.5]) == pytest.approx(-37.0)
    assert patterns.crossing([-40, -38, -36, -34], [0.1, 0.2, 1.0, 3.0]) == pytest.approx(-36.0)
    assert patterns.crossing([-40, -38], [0.1, 0.9]) is None


def test_crossing_fails_on_garbled_input():
    for levels, drops in (([-40, -38], [0.1]), ([-40, -40], [0.1, 2.0]), ([-40, -38], [0.1, np.nan]),
                          ([-40, -38], [1.2, 2.0]), ([], [])):
        with pytest.raises(MeasureError):
            patterns.crossing(levels, drops)


def test_drop():
    assert patterns.drop_db(1.0, 10 ** (-1 / 20)) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        patterns.drop_db(1.0, 0.0)


def test_interferer_source_is_a_50_ohm_norton_equivalent():
    line = patterns.interferer_source(0.0)
    current = float(re.search(r"sin\(0 (\S+) ", line)[1])
    assert current * 50 == pytest.approx(math.sqrt(8 * 50 * 1e-3), rel=1e-5)
    assert line.startswith("iint rfn rfp ")
    assert "2.44e+09" in line


def test_pattern_round_trip(tmp_path):
    path = tmp_path / "pattern.csv"
    patterns.write_pattern(path, _ideal({(2, 1): 0.9}) * 0.01, "test run")
    angles, u, values, title = patterns.read_pattern(path)
    assert title == "test run"
    assert len(angles) == 181 and angles[0] == -90 and angles[-1] == 90
    assert u[0] == pytest.approx(-1) and u[-1] == pytest.approx(1)
    assert values.shape == (4, 181)
    assert values[0, 0] == pytest.approx(1e3 * abs(patterns.pattern(_ideal({(2, 1): 0.9}) * 0.01, -1.0)[0, 0]), rel=1e-5)


def test_read_pattern_fails_on_missing_or_garbled_files(tmp_path):
    with pytest.raises(MeasureError):
        patterns.read_pattern(tmp_path / "none.csv")
    path = tmp_path / "pattern.csv"
    patterns.write_pattern(path, _ideal(), "test run")
    lines = path.read_text().splitlines()
    for broken in (lines[1:], [lines[0], "angle,u,a,b,c,d", *lines[2:]], [*lines[:5], "1,2,x,4,5,6", *lines[6:]],
                   [*lines[:5], "1,2,3", *lines[6:]]):
        path.write_text("\n".join(broken) + "\n")
        with pytest.raises(MeasureError):
            patterns.read_pattern(path)


def test_buses_fail_on_a_missing_run(tmp_path):
    with pytest.raises(MeasureError):
        patterns.buses(tmp_path / "antenna0.txt")
