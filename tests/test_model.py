import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from beammixer import model_decks, model_fitting, model_reading, post
from beammixer.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]


def test_model_source_has_no_events():
    text = (ROOT / "model/mixer.va").read_text()
    code = re.sub(r"//.*", "", text)
    for name in ("cross", "timer", "transition", "idtmod", "absdelay", "last_crossing", "@"):
        assert name not in code, name


def test_compression_fit_finds_a_known_tanh():
    rf = np.linspace(-0.5, 0.5, 41)
    slope, vc = model_fitting.compression(rf, -3.0 * 0.2 * np.tanh(rf / 0.2) + 0.4)
    assert vc == pytest.approx(0.2, rel=1e-3)
    assert slope == pytest.approx(-3.0, rel=1e-3)

    _, wider = model_fitting.compression(rf, 2.0 * 0.6 * np.tanh(rf / 0.6))
    assert wider == pytest.approx(0.6, rel=1e-3)


def test_compression_fit_fails_on_too_few_points():
    with pytest.raises(MeasureError):
        model_fitting.compression([0.0, 0.1], [0.0, 0.1])


def _lo(delay, periods=12, steps=400):
    time = np.linspace(0, periods * model_reading.LO_PERIOD, periods * steps)
    return time, np.sin(2 * np.pi * (time - delay) / model_reading.LO_PERIOD + np.pi)


def test_switch_delay_of_a_known_edge():
    # a sine shifted by half a period falls through zero at the nominal instant plus the delay
    for delay in (3e-12, -5e-12):
        time, signal = _lo(delay)
        found = model_reading.circular_delay(model_reading.crossings(time, signal, 1e-9), 0.0)
        assert found == pytest.approx(delay, abs=2e-15)


def test_switch_delay_wraps_at_a_period():
    time, signal = _lo(2e-12)
    found = model_reading.circular_delay(model_reading.crossings(time, signal, 1e-9), model_reading.LO_PERIOD)
    assert found == pytest.approx(2e-12, abs=2e-15)


def test_rising_edges_are_not_falling_ones():
    time, signal = _lo(0.0)
    rising = model_reading.circular_delay(model_reading.crossings(time, signal, 1e-9, falling=False), 0.0)
    assert abs(rising) == pytest.approx(model_reading.LO_PERIOD / 2, rel=1e-3)


def test_crossings_need_three_edges():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        model_reading.crossings(time, np.ones_like(time), 0.0)


def test_relative_shifts_are_from_each_mixers_mean():
    delays = {(mixer, cell): mixer * 1e-12 + offset for mixer in model_decks.MIXERS
              for cell, offset in zip("abc", (1e-13, 0.0, -4e-13))}
    shifts = model_reading.relative_shifts(delays)
    for mixer in model_decks.MIXERS:
        assert sum(shifts[mixer, cell] for cell in "abc") == pytest.approx(0, abs=1e-24)
        assert shifts[mixer, "a"] - shifts[mixer, "c"] == pytest.approx(5e-13)


def test_conditions_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib models.lib hbt_wcs\n.option seed=2\n.temp -40\n.param vdd=3.0\n")
    text = model_decks.at_conditions(header, tmp_path, 27, 3.3, "search").read_text()
    assert ".temp 27\n" in text and ".param vdd=3.3\n" in text
    assert ".lib models.lib hbt_wcs" in text and "seed=2" in text
    header.write_text(".lib models.lib hbt_wcs\n.temp -40\n")
    with pytest.raises(MeasureError):
        model_decks.at_conditions(header, tmp_path, 27, 3.3, "search")


def _bits(scale=1.0, skip=None):
    lines = []
    for (mixer, cell, bit) in model_decks.BIT_PROBES:
        if (mixer, cell, bit) != skip:
            value = 1.1e-5 * 2 ** bit * (scale if (mixer, cell, bit) == (2, "c", 3) else 1.0)
            lines.append(f"bit_{mixer}{cell}{bit} = {value:.10e}")
    return "\n".join(lines)


