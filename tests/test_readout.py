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


# Wake bench
def ideal_wake(words, pulses=(), pg_levels=(0.0, VDD), extra=()):
    """Waveforms of the wake bench on a macro whose outputs settle 5 ns after
    en rises. pulses are (bit, level, at): a 1 ns triangle on that output.
    pg steps through pg_levels at 2 ns intervals from the en rise."""
    steps = schedule.wake_steps(words)
    rise = steps[1][0]
    stop = rise + 100e-9
    address = steps[1][1]
    marks = sorted({0.0, rise, rise + RAMP, rise + DELAY, rise + DELAY + RAMP, stop}
                   | {at + offset for _, _, at in pulses for offset in (-RAMP, 0.0, RAMP)}
                   | {rise + 2e-9 * index + offset for index in range(len(pg_levels))
                      for offset in (0.0, 0.1e-9)} | set(extra))
    waves = {"time": marks}

    def ramp(at, start, low, high):
        return low + (high - low) * min(max((at - start) / RAMP, 0.0), 1.0)

    waves["v(vdd_macro)"] = [VDD for _ in marks]
    waves["v(en)"] = [ramp(at, rise, 0.0, VDD) for at in marks]
    waves["v(xdut.vddv)"] = [ramp(at, rise, 0.2, VDD) for at in marks]
    for bit in range(4):
        start, end = ((steps[0][1] >> bit) & 1) * VDD, ((address >> bit) & 1) * VDD
        waves[f"v(a{bit})"] = [ramp(at, rise, start, end) for at in marks]
    for bit in range(16):
        high = ((words[address] >> bit) & 1) * VDD
        values = [ramp(at, rise + DELAY, 0.0, high) for at in marks]
        for pulse_bit, level, at_peak in pulses:
            if pulse_bit == bit:
                values = [max(value, level * (1 - abs(at - at_peak) / RAMP)) for value, at in zip(values, marks)]
        waves[f"v(q{bit})"] = values

    def pg(at):
        index = min(max(int((at - rise + 0.1e-9) // 2e-9), 0), len(pg_levels) - 1) if at >= rise else 0
        return pg_levels[index]
    waves["v(xdut.pg)"] = [pg(at) for at in marks]
    return waves, steps


def zero_bits(words):
    address = schedule.wake_word(words)
    return [bit for bit in range(16) if not (words[address] >> bit) & 1]


def test_wake_word_has_the_most_zero_bits():
    words = [0xFFFF, 0x00F0, 0x0F00, 0xFF0F]
    assert schedule.wake_word(words) == 1
    assert schedule.wake_steps(words) == [(0.0, 2, 0), (schedule.WAKE_EDGE, 1, 1)]


def test_wake_of_an_ideal_macro():
    words = rom.load()
    waves, steps = ideal_wake(words)
    figures, (address, found) = readout.wake_figures(waves, steps, words)
    assert address == schedule.wake_word(words)
    assert figures["zero_level_ratio"] == 0.0
    assert figures["pg_edges"] == 1
    assert figures["enable_valid_ns"] == pytest.approx(DELAY * 1e9, abs=0.01)


def test_wake_pulse_on_a_zero_output_is_its_level_over_vdd():
    words = rom.load()
    bit = zero_bits(words)[0]
    waves, steps = ideal_wake(words, pulses=[(bit, 0.3, schedule.WAKE_EDGE + 3e-9)])
    figures, (_, found) = readout.wake_figures(waves, steps, words)
    assert figures["zero_level_ratio"] == pytest.approx(0.3 / VDD, rel=1e-3)
    assert found[1] == bit


# Unequal pulses on two 0 outputs, in both orders
@pytest.mark.parametrize("swap", [False, True])
def test_wake_takes_the_highest_zero_output(swap):
    words = rom.load()
    first, second = zero_bits(words)[:2]
    low, high = (first, second) if not swap else (second, first)
    waves, steps = ideal_wake(words, pulses=[(low, 0.1, schedule.WAKE_EDGE + 3e-9), (high, 0.25, schedule.WAKE_EDGE + 2e-9)])
    figures, (_, found) = readout.wake_figures(waves, steps, words)
    assert figures["zero_level_ratio"] == pytest.approx(0.25 / VDD, rel=1e-3)
    assert found[1] == high


def test_wake_pulse_outside_the_window_or_on_a_one_output_is_not_counted():
    words = rom.load()
    address = schedule.wake_word(words)
    one = next(bit for bit in range(16) if (words[address] >> bit) & 1)
    zero = zero_bits(words)[0]
    edge = schedule.WAKE_EDGE
    waves, steps = ideal_wake(words, pulses=[(zero, 0.3, edge - 3e-9), (zero, 0.3, edge + 40e-9), (one, 0.3, edge + 2e-9)])
    figures, _ = readout.wake_figures(waves, steps, words)
    assert figures["zero_level_ratio"] == 0.0


def test_wake_counts_every_pg_edge():
    words = rom.load()
    waves, steps = ideal_wake(words, pg_levels=(0.0, VDD, 0.0, VDD))
    figures, _ = readout.wake_figures(waves, steps, words)
    assert figures["pg_edges"] == 3


def test_wake_of_a_word_with_no_zero_bit_is_unmeasured():
    words = [0xFFFF] * 16
    waves, steps = ideal_wake(words)
    figures, (_, found) = readout.wake_figures(waves, steps, words)
    assert found is None
    assert isinstance(figures["zero_level_ratio"], measure.Unmeasured)


def test_wake_with_en_never_rising_or_rising_twice_fails():
    words = rom.load()
    edge = schedule.WAKE_EDGE
    waves, steps = ideal_wake(words, extra=(edge + 20e-9, edge + 21e-9, edge + 40e-9, edge + 41e-9))
    flat = dict(waves, **{"v(en)": [0.0] * len(waves["time"])})
    with pytest.raises(measure.MeasureError):
        readout.wake_figures(flat, steps, words)
    twice = dict(waves, **{"v(en)": [VDD if edge + 1e-9 <= at <= edge + 20e-9 or at >= edge + 41e-9 else 0.0
                                      for at in waves["time"]]})
    with pytest.raises(measure.MeasureError):
        readout.wake_figures(twice, steps, words)


def test_wake_window_outside_the_waveform_fails():
    time = [0.0, 1e-9, 2e-9]
    with pytest.raises(measure.MeasureError):
        readout.peak(time, [0.0, 0.5, 0.0], 1e-9, 3e-9)
    assert readout.peak(time, [0.0, 0.5, 0.0], 0.5e-9, 1.5e-9) == 0.5
    assert readout.peak(time, [0.0, 0.5, 0.0], 0.0, 0.5e-9) == pytest.approx(0.25)


def test_read_lists_the_highest_zero_level_of_its_wakes():
    words = rom.load()
    waves, steps, stop = ideal_read(words)
    figures, _ = readout.read_figures(waves, steps, stop, words)
    assert figures["wake_zero_level_ratio"] == 0.0
    rise, address, _ = readout.wake_windows(waves, steps, stop, words)[1]
    bit = next(bit for bit in range(16) if not (words[address] >> bit) & 1)
    index = next(index for index, at in enumerate(waves["time"]) if at > rise + RAMP)
    waves["time"].insert(index, rise + 2 * RAMP)
    for name in waves:
        if name != "time":
            waves[name].insert(index, waves[name][index - 1])
    waves[f"v(q{bit})"][index] = 0.2
    figures, _ = readout.read_figures(waves, steps, stop, words)
    assert figures["wake_zero_level_ratio"] == pytest.approx(0.2 / VDD, rel=1e-6)
