# -----------------------------------------------------------------------------
# test_column.py  Worst charge-sharing step and the column stimulus
# -----------------------------------------------------------------------------
from pathlib import Path

import pytest

from bidrom import column, rom

CASES = Path(__file__).resolve().parent / "cases"


def code_with(columns):
    """A code whose listed columns hold the given present rows, all else shorted."""
    words = [0] * rom.WORDS
    for index, rows in columns.items():
        for row in rows:
            words[row] |= 1 << index
    return words


ALL_ROWS = range(16)
LOW_HALF = range(8)


def edge(index, after=0.0):
    return f"{column.FIRST_EDGE + index * column.PERIOD + after:.4e}"


# Picker
def test_all_present_column_worst_is_top_row_to_bottom_row():
    step = column.worst_step(code_with({0: ALL_ROWS}))
    assert (step.column, step.old, step.new, step.nodes) == (0, 15, 0, 15)


def test_step_down_joins_nodes_and_step_up_joins_none():
    words = code_with({4: ALL_ROWS})
    assert column.step_share(words, 4, 9, 3).nodes == 6
    steps = {(step.old, step.new) for step in column.candidate_steps(words)}
    assert (9, 3) in steps and (3, 9) not in steps


@pytest.mark.parametrize("full, half", [(3, 9), (9, 3)])
def test_picks_the_larger_joined_diffusion_in_either_column_order(full, half):
    words = code_with({full: ALL_ROWS, half: LOW_HALF})
    assert column.step_share(words, full, 15, 0).joined > column.step_share(words, half, 7, 0).joined
    step = column.worst_step(words)
    assert (step.column, step.old, step.new) == (full, 15, 0)


@pytest.mark.parametrize("light, heavy", [(2, 11), (11, 2)])
def test_equal_steps_go_to_the_lighter_bit_line_in_either_order(light, heavy):
    # Both columns join the same stack diffusion from word 15 to word 0. The
    # light one has shorted rows 1 to 14, so its pull-up strip keeps them off
    # the bit line.
    words = code_with({light: [0, 15], heavy: ALL_ROWS})
    light_step = column.step_share(words, light, 15, 0)
    heavy_step = column.step_share(words, heavy, 15, 0)
    assert light_step.joined == heavy_step.joined
    assert heavy_step.bit_line > light_step.bit_line
    step = column.worst_step(words)
    assert (step.column, step.old, step.new) == (light, 15, 0)


def test_every_steady_high_column_is_measured():
    words = code_with({0: ALL_ROWS, 5: [0, 15], 8: [0, 9], 12: [3, 15]})
    step = column.worst_step(words)
    assert (step.old, step.new) == (15, 0)
    assert step.columns == (0, 5)
    text = column.stimulus(words)
    assert "min(droop_low0,droop_low5)/vdd" in text
    assert "max(trip0,trip5)/vdd" in text


def test_shorted_rows_between_present_rows_share_one_node():
    words = code_with({2: [0, 5, 11]})
    assert column.step_share(words, 2, 11, 0).nodes == 2
    assert column.step_share(words, 2, 5, 0).nodes == 1


@pytest.mark.parametrize("words", [
    [1 << row for row in range(16)],
    [0] * 16,
], ids=["one_present_row_each", "all_shorted"])
def test_code_without_droop_step_still_gives_a_bench(words):
    assert column.worst_step(words) is None
    text = column.stimulus(words)
    assert "no charge-sharing droop" in text
    assert ".meas tran droop" not in text
    assert ".meas tran fall_ns" in text and ".meas tran trip_ratio param='trip15/vdd'" in text
    assert ".meas tran overlap_ns param='1e9*min(fall_overlap,rise_overlap)'" in text


@pytest.mark.parametrize("words", [[0xFFFF] * 15, [0xFFFF] * 15 + [0x10000]], ids=["short", "wide"])
def test_bad_word_list_raises(words):
    with pytest.raises(column.ColumnError):
        column.worst_step(words)


def test_garbled_code_file_fails(tmp_path):
    with pytest.raises(rom.RomCodeError):
        column.main(tmp_path / "column_stimulus.sp", tmp_path / "droop_stimulus.sp", CASES / "column_garbled.hex")
    assert not (tmp_path / "column_stimulus.sp").exists()


def test_missing_code_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        column.main(tmp_path / "column_stimulus.sp", tmp_path / "droop_stimulus.sp", tmp_path / "absent.hex")


# Stimulus
def test_project_code_step_is_high_in_both_words():
    words = rom.load()
    step = column.worst_step(words)
    assert rom.bit(words, step.old, step.column) and rom.bit(words, step.new, step.column)
    assert step.old > step.new and step.nodes >= 1


