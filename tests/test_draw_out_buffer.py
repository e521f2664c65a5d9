# -----------------------------------------------------------------------------
# test_draw_out_buffer.py  Drawn output buffer against the floorplan
# -----------------------------------------------------------------------------
import pytest

from drawn import ALLOWED, METAL1, METAL2, METAL3, label_boxes, load_script, schematic_ports

BOTTOM = 12.045
BIT_LINES = [0.975, 3.075, 5.305, 7.405, 9.635, 11.735, 13.965, 16.065,
             18.295, 20.395, 22.625, 24.725, 26.955, 29.055, 31.285, 33.385]


@pytest.fixture(scope="module")
def cell():
    return load_script("out_buffer").draw()


@pytest.fixture(scope="module")
def pins(cell):
    return label_boxes(cell)


def test_cell_and_layers(cell):
    assert cell.name == "out_buffer"
    assert not cell.references
    layers = {(polygon.layer, polygon.datatype) for polygon in cell.polygons}
    layers |= {(text.layer, text.texttype) for text in cell.labels}
    assert layers <= ALLOWED


def test_bounding_box(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    assert y0 == pytest.approx(BOTTOM)
    assert y1 - y0 <= 5.0
    assert -12.0 <= x0
    assert x1 <= 35.94


def test_labels_are_the_ports(cell):
    names = [text.text for text in cell.labels]
    assert sorted(names) == sorted(schematic_ports("out_buffer"))


def test_bit_lines(cell, pins):
    for column, x in enumerate(BIT_LINES):
        layer, ((x0, y0), (x1, _)) = pins[f"bl{column}"]
        assert layer == METAL1
        assert (x0 + x1) / 2 == pytest.approx(x)
        assert x1 - x0 == pytest.approx(0.16)
        assert y0 == pytest.approx(BOTTOM)


def test_outputs(cell, pins):
    top = cell.bounding_box()[1][1]
    for column in range(16):
        layer, ((x0, _), (x1, y1)) = pins[f"q{column}"]
        assert layer == METAL2
        assert x1 - x0 >= 0.20 - 1e-9
        assert y1 == pytest.approx(top)
    slices = sorted((pins[f"q{column}"][1][0][0], column) for column in range(16))
    assert [column for _, column in slices] == list(range(16))
    assert slices[0][0] >= -0.52


def test_enable_inputs(cell, pins):
    left = cell.bounding_box()[0][0]
    spans = []
    for name in ("en", "vddv"):
        layer, ((x0, y0), (_, y1)) = pins[name]
        assert layer == METAL2
        assert x0 == pytest.approx(left)
        spans.append((y0, y1))
    (low, high) = sorted(spans)
    assert high[0] - low[1] >= 0.5 - 1e-9


def test_rails(cell, pins):
    (left, _), (right, _) = cell.bounding_box()
    for name in ("vdd", "vss"):
        layer, ((x0, y0), (x1, y1)) = pins[name]
        assert layer == METAL2
        assert x0 == pytest.approx(left) and x1 == pytest.approx(right)
        assert y1 - y0 >= 0.29


def test_power_good_stub_reaches_the_bottom(cell, pins):
    layer, ((x0, y0), (x1, _)) = pins["pg"]
    assert layer == METAL3
    assert y0 == pytest.approx(BOTTOM)
    assert x1 - x0 >= 0.40 - 1e-9
    assert [polygon.layer for polygon in cell.polygons].count(METAL3[0]) == 1
