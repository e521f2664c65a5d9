# -----------------------------------------------------------------------------
# test_liberty.py  Liberty writer, functions, side states and measurements
# -----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from bidrom import liberty, rom
from bidrom.liberty import NS, CharacterisationError, Transition, Trial

CASES = Path(__file__).resolve().parent / "cases"


# Liberty writer
def toy_library(rows):
    group = liberty.Group("q0", "a0", "en & !a3 & !a2 & !a1", "positive_unate",
                          {"cell_rise": rows, "rise_transition": rows}, {"rise_power": [[0.01]], "fall_power": [[0.02]]})
    return liberty.Library("tt", 0.8, 25, 1328.23, (0.1, 0.2, 0.3), (1e-15, 2e-15), dict.fromkeys(liberty.INPUTS, 2e-15),
                           dict.fromkeys(liberty.OUTPUTS, "en"), {"!en": 1e-9, "en": 3e-9}, [group], ["toy library"])


def test_known_numbers_land_at_their_index():
    rows = [[10 * slew + load for load in range(2)] for slew in range(3)]
    text = liberty.render(toy_library(rows))
    assert liberty.read_table(text, "q0", "a0", "en & !a3 & !a2 & !a1", "cell_rise") == rows
    assert liberty.read_table(text, "q0", "a0", "en & !a3 & !a2 & !a1", "cell_rise")[2][1] == 21
    assert 'index_1 ("0.1, 0.2, 0.3");' in text and 'index_2 ("0.001, 0.002");' in text
    assert "cell_leakage_power : 2;" in text and "capacitance : 0.002;" in text


def test_table_of_another_arc_is_not_found():
    text = liberty.render(toy_library([[1, 2]] * 3))
    with pytest.raises(CharacterisationError, match="no cell_fall"):
        liberty.read_table(text, "q0", "a0", "en & !a3 & !a2 & !a1", "cell_fall")


# Functions from the code
def test_function_of_a_small_code():
    words = [1, 2, 3, 0]
    assert liberty.function_of(words, 0) == "en & ((!a1 & !a0) | (a1 & !a0))"
    assert liberty.function_of(words, 1) == "en & ((!a1 & a0) | (a1 & !a0))"
    assert liberty.function_of(words, 2) == "0"


def test_function_of_a_code_file():
    words = rom.load(CASES / "liberty_code.hex")
    assert liberty.function_of(words, 0) == "en & ((!a3 & !a2 & !a1 & !a0) | (!a3 & a2 & !a1 & a0))"
    assert liberty.function_of(words, 1) == "en & ((!a3 & !a2 & a1 & a0))"


# Slowest side state
def test_slowest_state_in_either_order():
    fast, slow = Transition("a0", 0, True), Transition("a0", 6, True)
    assert liberty.slowest([(1.0e-9, fast), (2.0e-9, slow)]) == slow
    assert liberty.slowest([(2.0e-9, slow), (1.0e-9, fast)]) == slow


def test_picked_state_sets_when_and_sense():
    words = rom.load(CASES / "liberty_code.hex")
    edges = liberty.arc_edges(words)
    positive = liberty.ArcEdge("q0", "a0", True, True)
    negative = liberty.ArcEdge("q0", "a0", True, False)
    assert edges[positive] == [Transition("a0", 4, True)]
    assert edges[negative] == [Transition("a0", 1, False)]
    rising = liberty.ArcEdge("q0", "a1", True, False)
    assert len(edges[rising]) == 2
    for order in (1, -1):
        delays = {(transition, "q0"): value for transition, value in zip(edges[rising][::order], (3e-9, 1e-9)[::order])}
        chosen = liberty.pick_states({rising: edges[rising]}, delays)[rising]
        assert delays[(chosen, "q0")] == 3e-9
    assert liberty.side_state(Transition("a0", 4, True)) == "en & !a3 & a2 & !a1"
    assert liberty.sense(positive) == "positive_unate"
    assert liberty.sense(negative) == "negative_unate"
    assert liberty.sense(liberty.ArcEdge("q0", "a0", False, False)) == "positive_unate"


def test_every_edge_of_a_pin_has_its_sense():
    """A pin edge that moves an output in either sense keeps an arc edge of that sense."""
    words = rom.load(CASES / "liberty_code.hex")
    edges = liberty.arc_edges(words)
    for transition in liberty.search_transitions():
        before, after = liberty.outputs_of(words, transition.before()), liberty.outputs_of(words, transition.after())
        for pin in liberty.OUTPUTS:
            if before[pin] != after[pin]:
                edge = liberty.ArcEdge(pin, transition.pin, bool(after[pin]), transition.rising)
                assert transition in edges[edge]


def test_missing_delay_of_a_state_fails():
    words = rom.load(CASES / "liberty_code.hex")
    edges = liberty.arc_edges(words)
    with pytest.raises(CharacterisationError, match="no delay"):
        liberty.pick_states(edges, {})


