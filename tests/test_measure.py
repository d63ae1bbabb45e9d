import numpy as np
import pytest

from beammixer import measure
from beammixer.measure import MeasureError

FREQ = 40e6


def irregular_time(count, stop, seed=1):
    generator = np.random.default_rng(seed)
    grid = np.linspace(0, stop, count)
    jitter = generator.uniform(-0.3, 0.3, count) * (grid[1] - grid[0])
    jitter[[0, -1]] = 0
    return grid + jitter


def test_known_tone():
    t = np.linspace(0, 3 / FREQ, 3001)
    v = 0.37 * np.cos(2 * np.pi * FREQ * t + np.radians(-40))
    value = measure.fourier_component(t, v, FREQ, 1 / FREQ)
    assert abs(abs(value) / 0.37 - 1) < 1e-3
    assert abs(np.degrees(np.angle(value)) + 40) < 0.1

    sine = measure.fourier_component(t, np.sin(2 * np.pi * FREQ * t), FREQ, 0.5 / FREQ, periods=2)
    assert abs(sine - (-1j)) < 1e-4


def test_irregular_points():
    t = irregular_time(300, 2 / FREQ)
    v = 0.37 * np.cos(2 * np.pi * FREQ * t + np.radians(-40)) + 0.05 * np.cos(2 * np.pi * 3 * FREQ * t)
    value = measure.fourier_component(t, v, FREQ, 0.3 / FREQ)
    assert abs(value / (0.37 * np.exp(-1j * np.radians(40))) - 1) < 1e-4

    t = np.sort(np.random.default_rng(2).uniform(0, 2 / FREQ, 300))
    v = 0.37 * np.cos(2 * np.pi * FREQ * t + np.radians(-40))
    value = measure.fourier_component(t, v, FREQ, t[0], periods=1.5)
    assert abs(value / (0.37 * np.exp(-1j * np.radians(40))) - 1) < 1e-4



def edge_clustered_time(stop, seed=3):
    """A 2 ps grid with three attosecond steps at every LO edge, times and values printed to 10 digits."""
    generator = np.random.default_rng(seed)
    grid = np.linspace(0, stop, round(stop / 2e-12) + 1)
    edges = np.arange(0.1e-9, stop, 1 / 4.72e9)
    t = np.unique(np.concatenate([grid, (edges[:, None] + 2.6e-18 * np.arange(1, 4)).ravel()]))
    t = np.unique([float(f"{x:.10e}") for x in t])
    return t, generator


def test_attosecond_steps():
    t, generator = edge_clustered_time(30e-9)
    v = 3e-4 * np.cos(2 * np.pi * FREQ * t + 0.5) + 0.03 * np.sin(2 * np.pi * 2.36e9 * t)
    v = np.array([float(f"{x:.10e}") for x in v + generator.normal(0, 1e-9, t.size)])
    value = measure.fourier_component(t, v, FREQ, 5e-9)
    assert abs(value - 3e-4 * np.exp(0.5j)) < 1e-8

def test_window_outside_data():
    t = np.linspace(0, 2 / FREQ, 200)
    v = np.cos(2 * np.pi * FREQ * t)
    with pytest.raises(MeasureError, match="outside the data"):
        measure.fourier_component(t, v, FREQ, 1.5 / FREQ)
    with pytest.raises(MeasureError, match="outside the data"):
        measure.fourier_component(t, v, FREQ, -0.1 / FREQ)


def write_wrdata(path, header=True, count=20):
    t = np.linspace(0, 1e-6, count)
    lines = [" time v(a) time v(b)"] if header else []
    lines += [f" {x:.8e} {np.sin(x * 1e6):.8e} {x:.8e} {2 * x:.8e}" for x in t]
    path.write_text("\n".join(lines) + "\n")
    return t


def test_read_wrdata(tmp_path):
    t = write_wrdata(tmp_path / "named.dat")
    time, vectors = measure.read_wrdata(tmp_path / "named.dat", ["v(b)"])
    assert np.allclose(time, t) and list(vectors) == ["v(b)"]
    assert np.allclose(vectors["v(b)"], 2 * t)

    write_wrdata(tmp_path / "plain.dat", header=False)
    time, vectors = measure.read_wrdata(tmp_path / "plain.dat", ["a", "b"])
    assert np.allclose(vectors["a"], np.sin(t * 1e6))

    with pytest.raises(MeasureError, match="named.dat: no vector v\\(c\\)"):
        measure.read_wrdata(tmp_path / "named.dat", ["v(c)"])
    with pytest.raises(MeasureError, match="plain.dat: 2 vectors"):
        measure.read_wrdata(tmp_path / "plain.dat", ["a"])


