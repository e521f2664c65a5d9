# -----------------------------------------------------------------------------
# test_layout.py  Drawn array against the column plan
# -----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import gdstk
import pytest

from bidrom import arraygen, rom

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

PORTS = ([f"wl{row}" for row in range(16)] + [f"bl{column}" for column in range(16)]
         + ["vdd", "vddv", "vss"])

# Codes of our own
ALL_PRESENT = [0xFFFF] * 16
# Row 0 and row 15 shorted in every column but 15, which stays all present
EDGE_ROWS = [0x8000] + [0xFFFF] * 14 + [0x8000]


def load_script():
    spec = importlib.util.spec_from_file_location("layout_array", ROOT / "layout" / "draw_array.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


array = load_script()


def key(box):
    return tuple(round(value, 3) for value in box)


def boxes(cell, layer):
    found = set()
    for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.add(key((x0, y0, x1, y1)))
    return found


def written(tmp_path, words=None, code=None):
    path = tmp_path / "array.gds"
    if code is None:
        library, geometry = array.build(words)
        library.write_gds(path)
    else:
        array.main([str(path), "--code", str(code)])
        geometry = array.Geometry()
    return gdstk.read_gds(path).top_level()[0], geometry


@pytest.fixture(params=["code", "tied", "all_present", "edge_rows"])
def case(request, tmp_path):
    if request.param == "tied":
        words = rom.load(CASES / "layout_tied.hex")
        cell, geometry = written(tmp_path, code=CASES / "layout_tied.hex")
    else:
        words = {"code": rom.load(), "all_present": ALL_PRESENT, "edge_rows": EDGE_ROWS}[request.param]
        cell, geometry = written(tmp_path, words)
    return words, cell, geometry


# -----------------------------------------------------------------------------
# Code
# -----------------------------------------------------------------------------
def test_straps_follow_plan(case):
    words, cell, geometry = case
    metal = boxes(cell, array.METAL1)
    for column in range(16):
        plan = arraygen.column_plan(words, column)
        expected = {row for row in range(16) if plan.stack[row] == plan.stack[row + 1]}
        drawn = {row for row in range(16) if key(geometry.strap_box(column, row)) in metal}
        assert drawn == expected, f"column {column}"


def test_stubs_follow_plan(case):
    words, cell, geometry = case
    metal = boxes(cell, array.METAL1)
    for column in range(16):
        plan = arraygen.column_plan(words, column)
        for net in ("vddv", plan.bit_line):
            drawn = [index for index in range(17) if key(geometry.stub_box(column, index, net)) in metal]
            expected = [index for index, here in enumerate(plan.strip) if here == net]
            assert drawn == expected, f"column {column}, {net}"


def test_ties_follow_plan(case):
    words, cell, geometry = case
    activ = boxes(cell, array.ACTIV)
    tied = {column for column in range(16) if arraygen.column_plan(words, column).tied}
    drawn = {column for column in range(16) if key(geometry.tie_box(column)) in activ}
    assert drawn == tied


def test_tied_case_has_ties(tmp_path):
    words = rom.load(CASES / "layout_tied.hex")
    assert [column for column in range(16) if arraygen.column_plan(words, column).tied] == [0, 7]


def test_every_port_labelled_once(case):
    _, cell, _ = case
    texts = [item.text for item in cell.labels
             if (item.layer, item.texttype) in (array.METAL1_LABEL, array.METAL2_LABEL)]
    assert sorted(texts) == sorted(PORTS)


# -----------------------------------------------------------------------------
# Sizes
# -----------------------------------------------------------------------------
def test_strips_follow_size_constants(monkeypatch, tmp_path):
    monkeypatch.setattr(arraygen, "PULL_UP_WIDTH", "0.4u")
    monkeypatch.setattr(arraygen, "STACK_WIDTH", "0.8u")
    cell, geometry = written(tmp_path, rom.load())
    widths = {round(x1 - x0, 3) for x0, y0, x1, y1 in boxes(cell, array.ACTIV)
              if round(y1 - y0, 3) == round(geometry.activ_top - geometry.activ_bottom, 3)}
    assert widths == {0.4, 0.8}


def test_narrow_pull_up_refused(monkeypatch):
    monkeypatch.setattr(arraygen, "PULL_UP_WIDTH", "0.2u")
    with pytest.raises(arraygen.ArrayError):
        array.Geometry()
