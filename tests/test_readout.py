# -----------------------------------------------------------------------------
# test_readout.py  Read-bench figures on an ideal macro with known answers
# -----------------------------------------------------------------------------
import pytest

from bidrom import readout, rom, schedule

VDD = 0.7
DELAY = 5e-9
RAMP = 1e-9
CURRENT = 1e-6


def ideal_read(words, flip=None):
    """Waveforms of a macro whose vddv follows en, whose outputs settle 5 ns
    after each step and are 0 in sleep, and which draws a constant 1 uA."""
    steps, stop = schedule.read_steps()
    names = ["v(vdd_macro)", "i(vmacro)", "v(en)", "v(xdut.vddv)"] + readout.address_names() + readout.output_names()
    waves = {name: [] for name in ["time"] + names}

    def levels(step):
        _, address, en = step
        word = words[address] if en else 0
        if flip and flip[0] == address and en:
            word ^= 1 << flip[1]
        values = {"v(vdd_macro)": VDD, "i(vmacro)": CURRENT, "v(en)": VDD * en,
                  "v(xdut.vddv)": VDD if en else 0.2}
        values.update({f"v(a{bit})": VDD * ((address >> bit) & 1) for bit in range(4)})
        values.update({f"v(q{bit})": VDD * ((word >> bit) & 1) for bit in range(16)})
        return values

    previous = levels(steps[0])
    points = [(0.0, previous)]
    for step in steps[1:]:
        current = levels(step)
        inputs = {name: current[name] for name in ("v(en)", "v(xdut.vddv)") + tuple(readout.address_names())}
        points.append((step[0], previous))
        points.append((step[0] + RAMP, {**previous, **inputs}))
        points.append((step[0] + DELAY, {**previous, **inputs}))
        points.append((step[0] + DELAY + RAMP, current))
        previous = current
    points.append((stop, previous))
    for at, values in points:
        waves["time"].append(at)
        for name in names:
            waves[name].append(values[name])
    return waves, steps, stop


def test_ideal_macro_reads_every_bit():
    words = rom.load()
    waves, steps, stop = ideal_read(words)
    figures, read_words = readout.read_figures(waves, steps, stop, words)
    assert figures["bits_correct"] == 256
    assert [word for _, word in read_words] == words
    assert figures["outputs_clamped"] == 16


def test_one_wrong_bit_is_counted():
    words = rom.load()
    waves, steps, stop = ideal_read(words, flip=(7, 3))
    figures, _ = readout.read_figures(waves, steps, stop, words)
    assert figures["bits_correct"] == 255


def test_energy_of_a_constant_current():
    words = rom.load()
    waves, steps, stop = ideal_read(words)
    figures, _ = readout.read_figures(waves, steps, stop, words)
    assert figures["energy_per_access_pj"] == pytest.approx(CURRENT * 1e-6 * VDD * 1e12, rel=1e-6)


def test_enable_to_valid_of_an_ideal_macro():
    words = rom.load()
    waves, steps, stop = ideal_read(words)
    figures, _ = readout.read_figures(waves, steps, stop, words)
    # en and the outputs both cross half the supply half way up a 1 ns ramp
    assert figures["enable_valid_ns"] == pytest.approx(DELAY * 1e9, abs=0.01)
