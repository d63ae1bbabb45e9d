import cmath
import math
from pathlib import Path

import pytest

from beammixer import trim
from beammixer.measure import MeasureError

SQRT2 = math.sqrt(2)


def mixer(phi, code_a, code_c, offset_a, offset_c, step=0.0025):
    # subcells at phi - 45, phi and phi + 45 degrees; A and C reach 1/sqrt(2) of B at their null codes
    weight_a = 1 + offset_a + step * (code_a - trim.CODE)
    weight_c = 1 + offset_c + step * (code_c - trim.CODE)
    phases = (phi - math.pi / 4, phi, phi + math.pi / 4)
    weights = (weight_a, SQRT2, weight_c)
    wanted = sum(w * cmath.exp(1j * p) for w, p in zip(weights, phases))
    third = sum(w * cmath.exp(3j * p) for w, p in zip(weights, phases)) / 3
    return wanted, third


def gains(offset_a, offset_c, step=0.0025):
    return {("a", 0): 1 + offset_a, ("a", 1): 1 + offset_a + step, ("b", 0): SQRT2,
            ("c", 0): 1 + offset_c, ("c", 1): 1 + offset_c + step}


@pytest.mark.parametrize("phi", [0.3, 2.0, -1.2])
@pytest.mark.parametrize("offsets", [(0.01, -0.02), (-0.02, 0.01), (0.0, 0.03)])
def test_null_codes_known_answer(phi, offsets):
    offset_a, offset_c = offsets
    wanted, third = mixer(phi, trim.CODE, trim.CODE, offset_a, offset_c)
    code_a, code_c = trim.null_codes(wanted, third, gains(offset_a, offset_c))
    assert code_a == pytest.approx(trim.CODE - offset_a / 0.0025, abs=0.1)
    assert code_c == pytest.approx(trim.CODE - offset_c / 0.0025, abs=0.1)


def test_null_codes_null_the_model():
    wanted, third = mixer(0.7, trim.CODE, trim.CODE, 0.012, -0.007)
    code_a, code_c = trim.null_codes(wanted, third, gains(0.012, -0.007))
    _, residual = mixer(0.7, code_a, code_c, 0.012, -0.007)
    assert abs(residual) < 0.02 * abs(third)


def test_null_codes_need_a_wanted_output():
    with pytest.raises(MeasureError, match="no wanted"):
        trim.null_codes(0j, 1e-3, gains(0, 0))


def test_null_codes_with_a_correction():
    # the model's steps are 2.7 times the weights' and turned by 73 degrees, as the switching time adds
    correction = 2.7 * cmath.exp(1j * math.radians(73))
    offset_a, offset_c = 0.01, -0.02
    wanted, third = mixer(0.4, trim.CODE, trim.CODE, offset_a, offset_c)
    shifted = correction * third
    code_a, code_c = trim.null_codes(wanted, shifted, gains(offset_a, offset_c), (correction, correction))
    assert code_a == pytest.approx(trim.CODE - offset_a / 0.0025, abs=0.1)
    assert code_c == pytest.approx(trim.CODE - offset_c / 0.0025, abs=0.1)
    uncorrected = trim.null_codes(wanted, shifted, gains(offset_a, offset_c))
    assert abs(uncorrected[0] - code_a) > 1


def test_corrections_round_trip(tmp_path):
    table = tmp_path / "steps.csv"
    trim.write_corrections(table, {"tt": (2.7 * cmath.exp(1.27j), 2.72 * cmath.exp(1.28j)), "slow_cold": (2.0, 1.9j)})
    a, c = trim.read_corrections(table, "tt")
    assert abs(a) == pytest.approx(2.7, rel=1e-4) and cmath.phase(a) == pytest.approx(1.27, abs=1e-3)
    assert abs(c) == pytest.approx(2.72, rel=1e-4) and cmath.phase(c) == pytest.approx(1.28, abs=1e-3)
    assert trim.read_corrections(table, "slow_cold")[1] == pytest.approx(1.9j, abs=1e-3)
    with pytest.raises(MeasureError, match="no step correction"):
        trim.read_corrections(table, "fast_hot")
    with pytest.raises(MeasureError, match="run make trim-slope"):
        trim.read_corrections(tmp_path / "missing.csv", "tt")
    table.write_text(table.read_text() + "tt,a,2.7\n")
    with pytest.raises(MeasureError, match="expected corner"):
        trim.read_corrections(table, "tt")


def test_collect_from_the_slope_runs(tmp_path):
    for corner, value in (("tt", "2.5,0.5"), ("fast_hot", "1.5,-0.5")):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "steps.csv").write_text(f"a,{value}\nc,{value}\n")
    table = tmp_path / "table.csv"
    trim.collect(table, [tmp_path / "tt", tmp_path / "fast_hot"])
    assert trim.read_corrections(table, "fast_hot")[0] == pytest.approx(1.5 - 0.5j, abs=1e-3)
    (tmp_path / "tt" / "steps.csv").write_text("a,2.5\n")
    with pytest.raises(MeasureError):
        trim.collect(table, [tmp_path / "tt"])


def test_trim_needs_its_bench(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert trim.main([]) == 2
    assert trim.main(["slope"]) == 2
    assert trim.main(["slope", "extra"]) == 2
    assert trim.main(["table", str(Path("/nonexistent/table.csv")), "/nonexistent"]) == 1
    assert "steps.csv" in capsys.readouterr().err
