# -----------------------------------------------------------------------------
# test_views.py  Checksum gate and manifest of the views
# -----------------------------------------------------------------------------
import datetime
import shutil
from pathlib import Path

import gdstk
import pytest

from bidrom import views
from bidrom.views import ViewsError

CASES = Path(__file__).resolve().parent / "cases"


def draw(path, stamp, width=2.0):
    library = gdstk.Library()
    cell = library.new_cell("bidrom")
    cell.add(gdstk.rectangle((0, 0), (width, 1), layer=8))
    cell.add(gdstk.Label("q0", (0.5, 0.5), layer=8, texttype=25))
    library.write_gds(str(path), timestamp=stamp)


def header(root, corner):
    return "\n".join([
        "/*",
        f" * bidrom_{corner}.lib  Liberty view of the drawn bidrom macro at {corner}",
        f" * run      signoff sim views/characterise.toml liberty --corner {corner}",
        " * commit   0000000",
        " * cost     3 transients, 0.1 minutes wall, 0.2 core-minutes",
        f" * layout   {views.LAYOUT} sha256 {views.layout_checksum(root / views.LAYOUT)}",
        f" * netlist  {views.NETLIST} sha256 {views.file_checksum(root / views.NETLIST)}",
        " */",
        f"library (bidrom_{corner}) {{",
        "}",
    ]) + "\n"


@pytest.fixture
def root(tmp_path):
    (tmp_path / "build/layout").mkdir(parents=True)
    (tmp_path / "build/extracted").mkdir(parents=True)
    (tmp_path / "views").mkdir()
    draw(tmp_path / views.LAYOUT, datetime.datetime(2026, 1, 1))
    (tmp_path / views.NETLIST).write_text(".subckt bidrom en q0 vdd vss\nC0 q0 vss 1f\n.ends bidrom\n")
    for corner in views.CORNERS:
        (tmp_path / f"views/bidrom_{corner}.lib").write_text(header(tmp_path, corner))
    return tmp_path


def test_layout_checksum_ignores_the_time_stamp(tmp_path):
    draw(tmp_path / "first.gds", datetime.datetime(2026, 1, 1))
    draw(tmp_path / "second.gds", datetime.datetime(2026, 6, 1))
    assert views.file_checksum(tmp_path / "first.gds") != views.file_checksum(tmp_path / "second.gds")
    assert views.layout_checksum(tmp_path / "first.gds") == views.layout_checksum(tmp_path / "second.gds")
    draw(tmp_path / "wider.gds", datetime.datetime(2026, 1, 1), width=2.005)
    assert views.layout_checksum(tmp_path / "wider.gds") != views.layout_checksum(tmp_path / "first.gds")


def test_matching_build_passes(root):
    draw(root / views.LAYOUT, datetime.datetime(2026, 3, 1))
    assert views.check(root) == 3


def test_stale_netlist_fails(root):
    (root / views.NETLIST).write_text(".subckt bidrom en q0 vdd vss\nC0 q0 vss 2f\n.ends bidrom\n")
    with pytest.raises(ViewsError, match="rerun `make liberty`") as error:
        views.check(root)
    assert str(error.value).count("bidrom_drawn.spice was") == 3


def test_stale_layout_fails(root):
    draw(root / views.LAYOUT, datetime.datetime(2026, 1, 1), width=3.0)
    with pytest.raises(ViewsError, match="bidrom.gds was"):
        views.check(root)


def test_missing_liberty_fails(root):
    (root / "views/bidrom_ss.lib").unlink()
    with pytest.raises(ViewsError, match="bidrom_ss.lib: missing"):
        views.check(root)


@pytest.mark.parametrize("case, message", [("views_garbled.lib", "is not 'PATH sha256 HEX'"),
                                           ("views_headless.lib", "the header has no layout line")])
def test_garbled_header_fails(root, case, message):
    shutil.copy(CASES / case, root / "views/bidrom_ff.lib")
    with pytest.raises(ViewsError, match=message):
        views.check(root)


def test_manifest_names_corner_and_run(root, tmp_path):
    folder = tmp_path / "out"
    folder.mkdir()
    shutil.copy(root / "views/bidrom_tt.lib", folder)
    shutil.copy(root / views.LAYOUT, folder)
    rows = views.manifest(folder)
    assert [row[:2] for row in rows] == [("bidrom.gds", "-"), ("bidrom_tt.lib", "tt")]
    assert "signoff sim views/characterise.toml liberty --corner tt" in rows[1][3]
    assert "bidrom_tt.lib  tt" in (folder / "manifest.txt").read_text()


def test_unknown_file_in_manifest_fails(tmp_path):
    (tmp_path / "notes.txt").write_text("")
    with pytest.raises(ViewsError, match="no record"):
        views.manifest(tmp_path)


def test_unknown_or_no_corner_fails(root):
    with pytest.raises(views.ViewsError):
        views.check(root, corners=())
    with pytest.raises(views.ViewsError):
        views.check(root, corners=("nokit",))


def draw_hierarchy(path, names):
    """A top cell bidrom that places one sub-cell of each name."""
    library = gdstk.Library()
    top = library.new_cell("bidrom")
    for index, name in enumerate(names):
        cell = library.new_cell(name)
        cell.add(gdstk.rectangle((0, 0), (1 + index, 1), layer=8))
        top.add(gdstk.Reference(cell, (3 * index, 0)))
    top.add(gdstk.Label("q0", (0.5, 0.5), layer=8, texttype=25))
    library.write_gds(str(path))


def test_prefix_renames_the_sub_cells_and_keeps_the_drawing(tmp_path):
    draw_hierarchy(tmp_path / "plain.gds", ["array", "header", "bidrom_decoder"])
    renamed = views.prefix_cells(tmp_path / "plain.gds", tmp_path / "named.gds")
    assert renamed == {"array": "bidrom_array", "header": "bidrom_header"}
    names = sorted(cell.name for cell in gdstk.read_gds(str(tmp_path / "named.gds")).cells)
    assert names == ["bidrom", "bidrom_array", "bidrom_decoder", "bidrom_header"]
    assert views.layout_checksum(tmp_path / "named.gds") == views.layout_checksum(tmp_path / "plain.gds")


def test_prefix_refuses_a_name_that_would_clash(tmp_path):
    draw_hierarchy(tmp_path / "clash.gds", ["array", "bidrom_array"])
    with pytest.raises(ViewsError, match="exists"):
        views.prefix_cells(tmp_path / "clash.gds", tmp_path / "named.gds")


def test_prefix_fails_on_a_missing_or_garbled_gds(tmp_path):
    with pytest.raises(ViewsError, match="missing"):
        views.prefix_cells(tmp_path / "none.gds", tmp_path / "named.gds")
    (tmp_path / "garbled.gds").write_bytes(b"not a gds file at all")
    with pytest.raises(ViewsError, match="not a readable GDS"):
        views.prefix_cells(tmp_path / "garbled.gds", tmp_path / "named.gds")
