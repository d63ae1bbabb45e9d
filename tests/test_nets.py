import pytest

from beammixer import taps
from beammixer.nets import ViewError, core_net


def test_core_net_views():
    assert core_net("xslice.xm1.xcore", "xqb.bp", "schematic") == "xslice.xm1.xcore.xqb.bp"
    assert core_net("xslice.xm1.xcore", "xqb.bp", "extracted") == "xslice.xm1.xcore.xqb_bp"
    assert core_net("xcore", "xa3.e1", "extracted") == "xcore.xa3_e1"
    with pytest.raises(ViewError, match="unknown view 'layout'"):
        core_net("xcore", "xqa.bp", "layout")


def test_frozen_lo_extracted(tmp_path):
    path = taps.write_frozen_lo(taps.compute_table(), tmp_path / "frozen.spice", "extracted")
    lines = path.read_text().splitlines()
    assert sum(line.startswith("vfrozen") for line in lines) == 96
    assert "vfrozen11ap xarray.xs1.xm1.xcore.xqa_bp xarray.xs1.vlob dc {frozen(state, 4)}" in lines
    assert not any(".xqa.b" in line or ".xqb.b" in line or ".xqc.b" in line for line in lines)
    with pytest.raises(ViewError):
        taps.write_frozen_lo(taps.compute_table(), tmp_path / "bad.spice", "gds")


@pytest.mark.parametrize("writer, prefix, count, inner, line", [
    (taps.write_reach_forcing, "vf", 6, "xm1.xcore.xqb{}bn", "vfbn {} xslice.vlob dc {{-0.25*fb}}"),
    (taps.write_weight_forcing, "vw", 24, "xm3.xcore.xqc{}bp", "vw3cp {} xslice.vlob dc {{0.25*fc}}"),
])
def test_forcing_views(tmp_path, writer, prefix, count, inner, line):
    for view, separator in (("schematic", "."), ("extracted", "_")):
        lines = writer(tmp_path / f"{view}.spice", view).read_text().splitlines()
        assert line.format(f"xslice.{inner.format(separator)}") in lines
        assert sum(text.startswith(prefix) for text in lines) == count
        assert sum(text.startswith(f"print i({prefix}") for text in lines) == count
