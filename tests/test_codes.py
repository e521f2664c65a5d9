# -----------------------------------------------------------------------------
# test_codes.py  Every generated source follows any 16 x 16 code
# -----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

from bidrom import arraygen, column, rom, rtl_code, schedule

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def load_script(name):
    spec = importlib.util.spec_from_file_location(f"layout_{name}", ROOT / "layout" / f"draw_{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


CODES = {
    "stored": rom.load(),
    "one_present_row_each": rom.load(CASES / "code_one_present.hex"),
    "all_shorted": [0x0000] * 16,
    "one_word_each": [1 << word for word in range(16)],
    "all_present": [0xFFFF] * 16,
    "toggling": [0x5A5A if word % 2 == 0 else 0xA5A5 for word in range(16)],
}


@pytest.fixture(params=sorted(CODES))
def words(request):
    return CODES[request.param]


def test_array_netlist_follows_code(words):
    text = arraygen.netlist(words)
    assert text.count("sg13_lv_nmos") >= 256 and text.count("sg13_lv_pmos") == 256


def test_array_layout_follows_code(words):
    library, _ = load_script("array").build(words)
    labels = {item.text for item in library.cells[0].labels}
    assert {f"bl{bit}" for bit in range(16)} <= labels


def test_read_schedule_follows_code(words):
    steps, stop = schedule.read_steps(words)
    sleep_words = [address for _, address, enable in steps if enable == 0]
    covered = 0
    for word in schedule.clamp_words(words):
        covered |= words[word]
    wanted = 0
    for word in words:
        wanted |= word
    assert covered == wanted and sleep_words and stop > steps[-1][0]


def test_read_runs_past_its_last_window(words, tmp_path):
    schedule.write_stimuli(tmp_path, words)
    _, stop = schedule.read_steps(words)
    text = (tmp_path / "read_stimulus.sp").read_text()
    run_stop = float(text.split("stop_time=")[1].split()[0])
    assert run_stop >= stop + 0.05e-6


def test_column_stimulus_follows_code(words):
    text = column.stimulus(words)
    assert text.count("vsource_a") == 4 and ".meas tran fall_ns" in text


def test_logic_view_follows_code(words):
    text = rtl_code.render(words)
    for row, word in enumerate(words):
        assert f"4'd{row:<2}: word = 16'h{word:04X};" in text
