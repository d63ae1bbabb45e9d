import os
import sys
from pathlib import Path

from . import measure, post
from .measure import MeasureError
from .model_decks import (MIXERS, WEIGHT_SOURCES, at_conditions, base_nodes, characterisation_deck, code_map_deck,
                          load_deck, termination_deck, tone_deck, view)
from .model_fitting import Runner, fit_delay, frequency_response, parameters
from .model_reading import (bit_currents, bus_phasors, check_dac, load_impedance, read_characterisation, relative_shifts,
                            same_draws, switch_delays)
from .runner import command_bench, run_decks

SEARCH_TEMP, SEARCH_VDD = 27.0, 3.3


def _environment_float(name):
    try:
        return float(os.environ[name])
    except (KeyError, ValueError):
        raise MeasureError(f"{name} is not set to a number; run it as a signoff command bench") from None


def characterise(folder, header, netlist, root, sets, tone_bases=True):
    """Transistor runs of one corner and sample: per set of conditions the DAC bits, weights, compression
    and load, and one mid-code tone at the corner's own conditions for the switch-base crossings.

    sets maps a name to its header; the first set is the corner's own."""
    view_name = view(root)
    nodes, _ = base_nodes(view_name)
    bases = [node for pair in nodes.values() for node in pair]
    decks = {"tone1": tone_deck(header, netlist, root, 1, "tone1", bases=bases if tone_bases else (), bits=True)}
    for name, set_header in sets.items():
        decks[f"char_{name}"] = characterisation_deck(set_header, netlist, root, f"char_{name}")
        decks[f"load_{name}"] = load_deck(set_header, f"load_{name}")
        decks[f"term_{name}"] = termination_deck(set_header, netlist, root, f"term_{name}")
    logs = run_decks(decks, folder)
    own = f"char_{next(iter(sets))}"
    post.forced_currents(logs[own], "vw", WEIGHT_SOURCES, post.FORCED_MIN_CURRENT)
    post._say("draw_spread_pct", 100 * same_draws({name: logs[name] for name in ("tone1", own)}))
    delays = switch_delays(folder / "tone1.txt", view_name)
    shifts = relative_shifts(delays)
    cards = {}
    for name in sets:
        characterised = read_characterisation(logs[f"char_{name}"], folder / f"char_{name}_sweep.txt", f"char_{name}.log")
        post._say(f"dac_model_miss_{name}_lsb", characterised[MIXERS[0]]["dac_miss_lsb"])
        impedance = load_impedance(logs[f"load_{name}"], f"load_{name}.log")
        rf = frequency_response(logs[f"char_{name}"], logs[f"term_{name}"], f"char_{name}.log", folder / "tone1.txt",
                                folder / f"term_{name}_lo.txt", delays)
        cards[name] = parameters(characterised, shifts, impedance, rf)
    return cards, logs


def model_gain(folder, header, netlist, root):
    """Conversion gain of the model against the transistors, each mixer of slice0 at mid-code."""
    temp, vdd = _environment_float("SIGNOFF_TEMP"), _environment_float("SIGNOFF_VDD")
    sets = {"corner": Path(header)}
    if (temp, vdd) != (SEARCH_TEMP, SEARCH_VDD):
        sets["search"] = at_conditions(header, folder, SEARCH_TEMP, SEARCH_VDD, "header_search")
    cards, _ = characterise(folder, header, netlist, root, sets)

    runner = Runner(folder, header, netlist, root, "gain")
    transistor, amplitude = bus_phasors(folder / "tone1.txt")
    cards = {name: fit_delay(runner, set_cards, transistor) for name, set_cards in cards.items()}
    start = runner.count
    runner.phasors([(set_cards, 1, None) for set_cards in cards.values()])
    errors = {}
    for index, name in enumerate(cards, start=1):
        model, model_amplitude = bus_phasors(folder / f"model_gain_{start + index:03d}.txt")
        for mixer in MIXERS:
            gain = measure.db20(abs(transistor[mixer]) / amplitude)
            predicted = measure.db20(abs(model[mixer]) / model_amplitude)
            errors[name, mixer] = predicted - gain
            post._say(f"mixer{mixer}_{name}_set_cg_db", predicted)
            if name == "corner":
                post._say(f"mixer{mixer}_cg_db", gain)
    for mixer, card in cards["corner"].items():
        for key in ("ga", "gb", "gc", "ta", "tb", "tc", "vc"):
            post._say(f"mixer{mixer}_{key}", card[key])
    worst = max(MIXERS, key=lambda mixer: abs(errors["corner", mixer]))
    print(f"model against transistors, corner's own supply and temperature: worst mixer {worst}")
    post._say("cg_error_db", abs(errors["corner", worst]))
    search = "search" if "search" in cards else "corner"
    print(f"the 27 C, 3.3 V set run at the corner's own supply and temperature{'' if search == 'search' else ' (the same set here)'}")
    post._say("cg_error_27c_db", max(abs(errors[search, mixer]) for mixer in MIXERS))


def code_map(folder, header, netlist, root):
    """The model's code map alone, a short bench: every DAC of slice0 at the check codes against the sum of
    its full-code bits, as the model bench checks it before it fits anything."""
    log = run_decks({"codemap": code_map_deck(header, netlist, root, "codemap")}, folder)["codemap"]
    post._say("dac_model_miss_lsb", check_dac(log, bit_currents(log, "codemap.log"), "codemap.log"))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        return command_bench("model", model_gain)
    if argv == ["codemap"]:
        return command_bench("model codemap", code_map)
    print("usage: python3 -m beammixer.model [codemap]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
