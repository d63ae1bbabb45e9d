import re
from pathlib import Path

from . import nets, post, taps
from .measure import MeasureError
from .runner import FIXTURE

MIXERS = (1, 2, 3, 4)
SUBCELLS = "abc"
MID = 16
BITS = 5
TONES = {1: 2.40e9, 3: 7.12e9, 5: 11.84e9}
MODEL_FIXTURE = "benches/fixtures/model_fixture.spice"
WEIGHTS = "build/slices/weight_forcing.spice"
WEIGHT_SOURCES = 24
BUSES = [f"v(if{mixer}{side})" for mixer in MIXERS for side in "pn"] + ["v(rfp)", "v(rfn)"]
SWEEP = (-0.2, 0.2, 0.01)
TRANSISTOR_RUN = "tran 2p 30n 0 4p"
MODEL_RUN = "tran 2p 30n 0 2p"

# the model's harmonic residuals sit near 1e-4 of the fundamental, where the sign-off's reltol of 1e-4
# leaves about 1e-3 of step-to-step noise, so model decks tighten it
MODEL_OPTIONS = ".options reltol=1e-6 vntol=1e-9 abstol=1e-15"

# each bit alone and two mixes, where the DAC's current must be the sum of its full-code bits
CHECK_CODES = (1, 2, 4, 8, 16, 10, 21)

# collector current probes of every DAC bit
BIT_PROBES = {(mixer, cell, bit): f"@q.xslice.xm{mixer}.xtrim{cell}.xq{bit}.qnpn13g2[ic]"
              for mixer in MIXERS for cell in "ac" for bit in range(BITS)}

# the RF drive enters rfp alone through 1 Mohm, so half its current is differential
RF_ORDERS = (1, 3)
INPUT_IMPEDANCE = "(v(rfp) - v(rfn)) / ((1 - v(rfp)) / 1e6)"

# a short run of the model slice's own LO lines
LINE_RUN = "tran 0.2p 3n 0 0.2p"

# the switching lag is read at the LO and its third harmonic against 40 MHz, with about 50 mV of RF held
LAG_FREQUENCIES = (40e6, post.LO_FREQUENCY, 3 * post.LO_FREQUENCY)
LAG_OFFSET = 0.1


def view(root):
    """View of mixer_core that build/slices was written for (make slices VIEW=...)."""
    found = [path.suffix[1:] for path in (Path(root) / "build/slices").glob("view.*")]
    if len(found) != 1 or found[0] not in nets.VIEWS:
        raise MeasureError(f"build/slices holds view markers {found or 'none'}, expected one of {', '.join(nets.VIEWS)}")
    return found[0]


def base_nodes(view_name):
    """{(mixer, subcell): (positive, negative)} switch-base nets of slice0, and each subcell's LO line."""
    nodes, lines = {}, {}
    table = {tap.mixer: tap for tap in taps.compute_table() if tap.slice == 0}
    for mixer in MIXERS:
        for cell, offset, _ in taps.SUBCELLS:
            cell = cell.lower()
            core = f"xslice.xm{mixer}.xcore"
            nodes[mixer, cell] = tuple(nets.core_net(core, f"xq{cell}.b{side}", view_name) for side in "pn")
            lines[mixer, cell] = taps.line_indices(table[mixer].theta + offset)[0]
    return nodes, lines


def at_conditions(header, folder, temp, vdd, name):
    """A copy of the corner's header at another temperature and supply, same process and seed."""
    text = Path(header).read_text()
    text, temps = re.subn(r"^\.temp[ \t]+\S+[ \t]*$", f".temp {temp:g}", text, flags=re.M)
    text, supplies = re.subn(r"^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$", f".param vdd={vdd:g}", text, flags=re.M)
    if temps != 1 or supplies != 1:
        raise MeasureError(f"{header}: expected one .temp and one .param vdd line, found {temps} and {supplies}")
    path = Path(folder) / f"{name}.spice"
    path.write_text(text)
    return path


def _circuit(header, netlist, root, title, fixture=FIXTURE):
    return [title, f'.include "{header}"', f'.include "{netlist}"', *(f'.include "{root / part}"' for part in fixture),
            ".options klu"]


def code_params(codes):
    """.param lines that hold each mixer's A and C codes in the slice fixture."""
    if not codes:
        return []
    return [".param " + " ".join(f"code{mixer}{cell}={int(pair[index])}" for mixer, pair in sorted(codes.items())
                                 for index, cell in enumerate("ac"))]


def bit_lines(codes=None):
    """Control lines that print every DAC bit's current at full code, then restore the deck's codes."""
    names = [f"code{mixer}{cell}" for mixer in MIXERS for cell in "ac"] if codes else ["code"]
    held = [f"{int(pair[index])}" for _, pair in sorted(codes.items()) for index in range(2)] if codes else [f"{MID}"]
    lines = [*(f"alterparam {name}=31" for name in names), "reset", "op"]
    for (mixer, cell, bit), probe in BIT_PROBES.items():
        lines += [f"let bit_{mixer}{cell}{bit} = {probe}", f"print bit_{mixer}{cell}{bit}"]
    return [*lines, *(f"alterparam {name}={value}" for name, value in zip(names, held)), "reset"]


