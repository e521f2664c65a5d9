# -----------------------------------------------------------------------------
# test_draw_bidrom.py  Drawn top cell against the floorplan
# -----------------------------------------------------------------------------
import gdstk
import pytest

from drawn import ROOT, load_script

# Routing tracks of the platform's make_tracks.tcl, offset 0
METAL2_PITCH = 0.42
METAL3_PITCH = 0.48
SIGNALS = [f"a{bit}" for bit in range(4)] + [f"q{bit}" for bit in range(16)] + ["en"]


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


def test_top_sits_at_the_origin(top):
    (x0, y0), _ = top.bounding_box()
    assert (round(x0, 6), round(y0, 6)) == (0.0, 0.0)


def test_every_macro_pin_is_drawn_once_on_its_layer(top):
    pins = pin_shapes(top)
    assert sorted(pins) == sorted(SIGNALS + ["vdd", "vss"])
    for name in SIGNALS:
        assert [layer for layer, _ in pins[name]] == [30 if name.startswith("a") else 10], name
    assert {layer for layer, _ in pins["vdd"] + pins["vss"]} == {50}


def on_track(value, pitch):
    return abs(value / pitch - round(value / pitch)) < 1e-6


def test_signal_pins_sit_on_tracks_at_an_edge(top):
    pins = pin_shapes(top)
    (_, _), (right, height) = top.bounding_box()
    for name in SIGNALS:
        [(layer, ((x0, y0), (x1, y1)))] = pins[name]
        if layer == 10:
            assert y0 == pytest.approx(0.0) or y1 == pytest.approx(height), name
            assert on_track((x0 + x1) / 2, METAL2_PITCH), name
            assert x1 - x0 >= 0.2 - 1e-6, name
        else:
            assert layer == 30, name
            assert x0 == pytest.approx(0.0) or x1 == pytest.approx(right), name
            # A track inside the pin with room for a via's 0.1 um half pad
            tracks = [index * METAL3_PITCH for index in range(int(y0 / METAL3_PITCH), int(y1 / METAL3_PITCH) + 2)]
            assert any(y0 + 0.1 - 1e-6 <= track <= y1 - 0.1 + 1e-6 for track in tracks), name
            assert x1 - x0 >= 0.29 - 1e-6, name


def test_pin_metal_lies_under_each_pin(top):
    flat = top.copy("flat").flatten()
    for name, shapes in pin_shapes(top).items():
        for layer, ((x0, y0), (x1, y1)) in shapes:
            drawn = flat.get_polygons(layer=layer, datatype=0)
            assert not gdstk.boolean(gdstk.rectangle((x0, y0), (x1, y1)), drawn, "not"), name


def test_pins_reach_their_edges(top):
    pins = pin_shapes(top)
    (_, _), (right, height) = top.bounding_box()
    for bit in range(4):
        (x0, _), _ = pins[f"a{bit}"][0][1]
        assert x0 == pytest.approx(0.0)
    for bit in range(16):
        _, (_, y1) = pins[f"q{bit}"][0][1]
        assert y1 == pytest.approx(height)
    _, (_, y1) = pins["en"][0][1]
    assert y1 == pytest.approx(height)
    for _, ((_, y0), (_, y1)) in pins["vdd"] + pins["vss"]:
        assert (y0, y1) == (pytest.approx(0.0), pytest.approx(height))