def test_same_draws():
    assert model_reading.same_draws({"one": _bits(), "two": _bits()}) == 0
    with pytest.raises(MeasureError):
        model_reading.same_draws({"one": _bits(), "two": _bits(1.01)})
    with pytest.raises(MeasureError):
        model_reading.same_draws({"one": _bits(), "two": _bits(skip=(4, "a", 0))})
    with pytest.raises(MeasureError):
        model_reading.bit_currents(_bits().replace("bit_1a0 = 1.1", "bit_1a0 = x1.1"), "garbled.log")


def test_load_impedance():
    assert model_reading.load_impedance("zre = 4.0e+02\nzim = -2.5e+01\n", "load.log") == pytest.approx(400 - 25j)
    for text in ("zre = 4.0e+02\n", "zre = 4.0e+06\nzim = 0\n", "zre = four\nzim = 0\n"):
        with pytest.raises(MeasureError):
            model_reading.load_impedance(text, "load.log")


def test_bit_lines_restore_the_held_codes():
    codes = {1: (20, 9), 2: (16, 16), 3: (0, 31), 4: (12, 18)}
    lines = model_decks.bit_lines(codes)
    assert lines[:8] == [f"alterparam code{mixer}{cell}=31" for mixer in model_decks.MIXERS for cell in "ac"]
    assert "alterparam code1a=20" in lines and "alterparam code1c=9" in lines and "alterparam code3a=0" in lines
    assert lines[-1] == "reset"
    assert model_decks.bit_lines()[-2:] == ["alterparam code=16", "reset"]


def test_code_map_check_catches_swapped_bits():
    bits = {(mixer, cell, bit): 1e-6 * 2 ** bit
            for mixer in model_decks.MIXERS for cell in "ac" for bit in range(model_decks.BITS)}
    own = [1e-6 * 2 ** bit for bit in range(model_decks.BITS)]
    lines = [f"dac_{code}_{mixer}{cell} = {model_reading.dac(code, own):.6e}" for code in model_decks.CHECK_CODES
             for mixer in model_decks.MIXERS for cell in "ac"]
    assert model_reading.check_dac("\n".join(lines), bits, "codemap.log") < 1e-3

    swapped = [line.replace("= 8.000000e-06", "= 1.600000e-05") if line.startswith("dac_8_1a") else line for line in lines]
    with pytest.raises(MeasureError, match="code map is wrong"):
        model_reading.check_dac("\n".join(swapped), bits, "codemap.log")
    with pytest.raises(MeasureError, match="no DAC current"):
        model_reading.check_dac("\n".join(lines[1:]), bits, "codemap.log")


def test_code_map_deck_runs_operating_points_alone():
    deck = model_decks.code_map_deck(Path("header.spice"), Path("cells.spice"), ROOT, "codemap")
    assert deck.splitlines()[0].startswith("codemap:")
    assert deck.count(" op") + deck.count("\nop") >= len(model_decks.CHECK_CODES) + 1
    assert "tran" not in deck and "ac lin" not in deck and "dc vant" not in deck
    assert all(f"alterparam code={code}" in deck for code in model_decks.CHECK_CODES)


def test_card_lines_hold_codes():
    cards = {mixer: {"ga": 1e-3, "gb": 1.4e-3} for mixer in model_decks.MIXERS}
    lines = model_decks.card_lines(cards, {2: (20, 11)})
    assert lines[1].startswith(".model mixer_s0m2 mixer codea=20 codec=11 ")
    assert "codea=16 codec=16" in lines[0]


