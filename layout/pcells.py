# run as: klayout -zz -r layout/pcells.py -rd netlists=build/xschem -rd core=spice/mixer_core.spice -rd out=build/layout
import os
import re
import sys

root = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [root, os.path.join(root, "pycell4klayout-api", "source", "python")]

import pya
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev


def microns(text):
    match = re.fullmatch(r"([0-9.eE+-]+)u", text)
    if not match:
        raise SystemExit(f"pcells: size {text!r} is not in microns")
    return float(match[1])


def sizes(path, name, model):
    for line in open(path):
        words = line.split()
        if words and words[0].upper() == name.upper():
            if model not in words:
                raise SystemExit(f"pcells: {name} in {path} is no {model}")
            values = dict(word.split("=", 1) for word in words if "=" in word)
            return microns(values["w"]), microns(values["l"])
    raise SystemExit(f"pcells: {path} has no {name}")


netlists, core, out = netlists, core, out  # noqa: F821  given with -rd
unit = os.path.join(netlists, "mixer_unit.spice")
quad = os.path.join(netlists, "mixer_quad.spice")

# one device of each kind, named for the slice's Tcl
wanted = {
    "unit_rsil": ("rsil", sizes(unit, "XR1", "rsil"), sizes(unit, "XR2", "rsil")),
    "unit_rppd": ("rppd", sizes(unit, "XR3", "rppd")),
    "quad_rppd": ("rppd", sizes(quad, "XR1", "rppd"), sizes(quad, "XR2", "rppd")),
    "quad_cmim": ("cmim", sizes(quad, "XC1", "cap_cmim"), sizes(quad, "XC2", "cap_cmim")),
    "balance_cmim": ("cmim", sizes(core, "xbalancep", "cap_cmim"), sizes(core, "xbalancen", "cap_cmim")),
}

layout = pya.Layout()
layout.dbu = 0.001
settings = []
for name, (pcell, first, *others) in wanted.items():
    if any(other != first for other in others):
        raise SystemExit(f"pcells: the two halves of {name} differ in size")
    width, length = first
    variant = layout.create_cell(pcell, "SG13_dev", {"w": f"{width:g}u", "l": f"{length:g}u"})
    if variant is None:
        raise SystemExit(f"pcells: SG13_dev has no {pcell}")
    cell = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
    cell.name = name
    layout.delete_cell(variant.cell_index())
    settings.append(f"set size({name}) {{{width:g} {length:g}}}")

os.makedirs(out, exist_ok=True)
layout.write(os.path.join(out, "pcells.gds"))
with open(os.path.join(out, "sizes.tcl"), "w") as file:
    file.write("\n".join(settings) + "\n")