def tone_deck(header, netlist, root, order, name, codes=None, bases=(), bits=True, extra=()):
    lines = [f"v(lo{line})" for line in range(8)] if bases else []
    saves = " ".join(BUSES + [f"v({node})" for node in bases] + lines)
    return "\n".join([
        *_circuit(header, netlist, root, f"{name}: the four mixers of slice0, one tone near {order} LO"),
        *extra,
        f".param frf={TONES[order]:.6g}",
        *code_params(codes),
        f".save {saves}",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        *(bit_lines(codes) if bits else []),
        "set wr_vecnames",
        TRANSISTOR_RUN,
        f"wrdata {name}.txt {saves}",
        ".endc",
        ".end",
    ]) + "\n"


def code_map_lines():
    """Control lines that print each DAC's current at the check codes."""
    lines = []
    for code in CHECK_CODES:
        lines += [f"alterparam code={code}", "reset", "op"]
        for mixer in MIXERS:
            for cell in "ac":
                total = " + ".join(BIT_PROBES[mixer, cell, bit] for bit in range(BITS))
                lines += [f"let dac_{code}_{mixer}{cell} = {total}", f"print dac_{code}_{mixer}{cell}"]
    return lines


def code_map_deck(header, netlist, root, name):
    """Operating points alone: the DAC bits at full code and each DAC at the check codes."""
    return "\n".join([*_circuit(header, netlist, root, f"{name}: slice0's DAC code map, LO frozen"),
                      ".control", "set num_threads=1", "set numdgt=10", *bit_lines(), *code_map_lines(),
                      ".endc", ".end"]) + "\n"


def _complex_lines(name, expression):
    return [f"let {name}_re = real({expression})", f"let {name}_im = imag({expression})", f"print {name}_re {name}_im"]


def termination_deck(header, netlist, root, name, extra=()):
    """The model slice's RF termination and wire loads at the tone frequencies, its mixers drawing nothing."""
    lines = [*_circuit(header, netlist, root, f"{name}: slice0's RF termination without mixer current",
                       fixture=(MODEL_FIXTURE,)),
             *extra,
             *(f".model {taps.model_card(0, mixer)} mixer" for mixer in MIXERS),
             "vrfac rfac 0 dc 0 ac 1",
             "rrfac rfac rfp 1meg",
             ".control", "set num_threads=1", "set numdgt=10"]
    for order in RF_ORDERS:
        lines.append(f"ac lin 1 {TONES[order]:.6g} {TONES[order]:.6g}")
        lines += _complex_lines(f"zin_{order}", INPUT_IMPEDANCE)
    lo_lines = " ".join(f"v(lo{line})" for line in range(8))
    lines += ["set wr_vecnames", LINE_RUN, f"wrdata {name}_lo.txt {lo_lines}"]
    return "\n".join([*lines, ".endc", ".end"]) + "\n"


