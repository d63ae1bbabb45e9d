import numpy as np
import pytest

from beammixer import measure, post, stress
from beammixer.measure import MeasureError

FREQS = np.logspace(3, 9, 61)


def known_loop(gain, r_in, z_out):
    # forward side: r_in to ground; return side: e = -gain * v_forward behind z_out
    voltage_forward = 1 / (1 + gain + z_out / r_in)
    voltage_run = (voltage_forward - 1, voltage_forward, voltage_forward / r_in)
    node = 1 / (1 / r_in + (1 + gain) / z_out)
    current_run = (node, node, node / r_in)
    return voltage_run, current_run


def test_loop_gain_of_a_known_loop():
    z_out = 1e3 / (1 + 2j * np.pi * FREQS * 1e3 * 1e-9)
    voltage_run, current_run = known_loop(10.0, 1e3, z_out)
    expected = 10 * 1e3 / (1e3 + z_out)
    assert np.allclose(measure.loop_gain(voltage_run, current_run), expected, rtol=1e-9)


def test_phase_margin_one_and_two_poles():
    pole = 1e6
    single = 5 / (1 + 1j * FREQS / pole)
    margin, crossing = measure.phase_margin(FREQS, single)
    assert abs(crossing / (pole * np.sqrt(24)) - 1) < 0.02
    assert abs(margin - (180 - np.degrees(np.arctan(np.sqrt(24))))) < 1

    double = 100 / (1 + 1j * FREQS / 1e4) / (1 + 1j * FREQS / 1e6)
    margin, _ = measure.phase_margin(FREQS, double)
    assert 40 < margin < 60


def test_phase_margin_needs_a_crossing():
    with pytest.raises(MeasureError, match="not above 1"):
        measure.phase_margin(FREQS, 0.5 / (1 + 1j * FREQS / 1e6))
    with pytest.raises(MeasureError, match="stays above 1"):
        measure.phase_margin(FREQS, np.full(FREQS.shape, 10 + 0j))
    with pytest.raises(MeasureError):
        measure.phase_margin(FREQS, np.full(FREQS.shape, np.nan + 0j))


LISTING = """
    12 : q.x1.xq1.qnpn13g2 c b e x1.xq1.s1 x1.xq1.t x1.xq1:npn13g2_nx_vbic dtemp=0 m=1
    13 : q.x1.xq2.qnpn13g2 c2 b 0 x1.xq2.s1 x1.xq2.t x1.xq2:npn13g2_nx_vbic dtemp=0 m=1
    14 : r.x1.xq1.rsub x1.xq1.s1 0 r=400
"""


def test_hbt_terminals_from_the_expanded_listing():
    assert measure.hbt_terminals(LISTING) == {"x1.xq1": ("c", "b", "e"), "x1.xq2": ("c2", "b", "0")}
    with pytest.raises(MeasureError, match="no bipolar"):
        measure.hbt_terminals("nothing expanded here")


