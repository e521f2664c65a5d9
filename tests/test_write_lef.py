# -----------------------------------------------------------------------------
# test_write_lef.py  LEF abstract from pin shapes and obstructions
# -----------------------------------------------------------------------------
import importlib.util
import re
import shutil
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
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


AREAS = {"a0": (1.104, 0.0)}


def obstructions(text):
    """OBS rectangles of each layer."""
    found = {}
    layer = None
    for line in text[text.index("  OBS"):].splitlines():
        if line.strip().startswith("LAYER"):
            layer = line.split()[1]
        elif line.strip().startswith("RECT"):
            found.setdefault(layer, []).append(tuple(float(value) for value in line.split()[1:5]))
    return found


def region(boxes):
    return gdstk.boolean([gdstk.rectangle(box[:2], box[2:]) for box in boxes], [], "or")


def area(polygons):
    return sum(polygon.area() for polygon in polygons)


def test_size_pins_and_obstructions():
    text = write_lef.lef(macro(), AREAS)
    assert "SIZE 10.000 BY 4.000 ;" in text
    assert "PIN a0\n    DIRECTION INPUT ;\n    USE SIGNAL ;" in text
    assert "PIN vdd\n    DIRECTION INOUT ;\n    USE POWER ;" in text
    assert "RECT 0.000 1.000 0.260 1.200 ;" in text
    blocked = obstructions(text)
    assert (0.26, 1.0, 0.68, 1.2) in blocked["Metal2"]
    assert "Metal4" not in blocked


def test_metal1_to_metal3_blocked_whole():
    blocked = obstructions(write_lef.lef(macro(), AREAS))
    assert blocked["Metal1"] == [(0.0, 0.0, 10.0, 4.0)]
    assert blocked["Metal3"] == [(0.0, 0.0, 10.0, 4.0)]

    # Metal2 is blocked whole but for one pitch around the pin
    clear = gdstk.rectangle((0, 0.58), (0.68, 1.62))
    outline = gdstk.rectangle((0, 0), (10, 4))
    covered = region(blocked["Metal2"])
    assert area(gdstk.boolean(outline, covered, "not")) == pytest.approx(0.68 * 1.04 - 0.42 * 0.2)
    assert not gdstk.boolean(covered, gdstk.rectangle((0, 1), (0.26, 1.2)), "and")
    assert not gdstk.boolean(gdstk.boolean(outline, clear, "not"), covered, "not")


def test_antenna_areas_of_toy_netlist():
    areas = write_lef.antenna_areas(CASES / "lef_toy.sp", "toy", ["a0", "q0"])
    assert areas["a0"] == pytest.approx((1.104, 0.0))
    assert areas["q0"] == pytest.approx((0.0, 0.54))


def test_pins_carry_antenna_areas():
    text = write_lef.lef(macro(), AREAS)
    assert re.search(r"PIN a0\n.*\n.*\n    ANTENNAMODEL OXIDE1 ;\n    ANTENNAGATEAREA 1.1040 LAYER Metal2 ;", text)
    cell = macro(label="q0")
    assert "ANTENNADIFFAREA 0.5400 LAYER Metal2 ;" in write_lef.lef(cell, {"q0": (0.0, 0.54)})


@pytest.mark.parametrize("case, message", [
    ("lef_garbled.sp", "cannot read the value"),
    ("lef_unended.sp", "no .ends"),
    ("lef_missing.sp", "is missing"),
])
def test_unreadable_netlist_fails(case, message):
    with pytest.raises(write_lef.LefError, match=message):
        write_lef.antenna_areas(CASES / case, "toy", ["a0"])


def test_missing_block_fails(tmp_path):
    shutil.copy(CASES / "lef_toy.sp", tmp_path)
    with pytest.raises(write_lef.LefError, match="lef_driver.sp is missing"):
        write_lef.antenna_areas(tmp_path / "lef_toy.sp", "toy", ["a0"])


def test_input_without_gate_fails():
    areas = write_lef.antenna_areas(CASES / "lef_no_gate.sp", "toy", ["a0"])
    with pytest.raises(write_lef.LefError, match="drives no gate"):
        write_lef.lef(macro(), areas)


def test_pin_missing_from_netlist_fails():
    with pytest.raises(write_lef.LefError, match="no port"):
        write_lef.antenna_areas(CASES / "lef_toy.sp", "toy", ["clk"])


def test_l_shape_becomes_two_rectangles():
    pieces = write_lef.rectangles([gdstk.Polygon([(3, 0), (4, 0), (4, 2), (6, 2), (6, 3), (3, 3)])])
    assert sorted(pieces) == [(3.0, 0.0, 4.0, 3.0), (4.0, 2.0, 6.0, 3.0)]
    assert sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in pieces) == pytest.approx(5.0)


def test_macro_off_the_origin_fails():
    with pytest.raises(write_lef.LefError, match="origin"):
        write_lef.lef(macro(shift=1.0), AREAS)


def test_unknown_pin_name_fails():
    with pytest.raises(write_lef.LefError, match="no direction"):
        write_lef.lef(macro(label="clk"), AREAS)


def test_pin_without_label_fails():
    cell = macro()
    cell.remove(*[text for text in cell.labels if text.text == "a0"])
    with pytest.raises(write_lef.LefError, match="carries labels"):
        write_lef.lef(cell, AREAS)
