# -----------------------------------------------------------------------------
# test_draw_bidrom.py  Drawn header and top cell against the floorplan
# -----------------------------------------------------------------------------
import pytest

from drawn import ROOT, label_boxes, load_script, schematic_ports


@pytest.fixture(scope="module")
def top():
    module = load_script("bidrom")
    return module.build(module.rom.load(ROOT / "rom" / "code.hex"))[1]


def pin_shapes(cell):
    found = {}
    for polygon in cell.polygons:
        if polygon.datatype != 2:
            continue
        names = [text.text for text in cell.labels if text.texttype == 2 and polygon.contain(text.origin)]
        assert len(names) == 1, polygon.bounding_box()
        found.setdefault(names[0], []).append((polygon.layer, polygon.bounding_box()))
    return found


def test_header_labels_are_its_ports():
    cell = load_script("header").draw()
    assert sorted(label_boxes(cell)) == sorted(schematic_ports("header"))
    (x0, y0), (x1, y1) = cell.bounding_box()
    assert x1 - x0 <= 13.34 and y1 - y0 <= 8.0


def test_top_sits_at_the_origin(top):
    (x0, y0), _ = top.bounding_box()
    assert (round(x0, 6), round(y0, 6)) == (0.0, 0.0)


def test_every_macro_pin_is_drawn_once_on_its_layer(top):
    pins = pin_shapes(top)
    signals = [f"a{bit}" for bit in range(4)] + [f"q{bit}" for bit in range(16)] + ["en"]
    assert sorted(pins) == sorted(signals + ["vdd", "vss"])
    for name in signals:
        assert [layer for layer, _ in pins[name]] == [10], name
    assert {layer for layer, _ in pins["vdd"] + pins["vss"]} == {50}


def test_pins_reach_their_edges(top):
    pins = pin_shapes(top)
    (_, _), (right, height) = top.bounding_box()
    for bit in range(4):
        (x0, _), _ = pins[f"a{bit}"][0][1]
        assert x0 == pytest.approx(0.0)
    for bit in range(16):
        _, (_, y1) = pins[f"q{bit}"][0][1]
        assert y1 == pytest.approx(height)
    (_, y0), _ = pins["en"][0][1]
    assert y0 == pytest.approx(0.0)
    for _, ((_, y0), (_, y1)) in pins["vdd"] + pins["vss"]:
        assert (y0, y1) == (pytest.approx(0.0), pytest.approx(height))
