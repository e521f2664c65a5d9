# -----------------------------------------------------------------------------
# test_model.py  Model equations and bench parsing on known answers
# -----------------------------------------------------------------------------
import math
import random
import statistics
from pathlib import Path

import pytest

from bidrom import measure, model, model_bench, rom
from bidrom.measure import MeasureError
from bidrom.model import ModelError
from bidrom.model_bench import BenchError

CASES = Path(__file__).resolve().parent / "cases"


# Mismatch
def test_sigma_vth_of_a_minimum_nmos():
    # 3.9 mV um over sqrt(0.15 um x 0.13 um)
    assert model.sigma_vth(0.0039, 0.15, 0.13) * 1e3 == pytest.approx(27.9, abs=0.05)


def test_sigma_vth_of_the_array_devices():
    assert model.sigma_vth(0.0039, 0.7, 0.25) * 1e3 == pytest.approx(9.32, abs=0.01)
    assert model.sigma_vth(0.0022, 0.6, 0.13) * 1e3 == pytest.approx(7.88, abs=0.01)


def test_zero_spread_is_refused():
    with pytest.raises(ModelError):
        model.sigma_vth(0.0, 0.7, 0.25)
    with pytest.raises(ModelError):
        model.log_sigma(0.0, 1.3, 85)


def test_log_current_spread_from_threshold_samples():
    sigma_vth = 0.02
    slope, temp = 1.3, 85
    generator = random.Random(11)
    logs = [math.log(model.subthreshold_current(1e-9, -generator.gauss(0, sigma_vth), 0.6, slope, 0.04, temp))
            for _ in range(20000)]
    expected = model.log_sigma(sigma_vth, slope, temp)
    assert expected == pytest.approx(sigma_vth / (slope * model.thermal_voltage(temp)))
    assert statistics.pstdev(logs) == pytest.approx(expected, rel=0.02)


def test_thermal_voltage():
    assert model.thermal_voltage(25) * 1e3 == pytest.approx(25.69, abs=0.01)
    assert model.thermal_voltage(85) * 1e3 == pytest.approx(30.86, abs=0.01)


# Lognormal sums
@pytest.mark.parametrize("mus, sigmas", [
    ([0.0] * 15, [0.3] * 15),
    ([0.0, math.log(3.0)], [0.5, 0.2]),
    ([math.log(3.0), 0.0], [0.2, 0.5]),
])
def test_lognormal_sum_against_monte_carlo(mus, sigmas):
    mu, sigma = model.lognormal_sum(mus, sigmas)
    generator = random.Random(2026)
    sums = [sum(math.exp(generator.gauss(m, s)) for m, s in zip(mus, sigmas)) for _ in range(40000)]
    assert math.exp(mu + sigma ** 2 / 2) == pytest.approx(statistics.fmean(sums), rel=0.01)
    assert sigma == pytest.approx(statistics.pstdev([math.log(value) for value in sums]), rel=0.06)


def test_single_lognormal_is_unchanged():
    assert model.lognormal_sum([1.5], [0.4]) == pytest.approx((1.5, 0.4))


def test_stack_current_spread_falls_with_depth():
    _, one = model.stack_log_current(1e-6, 1, 0.3)
    _, fifteen = model.stack_log_current(1e-6, 15, 0.3)
    assert one == pytest.approx(0.3)
    assert fifteen < one / 3


# Failure probability
def test_loss_probability_at_a_known_distance():
    # good at ln 100, bad at ln 1, unit spread: P = Q(4.605) = 2.06e-6
    assert model.log10_loss_probability(math.log(100), 1.0, 0.0, 0.0) == pytest.approx(math.log10(2.06e-6), abs=0.01)


def test_loss_probability_is_not_symmetric():
    low = model.log10_loss_probability(math.log(100), 0.6, 0.0, 0.8)
    high = model.log10_loss_probability(0.0, 0.8, math.log(100), 0.6)
    assert low < -4
    assert 10 ** high == pytest.approx(1 - 10 ** low, rel=1e-6)


