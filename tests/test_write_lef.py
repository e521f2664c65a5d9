# -----------------------------------------------------------------------------
# test_write_lef.py  LEF abstract from pin shapes and obstructions
# -----------------------------------------------------------------------------
import importlib.util
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
spec = importlib.util.spec_from_file_location("write_lef", ROOT / "layout" / "write_lef.py")
write_lef = importlib.util.module_from_spec(spec)
spec.loader.exec_module(write_lef)


def macro(shift=0.0, label="a0"):
    """A 10 x 4 um cell: an input pin and a wire on Metal2, an L-shaped
    Metal3 route and a vdd stripe on Metal4."""
    cell = gdstk.Cell("toy")
    cell.add(gdstk.rectangle((shift, shift), (10 + shift, 4 + shift), layer=8, datatype=0))
    cell.add(gdstk.rectangle((shift, 1 + shift), (2 + shift, 1.2 + shift), layer=10, datatype=0))
    cell.add(gdstk.rectangle((shift, 1 + shift), (0.26 + shift, 1.2 + shift), layer=10, datatype=2))
    cell.add(gdstk.Label(label, (0.13 + shift, 1.1 + shift), layer=10, texttype=2))
    cell.add(gdstk.Polygon([(3, 0), (4, 0), (4, 2), (6, 2), (6, 3), (3, 3)], layer=30, datatype=0))
    cell.add(gdstk.rectangle((8, 0), (9, 4), layer=50, datatype=0))
    cell.add(gdstk.rectangle((8, 0), (9, 4), layer=50, datatype=2))
    cell.add(gdstk.Label("vdd", (8.5, 2), layer=50, texttype=2))
    return cell


def test_size_pins_and_obstructions():
    text = write_lef.lef(macro())
    assert "SIZE 10.000 BY 4.000 ;" in text
    assert "PIN a0\n    DIRECTION INPUT ;\n    USE SIGNAL ;" in text
    assert "PIN vdd\n    DIRECTION INOUT ;\n    USE POWER ;" in text
    assert "RECT 0.000 1.000 0.260 1.200 ;" in text
    obstructions = text[text.index("  OBS"):]
    assert "RECT 0.260 1.000 2.000 1.200 ;" in obstructions
    assert "RECT 0.000 1.000 0.260 1.200 ;" not in obstructions
    assert "LAYER Metal4" not in obstructions


def test_l_shape_becomes_two_rectangles():
    pieces = write_lef.rectangles([gdstk.Polygon([(3, 0), (4, 0), (4, 2), (6, 2), (6, 3), (3, 3)])])
    assert sorted(pieces) == [(3.0, 0.0, 4.0, 3.0), (4.0, 2.0, 6.0, 3.0)]
    assert sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in pieces) == pytest.approx(5.0)


def test_macro_off_the_origin_fails():
    with pytest.raises(write_lef.LefError, match="origin"):
        write_lef.lef(macro(shift=1.0))


def test_unknown_pin_name_fails():
    with pytest.raises(write_lef.LefError, match="no direction"):
        write_lef.lef(macro(label="clk"))


def test_pin_without_label_fails():
    cell = macro()
    cell.remove(*[text for text in cell.labels if text.text == "a0"])
    with pytest.raises(write_lef.LefError, match="carries labels"):
        write_lef.lef(cell)
