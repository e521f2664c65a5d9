#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# draw_bidrom.py  Places the leaf blocks into the macro's top cell
# -----------------------------------------------------------------------------
"""The decoder and the word-line drivers sit left of the array, the output
buffer above it, and the header, as a strip, above the decoder and left of
the output buffer. The leaves are 1 um apart in the array's frame, the
decoder 0.5 um from the drivers. Straight boxes bridge the gaps on each
pin's own layer. Metal3 drops carry vddv from the header's bottom rail to
the band's, and a Metal2 track in the gap above the band carries pg from the
output buffer to the drivers' hold and release gates and the gated
predecoders. vdd and vss are vertical Metal4 stripes with via stacks onto
every horizontal supply rail of their net. The signal pins sit on the flow's
routing tracks: q and en on Metal2 at the top edge, a on Metal3 at the left
edge. The finished cell is moved so that its lower left corner is the
origin."""

import argparse
import itertools
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "layout"))

from bidrom import rom  # noqa: E402
import draw_array  # noqa: E402
import draw_decoder  # noqa: E402
import draw_header  # noqa: E402
import draw_out_buffer  # noqa: E402
import draw_wl_driver  # noqa: E402
from shapes import (  # noqa: E402
    METAL1, METAL2, METAL2_LABEL, METAL3, METAL3_LABEL, METAL4, METAL_WIDTH, VIA1, VIA2, VIA_SIZE, box, picture,
    snap, square, via_stack)

# -----------------------------------------------------------------------------
# Floorplan, um, in the array's frame
# -----------------------------------------------------------------------------
GAP          = 1.0
DECODER_GAP  = 0.5      # both facing edges keep 0.25 clear
ROW_PITCH    = 0.63
WORD_LINE    = 0.26
SELECT_LINE  = 0.20
BIT_LINE     = 0.16
ARRAY_LEFT   = -0.52
ARRAY_TOP    = 11.045
BAND_BOTTOM  = -2.295
VSS_RAIL     = (-2.265, -1.965)
# The vddv and vdd rails are 0.38 um wide, under the 0.39 um past which Mn.e
# asks 0.24 um beside a Metal2 line, and 0.25 um apart
VDDV_RAIL    = (9.985, 10.365)
VDD_RAIL     = (10.615, 10.995)
PG_TRACK     = 11.545   # Metal2 between the band and the output buffer
PG_WIDTH     = 0.30
VDDV_DROPS   = 4
DROP_WIDTH   = 0.40
DROP_PITCH   = 2.5
DROP_CLEAR   = 1.0      # Metal3 drop to a stripe's or pg's via stack
STRIPE       = 1.2
STRIPE_CLEAR = 1.1      # stripe centre to a leaf's Metal3, for its via stacks
STACK_CLEAR  = (0.46, 0.36)   # via stack centre to other Metal3, x and y
PIN_DEPTH    = 0.26
PIN_WIDTH    = 0.26
PIN_PURPOSE  = 2

# Routing tracks of the platform's make_tracks.tcl, offset 0 from the origin
METAL2_PITCH = 0.42     # vertical
METAL3_PITCH = 0.48     # horizontal
METAL3_SPACE = 0.21     # Mn.b
ADDRESS_PIN  = 0.60     # Metal3 pin length, long enough for Mn.d and a via3
VIA_PAD      = 0.10     # half a via plus Vn.c
VIA_END      = 0.145    # half a via plus Vn.c1

BIT_LINE_X = (0.975, 3.075, 5.305, 7.405, 9.635, 11.735, 13.965, 16.065,
              18.295, 20.395, 22.625, 24.725, 26.955, 29.055, 31.285, 33.385)


class TopError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Leaf geometry in the top frame
# -----------------------------------------------------------------------------
def merged(reference, layer):
    return gdstk.boolean(reference.get_polygons(layer=layer[0], datatype=layer[1]), [], "or")


def net_shape(reference, layer, label_layer, name):
    """The merged shape of a leaf's metal that carries the label name."""
    texts = [text for text in reference.get_labels(layer=label_layer[0], texttype=label_layer[1])
             if text.text == name]
    if not texts:
        raise TopError(f"{reference.cell.name} has no label {name}")
    for shape in merged(reference, layer):
        if gdstk.inside([texts[0].origin], shape)[0]:
            return shape
    raise TopError(f"label {name} of {reference.cell.name} lies on no shape of its layer")