class LinearRunner:
    """A stand-in for the model: each response linear in the weights, shifts and DAC current."""

    def __init__(self):
        self.count = 0
        rng = np.random.default_rng(7)
        # subcell s at phase theta + offset, harmonic n: a weight turns by n times the phase, a delay
        # adds -j n omega t; per relative weight and per picosecond
        omega = 2 * np.pi * 2.36e9
        offsets = {"a": -np.pi / 4, "b": 0.0, "c": np.pi / 4}
        self.basis = {}
        for mixer in model_decks.MIXERS:
            theta = np.pi / 4 * (mixer - 1)
            for order in (3, 5):
                turn = {cell: np.exp(1j * order * (theta + offset)) / order for cell, offset in offsets.items()}
                self.basis[mixer, order, "ga"] = turn["a"]
                self.basis[mixer, order, "gc"] = turn["c"]
                for cell in "abc":
                    self.basis[mixer, order, f"t{cell}"] = -1j * order * omega * 1e-12 * turn[cell] * (1.4 if cell == "b" else 1)
        self.code_basis = {(cell, kind): complex(*rng.normal(size=2)) * 1e-3 for cell in "ac" for kind in "kq"}

    def phasors(self, batch):
        self.count += len(batch)
        found = []
        for cards, order, codes in batch:
            result = {}
            for mixer, card in cards.items():
                if order == 1:
                    result[mixer] = 2.0 + 0j
                    continue
                value = sum(self.basis[mixer, order, key] * (card[key] / 1e-3 - 1 if key.startswith("g") else card[key] * 1e12)
                            for key in ("ga", "gc", "tb", "ta", "tc"))
                a, c = (codes or {}).get(mixer, (16, 16))
                for cell, code in (("a", a), ("c", c)):
                    bits = [card[f"i{cell}{bit}"] for bit in range(model_decks.BITS)]
                    lsbs = (model_reading.dac(code, bits) - model_reading.dac(16, bits)) / bits[0]
                    value += lsbs * (self.code_basis[cell, "k"] * card[f"k{cell}"] + self.code_basis[cell, "q"]
                                     * card[f"q{cell}"] / model_fitting.TIME_BASIS) * (1 if order == 3 else 0.5)
                result[mixer] = 2.0 * value
            found.append(result)
        return found


def _cards():
    cards = {mixer: {"ga": 1e-3, "gb": 1.4e-3, "gc": 1e-3, "ta": 0.0, "tb": 0.0, "tc": 0.0,
                     "ka": 1.0, "kc": 1.0, "qa": 0.0, "qc": 0.0} for mixer in model_decks.MIXERS}
    for card in cards.values():
        card.update({f"i{cell}{bit}": 1.1e-5 * 2 ** bit for cell in "ac" for bit in range(model_decks.BITS)})
    return cards


def test_code_slope_fit_matches_its_targets():
    runner = LinearRunner()
    fundamental = {mixer: 2.0 for mixer in model_decks.MIXERS}
    targets = {mixer: (3e-4 * np.exp(1j * mixer), -2e-4 * np.exp(-0.5j * mixer)) for mixer in model_decks.MIXERS}
    cards = model_fitting.fit_code_slopes(runner, _cards(), targets, fundamental)
    found = runner.phasors([(cards, 3, None), (cards, 3, {m: (17, 16) for m in model_decks.MIXERS}),
                            (cards, 3, {m: (16, 17) for m in model_decks.MIXERS})])
    for mixer in model_decks.MIXERS:
        assert (found[1][mixer] - found[0][mixer]) / 2 == pytest.approx(targets[mixer][0], rel=1e-9)
        assert (found[2][mixer] - found[0][mixer]) / 2 == pytest.approx(targets[mixer][1], rel=1e-9)


def test_residual_fit_matches_third_and_fifth():
    runner = LinearRunner()
    targets = {3: {m: 1e-3 * np.exp(0.3j * m) for m in model_decks.MIXERS},
               5: {m: 2e-3 * np.exp(-0.2j * m) for m in model_decks.MIXERS}}
    cards, before = model_fitting.fit_residuals(runner, _cards(), targets, None, ("weight_a", "weight_c", "time_b", "time_ac"))
    found = runner.phasors([(cards, 1, None), (cards, 3, None), (cards, 5, None)])
    for order, index in ((3, 1), (5, 2)):
        for mixer in model_decks.MIXERS:
            assert found[index][mixer] / 2 == pytest.approx(targets[order][mixer], rel=1e-6)
            assert before[order][mixer] != pytest.approx(targets[order][mixer], rel=1e-3)


