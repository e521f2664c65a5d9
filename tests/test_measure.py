# -----------------------------------------------------------------------------
# test_measure.py  Measurement code on waveforms with known answers
# -----------------------------------------------------------------------------
from pathlib import Path

import pytest

from bidrom import measure, readout
from bidrom.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
NS = 1e-9
VDD = 0.7


def case(name):
    return measure.load(CASES / name)


# Edges and delays
def test_edge_delay_rising_and_falling():
    waves = case("edge.txt")
    time = waves["time"]
    edge = readout.address_edge(waves, 90 * NS, VDD / 2)
    assert edge == pytest.approx(100 * NS, abs=0.01 * NS)
    rise = measure.last_wrong_side(time, waves["v(q0)"], VDD / 2, True, edge, waves["time"][-1])
    fall = measure.last_wrong_side(time, waves["v(q1)"], VDD / 2, False, edge, waves["time"][-1])
    assert (rise - edge) / NS == pytest.approx(45, abs=0.1)
    assert (fall - edge) / NS == pytest.approx(30, abs=0.1)


def test_swapped_edge_is_not_settled():
    waves = case("edge.txt")
    with pytest.raises(MeasureError):
        measure.last_wrong_side(waves["time"], waves["v(q0)"], VDD / 2, False, 100 * NS, waves["time"][-1])


def test_crossing_direction():
    waves = case("edge.txt")
    time = waves["time"]
    assert measure.crossings(time, waves["v(q0)"], VDD / 2, direction="fall") == []
    assert measure.crossings(time, waves["v(q1)"], VDD / 2, direction="rise") == []
    assert measure.first_crossing(time, waves["v(q1)"], VDD / 2, 0, 300 * NS, "fall") == pytest.approx(130 * NS)


def test_steady_output_dip_counts_to_its_end():
    waves = case("dip.txt")
    edge = readout.address_edge(waves, 90 * NS, VDD / 2)
    settled = measure.last_wrong_side(waves["time"], waves["v(q0)"], VDD / 2, True, edge, waves["time"][-1])
    assert (settled - edge) / NS == pytest.approx(70, abs=0.1)


def test_access_figures_time_a_dip_and_count_it():
    waves = case("dip.txt")
    for bit in range(1, 16):
        waves[f"v(q{bit})"] = [0.0] * len(waves["time"])
    steps = [(0.0, 0, 1), (90 * NS, 1, 1)]
    figures, slowest = readout.access_figures(waves, steps, waves["time"][-1], [1] * 2)
    assert figures["worst_ns"] == pytest.approx(70, abs=0.1)
    assert figures["glitches"] == 1
    assert slowest == (0, 1, 0)


def test_instant_at_the_last_sample_is_inside_the_run():
    time, value = [0.0, 1e-9, 2e-9], [0.0, 0.7, 0.7]
    assert measure.value_at(time, value, 2e-9) == 0.7
    assert measure.last_wrong_side_or_stop(time, value, 0.35, True, 0.0, 2e-9) == pytest.approx(0.5e-9)
    with pytest.raises(MeasureError):
        measure.value_at(time, value, 2e-9 * (1 + 1e-9))


def test_access_figures_give_the_earliest_output_change_in_either_order():
    waves = case("edge.txt")
    for bit in range(2, 16):
        waves[f"v(q{bit})"] = [0.0] * len(waves["time"])
    steps = [(0.0, 0, 1), (90 * NS, 1, 1)]
    figures, _ = readout.access_figures(waves, steps, waves["time"][-1], [0b10, 0b01])
    assert figures["earliest_ns"] == pytest.approx(30, abs=0.1)
    assert figures["worst_ns"] == pytest.approx(45, abs=0.1)
    waves["v(q0)"], waves["v(q1)"] = waves["v(q1)"], waves["v(q0)"]
    figures, _ = readout.access_figures(waves, steps, waves["time"][-1], [0b01, 0b10])
    assert figures["earliest_ns"] == pytest.approx(30, abs=0.1)


# Worst of several
def test_worst_picks_largest_in_either_order():
    assert measure.worst([(3.0, "a"), (5.0, "b")]) == (5.0, "b")
    assert measure.worst([(5.0, "b"), (3.0, "a")]) == (5.0, "b")
    assert measure.worst([(-2.0, "a"), (-7.0, "b")]) == (-2.0, "a")


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        measure.worst([])
    with pytest.raises(MeasureError):
        measure.worst([(float("nan"), "a"), (1.0, "b")])


# Charge
def test_charge_of_a_known_current():
    time = [0.0, 0.5e-6, 1.0e-6, 2.0e-6]
    current = [1e-6, 1e-6, 3e-6, 3e-6]
    assert measure.charge(time, current, 0.0, 0.5e-6) == pytest.approx(0.5e-12)
    assert measure.charge(time, current, 0.0, 1.0e-6) == pytest.approx(1.5e-12)
    assert measure.charge(time, current, 1.0e-6, 2.0e-6) == pytest.approx(3.0e-12)
    assert measure.charge(time, current, 0.25e-6, 0.75e-6) == pytest.approx(0.5e-12 + 0.25e-6 * 1.5e-6)


def test_charge_outside_the_run_fails():
    with pytest.raises(MeasureError):
        measure.charge([0.0, 1e-6], [1e-6, 1e-6], 0.5e-6, 2e-6)


# Clamp
def clamp(name):
    waves = case(name)
    return readout.clamp_check(waves["time"], waves["v(en)"], waves["v(xdut.vddv)"], [waves["v(q0)"]], VDD,
                               waves["time"][-1])


def test_clamp_within_grace_passes():
    clamped, delay = clamp("clamp_fast.txt")
    assert clamped == 1
    assert delay / NS == pytest.approx(4.5, abs=0.1)


def test_clamp_held_high_30_ns_fails():
    clamped, delay = clamp("clamp_slow.txt")
    assert clamped == 0
    assert delay / NS == pytest.approx(34.5, abs=0.1)


def test_clamp_never_reached_gives_the_whole_sleep():
    clamped, delay = clamp("clamp_stuck.txt")
    assert clamped == 0
    assert delay / NS == pytest.approx(1000, abs=0.1)


def test_clamp_released_before_vddv_is_up_fails():
    clamped, _ = clamp("clamp_early_release.txt")
    assert clamped == 0


def test_output_never_high_at_en_fall_is_an_error():
    with pytest.raises(MeasureError, match="high at no en fall"):
        clamp("clamp_never_high.txt")


# Bad files
@pytest.mark.parametrize("name", ["garbled.txt", "ragged.txt", "backwards.txt", "headless.txt", "absent.txt"])
def test_bad_waveform_file_fails(name):
    with pytest.raises(MeasureError):
        measure.load(CASES / name)


def test_missing_vector_fails():
    with pytest.raises(MeasureError, match="missing vectors"):
        measure.load(CASES / "edge.txt", ["v(q7)"])


def test_empty_file_fails(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(MeasureError):
        measure.load(empty)


# Operating point
def test_operating_point_fallback_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: Starting dynamic gmin stepping\nNote: Transient op started\n")
    with pytest.raises(MeasureError, match="operating point"):
        measure.check_operating_point(log)
    log.write_text("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    measure.check_operating_point(log)
    with pytest.raises(MeasureError):
        measure.check_operating_point(tmp_path / "absent.log")
