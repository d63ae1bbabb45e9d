from pathlib import Path

import pytest

from beammixer import extracted
from beammixer.extracted import ExtractedError

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "layout" / "mixer_core.extracted.spice"

SAMPLE = """* mixer_core, extracted by Magic
.subckt mixer_core RFP RFN VSS
X0 cpa RFP e1 VSS npn13g2 nx=1
X1 cpa RFN e2 VSS npn13g2 nx=5 selft=1
X2 e1 ta VSS rsil l=28.4u w=0.5u
X3 cnb RFN
+ e3 VSS npn13g2 nx=7
Cw0 cpa VSS 1.2e-15
.ends mixer_core
"""


def test_every_npn_gets_selft_zero():
    text = extracted.without_self_heating(SAMPLE)
    npn = [line for line in text.splitlines() if extracted.is_npn(line)]
    assert len(npn) == 3
    assert all(line.endswith(" selft=0") and line.count("selft") == 1 for line in npn)
    assert "X2 e1 ta VSS rsil l=28.4u w=0.5u" in text.splitlines()
    assert "Cw0 cpa VSS 1.2e-15" in text.splitlines()
    assert not extracted.lacking_selft(text)


def test_lacking_selft_found():
    lacking = extracted.lacking_selft(SAMPLE)
    assert [line.split()[0] for line in lacking] == ["X0", "X1", "X3"]
    assert extracted.lacking_selft("X9 c b e VSS npn13g2 nx=1 selft=0\nX8 c b e VSS npn13G2 selft=01\n") == [
        "X8 c b e VSS npn13G2 selft=01"]


def test_netlist_without_npn_fails():
    with pytest.raises(ExtractedError):
        extracted.without_self_heating("* empty\n.subckt mixer_core A B\n.ends\n")


def test_missing_input_fails(tmp_path):
    assert extracted.main([str(tmp_path / "none.spice"), str(tmp_path / "copy.spice")]) == 1
    assert not (tmp_path / "copy.spice").exists()


def test_built_core_turns_self_heating_off():
    # the netlist that signs off mixer_core, made by make extracted
    assert BUILT.exists(), f"{BUILT} is missing: run make extracted"
    text = BUILT.read_text()
    npn = [line for line in text.splitlines() if extracted.is_npn(line)]
    assert len(npn) >= 17 * 7
    assert not extracted.lacking_selft(text)


REDUCIBLE = """* reducible
.subckt mixer_core RFP RFN VSS
X0 VSS VSS VSS VSS npn13g2 nx=1 selft=0
X1 cpa VSS VSS VSS npn13g2 nx=1 selft=0
X2 VSS VSS VSS rppd l=1.3u w=1u b=0
X3 e1 VSS VSS rppd l=1.3u w=1u b=0
Cw0 cpa RFP 1e-15
Cw1 RFP VSS 4e-15
Cw2 RFP cpa 2e-15
Cw3 VSS VSS 5e-15
Cw4 cpa RFP 0.5e-15
.ends mixer_core
"""


def test_parallel_capacitors_merged():
    text = extracted.with_capacitors_merged(REDUCIBLE)
    capacitors = [line.split() for line in text.splitlines() if line.startswith("Cw")]
    assert [words[:3] for words in capacitors] == [["Cw0", "cpa", "RFP"], ["Cw1", "RFP", "VSS"]]
    assert float(capacitors[0][3]) == pytest.approx(3.5e-15, rel=1e-12)
    assert capacitors[1][3] == "4e-15"
    assert "X0 VSS VSS VSS VSS npn13g2 nx=1 selft=0" in text.splitlines()


def test_shorted_devices_dropped():
    names = [line.split()[0] for line in extracted.without_shorted_devices(REDUCIBLE).splitlines()]
    assert "X0" not in names and "X2" not in names
    assert {"X1", "X3", "Cw3"} <= set(names)


def test_garbled_capacitance_fails():
    with pytest.raises(ExtractedError):
        extracted.with_capacitors_merged(REDUCIBLE.replace("Cw1 RFP VSS 4e-15", "Cw1 RFP VSS 4e-1S"))
    with pytest.raises(ExtractedError):
        extracted.with_capacitors_merged(REDUCIBLE.replace("Cw1 RFP VSS 4e-15", "Cw1 RFP VSS 4e-15 m=2"))


def test_built_core_reduced():
    assert BUILT.exists(), f"{BUILT} is missing: run make extracted"
    text = BUILT.read_text()
    assert "parallel capacitors merged" in text.splitlines()[0]
    pairs = []
    for line in text.splitlines():
        element = extracted._element(line)
        if not element or line[:1] not in "cCxXrR":
            continue
        assert len(set(element[1])) > 1, line
        if extracted._is_capacitor(line):
            pairs.append(frozenset(element[1]))
    assert len(pairs) == len(set(pairs)) > 0
