from pathlib import Path

import numpy as np
import pytest

from beammixer import taps
from beammixer.taps import TapError

CASES = Path(__file__).parent / "cases"
EXPECTED = np.array([
    [0, 45, 90, 135],
    [225, 0, 135, 270],
    [90, 315, 180, 45],
    [315, 270, 225, 180],
])


def test_computed_table():
    table = taps.compute_table()
    assert np.array_equal(taps.phase_matrix(table), EXPECTED)
    assert all(tap.mixer == tap.bus for tap in table)
    taps.check_table(table)


def test_good_case_matches_computed():
    table = taps.read_table(CASES / "taps_good.csv")
    taps.check_table(table)
    assert sorted(table) == sorted(taps.compute_table())


def test_swapped_sign_fails_beam_check():
    table = taps.read_table(CASES / "taps_swapped_sign.csv")
    taps.check_buses(table)
    taps.check_orthogonal(table)
    taps.check_units(table)
    with pytest.raises(TapError, match=r"beam 1 main lobe .* peak at u = \+0\.750"):
        taps.check_beams(table)


def test_bus_twice_fails():
    with pytest.raises(TapError, match="bus 1 takes 2 mixers of slice 0"):
        taps.check_table(taps.read_table(CASES / "taps_bus_twice.csv"))


def test_bad_files(tmp_path):
    with pytest.raises(TapError, match="nothere.csv: cannot read"):
        taps.read_table(tmp_path / "nothere.csv")
    with pytest.raises(TapError, match=r"taps_garbled.csv line 12: theta_deg '18O' is not a number"):
        taps.read_table(CASES / "taps_garbled.csv")

    good = (CASES / "taps_good.csv").read_text().splitlines()
    cases = {
        "no_bus.csv": ["slice,mixer,theta_deg"] + good[1:],
        "short.csv": good[:-1],
        "off_grid.csv": good[:5] + ["1,1,1,30"] + good[6:],
        "empty.csv": [],
    }
    messages = {
        "no_bus.csv": "line 1: missing column bus",
        "short.csv": "15 rows, expected 16",
        "off_grid.csv": "line 6: theta_deg 30 is not a multiple of 45",
        "empty.csv": "empty file",
    }
    for name, lines in cases.items():
        path = tmp_path / name
        path.write_text("".join(line + "\n" for line in lines))
        with pytest.raises(TapError, match=f"{name}.*{messages[name]}"):
            taps.read_table(path)


def test_units_per_line():
    units = taps.line_units(taps.compute_table())
    assert units.shape == (4, 8)
    assert np.all(units == 17)

    broken = [tap._replace(theta=(tap.theta + 90) % 360) if (tap.slice, tap.mixer) == (2, 1) else tap
              for tap in taps.compute_table()]
    with pytest.raises(TapError, match="slice 2 LO.* switch units, expected 17"):
        taps.check_units(broken)


def test_write_netlists(tmp_path):
    status = taps.main(["write", str(tmp_path / "out"), "--template", str(CASES / "slice_template.spice")])
    assert status == 0
    files = sorted(path.name for path in (tmp_path / "out").iterdir())
    assert files == ["frozen_lo.spice", *(f"model_slice{k}.spice" for k in range(4)), "reach_forcing.spice",
                     "slice0.spice", "slice1.spice", "slice2.spice", "slice3.spice", "taps.csv", "weight_forcing.spice"]
    frozen = (tmp_path / "out" / "frozen_lo.spice").read_text().splitlines()
    assert sum(line.startswith("vfrozen") for line in frozen) == 96
    assert "vfrozen11ap xarray.xs1.xm1.xcore.xqa.bp xarray.xs1.vlob dc {frozen(state, 4)}" in frozen
    assert "vfrozen11cn xarray.xs1.xm1.xcore.xqc.bn xarray.xs1.vlob dc {frozen(state, 2)}" in frozen
    assert sorted(taps.read_table(tmp_path / "out" / "taps.csv")) == sorted(taps.compute_table())

    text = (tmp_path / "out" / "slice1.spice").read_text()
    assert ".subckt slice1 " in text and "{mixers}" not in text and ".param trim={1.0}" in text
    lines = text.splitlines()
    first = lines.index("* beam 1: tap 225 deg")
    ports = lines[first + 1].split()
    assert ports[:9] == ["xm1", "RFP", "RFN", "LO4", "LO0", "LO5", "LO1", "LO6", "LO2"]
    assert ports[9:11] == ["IF1P", "IF1N"] and ports[-1] == "mixer" and len(ports) == 26

    model = (tmp_path / "out" / "model_slice1.spice").read_text().splitlines()
    first = model.index("* beam 1: tap 225 deg")
    assert model[first + 1].split() == ["nm1", "RFP", "RFN", "LO4", "LO0", "LO5", "LO1", "LO6", "LO2", "IF1P", "IF1N",
                                        "VSS", "mixer_s1m1"]
    assert sum(line.startswith("xm") for line in lines) == 4

    # units counted back from the written ports
    for k in range(4):
        units = dict.fromkeys(range(8), 0)
        for line in (tmp_path / "out" / f"slice{k}.spice").read_text().splitlines():
            if line.startswith("xm"):
                lo = line.split()[3:9]
                for port, size in zip(lo, (5, 5, 7, 7, 5, 5)):
                    units[int(port[2:])] += size
        assert set(units.values()) == {17}


def test_cli(tmp_path, capsys):
    assert taps.main(["check", str(CASES / "taps_good.csv")]) == 0
    assert capsys.readouterr().out.strip() == "taps ok"
    assert taps.main(["check", str(CASES / "taps_swapped_sign.csv")]) == 1
    assert "beam 1 main lobe" in capsys.readouterr().err
    status = taps.main(["write", str(tmp_path / "out"), "--template", str(tmp_path / "none.spice")])
    assert status == 1
    assert "cannot read template" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()