def test_residual_fit_of_the_third_alone_moves_only_the_outer_weights():
    runner = LinearRunner()
    targets = {3: {m: 1e-3 * np.exp(0.3j * m) for m in model_decks.MIXERS}}
    cards, _ = model_fitting.fit_residuals(runner, _cards(), targets)
    for mixer in model_decks.MIXERS:
        assert cards[mixer]["tb"] == 0 and cards[mixer]["ta"] == 0
        assert cards[mixer]["ga"] != 1e-3 and cards[mixer]["gc"] != 1e-3


class DelayRunner:
    """A stand-in whose wanted output turns with the common switching delay as a delay of the LO would."""

    def __init__(self):
        self.count = 0

    def phasors(self, batch):
        self.count += len(batch)
        omega = 2 * np.pi * post.LO_FREQUENCY
        return [{mixer: 0.01 * np.exp(1j * (0.4 * mixer + omega * card["tsw"])) for mixer, card in cards.items()}
                for cards, _, _ in batch]


def test_delay_fit_takes_the_transistors_phase():
    omega = 2 * np.pi * post.LO_FREQUENCY
    delays = {mixer: (3 + mixer) * 1e-12 for mixer in model_decks.MIXERS}
    transistor = {mixer: 0.02 * np.exp(1j * (0.4 * mixer + omega * delays[mixer])) for mixer in model_decks.MIXERS}
    cards = {mixer: {"tsw": -2.7e-12} for mixer in model_decks.MIXERS}
    fitted = model_fitting.fit_delay(DelayRunner(), cards, transistor)
    for mixer in model_decks.MIXERS:
        assert fitted[mixer]["tsw"] == pytest.approx(delays[mixer], abs=1e-16)


def _write_lines(path, end, pole=0.0, step=5e-14, keep=10):
    """Eight trapezoid LO lines, line p a p/8 period late, 30 ps edges, through one pole if asked."""
    from scipy import signal
    time = np.arange(0, end, step)
    phase = (time / model_reading.LO_PERIOD) % 1.0
    lines = {}
    for line in range(8):
        shifted = (phase - line / 8) % 1.0 * model_reading.LO_PERIOD
        edge = 30e-12
        wave = np.clip(shifted / edge, 0, 1) - np.clip((shifted - model_reading.LO_PERIOD / 2) / edge, 0, 1)
        wave = 0.5 * wave - 0.25
        if pole:
            _, wave, _ = signal.lsim(([1], [pole, 1]), wave, time, X0=[wave[0] * pole])
        lines[line] = wave
    rows = [" ".join(["time v(lo%d)" % line for line in range(8)])]
    for index in range(0, time.size, keep):
        rows.append(" ".join(f"{time[index]:.10e} {lines[line][index]:.10e}" for line in range(8)))
    path.write_text("\n".join(rows) + "\n")


def test_lo_timing_finds_the_line_pole(tmp_path):
    _write_lines(tmp_path / "tone.txt", 7e-9, pole=12e-12)
    _write_lines(tmp_path / "lines.txt", 3e-9)
    delays = {(mixer, cell): 1e-12 * (mixer - {"a": 1, "b": 0, "c": -1}[cell])
              for mixer in model_decks.MIXERS for cell in "abc"}
    found = model_fitting.lo_timing(tmp_path / "tone.txt", tmp_path / "lines.txt", delays)
    for mixer in model_decks.MIXERS:
        assert found[mixer]["tlo"] == pytest.approx(12e-12, rel=2e-3)
        assert found[mixer]["tsw"] == pytest.approx(1e-12 * mixer, abs=1e-18)