def test_stress_needs_its_bench(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert stress.main() == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_post_fails_on_a_missing_run(tmp_path, capsys):
    for bench in ("array", "p1db", "trim", "noise", "bias_loop"):
        assert post.main([bench, str(tmp_path)]) == 1
        assert f"post {bench}:" in capsys.readouterr().err


def noise_log(termination="term_nf_db = 3.061e+00", states=8, forced=96, idle=0):
    lines = [f"noise_state {state} {np.sqrt(7e-18):.6e} " + " ".join(f"{np.sqrt(0.5e-18):.6e}" for _ in range(8))
             for state in range(states)]
    currents = [f"i(vfrozen{index:03d}) = {0 if index < idle else -1.2e-4:.6e}" for index in range(forced)]
    return "\n".join(["header", *currents, *([termination] if termination else []), *lines]) + "\n"


def test_noise_lines_from_the_log(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    (tmp_path / "run.log").write_text(noise_log())
    assert post.main(["noise", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "nf_dsb_db = 2.43" in out and "termination_nf_db = 3.061" in out and "frozen_min_ua = 120" in out

    (tmp_path / "run.log").write_text(noise_log(states=7))
    assert post.main(["noise", str(tmp_path)]) == 1


def test_noise_termination_check(tmp_path, capsys, monkeypatch):
    # sources at 317 K read 2.87 dB, as the first noise bench did
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    (tmp_path / "run.log").write_text(noise_log("term_nf_db = 2.870e+00"))
    assert post.main(["noise", str(tmp_path)]) == 1
    assert "not 3.06 dB" in capsys.readouterr().err

    (tmp_path / "run.log").write_text(noise_log(None))
    assert post.main(["noise", str(tmp_path)]) == 1
    assert "no term_nf_db line" in capsys.readouterr().err

    (tmp_path / "run.log").write_text(noise_log("term_nf_db = garbage"))
    assert post.main(["noise", str(tmp_path)]) == 1
    assert "garbled" in capsys.readouterr().err

    # another temperature: printed, not judged
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    (tmp_path / "run.log").write_text(noise_log("term_nf_db = 2.500e+00"))
    assert post.main(["noise", str(tmp_path)]) == 0
    assert "not judged at -40 C" in capsys.readouterr().out


def test_noise_forcing_on_absent_nets_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    (tmp_path / "run.log").write_text(noise_log(idle=2))
    assert post.main(["noise", str(tmp_path)]) == 1
    assert "2 vfrozen sources drive no current" in capsys.readouterr().err

    (tmp_path / "run.log").write_text(noise_log(forced=95))
    assert post.main(["noise", str(tmp_path)]) == 1
    assert "found 95 vfrozen source currents" in capsys.readouterr().err


def test_settle_time_of_a_known_step():
    t = np.linspace(0, 10e-9, 2001)
    tau = 0.5e-9
    v = 1.0 + np.where(t > 2e-9, 0.1 * (1 - np.exp(-(t - 2e-9) / tau)), 0)
    assert abs(measure.settle_time(t, v, 2e-9) - tau * np.log(50)) < 0.02e-9
    falling = 2.0 - (v - 1.0)
    assert abs(measure.settle_time(t, falling, 2e-9) - tau * np.log(50)) < 0.02e-9
    with pytest.raises(MeasureError, match="not settled"):
        measure.settle_time(t, 1.0 + 0.1 * (t > 2e-9) * np.sin(t * 3e9), 2e-9)
    with pytest.raises(MeasureError, match="span"):
        measure.settle_time(t, v, 20e-9)


def test_settle_time_through_a_ripple():
    t = np.linspace(0, 16e-9, 8001)
    tau = 0.5e-9
    v = 1.0 + np.where(t > 2e-9, 0.01 * (1 - np.exp(-(t - 2e-9) / tau)), 0) + 0.003 * np.sin(2 * np.pi * 2.36e9 * t)
    with pytest.raises(MeasureError, match="not settled"):
        measure.settle_time(t, v, 2e-9)
    settle = measure.settle_time(t, v, 2e-9, average=1 / 2.36e9)
    assert 1.5e-9 < settle < 2.6e-9


def write_p1db_runs(folder, gains_db, levels=post.P1DB_LEVELS):
    t = np.linspace(0, 35e-9, 2401)
    names = ["v(if1p)", "v(if1n)", "v(if2p)", "v(if2n)", "v(if3p)", "v(if3n)", "v(if4p)", "v(if4n)", "v(rfp)", "v(rfn)"]
    for index, (level, gain) in enumerate(zip(levels, gains_db)):
        swing = measure.volts_from_dbm(level) / 2
        rf = swing / 2 * np.cos(2 * np.pi * 2.4e9 * t)
        intermediate = swing * 10 ** (gain / 20) / 2 * np.cos(2 * np.pi * 40e6 * t)
        columns = [intermediate, -intermediate] * 4 + [rf, -rf]
        table = np.column_stack([part for column in columns for part in (t, column)])
        header = " ".join(f"time {name}" for name in names)
        np.savetxt(folder / f"level{index}.txt", table, fmt="%.9e", header=header, comments="")


def test_p1db_bench_from_known_runs(tmp_path, capsys):
    write_p1db_runs(tmp_path, (15.0, 14.7, 13.3))
    assert post.main(["p1db", str(tmp_path)]) == 0
    expected = -9 + 6 * (0.7 / 1.4)
    assert f"p1db_dbm = {expected:.6g}" in capsys.readouterr().out

    write_p1db_runs(tmp_path, (15.0, 14.7, 13.3), levels=(-30, -9, -6))
    assert post.main(["p1db", str(tmp_path)]) == 1
    assert "implies" in capsys.readouterr().err
