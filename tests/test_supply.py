# -----------------------------------------------------------------------------
# test_supply.py  Lowest supply of the read sweep
# -----------------------------------------------------------------------------
import pytest

from bidrom import supply
from bidrom.plots import PlotError

CORNERS = {"tt": (0.8, 25.0), "ss": (0.7, 0.0)}
HOLDS = {"bits_correct": 256, "outputs_clamped": 16, "clamp_delay_ns": 7.7,
         "enable_valid_ns": 40.0, "energy_per_access_pj": 0.19}


def run(folder, name, **changes):
    figures = dict(HOLDS, **changes)
    path = folder / "spec" / "read" / name
    path.mkdir(parents=True)
    (path / "post.log").write_text("".join(f"{key} = {value}\n" for key, value in figures.items()))


def test_clamp_miss_sets_the_lowest_supply(tmp_path):
    run(tmp_path, "tt_vdd_0.5", outputs_clamped=0, clamp_delay_ns=23.4)
    run(tmp_path, "tt_vdd_0.55")
    run(tmp_path, "tt_vdd_0.6")
    found = supply.points(tmp_path, CORNERS)
    assert [point[1] for point in found] == [0.5, 0.55, 0.6]
    assert found[0][4] == ["outputs_clamped"]
    assert supply.lowest(found) == {("tt", 25.0): 0.55}


def test_a_miss_between_holds_stops_the_walk_down(tmp_path):
    run(tmp_path, "tt_vdd_0.55")
    run(tmp_path, "tt_vdd_0.6", bits_correct=255)
    run(tmp_path, "tt_vdd_0.7")
    assert supply.lowest(supply.points(tmp_path, CORNERS)) == {("tt", 25.0): 0.7}


def test_each_limit_is_judged_on_its_own_side():
    assert supply.judge(dict(HOLDS, enable_valid_ns=501)) == ["enable_valid_ns"]
    assert supply.judge(dict(HOLDS, energy_per_access_pj=2.5)) == ["energy_per_access_pj"]
    assert supply.judge(dict(HOLDS, bits_correct=128, outputs_clamped=8)) == ["bits_correct", "outputs_clamped"]
    assert supply.judge(dict(HOLDS, enable_valid_ns=1.0, energy_per_access_pj=0.0)) == []


def test_highest_point_missing_gives_none(tmp_path):
    run(tmp_path, "ss_temp_0.0_vdd_0.5")
    run(tmp_path, "ss_temp_0.0_vdd_0.6", enable_valid_ns=600)
    assert supply.lowest(supply.points(tmp_path, CORNERS)) == {("ss", 0.0): None}


def test_garbled_log_counts_as_a_failed_run(tmp_path):
    run(tmp_path, "tt_vdd_0.6")
    path = tmp_path / "spec" / "read" / "tt_vdd_0.7"
    path.mkdir(parents=True)
    (path / "post.log").write_text("bits_correct = many\n")
    found = supply.points(tmp_path, CORNERS)
    assert found[1][3] is None and "not a number" in found[1][4]
    assert supply.lowest(found) == {("tt", 25.0): None}


def test_missing_folder_fails(tmp_path):
    with pytest.raises(PlotError):
        supply.points(tmp_path, CORNERS)


def test_main_reads_every_folder(tmp_path, capsys):
    run(tmp_path / "tt", "tt_vdd_0.5", outputs_clamped=0)
    run(tmp_path / "tt", "tt_vdd_0.6")
    run(tmp_path / "ss", "ss_temp_0.0_vdd_0.6")
    supply.main([str(tmp_path / "tt"), str(tmp_path / "ss")])
    text = capsys.readouterr().out
    assert "tt, 25 C: 0.6 V" in text and "ss, 0 C: 0.6 V" in text
    with pytest.raises(SystemExit):
        supply.main([str(tmp_path / "tt"), str(tmp_path / "none")])
