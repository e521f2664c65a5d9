# -----------------------------------------------------------------------------
# test_draw_wl_driver.py  Drawn word-line drivers against the floorplan
# -----------------------------------------------------------------------------
import pytest

from drawn import METAL1, METAL2, METAL3, load_script

PORTS = ([f"sel_n{row}" for row in range(16)] + [f"wl{row}" for row in range(16)]
         + ["pg", "vdd", "vddv", "vss"])
RAILS = {"vss": (-2.265, -1.965), "vddv": (9.985, 10.365), "vdd": (10.615, 10.995)}
NWELL = (31, 0)


@pytest.fixture(scope="module")
def cell():
    return load_script("wl_driver").draw()


def rectangles(cell, layer):
    found = []
    for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.append((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return found


def test_bounding_box(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    assert cell.name == "wl_driver"
    assert (round(x1, 3), round(y0, 3), round(y1, 3)) == (-1.52, -2.295, 11.045)
    assert x1 - x0 <= 11.6


def test_labels_are_the_ports(cell):
    assert sorted(text.text for text in cell.labels) == sorted(PORTS)
    for text in cell.labels:
        expected = ((30, 25),) if text.text == "pg" else ((8, 25), (10, 25))
        assert (text.layer, text.texttype) in expected, text.text


def test_select_pins_reach_the_left_edge(cell):
    (left, _), _ = cell.bounding_box()
    metal2 = rectangles(cell, METAL2)
    for row in range(16):
        y = round(0.63 * row, 3)
        assert any(x0 == round(left, 3) and y0 == round(y - 0.1, 3) and y1 == round(y + 0.1, 3)
                   for x0, y0, x1, y1 in metal2), row


def test_word_lines_reach_the_right_edge(cell):
    metal1 = rectangles(cell, METAL1)
    for row in range(16):
        y = round(0.63 * row, 3)
        assert any(x1 == -1.52 and y0 == round(y - 0.13, 3) and y1 == round(y + 0.13, 3)
                   for x0, y0, x1, y1 in metal1), row


def test_rails_run_the_full_width(cell):
    (left, _), (right, _) = cell.bounding_box()
    metal2 = rectangles(cell, METAL2)
    for name, (y0, y1) in RAILS.items():
        assert (round(left, 3), y0, round(right, 3), y1) in metal2, name
        assert any(text.text == name and y0 < text.origin[1] < y1 for text in cell.labels)


def test_pg_is_one_metal3_stub_at_the_top_edge(cell):
    stubs = rectangles(cell, METAL3)
    assert len(stubs) == 1
    x0, y0, x1, y1 = stubs[0]
    assert y1 == 11.045 and x1 - x0 >= 0.40
    texts = [text for text in cell.labels if text.text == "pg"]
    assert len(texts) == 1
    x, y = texts[0].origin
    assert x0 < x < x1 and y0 < y < y1


def test_well_stays_below_the_top_edge(cell):
    assert max(y1 for _, _, _, y1 in rectangles(cell, NWELL)) <= 11.04
