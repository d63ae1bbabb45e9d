import numpy as np
import pytest

from beammixer import measure, post
from beammixer.measure import MeasureError


def log_text(weights, sinks, codes=None, forced=6):
    codes = range(len(weights)) if codes is None else codes
    lines = ["Note: Starting dynamic gmin stepping"]
    lines += [f"i(vf{cell}{side}) = {-2.5e-5 if cell != 'c' else -4e-7:.6e}" for cell in "abc" for side in "pn"][:forced]
    lines += [f"dac_code {code} {weight:.6g} {sink:.6g}" for code, weight, sink in zip(codes, weights, sinks)]
    return "\n".join(lines) + "\n"


def binary_sink(bits):
    return np.array([sum(bit for k, bit in enumerate(bits) if code >> k & 1) for code in range(32)])


def test_binary_dac_steps():
    sinks = binary_sink([10e-6, 20e-6, 40e-6, 80e-6, 160e-6])
    assert measure.dac_steps(sinks) == pytest.approx((1.0, 1.0, True))

    # a heavy MSB: the mean step is 350/31 uA, code 15 to 16 is 50 uA and every other step 10 uA
    low, high, rising = measure.dac_steps(binary_sink([10e-6, 20e-6, 40e-6, 80e-6, 200e-6]))
    assert (low, high, rising) == pytest.approx((31 / 35, 50 * 31 / 350, True))

    # a light MSB sinks less at 16 than at 15
    low, high, rising = measure.dac_steps(binary_sink([10e-6, 20e-6, 40e-6, 80e-6, 140e-6]))
    assert low == pytest.approx(-10 / (290 / 31)) and high == pytest.approx(31 / 29) and not rising


def test_steps_in_both_orders():
    rising = [0, 1, 3, 4, 5]
    assert measure.dac_steps(rising) == pytest.approx((0.8, 1.6, True))
    assert measure.dac_steps([5 - value for value in reversed(rising)]) == pytest.approx((0.8, 1.6, True))
    with pytest.raises(MeasureError, match="not above it"):
        measure.dac_steps(list(reversed(rising)))
    with pytest.raises(MeasureError):
        measure.dac_steps([0, 1])


def test_dac_codes():
    weights = np.linspace(0.68, 0.73, 32)
    sinks = binary_sink([11e-6, 22e-6, 44e-6, 88e-6, 176e-6])
    found_weights, found_sinks = measure.dac_codes(log_text(weights, sinks))
    assert np.allclose(found_weights, weights, rtol=1e-5) and np.allclose(found_sinks, sinks, rtol=1e-5)

    shuffled = log_text(weights[::-1], sinks[::-1], reversed(range(32)))
    assert np.allclose(measure.dac_codes(shuffled)[1], sinks, rtol=1e-5)


def test_dac_codes_failures():
    weights, sinks = np.linspace(0.68, 0.73, 32), np.linspace(0, 340e-6, 32)
    good = log_text(weights, sinks)
    with pytest.raises(MeasureError, match="no DAC line for code 7"):
        measure.dac_codes(good.replace("dac_code 7 ", "dac_cod 7 "))
    with pytest.raises(MeasureError, match="garbled"):
        measure.dac_codes(good.replace("dac_code 7 ", "dac_code seven "))
    with pytest.raises(MeasureError, match="a weight and a sink"):
        measure.dac_codes(good + "dac_code 32 0.7\n")
    with pytest.raises(MeasureError, match="printed twice"):
        measure.dac_codes(good + "dac_code 3 0.7 1e-5\n")
    with pytest.raises(MeasureError, match="outside"):
        measure.dac_codes(good + "dac_code 32 0.7 1e-5\n")
    with pytest.raises(MeasureError, match="a weight and a sink"):
        measure.dac_codes(good.replace("dac_code 7 ", "dac_code 7 nan "))
    with pytest.raises(MeasureError, match="no DAC line"):
        measure.dac_codes("")


def test_post_dac_reach(tmp_path, capsys):
    weights = 0.68 + 0.05 * np.sqrt(np.arange(32) / 31)
    sinks = binary_sink([11e-6, 22e-6, 44e-6, 88e-6, 176e-6])
    (tmp_path / "run.log").write_text(log_text(weights, sinks))
    assert post.main(["dac_reach", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "lsb_ua = 11\n" in printed and "monotonic: yes" in printed
    assert f"reach_below_pct = {100 * (1 - 0.68 * np.sqrt(2)):.6g}" in printed

    (tmp_path / "run.log").write_text(log_text(weights, sinks)[:-30])
    assert post.main(["dac_reach", str(tmp_path)]) == 1

    # bases forced through names that the core's view does not have
    (tmp_path / "run.log").write_text(log_text(weights, sinks, forced=5))
    assert post.main(["dac_reach", str(tmp_path)]) == 1
    assert "found 5 vf source currents" in capsys.readouterr().err
    (tmp_path / "run.log").write_text(log_text(weights, sinks).replace("i(vfcn) = -4.000000e-07", "i(vfcn) = 0.000000e+00"))
    assert post.main(["dac_reach", str(tmp_path)]) == 1
    assert "1 vf sources drive no current" in capsys.readouterr().err
