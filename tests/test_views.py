import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from beammixer.nets import core_net

ROOT = Path(__file__).resolve().parents[1]
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
VIEWS = {
    "schematic": ["spice/mixer_core.spice", "build/xschem/mixer_unit.spice", "build/xschem/mixer_quad.spice"],
    "extracted": ["build/layout/mixer_core.extracted.spice"],
}


def deck(files, view, steer):
    lines = [
        "one mixer core with its switch bases forced",
        *(f".lib {MODELS / name} {section}" for name, section in
          (("cornerMOShv.lib", "mos_tt"), ("cornerHBT.lib", "hbt_typ"), ("cornerRES.lib", "res_typ"),
           ("cornerCAP.lib", "cap_typ"))),
        *(f".include {ROOT / name}" for name in ["build/xschem/bias.spice", "build/xschem/rf_term.spice", *files]),
        "vcc vcc 0 3.3",
        "iref vcc iref 100u",
        "xbias iref iref vbt vlob vcc 0 bias",
        "xterm rfp rfn vcc 0 rf_term",
        "ioffset rfn rfp 2m",
        "xcore rfp rfn loap loan lobp lobn locp locn ifp ifn ta tb tc vbt vlob 0 mixer_core",
        *(f"r{port} {port} vcc 50" for port in ("loap", "loan", "lobp", "lobn", "locp", "locn")),
        "rifp ifp vcc 400",
        "rifn ifn vcc 400",
    ]

    # quad A steered one way or the other, B and C balanced
    levels = {"a": 0.25 * steer, "b": 0.0, "c": 0.0}
    for cell, level in levels.items():
        for side, sign in (("p", 1), ("n", -1)):
            lines.append(f"vf{cell}{side} {core_net('xcore', f'xq{cell}.b{side}', view)} vlob dc {sign * level}")
    lines += [".control", "set num_threads=1", "op", "print v(ifp)-v(ifn)",
              *(f"print i(vf{cell}{side})" for cell in levels for side in "pn"), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(tmp_path, files, view, steer):
    missing = [name for name in files if not (ROOT / name).exists()]
    assert not missing, f"not built: {', '.join(missing)} (run make all)"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    path = tmp_path / f"{view}_{steer}.sp"
    path.write_text(deck(files, view, steer))

    # the kit's own start-up file loads its OSDI devices
    shutil.copy(MODELS.parent / ".spiceinit", tmp_path / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(tmp_path))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True, timeout=600, env=env)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not re.search(r"^\s*error", log, re.I | re.M), log[-2000:]
    values = dict(re.findall(r"^(\S+)\s*=\s*(\S+)$", log, re.M))
    try:
        output = float(values["v(ifp)-v(ifn)"])
        currents = [float(values[f"i(vf{cell}{side})"]) for cell in "abc" for side in "pn"]
    except KeyError as error:
        raise AssertionError(f"no {error.args[0]} in the log:\n{log[-2000:]}") from None
    return output, currents


@pytest.mark.parametrize("view", VIEWS)
def test_forced_bases_move_the_output(tmp_path, view):
    up, up_currents = simulate(tmp_path, VIEWS[view], view, 1)
    down, down_currents = simulate(tmp_path, VIEWS[view], view, -1)

    # subcell A's tail current changes sides with its switch bases
    assert up * down < 0 and abs(up - down) > 0.1
    assert all(abs(current) > 1e-9 for current in up_currents + down_currents)


def test_schematic_names_on_the_extracted_core_force_nothing(tmp_path):
    up, up_currents = simulate(tmp_path, VIEWS["extracted"], "schematic", 1)
    down, _ = simulate(tmp_path, VIEWS["extracted"], "schematic", -1)
    assert abs(up - down) < 1e-3
    assert all(abs(current) < 1e-12 for current in up_currents)
