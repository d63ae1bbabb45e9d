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