def test_far_tail_is_continuous():
    # the two forms meet at z = 30, where log10 Q falls 13 per unit of z
    assert model.log10_upper_tail(29.9999) == pytest.approx(model.log10_upper_tail(30.0001), abs=0.005)
    assert model.log10_upper_tail(60) < model.log10_upper_tail(40) < -300


def test_failure_rises_as_the_margin_falls():
    wide = model.log10_zero_failure(2e-6, 15, 0.25, 1e-10, 15, 0.2)
    narrow = model.log10_zero_failure(2e-7, 15, 0.25, 1e-10, 15, 0.2)
    assert narrow > wide


# Subthreshold law
def test_slope_factor_of_an_exponential():
    temp = 25
    vgs = [0.01 * k for k in range(40)]
    current = [1e-12 * math.exp(v / (1.35 * model.thermal_voltage(temp))) for v in vgs]
    assert model.slope_factor(vgs, current, temp) == pytest.approx(1.35, rel=1e-6)


def test_dibl_of_a_known_law():
    temp, slope, eta = 85, 1.3, 0.05
    low = model.subthreshold_current(1e-9, 0.0, 0.35, slope, eta, temp)
    high = model.subthreshold_current(1e-9, 0.0, 0.7, slope, eta, temp)
    assert model.dibl(0.35, low, 0.7, high, slope, temp) == pytest.approx(eta, rel=1e-6)


def test_off_current_law_passes_its_anchor():
    law = model.off_current_law(3e-12, 0.7, 1.4, 0.04, 85)
    assert law(0.7) == pytest.approx(3e-12)
    assert law(0.35) < law(0.7)


def test_dibl_refuses_a_falling_drain():
    with pytest.raises(ModelError):
        model.dibl(0.7, 1e-9, 0.35, 2e-9, 1.3, 25)


# Access time
def test_hand_worked_access():
    # 10 fC at (2 uA + 1 uA) / 2, then 4.5 fC at 3 uA, then a stack of three
    # nodes of 1 fC each below a 2 fC bit line: 1/3 + 2/3 + 3/3 + 2 = 4 fC at 2 uA
    first = model.stage_delay(10e-15, 2e-6, 1e-6)
    second = model.stage_delay(4.5e-15, 4e-6, 2e-6)
    stack = model.elmore_charge([1e-15, 1e-15, 1e-15, 2e-15], [1, 2, 3, 3], 3)
    third = model.stage_delay(stack, 3e-6, 1e-6)
    assert first == pytest.approx(6.667e-9, rel=1e-3)
    assert second == pytest.approx(1.5e-9)
    assert stack == pytest.approx(4e-15)
    assert model.access_time([first, second, third]) == pytest.approx(10.167e-9, rel=1e-3)


def test_integrated_charge_either_direction():
    assert model.integrated_charge([0.7, 0.35], [2e-15, 2e-15]) == pytest.approx(0.7e-15)
    assert model.integrated_charge([0.0, 0.35, 0.7], [1e-15, 2e-15, 3e-15]) == pytest.approx(1.4e-15)


def test_dead_network_is_refused():
    with pytest.raises(ModelError):
        model.stage_delay(1e-15, 0.0, 1e-9)
    with pytest.raises(ModelError):
        model.elmore_charge([1e-15], [4], 3)


# Bench outputs
def test_mismatch_library_is_read():
    text = (CASES / "model_mismatch.lib").read_text()
    assert model_bench.parse_mismatch(text) == {"nmos": 0.0039, "pmos": 0.0022}


@pytest.mark.parametrize("name", ["model_mismatch_missing.lib", "model_mismatch_garbled.lib"])
def test_bad_mismatch_library_fails(name):
    with pytest.raises(BenchError):
        model_bench.parse_mismatch((CASES / name).read_text())


def test_device_table_is_read():
    table = model_bench.read_table(CASES / "model_leak.txt")
    assert table["supply"] == [0.5, 0.7, 0.9]
    assert model_bench.value_at_supply(table, 0.6) == pytest.approx(2e-12)