def characterisation_deck(header, netlist, root, name, extra=()):
    """Operating points for the DAC bits, frozen-LO AC for the subcell weights, a DC sweep for compression."""
    lines = [*_circuit(header, netlist, root, f"{name}: slice0 for the mixer model, LO frozen"),
             *extra,
             f'.include "{root / WEIGHTS}"',
             ".param rfon=0",
             "vrfac rfac 0 dc 0 ac 1",
             "rrfac rfac rfp 1meg",
             *(f"izif{mixer} if{mixer}n if{mixer}p dc 0 ac 0" for mixer in MIXERS),
             ".control",
             "set num_threads=1",
             "set numdgt=10",
             *bit_lines(),
             *code_map_lines()]
    lines += [f"alterparam code={MID}", "reset", "op"]
    for mixer in MIXERS:
        lines += [f"let icm_{mixer} = v(vcc) - v(if{mixer}p)", f"print icm_{mixer}"]

    # each subcell alone, and each outer one a code up
    for cell, step, setting in (("a", 0, "fa=1"), ("a", 1, "fa=1 stepa=1"), ("b", 0, "fb=1"), ("c", 0, "fc=1"),
                                ("c", 1, "fc=1 stepc=1")):
        for parameter in ("fa=0", "fb=0", "fc=0", "stepa=0", "stepc=0", *setting.split()):
            lines.append(f"alterparam {parameter}")
        lines += ["reset", "ac lin 1 40e6 40e6"]
        for mixer in MIXERS:
            lines += [f"let weight_{cell}{step}_{mixer} = abs((v(if{mixer}p) - v(if{mixer}n)) / (v(rfp) - v(rfn)))",
                      f"print weight_{cell}{step}_{mixer}"]

    # the RF path at the tone frequencies, every subcell forced: the input impedance, the IF voltage per RF
    # voltage, and each IF pin pair's impedance with the core on it
    for parameter in ("fa=1", "fb=1", "fc=1", "stepa=0", "stepc=0"):
        lines.append(f"alterparam {parameter}")
    lines.append("reset")
    for order in RF_ORDERS:
        lines.append(f"ac lin 1 {TONES[order]:.6g} {TONES[order]:.6g}")
        lines += _complex_lines(f"zin_{order}", INPUT_IMPEDANCE)
        for mixer in MIXERS:
            lines += _complex_lines(f"rf_{order}_{mixer}", f"(v(if{mixer}p) - v(if{mixer}n)) / (v(rfp) - v(rfn))")
    lines += ["alter @vrfac[acmag] = 0", *(f"alter @izif{mixer}[acmag] = 1" for mixer in MIXERS)]
    for order in RF_ORDERS:
        lines.append(f"ac lin 1 {TONES[order]:.6g} {TONES[order]:.6g}")
        for mixer in MIXERS:
            lines += _complex_lines(f"zif_{order}_{mixer}", f"v(if{mixer}p) - v(if{mixer}n)")

    # every switch pair balanced and the RF input held off centre, so that a base voltage steers current to
    # the IF: its transfer at the LO and its third harmonic against 40 MHz, then each IF pin pair's impedance
    forcing = [f"vw{mixer}{cell}{side}" for mixer in MIXERS for cell in SUBCELLS for side in "pn"]
    for parameter in ("fa=0", "fb=0", "fc=0"):
        lines.append(f"alterparam {parameter}")
    lines += ["reset", f"alter @vant[dc] = {LAG_OFFSET:g}", "alter @vrfac[acmag] = 0",
              *(f"alter @{name}[acmag] = 0.5" for name in forcing),
              *(f"alter @{name}[acphase] = 180" for name in forcing if name.endswith("n"))]
    for index, frequency in enumerate(LAG_FREQUENCIES):
        lines.append(f"ac lin 1 {frequency:.6g} {frequency:.6g}")
        for mixer in MIXERS:
            lines += _complex_lines(f"lo_{index}_{mixer}", f"v(if{mixer}p) - v(if{mixer}n)")
    lines += [*(f"alter @{name}[acmag] = 0" for name in forcing), *(f"alter @izif{mixer}[acmag] = 1" for mixer in MIXERS)]
    for index, frequency in enumerate(LAG_FREQUENCIES):
        lines.append(f"ac lin 1 {frequency:.6g} {frequency:.6g}")
        for mixer in MIXERS:
            lines += _complex_lines(f"zlo_{index}_{mixer}", f"v(if{mixer}p) - v(if{mixer}n)")

    # the antenna's own source carries the sweep
    for parameter in ("fa=1", "fb=1", "fc=1", "stepa=0", "stepc=0"):
        lines.append(f"alterparam {parameter}")
    lines += ["reset", f"dc vant {SWEEP[0]} {SWEEP[1]} {SWEEP[2]}", "set wr_vecnames",
              f"wrdata {name}_sweep.txt {' '.join(BUSES)}"]

    return "\n".join([*lines, ".endc", ".end"]) + "\n"


def load_deck(header, name):
    """One IF pin's load alone, driven by 1 A at the IF."""
    return "\n".join([f"{name}: one IF load", f'.include "{header}"', "vcc vcc 0 {vdd}",
                      "xzload vcc zload 0 rppd w=1u l=1.3u b=0 m=1", "xzcap zload 0 cap_cmim w=20u l=20u m=1",
                      "izload 0 zload dc 0 ac 1",
                      ".control", "set num_threads=1", "set numdgt=10", "ac lin 1 40e6 40e6",
                      "let zre = real(v(zload))", "let zim = imag(v(zload))", "print zre zim", ".endc", ".end"]) + "\n"


def card_lines(cards, codes=None, slice_index=0):
    lines = []
    for mixer, card in sorted(cards.items()):
        code_a, code_c = codes.get(mixer, (MID, MID)) if codes else (MID, MID)
        values = " ".join(f"{key}={value:.9g}" for key, value in sorted(card.items()))
        lines.append(f".model {taps.model_card(slice_index, mixer)} mixer codea={int(code_a)} codec={int(code_c)} {values}")
    return lines


def model_deck(header, netlist, root, cards, order, name, codes=None, extra=()):
    saves = " ".join(BUSES)
    return "\n".join([
        *_circuit(header, netlist, root, f"{name}: the mixer model of slice0, one tone near {order} LO",
                  fixture=(MODEL_FIXTURE,)),
        MODEL_OPTIONS,
        *extra,
        *card_lines(cards, codes),
        f".param frf={TONES[order]:.6g}",
        f".save {saves}",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        MODEL_RUN,
        f"wrdata {name}.txt {saves}",
        ".endc",
        ".end",
    ]) + "\n"