def _rf_logs(conductance, capacitance, pole, missing=None):
    bare = {1: 30 + 4j, 3: 28 + 9j}
    char, term = [], []
    for order in model_decks.RF_ORDERS:
        omega = 2 * np.pi * model_decks.TONES[order]
        loaded = 1 / (1 / (2 * bare[order]) + 4 * (conductance + 1j * omega * capacitance)) / 2
        values = {f"zin_{order}": loaded}
        for mixer in model_decks.MIXERS:
            pin = 300 / (1 + 1j * omega * 0.5e-12 * mixer)
            values[f"rf_{order}_{mixer}"] = 0.7 * mixer * pin / (1 + 1j * omega * pole)
            values[f"zif_{order}_{mixer}"] = pin
        for name, value in values.items():
            if name != missing:
                char += [f"{name}_re = {value.real:.12e}", f"{name}_im = {value.imag:.12e}"]
        term += [f"zin_{order}_re = {bare[order].real:.12e}", f"zin_{order}_im = {bare[order].imag:.12e}"]
    return "\n".join(char), "\n".join(term)


def test_rf_path_finds_the_input_load_and_pole():
    found = model_fitting.rf_path(*_rf_logs(1e-4, 40e-15, 12e-12), "test")
    for mixer in model_decks.MIXERS:
        assert found[mixer]["gin"] == pytest.approx(1e-4, rel=1e-6)
        assert found[mixer]["cin"] == pytest.approx(40e-15, rel=1e-6)
        assert found[mixer]["trf"] == pytest.approx(12e-12, rel=1e-6)


def test_rf_path_fails_on_a_missing_line():
    with pytest.raises(MeasureError, match="zif_3_2"):
        model_fitting.rf_path(*_rf_logs(1e-4, 40e-15, 12e-12, missing="zif_3_2"), "test")


def test_characterisation_deck_measures_the_rf_path():
    deck = model_decks.characterisation_deck("h.spice", "n.spice", ROOT, "char")
    for order in model_decks.RF_ORDERS:
        assert f"ac lin 1 {model_decks.TONES[order]:.6g}" in deck
        assert f"print zif_{order}_4_re zif_{order}_4_im" in deck
    assert deck.index("alter @izif1[acmag] = 1") < deck.index("dc vant")


def test_termination_deck_writes_the_model_lines():
    deck = model_decks.termination_deck("h.spice", "n.spice", ROOT, "term")
    assert "wrdata term_lo.txt v(lo0)" in deck
    assert ".model mixer_s0m4 mixer" in deck


def test_switch_lag_finds_a_known_pole():
    lines = []
    for index, frequency in enumerate(model_decks.LAG_FREQUENCIES):
        omega = 2 * np.pi * frequency
        for mixer in model_decks.MIXERS:
            pin = 300 / (1 + 1j * omega * 0.6e-12)
            values = {f"lo_{index}_{mixer}": 1e-3 * pin * np.exp(-1j * omega * 2e-12) / (1 + 1j * omega * 9e-12),
                      f"zlo_{index}_{mixer}": pin}
            for name, value in values.items():
                lines += [f"{name}_re = {value.real:.12e}", f"{name}_im = {value.imag:.12e}"]
    found = model_fitting.switch_lag("\n".join(lines), "test")
    for mixer in model_decks.MIXERS:
        assert found[mixer]["tsp"] == pytest.approx(9e-12, rel=1e-6)


def test_model_needs_its_bench():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    for argv in ([], ["codemap"], ["codemap", "extra"]):
        done = subprocess.run([sys.executable, "-m", "beammixer.model", *argv], cwd=ROOT, env=environment,
                              capture_output=True, text=True)
        assert done.returncode == 2
        assert ("usage" if len(argv) > 1 else "SIGNOFF_DIR is not set") in done.stderr


def test_residual_fit_second_pass_runs_the_codes_alone():
    runner = LinearRunner()
    batches = []
    phasors = runner.phasors
    runner.phasors = lambda batch: batches.append(len(batch)) or phasors(batch)
    targets = {3: {m: 1e-3 * np.exp(0.3j * m) for m in model_decks.MIXERS},
               5: {m: 2e-3 * np.exp(-0.2j * m) for m in model_decks.MIXERS}}
    model_fitting.fit_residuals(runner, _cards(), targets, None, ("weight_a", "weight_c", "time_b", "time_ac"))
    assert batches == [3 + 4 * 2, 3]
