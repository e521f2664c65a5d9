# -----------------------------------------------------------------------------
# test_draw_decoder.py  Drawn decoder against the floorplan
# -----------------------------------------------------------------------------
import pytest

from drawn import ALLOWED, METAL2, METAL3, label_boxes, load_script, schematic_ports

BAND = (-2.295, 11.045)
WIDTH = 18.25
RAILS = {"vss": (-2.265, -1.965), "vddv": (9.985, 10.365), "vdd": (10.615, 10.995)}
NWELL, VIA2 = (31, 0), (29, 0)
PG_FREE_ABOVE = 9.7


@pytest.fixture(scope="module")
def cell():
    return load_script("decoder").draw()


@pytest.fixture(scope="module")
def pins(cell):
    return label_boxes(cell)


def test_cell_and_layers(cell):
    assert cell.name == "decoder"
    assert not cell.references
    layers = {(polygon.layer, polygon.datatype) for polygon in cell.polygons}
    layers |= {(text.layer, text.texttype) for text in cell.labels}
    assert layers <= ALLOWED


def test_bounding_box(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    assert x1 == pytest.approx(0.0, abs=1e-6)
    assert x1 - x0 == pytest.approx(WIDTH, abs=1e-6)
    assert y0 >= BAND[0] - 1e-6 and y1 <= BAND[1] + 1e-6


def test_well_below_band_top(cell):
    for polygon in cell.get_polygons(layer=NWELL[0], datatype=NWELL[1]):
        assert polygon.bounding_box()[1][1] <= 11.04 + 1e-6


def test_labels_are_the_ports(pins):
    assert sorted(pins) == sorted(schematic_ports("decoder"))


def test_rails(cell, pins):
    (left, _), (right, _) = cell.bounding_box()
    for name, (y0, y1) in RAILS.items():
        layer, ((x0, b0), (x1, b1)) = pins[name]
        assert layer == METAL2
        assert (b0, b1) == pytest.approx((y0, y1), abs=1e-6)
        assert x0 == pytest.approx(left, abs=1e-6) and x1 == pytest.approx(right, abs=1e-6)


def test_row_selects(pins):
    for row in range(16):
        layer, ((x0, y0), (x1, y1)) = pins[f"sel_n{row}"]
        assert layer == METAL2
        assert x1 == pytest.approx(0.0, abs=1e-6)
        assert (y0 + y1) / 2 == pytest.approx(0.63 * row, abs=1e-6)
        assert y1 - y0 == pytest.approx(0.20, abs=1e-6)


def test_address_pins(cell, pins):
    (left, _), _ = cell.bounding_box()
    centres = []
    for name in ("a0", "a1", "a2", "a3"):
        layer, ((x0, y0), (x1, y1)) = pins[name]
        assert layer == METAL2
        assert x0 == pytest.approx(left, abs=1e-6)
        assert y1 - y0 >= 0.20 - 1e-6
        centres.append((y0 + y1) / 2)
    centres.sort()
    assert min(b - a for a, b in zip(centres, centres[1:])) >= 0.5 - 1e-6


def test_clear_of_right_edge(cell):
    """Only the sel_n tracks and the rails come within 0.25 um of x = 0."""
    for polygon in cell.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if x1 <= -0.25 + 1e-6:
            continue
        assert (polygon.layer, polygon.datatype) == METAL2
        centre = (y0 + y1) / 2
        on_track = abs(centre / 0.63 - round(centre / 0.63)) < 1e-6 and y1 - y0 < 0.21
        on_rail = any(abs(y0 - r0) < 1e-6 and abs(y1 - r1) < 1e-6 for r0, r1 in RAILS.values())
        assert on_track or on_rail


def test_clear_of_left_edge(cell):
    """Only the address pins and the rails come within 0.25 um of the left edge."""
    (left, _), _ = cell.bounding_box()
    stubs = [box for name, (_, box) in label_boxes(cell).items() if name.startswith("a")]
    for polygon in cell.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        if x0 >= left + 0.25 - 1e-6:
            continue
        assert (polygon.layer, polygon.datatype) == METAL2
        on_pin = any(abs(y0 - b0) < 1e-6 and abs(y1 - b1) < 1e-6 for (_, b0), (_, b1) in stubs)
        on_rail = any(abs(y0 - r0) < 1e-6 and abs(y1 - r1) < 1e-6 for r0, r1 in RAILS.values())
        assert on_pin or on_rail


def test_pg_stub(cell, pins):
    layer, ((x0, y0), (x1, y1)) = pins["pg"]
    assert layer == METAL3
    assert x1 - x0 >= 0.40 - 1e-6
    assert y1 == pytest.approx(BAND[1], abs=1e-6)
    assert y1 - y0 >= 0.6 - 1e-6
    vias = [polygon.bounding_box() for polygon in cell.get_polygons(layer=VIA2[0], datatype=VIA2[1])]
    assert any(x0 <= a <= b <= x1 and y0 <= c <= d <= y1 for (a, c), (b, d) in vias)


def test_metal3_above_the_rows_is_the_stub(cell, pins):
    """Above y 9.7 the only Metal3 is the pg stub."""
    _, ((x0, _), (x1, _)) = pins["pg"]
    for polygon in cell.get_polygons(layer=METAL3[0], datatype=METAL3[1]):
        (a, _), (b, top) = polygon.bounding_box()
        if top > PG_FREE_ABOVE + 1e-6:
            assert x0 - 1e-6 <= a and b <= x1 + 1e-6