@pytest.mark.parametrize("name", ["model_leak_garbled.txt", "model_leak_ragged.txt", "model_absent.txt"])
def test_bad_device_table_fails(name):
    with pytest.raises(BenchError):
        model_bench.read_table(CASES / name)


def test_echoed_rows():
    log = "ac done\nrow:cap 0 1.5E-15\nrow:cap 1 2.5e-15\ncap = 3\n"
    assert model_bench.tagged_values(log, "cap") == [[0, 1.5e-15], [1, 2.5e-15]]
    with pytest.raises(BenchError):
        model_bench.tagged_values("row:cap 0 nan?\n", "cap")
    with pytest.raises(BenchError):
        model_bench.tagged_values("nothing here\n", "cap")


def test_device_grid_must_be_whole():
    table = {"vgs": [0.0, 0.01], "vds": [0.0, 0.0], "current": [1e-12, 2e-12]}
    with pytest.raises(BenchError):
        model_bench.Grid(table)


def test_cells_are_read_with_continuations():
    devices = model_bench.read_cells(CASES / "model_cells.spice")
    assert devices[("inverter", "xn")].width_um == pytest.approx(0.3)
    assert devices[("inverter", "xp")].kind == "pmos"
    assert devices[("inverter", "xp")].length_um == pytest.approx(0.35)
    with pytest.raises(BenchError):
        model_bench.find_device(devices, "inverter", "xq")


def test_crossing_direction_and_settling():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    value = [0.0, 0.7, 0.7, 0.0, 0.0]
    assert measure.first_crossing(time, value, 0.35, 0.0, time[-1], "rise") == pytest.approx(0.5)
    assert measure.first_crossing(time, value, 0.35, 0.0, time[-1], "fall") == pytest.approx(2.5)
    assert model_bench.settle(time, value, 0.35, False, 0.0) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        measure.first_crossing(time, value, 0.35, 1.5, time[-1], "rise")


# Access paths from the code
def test_paths_follow_the_code():
    words = rom.load()
    depths = model_bench.column_nets(words, rom.ONE_SHORTED_COLUMN)
    assert sorted(depths.values()) == list(range(1, 15))
    column = model_bench.rise_column(words)
    assert not (words[0] >> column) & 1 and (words[1] >> column) & 1
    assert model_bench.fall_path(rom.ONE_SHORTED_COLUMN)[-1].node == "q14"


# Drawn blocks are flat in the netlist that signoff gives
HIERARCHICAL = """.subckt decoder a y vdd vss
xinput0 a y vdd vss decoder_input
.ends
.subckt decoder_input a y vdd vss
xn_invert y a vss vss sg13_lv_nmos w=0.30u l=0.13u
.ends
.subckt wl_driver s w vdd vss
X0 w s vss vss sg13_lv_nmos w=0.75u l=0.13u
.ends
"""


def test_flat_blocks_tell_extracted_from_schematic(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(HIERARCHICAL)
    flat = model_bench.flat_blocks(path)
    assert flat == {"wl_driver"}
    assert model_bench.fall_path(14, flat)[1].node == "xdut.xdecoder.xlow0.y_n"
    assert model_bench.fall_path(14, flat)[4].node == "xdut.xdriver.xrow0_select"


def test_flat_blocks_need_both_blocks(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(HIERARCHICAL.split(".subckt wl_driver")[0])
    with pytest.raises(model_bench.BenchError, match="wl_driver"):
        model_bench.flat_blocks(path)


def test_tail_sigma_inverts_the_tail():
    assert model.tail_sigma(math.log10(0.5)) == pytest.approx(0.0, abs=1e-6)
    assert model.tail_sigma(math.log10(1.3498980316e-3)) == pytest.approx(3.0, abs=1e-6)
    assert model.tail_sigma(model.log10_upper_tail(35.4)) == pytest.approx(35.4, abs=1e-6)


@pytest.mark.parametrize("value", [0.0, float("nan"), -1e7])
def test_tail_sigma_refuses_what_is_no_tail(value):
    with pytest.raises(model.ModelError):
        model.tail_sigma(value)
