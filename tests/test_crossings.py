# -----------------------------------------------------------------------------
# test_crossings.py  Reading the crossing runs into their table
# -----------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from bidrom import crossings

CASES = Path(__file__).resolve().parent / "cases"


def place(folder, case, deck, bench, crossing):
    shutil.copy(CASES / case, crossings.log_path(bench, crossing, folder))
    run = Path(folder) / f"{bench}_{crossing}" / "spec" / bench / crossing
    run.mkdir(parents=True)
    shutil.copy(CASES / deck, run / "run.log")


def text(name):
    return (CASES / name).read_text()


def test_figures_and_rows_of_a_run():
    figures, rows = crossings.parse(text("crossing_good.log"), "decoder", "ss_hot", text("crossing_deck_good.log"))
    assert figures == {"select_ns": 7.5, "deselect_ns": 9.25, "overlap_ns": 1.75, "stray_ratio": 0.91}
    assert rows == {"wordline_overlap": "met on the schematic"}


def test_missed_row_is_the_verdict(tmp_path):
    place(tmp_path, "crossing_missed.log", "crossing_deck_missed.log", "decoder", "fs_hot")
    figures, _, verdict = crossings.outcome("decoder", "fs_hot", tmp_path)
    assert figures["overlap_ns"] == -1.25
    assert verdict == "wordline_overlap missed on the schematic"


def test_met_and_missed_side_by_side_in_the_table(tmp_path):
    place(tmp_path, "crossing_good.log", "crossing_deck_good.log", "decoder", "ss_hot")
    place(tmp_path, "crossing_missed.log", "crossing_deck_missed.log", "decoder", "fs_hot")
    table = crossings.table(tmp_path)
    assert "overlap_ns 1.75" in table and "overlap_ns -1.25" in table
    assert "     - met on the schematic" in table
    assert "     - wordline_overlap missed on the schematic" in table
    assert table.count("     - not run") == len(crossings.BENCHES) * len(crossings.CROSSINGS) - 2


def test_garbled_figure_fails():
    with pytest.raises(crossings.CrossingError, match="not a number"):
        crossings.parse(text("crossing_good.log"), "decoder", "ss_hot", text("crossing_deck_garbled.log"))


def test_missing_figure_fails():
    with pytest.raises(crossings.CrossingError, match="no figure droop_mv"):
        crossings.parse(text("crossing_good.log"), "header", "ss_hot", text("crossing_deck_good.log"))


# Exit 1 with every row met, and an exit other than 1
@pytest.mark.parametrize("status", [1, 2])
def test_failed_simulation_is_listed(tmp_path, status):
    place(tmp_path, "crossing_good.log", "crossing_deck_good.log", "decoder", "ss_hot")
    log = crossings.log_path("decoder", "ss_hot", tmp_path)
    log.write_text(log.read_text().replace("exit 0", f"exit {status}"))
    _, _, verdict = crossings.outcome("decoder", "ss_hot", tmp_path)
    assert verdict == f"failed: signoff sim exited {status}"


def test_log_without_exit_status_fails():
    with pytest.raises(crossings.CrossingError, match="exit status"):
        crossings.parse("decoder ss_hot: select_ns=1\n", "decoder", "ss_hot", text("crossing_deck_good.log"))


def test_figures_printed_by_a_post_script_are_read(tmp_path):
    place(tmp_path, "crossing_wake.log", "crossing_deck_good.log", "wake", "fs_hot")
    run = tmp_path / "wake_fs_hot" / "spec" / "wake" / "fs_hot"
    shutil.copy(CASES / "crossing_post_wake.log", run / "post.log")
    figures, _, verdict = crossings.outcome("wake", "fs_hot", tmp_path)
    assert figures == {"enable_valid_ns": 43.25, "zero_level_ratio": 0.5, "pg_edges": 1.0}
    assert verdict == "wake_zero_level missed on the schematic"
