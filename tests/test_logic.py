# -----------------------------------------------------------------------------
# test_logic.py  Reading and running the benches of the SystemVerilog view
# -----------------------------------------------------------------------------
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from bidrom import logic

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FAULT = ROOT / "tests" / "faults" / "logic_address_reversed.patch"


def text(name):
    return (CASES / name).read_text()


def copy_view(folder):
    for part in ("rtl", "tb", "rom"):
        shutil.copytree(ROOT / part, Path(folder) / part)
    return Path(folder)


# -----------------------------------------------------------------------------
# Parsing
# -----------------------------------------------------------------------------
def test_clean_output():
    assert logic.parse(text("logic_clean.txt"), "bidrom_tb") == 0


def test_two_failures():
    assert logic.parse(text("logic_two_failures.txt"), "bidrom_tb") == 2


def test_missing_final_line_fails():
    with pytest.raises(logic.LogicError, match="no final line"):
        logic.parse(text("logic_no_final.txt"), "bidrom_tb")


def test_garbled_line_fails():
    with pytest.raises(logic.LogicError, match="line 2 is garbled"):
        logic.parse(text("logic_garbled.txt"), "bidrom_tb")


def test_count_disagreeing_with_messages_fails():
    with pytest.raises(logic.LogicError, match="1 failures counted but 2 reported"):
        logic.parse(text("logic_miscount.txt"), "bidrom_tb")


def test_simulator_warning_fails():
    with pytest.raises(logic.LogicError, match="line 1 is garbled"):
        logic.parse(text("logic_short_code.txt"), "bidrom_tb")


def test_final_line_of_another_bench_fails():
    with pytest.raises(logic.LogicError, match="final line is from bidrom_tb"):
        logic.parse(text("logic_clean.txt"), "reset_tb")


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def test_real_view_passes(tmp_path):
    assert logic.run(tmp_path) == {"bidrom_tb": 0, "reset_tb": 0}


def test_command_prints_one_figure(tmp_path):
    result = subprocess.run([sys.executable, "-m", "bidrom.logic", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = [line for line in result.stdout.splitlines() if "=" in line]
    assert figures == ["failures = 0"]


def test_missing_simulator_prints_no_figure(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    result = subprocess.run([sys.executable, "-m", "bidrom.logic", str(tmp_path / "run")], cwd=ROOT,
                            capture_output=True, text=True, env={"PATH": str(empty)})
    assert result.returncode != 0
    assert "iverilog not found" in result.stderr
    assert "failures" not in result.stdout


def test_broken_view_fails(tmp_path):
    root = copy_view(tmp_path / "copy")
    (root / "rtl" / "bidrom.sv").write_text("module bidrom (\n")
    with pytest.raises(logic.LogicError, match="iverilog failed"):
        logic.run(tmp_path / "run", root)


def test_planted_fault_is_caught(tmp_path):
    root = copy_view(tmp_path / "copy")
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=root, check=True, capture_output=True)
    assert logic.run(tmp_path / "run", root) == {"bidrom_tb": 28, "reset_tb": 0}