# Waveforms and measurements
def waves(trial, words, vdd=0.8, delay=2 * NS, slew=0.3 * NS, broken=None):
    """A clean wrdata file of the trial: each switching output a ramp at the given delay."""
    time = np.linspace(0, trial.stop, 4001)
    before = liberty.outputs_of(words, trial.transition.before())
    after = liberty.outputs_of(words, trial.transition.after())
    ramp = slew / (liberty.SLEW_UPPER - liberty.SLEW_LOWER)
    share = np.clip((time - (trial.middle + delay - ramp / 2)) / ramp, 0, 1)
    columns = {"time": time}
    for pin in liberty.INPUTS:
        level = trial.transition.before()[pin]
        columns[f"v({pin})"] = np.full_like(time, level * vdd)
    for pin in liberty.OUTPUTS:
        start, end = before[pin] * vdd, after[pin] * vdd
        columns[f"v({pin})"] = start + (end - start) * share * (pin != broken)
    for name in liberty.SAVED[len(liberty.INPUTS) + len(liberty.OUTPUTS):]:
        columns[name] = -1e-6 * share * (1 - share)
    return columns


def write_waves(path, columns):
    names = ["time"] + liberty.SAVED
    rows = np.array([columns[name] for name in names]).T
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def test_delay_and_slew_of_a_clean_waveform(tmp_path):
    words = rom.load()
    trial = Trial(Transition("a0", 0, True), 0.1 * NS, 2.5e-15, 10 * NS)
    write_waves(tmp_path / "good.txt", waves(trial, words))
    result = liberty.measure(trial, liberty.read_waves(tmp_path / "good.txt"), words, 0.8)
    assert result.settled and set(result.delays) == {"q0", "q1", "q4", "q7", "q8", "q11", "q14"}
    assert result.delays["q0"] == pytest.approx(2 * NS, abs=0.01 * NS)
    assert result.slews["q8"] == pytest.approx(0.3 * NS, abs=0.01 * NS)


def test_output_that_never_switches_fails(tmp_path):
    words = rom.load()
    trial = Trial(Transition("a0", 0, True), 0.1 * NS, 2.5e-15, 10 * NS)
    write_waves(tmp_path / "stuck.txt", waves(trial, words, broken="q0"))
    result = liberty.measure(trial, liberty.read_waves(tmp_path / "stuck.txt"), words, 0.8)
    assert not result.settled and "q0 ends at 0.800 V" in result.unsettled


def test_late_output_is_run_again(tmp_path):
    words = rom.load()
    trial = Trial(Transition("a0", 0, True), 0.1 * NS, 2.5e-15, 10 * NS)
    write_waves(tmp_path / "late.txt", waves(trial, words, delay=9 * NS))
    result = liberty.measure(trial, liberty.read_waves(tmp_path / "late.txt"), words, 0.8)
    assert not result.settled and "late in its window" in result.unsettled


def test_wrong_start_fails(tmp_path):
    words = rom.load()
    trial = Trial(Transition("a0", 0, True), 0.1 * NS, 2.5e-15, 10 * NS)
    write_waves(tmp_path / "start.txt", waves(trial, words))
    with pytest.raises(CharacterisationError, match="starts at"):
        liberty.measure(Trial(Transition("a0", 2, True), 0.1 * NS, 2.5e-15, 10 * NS),
                        liberty.read_waves(tmp_path / "start.txt"), words, 0.8)


def test_short_run_fails(tmp_path):
    words = rom.load()
    trial = Trial(Transition("a0", 0, True), 0.1 * NS, 2.5e-15, 10 * NS)
    write_waves(tmp_path / "short.txt", waves(trial, words))
    with pytest.raises(CharacterisationError, match="ended at"):
        liberty.measure(Trial(Transition("a0", 0, True), 0.1 * NS, 2.5e-15, 20 * NS),
                        liberty.read_waves(tmp_path / "short.txt"), words, 0.8)


@pytest.mark.parametrize("name, message", [("liberty_garbled.txt", "garbled"), ("liberty_columns.txt", "not the saved vectors"),
                                           ("liberty_absent.txt", "no waveform")])
def test_bad_waveform_file_fails(name, message):
    with pytest.raises(CharacterisationError, match=message):
        liberty.read_waves(CASES / name)


def test_missing_leakage_state_fails():
    states = [(0, 0), (1, 0)]
    assert liberty.parse_leakage("row:leak 0 1e-9\nrow:leak 1 2e-9\n", states) == {(0, 0): 1e-9, (1, 0): 2e-9}
    with pytest.raises(CharacterisationError, match="1 of 2"):
        liberty.parse_leakage("row:leak 0 1e-9\n", states)
    with pytest.raises(CharacterisationError, match="garbled"):
        liberty.parse_leakage("row:leak 0 1e-9\nrow:leak 1 nW\n", states)


def test_gmin_warnings_pass_and_transient_start_fails():
    stepping = "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node xdut.vddv\nNote: Dynamic gmin stepping completed\n"
    assert liberty.log_errors(stepping) == []
    assert "settled state" in liberty.log_errors(stepping + "Transient op finished successfully\n")[0]
    assert liberty.log_errors("doAnalyses: TRAN:  Timestep too small\n")


def test_a_wake_gets_its_own_window():
    wake = liberty.Transition("en", 3, True)
    sleep = liberty.Transition("en", 3, False)
    step = liberty.Transition("a1", 3, False)
    trials = liberty.grid_trials([wake, sleep, step], 40e-9, [0.05], [2.5], wake_window=80e-9)
    windows = {trial.transition: trial.window for trial in trials}
    assert windows == {wake: 80e-9, sleep: 40e-9, step: 40e-9}
    assert {trial.window for trial in liberty.grid_trials([wake], 40e-9, [0.05], [2.5])} == {40e-9}