def test_read_wrdata_failures(tmp_path):
    with pytest.raises(MeasureError, match="missing.dat: cannot read"):
        measure.read_wrdata(tmp_path / "missing.dat", ["v(a)"])

    (tmp_path / "empty.dat").write_text("")
    with pytest.raises(MeasureError, match="empty.dat: empty file"):
        measure.read_wrdata(tmp_path / "empty.dat", ["v(a)"])

    write_wrdata(tmp_path / "short.dat", count=9)
    with pytest.raises(MeasureError, match="short.dat: 9 points"):
        measure.read_wrdata(tmp_path / "short.dat", ["v(a)"])

    write_wrdata(tmp_path / "good.dat")
    good = (tmp_path / "good.dat").read_text().splitlines()
    edits = {
        "garbled.dat": (5, " 1.0e-7 0.3 1.0e-7 oops"),
        "nan.dat": (5, " 2.1e-7 nan 2.1e-7 0.1"),
        "ragged.dat": (5, " 2.1e-7 0.3 2.1e-7"),
        "backwards.dat": (5, " 1.0e-8 0.3 1.0e-8 0.1"),
    }
    messages = {"garbled.dat": "line 6: not numeric", "nan.dat": "line 6: NaN",
                "ragged.dat": "line 6: 3 columns", "backwards.dat": "line 6: time does not increase"}
    for name, (index, line) in edits.items():
        lines = list(good)
        lines[index] = line
        (tmp_path / name).write_text("\n".join(lines) + "\n")
        with pytest.raises(MeasureError, match=f"{name} {messages[name]}"):
            measure.read_wrdata(tmp_path / name, ["v(a)"])


def test_read_wrdata_drops_a_repeated_time(tmp_path):
    # a step below the printed time's resolution repeats the time of the row before
    write_wrdata(tmp_path / "good.dat")
    lines = (tmp_path / "good.dat").read_text().splitlines()
    repeated = lines[:6] + [lines[5].replace(lines[5].split()[1], "9.75", 1)] + lines[6:]
    (tmp_path / "repeated.dat").write_text("\n".join(repeated) + "\n")
    time, vectors = measure.read_wrdata(tmp_path / "repeated.dat", ["v(a)"])
    good_time, good = measure.read_wrdata(tmp_path / "good.dat", ["v(a)"])
    assert np.array_equal(time, good_time)
    assert np.array_equal(vectors["v(a)"], good["v(a)"])


def test_decibels():
    assert measure.db20(10) == pytest.approx(20)
    assert measure.db10(100) == pytest.approx(20)
    assert measure.db20(-0.5j) == pytest.approx(-6.0206, abs=1e-4)
    for bad in (0, -1, float("nan")):
        with pytest.raises(MeasureError):
            measure.db20(bad)
        with pytest.raises(MeasureError):
            measure.db10(bad)


def test_available_power():
    # 0 dBm available from 50 ohm needs 0.6325 V peak open circuit
    assert measure.dbm_from_volts(np.sqrt(0.4)) == pytest.approx(0, abs=1e-12)
    assert measure.volts_from_dbm(-30) == pytest.approx(0.02, rel=1e-12)
    assert measure.dbm_from_volts(measure.volts_from_dbm(-12.5, r=75), r=75) == pytest.approx(-12.5)
    with pytest.raises(MeasureError):
        measure.dbm_from_volts(0)


def test_p1db():
    # gain 10 dB small signal, 9 dB reached between -10 dBm (9.6) and -5 dBm (8.2)
    expected = -10 + 5 * 0.6 / 1.4
    assert measure.p1db([-30, -10, -5], [10, 9.6, 8.2]) == pytest.approx(expected, abs=1e-12)
    assert measure.p1db([-5, -30, -10, -20], [8.2, 10, 9.6, 9.9]) == pytest.approx(expected, abs=1e-12)
    with pytest.raises(MeasureError, match="above the range"):
        measure.p1db([-30, -20, -10], [10, 9.8, 9.5])
    with pytest.raises(MeasureError, match="at least 3"):
        measure.p1db([-30, -10], [10, 8])
    with pytest.raises(MeasureError, match="NaN"):
        measure.p1db([-30, -10, -5], [10, float("nan"), 8])


def test_worst():
    assert measure.worst({"a": 1.0, "b": 3.0}) == ("a", 1.0)
    assert measure.worst({"b": 3.0, "a": 1.0}) == ("a", 1.0)
    assert measure.worst({"a": 1.0, "b": 3.0}, kind="max") == ("b", 3.0)
    assert measure.worst({"b": 3.0, "a": 1.0}, kind="max") == ("b", 3.0)
    with pytest.raises(MeasureError):
        measure.worst({})
    with pytest.raises(MeasureError, match="NaN value for b"):
        measure.worst({"a": 1.0, "b": float("nan")})


def test_nf_db():
    source = [4e-18] * 3
    assert measure.nf_db([7e-18] * 3, source) == pytest.approx(10 * np.log10(7 / 4))
    assert measure.nf_db([7e-18] * 3, source) == pytest.approx(2.430, abs=1e-3)
    assert measure.nf_db([6e-18, 8e-18], [3e-18, 5e-18]) == pytest.approx(10 * np.log10(14 / 8))
    for total, source in (([], []), ([7e-18], [4e-18, 4e-18]), ([7e-18, 0], [4e-18, 4e-18]),
                          ([7e-18, float("nan")], [4e-18, 4e-18]), ([3e-18], [4e-18])):
        with pytest.raises(MeasureError):
            measure.nf_db(total, source)
