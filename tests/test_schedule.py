# -----------------------------------------------------------------------------
# test_schedule.py  Bench sequences cover the cases they must
# -----------------------------------------------------------------------------
from functools import reduce

import pytest

from bidrom import rom, schedule


# Codes of the project's own: the committed one, seed 7's, one with a column
# that is 0 in every word, and one whose words each set a single bit.
CODES = {
    "committed": rom.load(),
    "seed7": rom.draw(7),
    "unused_bit": [word & ~(1 << 6) for word in rom.draw(7)],
    "one_hot": [1 << word for word in range(16)],
}


def covered(words, chosen):
    return reduce(lambda left, right: left | right, (words[word] for word in chosen), 0)


@pytest.mark.parametrize("name", CODES)
def test_clamp_words_set_every_output_the_code_uses(name):
    words = CODES[name]
    assert covered(words, schedule.clamp_words(words)) == covered(words, range(16))


def test_clamp_words_of_single_bit_words_take_every_word():
    assert sorted(schedule.clamp_words(CODES["one_hot"])) == list(range(16))


def test_clamp_words_greedy_takes_the_widest_first():
    words = [0x0001, 0x00FF, 0xFF00, 0x0F0F] + [0] * 12
    assert schedule.clamp_words(words) == (1, 2)


@pytest.mark.parametrize("name", CODES)
def test_read_sleeps_follow_the_code(name):
    words = CODES[name]
    steps, _ = schedule.read_steps(words)
    falls = [steps[index - 1][1] for index, step in enumerate(steps) if index and steps[index - 1][2] and not step[2]]
    assert covered(words, falls) == covered(words, range(16))


def test_read_visits_every_word_in_order_after_wake():
    steps, stop = schedule.read_steps(rom.load())
    assert steps[0] == (0.0, 0, 0)
    assert [step[1] for step in steps[1:17]] == list(range(16))
    assert all(step[2] == 1 for step in steps[1:17])
    assert stop > steps[-1][0]


@pytest.mark.parametrize("name", CODES)
def test_read_changes_address_in_every_sleep(name):
    steps, _ = schedule.read_steps(CODES[name])
    for index, step in enumerate(steps):
        if index and steps[index - 1][2] and not step[2]:
            assert steps[index + 1][2] == 0 and steps[index + 1][1] != step[1]
            assert steps[index + 2][2] == 1 and steps[index + 2][1] == steps[index + 1][1]


def test_access_enters_every_word_from_complement_and_from_zero():
    words = schedule.access_words()
    transitions = list(zip(words, words[1:]))
    for word in range(16):
        assert (15 - word, word) in transitions
        if word:
            assert (0, word) in transitions
    assert transitions[0] == (0, 1)
    assert transitions.count((0, 1)) >= 2


def test_stimulus_edges_follow_steps(tmp_path):
    schedule.write_stimuli(tmp_path)
    text = (tmp_path / "read_stimulus.sp").read_text()
    assert "vsource_en source_en 0 pwl(" in text
    _, stop = schedule.read_steps(rom.load())
    assert f"stop_time={stop + schedule.RUN_TAIL:.4e}" in text
    assert f"{schedule.READ_WAKE:.4e} 0" in text
    assert f"{schedule.READ_WAKE + schedule.EDGE:.4e} {{vdd}}" in text


def test_wake_word_has_most_zero_bits_and_lowest_address():
    words = [0xFFFF] * 16
    words[9] = 0x0003
    words[5] = 0x0300
    assert schedule.wake_word(words) == 5
    words[5], words[9] = 0x0001, 0x0300
    assert schedule.wake_word(words) == 5
    words[9] = 0x0000
    assert schedule.wake_word(words) == 9


def test_wake_starts_asleep_at_the_complement_and_changes_address_on_the_en_edge(tmp_path):
    words = rom.load()
    word = schedule.wake_word(words)
    assert schedule.wake_steps(words) == [(0.0, 15 - word, 0), (schedule.WAKE_EDGE, word, 1)]
    schedule.write_stimuli(tmp_path)
    text = (tmp_path / "wake_stimulus.sp").read_text()
    rising = f"{schedule.WAKE_EDGE + schedule.EDGE:.4e} {{vdd}}"
    for pin in ["en"] + [f"a{bit}" for bit in range(4) if (word >> bit) & 1]:
        block = text[text.index(f"vsource_{pin} "):].split("+ )")[0]
        assert rising in block, pin


def test_wake_points_follow_each_rise_of_en_only():
    steps = [(0.0, 0, 0), (1e-7, 0, 1), (5e-7, 3, 0), (9e-7, 3, 1)]
    points = schedule.wake_points(schedule.pwl(steps, lambda step: "{vdd}" if step[2] else "0"), steps)
    times = [float(point.split()[0]) for point in points]
    assert times == sorted(times) and len(set(times)) == len(times)
    extra = len(points) - len(schedule.pwl(steps, lambda step: "{vdd}" if step[2] else "0"))
    assert extra == 2 * schedule.WAKE_POINTS
    first = 1e-7 + schedule.EDGE + schedule.WAKE_POINT
    assert f"{first:.4e} {{vdd}}" in points
    assert not any(5.1e-7 < time < 8.9e-7 for time in times)
