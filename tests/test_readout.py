# -----------------------------------------------------------------------------
# test_readout.py  Read-bench figures on an ideal macro with known answers
# -----------------------------------------------------------------------------
import pytest

from bidrom import measure, readout, rom, schedule

VDD = 0.7
DELAY = 5e-9
RAMP = 1e-9
CURRENT = 1e-6


def ideal_read(words, flip=None):
    """Waveforms of a macro whose vddv follows en, whose outputs settle 5 ns
    after each step and are 0 in sleep, and which draws a constant 1 uA."""
    steps, stop = schedule.read_steps(words)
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


def test_output_constant_at_zero_counts_when_low():
    # Column 3 is 0 in every word, so q3 is high at no en fall.
    words = [word & ~(1 << 3) for word in rom.load()]
    waves, steps, stop = ideal_read(words)
    figures, _ = readout.read_figures(waves, steps, stop, words)
    assert figures["outputs_clamped"] == 16
    assert figures["constant_outputs"] == 1
    assert figures["bits_correct"] == 256


def test_output_constant_at_zero_that_rises_in_sleep_is_not_clamped():
    words = [word & ~(1 << 3) for word in rom.load()]
    waves, steps, stop = ideal_read(words)
    rise = next(index for index, at in enumerate(waves["time"]) if at > steps[-1][0] - 0.5e-6)
    waves["v(q3)"][rise] = VDD
    figures, _ = readout.read_figures(waves, steps, stop, words)
    assert figures["outputs_clamped"] == 15


def powered_up(waves, glitch_at, glitch):
    """Ramps the supply over the first 50 ns and puts a q0 glitch at glitch_at."""
    time = waves["time"]
    index = next(index for index, at in enumerate(time) if at > 0)
    time[index:index] = [10e-9, 40e-9, 50e-9, 60e-9, 70e-9]
    for name in waves:
        if name != "time":
            waves[name][index:index] = [waves[name][index - 1]] * 5
    for offset, at in enumerate(time[index:index + 5]):
        waves["v(vdd_macro)"][index + offset] = VDD * min(at / 50e-9, 1.0)
    waves["v(vdd_macro)"][0] = 0.0
    waves["v(q0)"][time.index(glitch_at)] = glitch
    return waves


# A q0 glitch while the supply ramps is not judged, one after it is up fails.
@pytest.mark.parametrize("glitch_at, clamped", [(10e-9, 16), (60e-9, 15)])
def test_clamp_is_judged_once_the_supply_is_up(glitch_at, clamped):
    words = rom.load()
    waves, steps, stop = ideal_read(words)
    waves = powered_up(waves, glitch_at, 0.5 * VDD)
    figures, _ = readout.read_figures(waves, steps, stop, words)
    assert figures["outputs_clamped"] == clamped


def test_supply_up_time_of_a_ramp():
    time = [0.0, 50e-9, 100e-9]
    assert readout.supply_up(time, [0.0, VDD, VDD], VDD) == pytest.approx(47.5e-9)
    assert readout.supply_up(time, [VDD, VDD, VDD], VDD) == 0.0


# Codes at the ends of what the read must handle
def test_code_with_no_one_reads_every_bit_and_names_the_clamp_delay():
    words = [0] * 16
    waves, steps, stop = ideal_read(words)
    figures, _ = readout.read_figures(waves, steps, stop, words)
    assert figures["bits_correct"] == 256
    assert figures["outputs_clamped"] == 16 and figures["constant_outputs"] == 16
    assert isinstance(figures["clamp_delay_ns"], measure.Unmeasured)
    assert figures["enable_valid_ns"] == 0.0


def test_code_with_each_output_high_in_one_word_reads_to_its_last_sample():
    words = [1 << word for word in range(16)]
    waves, steps, stop = ideal_read(words)
    assert waves["time"][-1] == stop
    figures, read_words = readout.read_figures(waves, steps, stop, words)
    assert figures["bits_correct"] == 256
    assert figures["enable_valid_ns"] == pytest.approx(DELAY * 1e9, abs=0.01)
    assert figures["clamp_delay_ns"] == pytest.approx(DELAY * 1e9, abs=1.0)


def test_first_wake_starts_from_the_sleep_level():
    # vddv ramps from 0.2 V with en, so it is half way up when en crosses vdd/2
    words = rom.load()
    waves, steps, stop = ideal_read(words)
    figures, _ = readout.read_figures(waves, steps, stop, words)
    assert figures["first_wake_vddv_ratio"] == pytest.approx((0.2 + VDD) / 2 / VDD, rel=1e-6)
    assert [round(rise * 1e9) for rise, _ in readout.wakes(waves)][0] == round((schedule.READ_WAKE + RAMP / 2) * 1e9)


def test_output_never_high_at_an_en_fall_leaves_the_other_figures():
    # q5 stays low in every read, as in a read too slow for its supply
    words = rom.load()
    waves, steps, stop = ideal_read(words)
    waves["v(q5)"] = [0.0] * len(waves["time"])
    figures, _ = readout.read_figures(waves, steps, stop, words)
    assert isinstance(figures["outputs_clamped"], measure.Unmeasured)
    assert "q5" in figures["outputs_clamped"].reason
    assert isinstance(figures["clamp_delay_ns"], measure.Unmeasured)
    assert figures["bits_correct"] == 256 - sum((word >> 5) & 1 for word in words)
