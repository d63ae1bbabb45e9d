from pathlib import Path

import numpy as np
import pytest

from beammixer import array, post

TIME = np.linspace(0, 35e-9, 3501)


def write_run(path, amplitudes):
    names, columns = [], []
    for beam, amplitude in enumerate(amplitudes, start=1):
        for side, sign in (("p", 0.5), ("n", -0.5)):
            names.append(f"v(b{beam}{side})")
            columns.append(sign * amplitude * np.sin(2 * np.pi * 40e6 * TIME + 0.3 * beam))
    lines = [" ".join(f"time {name}" for name in names)]
    for index, t in enumerate(TIME):
        lines.append(" ".join(f"{t:.9e} {column[index]:.9e}" for column in columns))
    path.write_text("\n".join(lines) + "\n")


def write_directions(root, leaks, sample=1):
    for direction in range(leaks.shape[1]):
        folder = root / f"tt_beam_{direction + 1}.0_sample_{sample}"
        folder.mkdir()
        write_run(folder / "direction.txt", leaks[:, direction])


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_crosstalk_matrix(tmp_path, capsys):
    # bus b carries 50 mV for its own direction and a known leak for the others
    leaks = np.array([[50, 0.6, 0.05, 0.25],
                      [0.1, 50, 0.5, 0.05],
                      [0.05, 0.02, 50, 0.5],
                      [0.05, 0.05, 0.16, 50]]) * 1e-3
    write_directions(tmp_path, leaks)
    post.beams(tmp_path)
    out = capsys.readouterr().out
    values = figures(out)
    assert values["sample1_null_db"] == pytest.approx(38.42, abs=0.01)
    assert values["sample1_beam2_at_direction1_db"] == pytest.approx(53.98, abs=0.01)
    assert values["sample1_beam3_at_direction4_db"] == pytest.approx(40.0, abs=0.01)
    assert values["crosstalk_db"] == pytest.approx(38.42, abs=0.01)
    assert "lowest: sample1_beam1_at_direction2" in out


def test_crosstalk_worst_in_both_orders(tmp_path, capsys):
    leaks = np.full((4, 4), 0.05e-3) + np.eye(4) * 50e-3
    leaks[3, 0] = 1e-3
    write_directions(tmp_path, leaks)
    post.beams(tmp_path)
    out = capsys.readouterr().out
    assert "lowest: sample1_beam4_at_direction1" in out
    assert figures(out)["crosstalk_db"] == pytest.approx(33.98, abs=0.01)


def test_one_direction_run(tmp_path, capsys):
    write_run(tmp_path / "direction.txt", [1e-3, 50e-3, 2e-3, 0.5e-3])
    assert post.main(["array_beams", str(tmp_path)]) == 0
    values = figures(capsys.readouterr().out)
    assert values["bus2_mv"] == pytest.approx(50.0, rel=1e-3)
    assert values["bus_max_mv"] == pytest.approx(50.0, rel=1e-3)


def test_missing_direction_fails(tmp_path, capsys):
    write_directions(tmp_path, np.tile([[50e-3], [1e-3], [1e-3], [1e-3]], (1, 3)))
    assert post.main(["beams", str(tmp_path)]) == 1
    assert "tt_beam_4.0_sample_1/direction.txt: cannot read" in capsys.readouterr().err
    assert post.main(["beams", str(tmp_path / "none")]) == 1
    assert "no array_beams runs" in capsys.readouterr().err


def test_array_command_deck(capsys, monkeypatch):
    text = array.deck("header.spice", "cells.spice", Path("/project"), "null", -0.25)
    lines = text.splitlines()
    assert ".param u=-0.25" in lines and "tran 5p 30n 0 5p" in lines
    assert '.include "/project/benches/fixtures/array_fixture.spice"' in lines
    assert "wrdata null.txt" in text and lines[-1] == ".end"
    assert "tran 10p 30n 0 10p" in array.deck("h", "n", Path("/p"), "main", -0.75, "10p")

    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert array.main([]) == 2
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
    assert array.main(["fast"]) == 2
    assert "usage" in capsys.readouterr().err
