# -----------------------------------------------------------------------------
# test_schedule.py  Bench sequences cover the cases they must
# -----------------------------------------------------------------------------
from functools import reduce

from bidrom import rom, schedule


def test_clamp_words_set_every_output():
    words = rom.load()
    assert reduce(lambda left, right: left | right, (words[word] for word in schedule.CLAMP_WORDS)) == 0xFFFF


def test_read_visits_every_word_in_order_after_wake():
    steps, stop = schedule.read_steps()
    assert steps[0] == (0.0, 0, 0)
    assert [step[1] for step in steps[1:17]] == list(range(16))
    assert all(step[2] == 1 for step in steps[1:17])
    assert stop > steps[-1][0]


def test_read_changes_address_while_asleep():
    steps, _ = schedule.read_steps()
    asleep = [step for step in steps[1:] if step[2] == 0]
    addresses = {step[1] for step in asleep}
    assert len(asleep) == 2 * len(schedule.CLAMP_WORDS)
    assert len(addresses) > len(schedule.CLAMP_WORDS)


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
    assert f"{schedule.READ_WAKE:.4e} 0" in text
    assert f"{schedule.READ_WAKE + schedule.EDGE:.4e} {{vdd}}" in text
