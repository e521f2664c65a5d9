# -----------------------------------------------------------------------------
# test_cells.py  Views read back from a run folder
# -----------------------------------------------------------------------------
from pathlib import Path

import pytest

from bidrom import cells

CASES = Path(__file__).resolve().parent / "cases"


def test_each_cell_gets_its_own_view():
    found = cells.views((CASES / "cells_mixed.spice").read_text())
    assert found == {"array": "extracted by the project", "header": "schematic",
                     "decoder": "extracted by Magic"}


def test_empty_or_garbled_file_fails():
    with pytest.raises(cells.CellsError):
        cells.views("* nothing here\nR1 a b 1k\n")


def test_missing_run_folder_fails(tmp_path, capsys):
    assert cells.main([str(tmp_path)]) == 2
    assert "missing" in capsys.readouterr().err