def edge_part(shape, edge, bounds):
    """The part of a shape within PIN_DEPTH of one edge of bounds."""
    (x0, y0), (x1, y1) = bounds
    strip = {"left": (x0, y0, x0 + PIN_DEPTH, y1), "right": (x1 - PIN_DEPTH, y0, x1, y1),
             "bottom": (x0, y0, x1, y0 + PIN_DEPTH), "top": (x0, y1 - PIN_DEPTH, x1, y1)}[edge]
    part = gdstk.boolean(shape, gdstk.rectangle(strip[:2], strip[2:]), "and")
    if len(part) != 1:
        raise TopError(f"a pin reaches the {edge} edge in {len(part)} pieces")
    return part[0].bounding_box()


# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------
def pin(cell, layer, name, bounds):
    (x0, y0), (x1, y1) = bounds
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=PIN_PURPOSE))
    cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer[0], texttype=PIN_PURPOSE))


def wire(cell, layer, x0, y0, x1, y1, width):
    """A straight horizontal or vertical wire between two centre points."""
    half = width / 2
    if abs(y0 - y1) < 1e-9:
        box(cell, layer, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
    elif abs(x0 - x1) < 1e-9:
        box(cell, layer, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)
    else:
        raise TopError(f"wire from ({x0}, {y0}) to ({x1}, {y1}) is not straight")


# -----------------------------------------------------------------------------
# Macro
# -----------------------------------------------------------------------------
def build(words):
    library = gdstk.Library("bidrom", unit=1e-6, precision=1e-9)
    leaves = {
        "array": draw_array.build(words)[0].cells[0],
        "decoder": draw_decoder.draw(),
        "wl_driver": draw_wl_driver.draw(),
        "out_buffer": draw_out_buffer.draw(),
        "header": draw_header.draw(),
    }
    for leaf in leaves.values():
        for cell in [leaf, *leaf.dependencies(True)]:
            if cell.name not in [known.name for known in library.cells]:
                library.add(cell)
    top = library.new_cell("bidrom")

    # Placement
    refs = {name: gdstk.Reference(leaves[name]) for name in ("array", "wl_driver", "out_buffer")}
    (wl_left, _), (wl_right, _) = refs["wl_driver"].bounding_box()
    (_, _), (decoder_right, _) = leaves["decoder"].bounding_box()
    refs["decoder"] = gdstk.Reference(leaves["decoder"], (snap(wl_left - DECODER_GAP - decoder_right), 0))
    (decoder_left, _), (decoder_right, _) = refs["decoder"].bounding_box()
    (buffer_left, buffer_bottom), _ = refs["out_buffer"].bounding_box()
    (x0, y0), (x1, _) = leaves["header"].bounding_box()
    refs["header"] = gdstk.Reference(leaves["header"], (snap(buffer_left - GAP - x1), snap(buffer_bottom - y0)))
    for reference in refs.values():
        top.add(reference)
    if abs(wl_right - (ARRAY_LEFT - GAP)) > 1e-6:
        raise TopError(f"the word-line drivers end at x = {wl_right}, not {ARRAY_LEFT - GAP}")

    # Word lines, row selects and bit lines across the gaps
    for row in range(rom.WORDS):
        y = row * ROW_PITCH
        box(top, METAL1, wl_right, y - WORD_LINE / 2, ARRAY_LEFT, y + WORD_LINE / 2)
        box(top, METAL2, decoder_right, y - SELECT_LINE / 2, wl_left, y + SELECT_LINE / 2)
    for x in BIT_LINE_X:
        box(top, METAL1, x - BIT_LINE / 2, ARRAY_TOP, x + BIT_LINE / 2, buffer_bottom)

    # Band rails across the gaps; the array's vss rail is Metal1
    for low, high in (VDDV_RAIL, VDD_RAIL, VSS_RAIL):
        box(top, METAL2, decoder_right, low, wl_left, high)
    for low, high in (VDDV_RAIL, VDD_RAIL):
        box(top, METAL2, wl_right, low, ARRAY_LEFT, high)
    box(top, METAL2, wl_right, VSS_RAIL[0], ARRAY_LEFT + 0.30, VSS_RAIL[1])
    square(top, VIA1, ARRAY_LEFT + 0.17, sum(VSS_RAIL) / 2, VIA_SIZE)

    metal3 = leaf_metal3(refs)
    stripes = stripe_places(refs, metal3, decoder_left, wl_left, wl_right)
    clear = draw_routes(top, refs, stripes, decoder_left, wl_right) + metal3
    draw_stripes(top, refs, stripes, clear, decoder_left)
    draw_pins(top, refs, stripes)

    # Lower left corner to the origin
    (left, bottom), _ = top.bounding_box()
    for polygon in top.polygons:
        polygon.translate(-left, -bottom)
    for text in top.labels:
        text.origin = (snap(text.origin[0] - left), snap(text.origin[1] - bottom))
    for reference in top.references:
        reference.origin = (snap(reference.origin[0] - left), snap(reference.origin[1] - bottom))
    return library, top


def leaf_metal3(refs):
    """x span and y span of every Metal3 shape of the leaves."""
    boxes = []
    for reference in refs.values():
        for polygon in reference.get_polygons(layer=METAL3[0], datatype=METAL3[1]):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.append((x0, x1, y0, y1))
    return boxes


def clear_of(x, spans, margin):
    """The nearest x at or right of x that keeps margin from every span."""
    for _ in range(1000):
        hit = [x1 for x0, x1 in spans if x0 - margin < x < x1 + margin]
        if not hit:
            return snap(x)
        x = max(hit) + margin + 0.005
    raise TopError("no room for a stripe")


def stripe_places(refs, metal3, decoder_left, wl_left, wl_right):
    """Net and x of every Metal4 stripe, clear of the leaves' Metal3 so that
    its via stacks can land. A stripe of each net crosses the header, which
    has no other way to its supplies."""
    (header_left, _), (header_right, _) = refs["header"].bounding_box()
    spans = [(x0, x1) for x0, x1, _, _ in metal3]
    start = max(header_left, decoder_left)
    vdd_x = clear_of(start + 2.0, spans, STRIPE_CLEAR)
    vss_x = clear_of(vdd_x + 4.0, spans, STRIPE_CLEAR)
    if vss_x > header_right - STRIPE:
        raise TopError("the header and the band overlap too little for two stripes")
    return [("vdd", vdd_x), ("vss", vss_x), ("vdd", clear_of((wl_left + wl_right) / 2, spans, STRIPE_CLEAR)),
            ("vss", 8.5), ("vdd", 17.2), ("vss", 25.9)]


def bridge(top, left_x, left_span, right_x, right_span):
    """Metal2 across a gap between two edge stubs, with one jog in the middle
    where their heights differ."""
    middle = snap((left_x + right_x) / 2)
    half = METAL_WIDTH / 2
    box(top, METAL2, left_x, left_span[0], middle + half, left_span[1])
    box(top, METAL2, middle - half, min(left_span[0], right_span[0]), middle + half,
        max(left_span[1], right_span[1]))
    box(top, METAL2, middle - half, right_span[0], right_x, right_span[1])


def draw_routes(top, refs, stripes, band_left, band_right):
    """pg on a Metal2 track, en and vddv across the header's gap, and vddv
    down from the header on Metal3; returns the boxes that the stripes' via
    stacks must keep clear of."""
    header, buffer = refs["header"], refs["out_buffer"]
    (header_left, header_bottom), (header_right, _) = header.bounding_box()
    (buffer_left, _), _ = buffer.bounding_box()
    clear = []

    # pg from the output buffer's stub along the gap to the band's stubs
    pg_x = []
    for name, edge in (("out_buffer", "bottom"), ("decoder", "top"), ("wl_driver", "top")):
        reference = refs[name]
        shape = net_shape(reference, METAL3, METAL3_LABEL, "pg")
        (x0, y0), (x1, y1) = edge_part(shape, edge, reference.bounding_box())
        x = snap((x0 + x1) / 2)
        if edge == "bottom":
            box(top, METAL3, x0, PG_TRACK, x1, y0)
        else:
            box(top, METAL3, x0, y1, x1, PG_TRACK)
        via_stack(top, x, PG_TRACK, 2, 3)
        pg_x.append(x)
        clear.append((x0, x1, PG_TRACK - 0.3, PG_TRACK + 0.3))
    wire(top, METAL2, min(pg_x), PG_TRACK, max(pg_x), PG_TRACK, PG_WIDTH)

    # en and vddv from the header's right edge to the output buffer's left.
    # The header's vddv reaches that edge on a stub of its own, joined to
    # its rail below, so each bridge starts at the stub level with its pin.
    stubs = [polygon.bounding_box() for polygon in header.get_polygons(layer=METAL2[0], datatype=METAL2[1])]
    stubs = [(y0, y1) for (_, y0), (x1, y1) in stubs if abs(x1 - header_right) < 1e-6 and y1 - y0 < 0.3]
    for net in ("en", "vddv"):
        (_, by0), (_, by1) = edge_part(net_shape(buffer, METAL2, METAL2_LABEL, net), "left",
                                       buffer.bounding_box())
        level = [(y0, y1) for y0, y1 in stubs if y0 < by1 and by0 < y1]
        if len(level) != 1:
            raise TopError(f"the header has {len(level)} stubs at the output buffer's {net} pin")
        bridge(top, header_right, level[0], buffer_left, (by0, by1))

    # vddv drops from the header's bottom rail to the band's rail, clear of
    # the stripes' and pg's via stacks
    (_, ry0), (_, _) = edge_part(net_shape(header, METAL2, METAL2_LABEL, "vddv"), "bottom",
                                 header.bounding_box())
    header_y = snap(ry0 + 0.20)
    rail_y = snap(sum(VDDV_RAIL) / 2)
    low = max(header_left, band_left) + 0.6
    high = min(header_right, band_right) - 0.6
    blockers = [x for _, x in stripes] + pg_x
    drops = []
    x = low
    while x <= high and len(drops) < VDDV_DROPS:
        if all(abs(x - other) >= DROP_CLEAR for other in blockers):
            drops.append(snap(x))
            x += DROP_PITCH
        else:
            x += 0.1
    if len(drops) < VDDV_DROPS:
        raise TopError(f"only {len(drops)} vddv drops find room under the header")
    for x in drops:
        via_stack(top, x, header_y, 2, 3)
        via_stack(top, x, rail_y, 2, 3)
        wire(top, METAL3, x, rail_y, x, header_y, DROP_WIDTH)
        clear.append((x - DROP_WIDTH / 2, x + DROP_WIDTH / 2, VDDV_RAIL[0], header_y + 0.3))
    return clear


def rails(reference, name):
    """Span and centre line of a leaf's wide horizontal Metal2 rail of one net."""
    texts = {text.text for text in reference.get_labels(layer=METAL2_LABEL[0], texttype=METAL2_LABEL[1])}
    if name not in texts:
        return []
    shape = net_shape(reference, METAL2, METAL2_LABEL, name)
    (x0, y0), (x1, y1) = shape.bounding_box()
    return [((x0, x1), snap((y0 + y1) / 2))]


def draw_stripes(top, refs, stripes, clear, decoder_left):
    """Metal4 stripes over the whole height, each with via stacks onto the
    horizontal rails of its net that it crosses."""
    (_, _), (_, top_y) = refs["out_buffer"].bounding_box()
    (_, _), (array_right, _) = refs["array"].bounding_box()

    # Horizontal rails of each net: (x span, y, lowest metal)
    horizontal = {"vdd": [((decoder_left, array_right), sum(VDD_RAIL) / 2, 2)],
                  "vss": [((decoder_left, ARRAY_LEFT + 0.3), sum(VSS_RAIL) / 2, 2),
                          ((ARRAY_LEFT + 0.5, array_right - 1.2), sum(VSS_RAIL) / 2, 1)]}
    for name in ("out_buffer", "header"):
        for net in ("vdd", "vss"):
            for span, y in rails(refs[name], net):
                horizontal[net].append((span, y, 2))

    for net, x in stripes:
        box(top, METAL4, x - STRIPE / 2, BAND_BOTTOM, x + STRIPE / 2, top_y)
        for (x0, x1), y, lowest in horizontal[net]:
            if x0 + 0.3 < x < x1 - 0.3:
                for offset in (-0.25, 0.25):
                    if not blocked(x + offset, y, clear):
                        via_stack(top, snap(x + offset), snap(y), lowest, 4)


def blocked(x, y, clear):
    reach_x, reach_y = STACK_CLEAR
    return any(x0 - reach_x < x < x1 + reach_x and y0 - reach_y < y < y1 + reach_y for x0, x1, y0, y1 in clear)


def draw_pins(top, refs, stripes):
    decoder, buffer, header = refs["decoder"], refs["out_buffer"], refs["header"]
    (left, bottom), (_, top_y) = top.bounding_box()
    stubs = []
    for index in range(4):
        shape = net_shape(decoder, METAL2, METAL2_LABEL, f"a{index}")
        stubs.append((f"a{index}", shape, edge_part(shape, "left", decoder.bounding_box())))
    address_pins(top, stubs, left, bottom)
    for index in range(rom.BITS):
        shape = net_shape(buffer, METAL2, METAL2_LABEL, f"q{index}")
        edge_pin(top, f"q{index}", edge_part(shape, "top", buffer.bounding_box()), "top", left, PIN_DEPTH)

    # en rises from the header's top edge to the macro's
    shape = net_shape(header, METAL2, METAL2_LABEL, "en")
    (x0, y0), (x1, y1) = edge_part(shape, "top", header.bounding_box())
    if y1 < top_y:
        box(top, METAL2, x0, y0, x1, top_y)
    edge_pin(top, "en", ((x0, y0), (x1, top_y)), "top", left, PIN_DEPTH)
    for net, x in stripes:
        pin(top, METAL4, net, ((x - STRIPE / 2, bottom), (x + STRIPE / 2, top_y)))


def track(value, origin, pitch):
    return snap(origin + round((value - origin) / pitch) * pitch)


def edge_pin(top, name, stub, edge, left, reach):
    """A Metal2 pin centred on the vertical track nearest the stub. The metal
    under it spans both the stub and the pin out to `reach` from the edge,
    so that it leaves no notch against a via pad of the net near the edge."""
    (x0, y0), (x1, y1) = stub
    x = track((x0 + x1) / 2, left, METAL2_PITCH)
    if edge == "top":
        low, high = y1 - PIN_DEPTH, y1
        box(top, METAL2, min(x0, x - PIN_WIDTH / 2), y1 - reach, max(x1, x + PIN_WIDTH / 2), y1)
    else:
        low, high = y0, y0 + PIN_DEPTH
        box(top, METAL2, min(x0, x - PIN_WIDTH / 2), y0, max(x1, x + PIN_WIDTH / 2), y0 + reach)
    pin(top, METAL2, name, ((x - PIN_WIDTH / 2, low), (x + PIN_WIDTH / 2, high)))


def address_pins(top, stubs, left, bottom):
    """Metal3 pins at the left edge, each on a horizontal track and joined
    by one via2 to the left end of its Metal2 stub, which may lie inside
    the edge. The stubs are closer
    than the tracks, so the pins take the set of tracks nearest their stubs
    that keeps Metal3 space between every pair. A via stays inside its stub,
    off the track where it must, and the pin grows to cover its pad, so that
    the abstract shows no same-net obstruction beside the pin."""
    options = []
    for name, shape, ((x0, y0), (x1, y1)) in stubs:
        centre = (y0 + y1) / 2
        nearest = track(centre, bottom, METAL3_PITCH)
        found = []
        for step in (-1, 0, 1):
            y = snap(nearest + step * METAL3_PITCH)
            via_y = snap(min(max(y, y0 + VIA_PAD), y1 - VIA_PAD))
            if abs(via_y - y) < PIN_WIDTH / 2 + VIA_PAD:
                found.append((y, via_y))
        options.append(found)

    def apart(choice):
        spans = sorted((min(y - PIN_WIDTH / 2, via_y - VIA_PAD), max(y + PIN_WIDTH / 2, via_y + VIA_PAD))
                       for y, via_y in choice)
        return all(upper[0] - lower[1] >= METAL3_SPACE - 1e-6 for lower, upper in zip(spans, spans[1:]))

    def offset(choice):
        return sum(abs(y - (y0 + y1) / 2) for (y, _), (_, _, ((_, y0), (_, y1))) in zip(choice, stubs))

    choices = [choice for choice in itertools.product(*options) if apart(choice)]
    if not choices:
        raise TopError("the address pins find no set of Metal3 tracks")
    for (name, shape, ((x0, _), _)), (y, via_y) in zip(stubs, min(choices, key=offset)):
        via_x = snap(x0 + VIA_END)
        landing = gdstk.rectangle((x0, via_y - VIA_PAD), (x0 + 2 * VIA_END, via_y + VIA_PAD))
        if gdstk.boolean(landing, shape, "not"):
            raise TopError(f"the Metal2 stub of pin {name} is too short for a via2")
        square(top, VIA2, via_x, via_y, VIA_SIZE)
        low = min(y - PIN_WIDTH / 2, via_y - VIA_PAD)
        high = max(y + PIN_WIDTH / 2, via_y + VIA_PAD)
        box(top, METAL3, left, low, x0 + ADDRESS_PIN, high)
        pin(top, METAL3, name, ((left, low), (left + ADDRESS_PIN, high)))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the macro's top cell from its leaves.")
    parser.add_argument("output", type=Path)
    parser.add_argument("--code", type=Path, default=rom.DEFAULT_PATH)
    parser.add_argument("--png", type=Path)
    arguments = parser.parse_args(argv)
    try:
        library, top = build(rom.load(arguments.code))
    except TopError as error:
        sys.exit(f"draw_bidrom: {error}")
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(arguments.output)
    if arguments.png:
        arguments.png.parent.mkdir(parents=True, exist_ok=True)
        (x0, y0), (x1, y1) = top.bounding_box()
        picture(top, arguments.png, f"bidrom, {x1 - x0:.2f} x {y1 - y0:.2f} um", width=10.0)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"bidrom {x1 - x0:.3f} x {y1 - y0:.3f} um, {(x1 - x0) * (y1 - y0):.1f} um2")


if __name__ == "__main__":
    main()
