# -----------------------------------------------------------------------------
# test_draw_header.py  Drawn header against the floorplan
# -----------------------------------------------------------------------------
import pytest

from drawn import ALLOWED, METAL2, label_boxes, load_script, schematic_ports

WIDTH, HEIGHT = 18.5, 3.27
RAILS = {"vddv": 0.40, "vdd": 0.30, "vss": 0.30}
EN_STUB = (2.20, 2.40)
VDDV_STUB = (2.90, 3.10)
NWELL = (31, 0)
UPPER_METALS = {(29, 0), (30, 0), (49, 0), (50, 0)}


@pytest.fixture(scope="module")
def cell():
    return load_script("header").draw()


@pytest.fixture(scope="module")
def pins(cell):
    return label_boxes(cell)


def metal2_boxes(cell):
    return [polygon.bounding_box() for polygon in cell.get_polygons(layer=METAL2[0], datatype=METAL2[1])]


def test_cell_and_layers(cell):
    assert cell.name == "header"
    assert not cell.references
    layers = {(polygon.layer, polygon.datatype) for polygon in cell.polygons}
    layers |= {(text.layer, text.texttype) for text in cell.labels}
    assert layers <= ALLOWED
    assert not layers & UPPER_METALS


def test_outline(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    assert (x0, y0) == pytest.approx((0.0, 0.0), abs=1e-6)
    assert x1 <= WIDTH + 1e-6 and y1 <= HEIGHT + 1e-6


def test_labels_are_the_ports(cell, pins):
    assert sorted(pins) == sorted(schematic_ports("header"))
    assert [text.text for text in cell.labels].count("en") == 1


def test_rails(cell, pins):
    _, (right, _) = cell.bounding_box()
    for name, height in RAILS.items():
        layer, ((x0, y0), (x1, y1)) = pins[name]
        assert layer == METAL2
        assert y1 - y0 >= height - 1e-6
        assert x0 == pytest.approx(0.0, abs=1e-6) and x1 == pytest.approx(right, abs=1e-6)
    assert pins["vddv"][1][0][1] == pytest.approx(0.0, abs=1e-6)


def test_en_stubs(cell, pins):
    (_, _), (right, top) = cell.bounding_box()
    layer, ((x0, y0), (x1, y1)) = pins["en"]
    assert layer == METAL2
    assert x1 == pytest.approx(right, abs=1e-6)
    assert EN_STUB[0] - 1e-6 <= (y0 + y1) / 2 <= EN_STUB[1] + 1e-6
    risers = [b for b in metal2_boxes(cell) if abs(b[1][1] - top) < 1e-6]
    assert any(b[0][0] < x1 and b[1][0] > x0 and b[0][1] <= y1 for b in risers)


def test_vddv_stub(cell):
    _, (right, _) = cell.bounding_box()
    centres = [(b[0][1] + b[1][1]) / 2 for b in metal2_boxes(cell) if abs(b[1][0] - right) < 1e-6]
    assert any(VDDV_STUB[0] - 1e-6 <= y <= VDDV_STUB[1] + 1e-6 for y in centres)


def test_right_edge_pins(cell, pins):
    """Only the rails and the en and vddv stubs reach the right edge."""
    _, (right, _) = cell.bounding_box()
    rails = {pins[name][1][0][1] for name in RAILS}
    for (x0, y0), (x1, y1) in metal2_boxes(cell):
        if abs(x1 - right) > 1e-6:
            continue
        centre = (y0 + y1) / 2
        stub = EN_STUB[0] <= centre <= EN_STUB[1] or VDDV_STUB[0] <= centre <= VDDV_STUB[1]
        assert stub or any(abs(y0 - r) < 1e-6 for r in rails)


def test_well_clear_of_bottom(cell):
    for polygon in cell.get_polygons(layer=NWELL[0], datatype=NWELL[1]):
        (_, y0), _ = polygon.bounding_box()
        assert y0 >= 0.30 - 1e-6
