from pathlib import Path

import pytest

from beammixer import extracted
from beammixer.extracted import ExtractedError

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "layout" / "mixer_core.extracted.spice"

# one unit: the rsil body couples to its own terminals, the rppd body to the base and VLOB, and a
# dummy rppd lies on VSS
SAMPLE = """* mixer_core, extracted by Magic
.subckt mixer_core RFP LOAP TA VLOB VSS
X0 cpa RFP e1 VSS npn13g2 nx=1 selft=0
X1 e1 TA VSS rsil l=28.4u w=0.5u
X2 bp VLOB VSS rppd l=20u w=0.5u b=0
X3 LOAP bp cap_cmim l=7u w=7u
X4 VSS VSS VSS rppd l=1.3u w=1u b=0
Cw0 VSS net_1_21 3.6e-15
Cw1 e1 net_1_21 4e-17
Cw2 TA net_1_21 2e-17
Cw3 bp net_1_21 1e-17
Cw4 VLOB net_1_21 1e-17
Cw5 VSS net_2_24 2.4e-15
Cw6 bp net_2_24 4e-17
Cw7 VLOB net_2_24 2e-17
Cw8 net_1_21 net_2_24 2e-16
Cw9 VSS net_3_4 3e-16
Cw10 cpa VSS 1e-15
Rfloat0 net_1_21 0 1e15
Rfloat1 net_2_24 0 1e15
Rfloat2 net_3_4 0 1e15
.ends mixer_core
"""


def capacitance(text):
    return {tuple(line.split()[1:3]): float(line.split()[3]) for line in text.splitlines() if line.startswith("Cw")}


def test_bodies_found():
    assert extracted.resistor_bodies(SAMPLE) == {"net_1_21": ("TA", "e1"), "net_2_24": ("VLOB", "bp"), "net_3_4": ("VSS",)}


def test_bodies_joined_to_their_terminals():
    text = extracted.with_bodies_joined(SAMPLE)
    assert "Rfloat" not in text
    assert not extracted.without_dc_path(text)
    found = capacitance(text)
    assert found[("TA", "VSS")] == pytest.approx(1.8e-15)
    assert found[("VSS", "e1")] == pytest.approx(1.8e-15)
    assert found[("VLOB", "VSS")] == pytest.approx(1.2e-15)
    assert found[("TA", "VLOB")] == pytest.approx(0.5e-16 + 0.5e-17)


def test_floating_net_found():
    assert extracted.without_dc_path(SAMPLE) == ["net_1_21", "net_2_24", "net_3_4"]
    assert extracted.without_dc_path("* c\n.subckt c A\nC0 A island 1f\nC1 island 0 1f\n.ends\n") == ["island"]


def test_loose_node_off_every_resistor_kept():
    text = extracted.with_bodies_joined(SAMPLE.replace("X4 VSS VSS VSS rppd l=1.3u w=1u b=0\n", ""))
    assert "Rfloat2 net_3_4 0 1e15" in text.splitlines()
    assert extracted.without_dc_path(text) == ["net_3_4"]


def test_more_bodies_than_resistors_fails():
    # floating metal beside a dummy would take the dummy's place
    with pytest.raises(ExtractedError):
        extracted.resistor_bodies(SAMPLE.replace("Rfloat2 net_3_4", "Cw11 VSS net_4_4 1e-16\nRfloat3 net_4_4 0 1e15\nRfloat2 net_3_4"))


def test_built_core_has_no_floating_net():
    # the netlist that signs off mixer_core, made by make extracted
    assert BUILT.exists(), f"{BUILT} is missing: run make extracted"
    text = BUILT.read_text()
    assert not [line for line in text.splitlines() if line.startswith("Rfloat")]
    assert extracted.without_dc_path(text) == []
