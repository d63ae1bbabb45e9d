import numpy as np

from beammixer import measure, post

NAMES = ["v(ifp)", "v(ifn)", "v(rfp)", "v(rfn)"]


def write_core_run(folder, rf_volts, if_volts):
    t = np.linspace(0, 35e-9, 4001)
    rf = rf_volts / 2 * np.cos(2 * np.pi * 2.4e9 * t)
    intermediate = if_volts / 2 * np.cos(2 * np.pi * 40e6 * t + 0.7) + 1.9
    columns = [intermediate, 3.8 - intermediate, rf + 1.8, 1.8 - rf]
    table = np.column_stack([part for column in columns for part in (t, column)])
    header = " ".join(f"time {name}" for name in NAMES)
    np.savetxt(folder / "core.txt", table, fmt="%.9e", header=header, comments="")


def figures(text):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in text.splitlines()) if value}


def test_gain_referred_to_a_loaded_bus(tmp_path, capsys):
    # 4 x 1.3 times the input across 4 R_L is 1.3 on a loaded bus
    write_core_run(tmp_path, 0.02, 4 * 1.3 * 0.02)
    assert post.main(["core", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert abs(found["cg_db"] - measure.db20(1.3)) < 0.01
    assert abs(found["input_mv"] - 20) < 0.05
    assert abs(found["bus_mv"] - 26) < 0.05

    write_core_run(tmp_path, 0.02, -0.5 * 0.02)
    assert post.main(["core", str(tmp_path)]) == 0
    assert abs(figures(capsys.readouterr().out)["cg_db"] - measure.db20(0.5 / 4)) < 0.01


def test_core_run_missing_or_garbled(tmp_path, capsys):
    assert post.main(["core", str(tmp_path)]) == 1
    write_core_run(tmp_path, 0.02, 0.08)
    lines = (tmp_path / "core.txt").read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    (tmp_path / "core.txt").write_text("\n".join(lines) + "\n")
    assert post.main(["core", str(tmp_path)]) == 1
    assert "not numeric" in capsys.readouterr().err


def write_lo_run(folder, phases_deg, extracted=False):
    t = np.linspace(0, 20e-9, 20001)
    columns, names = [], []
    for subcell, phase in zip("abc", phases_deg):
        wave = 0.22 * np.cos(2 * np.pi * 2.36e9 * t + np.radians(phase))
        columns += [2.4 + wave, 2.4 - wave]
        joint = "_" if extracted else "."
        names += [f"v(xcore.xq{subcell}{joint}bp)", f"v(xcore.xq{subcell}{joint}bn)"]
    table = np.column_stack([part for column in columns for part in (t, column)])
    np.savetxt(folder / "core_lo.txt", table, fmt="%.9e", header=" ".join(f"time {name}" for name in names), comments="")


def test_lo_skew_between_outer_subcells(tmp_path, capsys):
    # A leads B by 45 degrees and C lags it by 45.3
    write_lo_run(tmp_path, (45.0, 0.0, -45.3))
    assert post.main(["core_lo", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert abs(found["lo_ac_deg"] - 0.3) < 0.01
    assert abs(found["lo_ac_ps"] - 0.3 / 360 / 2.36e9 * 1e12) < 0.01
    assert abs(found["lo_b_shift_deg"] - 0.15) < 0.01
    assert abs(found["lo_a_mv"] - 440) < 1

    # B late against both, A and C still 90 degrees apart, named as in the extracted view
    write_lo_run(tmp_path, (45.2, -0.4, -44.8), extracted=True)
    assert post.main(["core_lo", str(tmp_path)]) == 0
    found = figures(capsys.readouterr().out)
    assert abs(found["lo_ac_deg"]) < 0.01
    assert abs(found["lo_b_shift_deg"] + 0.6) < 0.01


def test_lo_run_lacks_a_subcell(tmp_path, capsys):
    write_core_run(tmp_path, 0.02, 0.08)
    (tmp_path / "core.txt").rename(tmp_path / "core_lo.txt")
    assert post.main(["core_lo", str(tmp_path)]) == 1
    assert "no vector" in capsys.readouterr().err
