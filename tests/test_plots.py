# -----------------------------------------------------------------------------
# test_plots.py  Readers behind the datasheet plots
# -----------------------------------------------------------------------------
from pathlib import Path

import pytest

from bidrom import plots
from bidrom.plots import PlotError

CASES = Path(__file__).resolve().parent / "cases"
CORNERS = {"ss": (0.7, 0.0), "ff": (0.9, 85.0)}


# Logs
def test_known_values_are_read():
    values = plots.log_values(CASES / "plots_command.log", ["tran_access_ns", "model_access_ns"])
    assert values == {"tran_access_ns": 16.19, "model_access_ns": 19.56}


def test_missing_value_fails():
    with pytest.raises(PlotError, match="no value model_access_ns"):
        plots.log_values(CASES / "plots_command_missing.log", ["tran_access_ns", "model_access_ns"])


def test_garbled_value_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("tran_access_ns = 16.19\nmodel_access_ns = 1 9.56\n")
    with pytest.raises(PlotError, match="model_access_ns is not a number"):
        plots.log_values(log, ["tran_access_ns", "model_access_ns"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(PlotError, match="no log"):
        plots.log_values(tmp_path / "command.log", ["tran_access_ns"])


def test_failed_model_run_gives_its_reason():
    assert plots.run_failure(CASES / "plots_command_failed.log") == "no falling crossing of 0.250 V after 5.0 ns"
    assert plots.run_failure(CASES / "plots_command.log") is None


# Read-error tables
def test_read_error_table_is_read():
    table = plots.read_error_table(CASES / "plots_read_error.csv")
    assert table["supply_v"] == [0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9]
    assert table["stack_on_a"][4] == pytest.approx(2.3756370661e-06)
    assert table["log10_fail"][4] == pytest.approx(-331.7707159757286)


def test_garbled_read_error_table_fails():
    with pytest.raises(PlotError, match=r":4: stack_on_a is not a number"):
        plots.read_error_table(CASES / "plots_read_error_garbled.csv")


def test_ragged_read_error_table_fails():
    with pytest.raises(PlotError, match=r":6: 11 fields, header has 12"):
        plots.read_error_table(CASES / "plots_read_error_ragged.csv")


def test_short_read_error_table_fails(tmp_path):
    rows = (CASES / "plots_read_error.csv").read_text().splitlines()
    table = tmp_path / "read_error.csv"
    table.write_text("\n".join(rows[:-1]) + "\n")
    with pytest.raises(PlotError, match="expected"):
        plots.read_error_table(table)


# Run folders
def test_folder_names_give_their_conditions():
    assert plots.folder_conditions("ss", CORNERS) == ("ss", 0.7, 0.0)
    assert plots.folder_conditions("ss_vdd_0.5", CORNERS) == ("ss", 0.5, 0.0)
    assert plots.folder_conditions("ff_temp_85.0_vdd_0.7", CORNERS) == ("ff", 0.7, 85.0)
    assert plots.folder_conditions("xx_vdd_0.5", CORNERS) is None


def test_missing_run_fails(tmp_path):
    (tmp_path / "spec" / "model" / "ss_temp_0.0_vdd_0.6").mkdir(parents=True)
    assert plots.find_run(tmp_path, "model", "ss", 0.6, 0, CORNERS).name == "ss_temp_0.0_vdd_0.6"
    with pytest.raises(PlotError, match="no run at ss, 0.5 V, 0 C"):
        plots.find_run(tmp_path, "model", "ss", 0.5, 0, CORNERS)


def test_schematic_array_fails(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells of bench model\n* array\n.subckt array a b\n.ends\n")
    with pytest.raises(PlotError, match="extracted cells are none"):
        plots.check_extracted(tmp_path, plots.MACRO_EXTRACTED)


# Supply sweep
def sweep(folder, failed_at=()):
    for vdd in plots.SUPPLY_POINTS:
        run = Path(folder) / "spec" / "model" / f"ss_temp_0.0_vdd_{vdd}"
        run.mkdir(parents=True)
        (run / "cells.spice").write_text("* The cells of bench model\n" + "".join(
            f"* {cell}, extracted by the project\n" for cell in sorted(plots.LEAVES_EXTRACTED)))
        log = "plots_command_failed.log" if vdd in failed_at else "plots_command.log"
        (run / "command.log").write_text((CASES / log).read_text())


def test_failed_supply_point_is_kept_apart(tmp_path):
    sweep(tmp_path, failed_at=(0.5,))
    done, failed = plots.supply_points(tmp_path, CORNERS)
    assert [vdd for vdd, _, _ in done] == [0.6, 0.7, 0.8, 0.9]
    assert done[0][1:] == (16.19, 19.56)
    assert failed == [(0.5, "no falling crossing of 0.250 V after 5.0 ns")]


def test_sweep_with_every_run_failed_fails(tmp_path):
    sweep(tmp_path, failed_at=plots.SUPPLY_POINTS)
    with pytest.raises(PlotError, match="every model run failed"):
        plots.supply_points(tmp_path, CORNERS)