def test_stimulus_names_generator_and_worst_column():
    words = code_with({0: ALL_ROWS, 14: [0, 1]})
    text = column.stimulus(words)
    assert "Written by `python3 -m bidrom.column`" in text
    assert f"min v(bl0) from={edge(3)}" in text
    assert f"targ v(bl14) val={{vdd/2}} fall=1 td={edge(0)}" in text


def test_stimulus_address_follows_sequence():
    words = code_with({6: ALL_ROWS})
    text = column.stimulus(words)
    # word 0, then 1, 0, 15 and 0: a0 rises at the first and third edges
    a0 = text.split("vsource_a0 source_a0 0 pwl(")[1].split("+ )")[0]
    assert f"{edge(0, column.EDGE)} {{vdd}}" in a0 and f"{edge(1, column.EDGE)} 0" in a0
    assert f"{edge(2, column.EDGE)} {{vdd}}" in a0 and f"{edge(3, column.EDGE)} 0" in a0
    a3 = text.split("vsource_a3 source_a3 0 pwl(")[1].split("+ )")[0]
    assert edge(0, column.EDGE) not in a3 and f"{edge(2, column.EDGE)} {{vdd}}" in a3


def test_committed_stimulus_matches_generator():
    committed = (Path(column.OUTPUT_PATH)).read_text()
    assert committed == column.stimulus(rom.load())


# Droop stimulus
def pwl_points(text, bit):
    body = text.split(f"vsource_a{bit} source_a{bit} 0 pwl(")[1].split("+ )")[0]
    return [line[2:].strip() for line in body.strip().splitlines()]


def test_droop_stimulus_holds_old_word_then_steps_once():
    # Column 2 is present in rows 3 to 9 only, so the step is word 9 to word 3:
    # a0 stays high, a1 rises, a2 stays low and a3 falls
    words = code_with({2: range(3, 10)})
    step = column.worst_step(words)
    assert (step.old, step.new) == (9, 3)
    text = column.droop_stimulus(words)
    edge, after = f"{column.DROOP_EDGE:.4e}", f"{column.DROOP_EDGE + column.EDGE:.4e}"
    for bit in range(4):
        before, new = (step.old >> bit) & 1, (step.new >> bit) & 1
        points = pwl_points(text, bit)
        assert points[0] == ("0 {vdd}" if before else "0 0")
        if before != new:
            assert points[1:] == [f"{edge} {'{vdd}' if before else '0'}", f"{after} {'{vdd}' if new else '0'}"]
        else:
            assert points == points[:1]


def test_droop_stimulus_starts_high_on_set_bits_and_falls_at_the_step():
    # word 15 to word 0: every bit is high at the operating point
    text = column.droop_stimulus(code_with({0: ALL_ROWS}))
    for bit in range(4):
        assert pwl_points(text, bit) == ["0 {vdd}", f"{column.DROOP_EDGE:.4e} {{vdd}}",
                                         f"{column.DROOP_EDGE + column.EDGE:.4e} 0"]
    stop = column.DROOP_EDGE + column.DROOP_WINDOW
    assert f".param stop_time={stop:.4e}" in text
    assert f"min v(bl0) from={column.DROOP_EDGE:.4e} to={stop:.4e}" in text
    assert ".meas tran droop_ratio param='droop_low0/vdd'" in text


@pytest.mark.parametrize("words", [code_with({0: ALL_ROWS}), code_with({3: [4]})], ids=["step", "no_step"])
def test_droop_stimulus_starts_awake(words):
    assert ".param awake=1" in column.droop_stimulus(words)
    assert "awake" not in column.stimulus(words)


def test_droop_bench_sets_awake_after_the_shared_netlist():
    # ngspice takes the last .param of a name, so the droop stimulus must
    # follow column_macro.sp, whose own awake=0 keeps the column bench's
    # power-up
    macro = (column.BENCHES / "column_macro.sp").read_text()
    assert ".param awake=0" in macro
    includes = [line.split()[1] for line in (column.BENCHES / "droop.sp").read_text().splitlines()
                if line.startswith(".include")]
    assert includes == ["column_macro.sp", "droop_stimulus.sp"]


def test_droop_stimulus_without_a_step_measures_nothing():
    text = column.droop_stimulus(code_with({3: [4]}))
    assert "droop_ratio is not measured" in text and ".meas" not in text


def test_committed_droop_stimulus_matches_generator():
    assert Path(column.DROOP_PATH).read_text() == column.droop_stimulus(rom.load())
