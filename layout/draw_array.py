#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# draw_array.py  Draws the bit-cell array from the ROM code
# -----------------------------------------------------------------------------
"""The code lives on Metal1 only. A shorted cell differs from a present one by
the strap that joins the stack pads on either side of its gate, and every
p-active diffusion is joined by a Metal1 stub to the vddv line or to the bit
line, as the column plan says. Contacts and vias are the same for every code.
The one exception is a column with no present cell: it gets the tie NMOS at
its foot (Activ, Cont and Metal1), and its stack is not joined to vss.

Columns are mirrored in pairs about a shared n-well and vddv line. Every stack
device has its channel along y, with row 0 at the bottom.
"""

import argparse
import math
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "layout"))

from bidrom import arraygen, rom  # noqa: E402
from shapes import (  # noqa: E402
    ACTIV, ACTIV_SPACE, CONT, CONT_IN_ACTIV, CONT_IN_POLY, CONT_SIZE, CONT_TO_GATE, GATPOLY, METAL1,
    METAL1_END, METAL1_LABEL, METAL1_SPACE, METAL1_WIDTH, METAL2, METAL2_LABEL, METAL2_SPACE, NWELL,
    NWELL_NACTIV, NWELL_PACTIV, NWELL_TIE, POLY_CONT_SPACE, POLY_END, POLY_TO_ACTIV, PSD, PSD_GATE,
    PSD_PACTIV, VIA1, VIA1_END, VIA1_SIDE, VIA1_SIZE, box, contact_on_activ, label, picture, snap, square, via)

# -----------------------------------------------------------------------------
# Array choices, um
# -----------------------------------------------------------------------------
# An unstrapped stack pad stands alone, so it is made wide enough for the
# 0.09 um2 of M1.d at the pad height that the row pitch leaves.
STACK_PAD_WIDTH = 0.22
PAIR_GAP        = 0.28   # n-active between pairs, leaves room for the poly end cap at the right edge
JOG             = 0.10   # word-line poly narrows this far outside the p-active
RAIL            = 0.38   # supply rails on Metal2, under the 0.39 um past which Mn.e asks 0.24 um
RAIL_GAP        = 0.25   # between them, over Mn.e's 0.24 um, so that both centres lie on the grid
TAP_HEIGHT      = 0.30
STRAP_WIDTH     = 0.30   # vdd strap on Metal2 at the right edge


def microns(value):
    return float(value.rstrip("u"))


# -----------------------------------------------------------------------------
# Geometry
# -----------------------------------------------------------------------------
class Geometry:
    """Positions that follow from the size constants in bidrom/arraygen.py."""

    def __init__(self):
        self.stack_width = microns(arraygen.STACK_WIDTH)
        self.stack_length = microns(arraygen.STACK_LENGTH)
        self.pull_up_width = microns(arraygen.PULL_UP_WIDTH)
        self.pull_up_length = microns(arraygen.PULL_UP_LENGTH)
        self.tie_width = microns(arraygen.TIE_WIDTH)
        self.tie_length = microns(arraygen.TIE_LENGTH)
        contacted = CONT_SIZE + 2 * CONT_IN_ACTIV
        for name in ("pull_up_width", "tie_width"):
            if getattr(self, name) < contacted - 1e-9:
                raise arraygen.ArrayError(f"{name} below {contacted} um leaves no room for a straight contacted strip")

        # Rows
        gate = max(self.stack_length, self.pull_up_length)
        self.pitch_y = snap(gate + 2 * CONT_TO_GATE + CONT_SIZE)
        self.pad_height = snap(self.pitch_y - METAL1_SPACE)
        end = CONT_SIZE / 2 + CONT_IN_ACTIV
        self.activ_bottom = snap(self.diffusion_y(0) - end)
        self.activ_top = snap(self.diffusion_y(rom.WORDS) + end)

        # Columns, in a pair's own x, column A on the left
        self.stack_x = snap(self.stack_width / 2)
        self.strip_left = snap(self.stack_width + max(NWELL_NACTIV + NWELL_PACTIV, 2 * PSD_GATE))
        self.strip_x = snap(self.strip_left + self.pull_up_width / 2)
        self.strip_pad = CONT_SIZE / 2 + METAL1_END
        self.vddv_x = snap(max(self.strip_x + self.strip_pad + METAL1_SPACE + METAL1_WIDTH / 2,
                               self.strip_left + self.pull_up_width + ACTIV_SPACE / 2))
        self.bit_line_x = snap((self.stack_x + STACK_PAD_WIDTH / 2 + self.strip_x - self.strip_pad) / 2)
        self.pair_pitch = snap(2 * self.vddv_x + PAIR_GAP)
        self.pitch_x = self.pair_pitch / 2
        self.jog_left = snap(self.strip_left - JOG)
        self.well_left = snap(self.strip_left - NWELL_PACTIV)

        # Edges, with the dummy poly just off the active ends
        self.dummy_top = snap(self.activ_top + POLY_TO_ACTIV)
        self.dummy_bottom = snap(self.activ_bottom - POLY_TO_ACTIV - self.stack_length)
        self.top = snap(self.dummy_top + self.stack_length)
        self.right_stack = snap(max(self.column_x(rom.BITS - 1, 0), self.column_x(rom.BITS - 1, self.stack_width)))
        self.poly_right = snap(self.right_stack + POLY_END)
        self.dummy_activ = (snap(self.right_stack + PAIR_GAP), snap(self.right_stack + PAIR_GAP + self.stack_width))
        self.poly_contact_x = snap(-POLY_CONT_SPACE - CONT_SIZE / 2)
        self.poly_left = snap(self.poly_contact_x - CONT_SIZE / 2 - CONT_IN_POLY)

        # Tie row below the bottom dummy, then the substrate tap
        self.tie_drain_y = snap(self.dummy_bottom - POLY_TO_ACTIV - end)
        self.tie_gate_top = snap(self.tie_drain_y - CONT_SIZE / 2 - CONT_TO_GATE)
        self.tie_gate_bottom = snap(self.tie_gate_top - self.tie_length)
        self.tie_source_y = snap(self.tie_gate_bottom - CONT_TO_GATE - CONT_SIZE / 2)
        self.tie_bottom = snap(self.tie_source_y - end)
        self.tap_top = snap(self.tie_bottom - 0.30)
        self.tap_bottom = snap(self.tap_top - TAP_HEIGHT)
        self.tie_contact_x = snap(self.dummy_activ[1] + 0.30 + CONT_SIZE / 2 + CONT_IN_POLY)
        self.strap_x = snap(self.tie_contact_x)

        # Supplies above the top dummy
        via_pad = VIA1_SIZE / 2 + VIA1_END
        self.vddv_via_y = snap(self.top - 0.05)
        self.well_tap_y = snap(self.vddv_via_y + via_pad + METAL1_SPACE + METAL1_END + CONT_SIZE / 2)
        self.well_tap_bottom = snap(self.well_tap_y - CONT_SIZE / 2 - CONT_IN_ACTIV)
        # The vddv rail reaches 0.2 um below its via, and the vdd rail lies
        # above it past the gap; the leaves' rails continue both
        low = snap(self.vddv_via_y - 0.20)
        self.vddv_rail = (low, snap(low + RAIL))
        self.vdd_rail = (snap(low + RAIL + RAIL_GAP), snap(low + 2 * RAIL + RAIL_GAP))
        self.vdd_via_y = snap((self.vdd_rail[0] + self.vdd_rail[1]) / 2)
        self.well_top = snap(self.well_tap_y + CONT_SIZE / 2 + CONT_IN_ACTIV + NWELL_TIE)
        self.ceiling = snap(self.vdd_rail[1] + 0.05)

        self.left = snap(self.poly_left - 0.15)
        self.right = snap(self.strap_x + STRAP_WIDTH / 2)

    def gate_y(self, row):
        return row * self.pitch_y

    def diffusion_y(self, index):
        return index * self.pitch_y - self.pitch_y / 2

    def column_x(self, column, local):
        pair, mirrored = divmod(column, 2)
        return pair * self.pair_pitch + (2 * self.vddv_x - local if mirrored else local)

    def strap_box(self, column, row):
        x = self.column_x(column, self.stack_x)
        return (x - STACK_PAD_WIDTH / 2, self.gate_y(row) - METAL1_SPACE / 2,
                x + STACK_PAD_WIDTH / 2, self.gate_y(row) + METAL1_SPACE / 2)

    def stub_box(self, column, index, net):
        """The Metal1 stub from a p-active pad to the bit line or vddv line."""
        ends = [self.column_x(column, self.strip_x),
                self.column_x(column, self.bit_line_x if net.startswith("bl") else self.vddv_x)]
        y = self.diffusion_y(index)
        return (min(ends), y - METAL1_WIDTH / 2, max(ends), y + METAL1_WIDTH / 2)

    def tie_box(self, column):
        x = self.column_x(column, self.stack_x)
        return (x - self.tie_width / 2, self.tie_bottom, x + self.tie_width / 2, self.dummy_bottom - POLY_TO_ACTIV)


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------
def draw_column(cell, geometry, plan):
    g = geometry
    c = plan.index

    def x(local):
        return g.column_x(c, local)

    # Stack strip and its pads
    box(cell, ACTIV, x(0), g.activ_bottom, x(g.stack_width), g.activ_top)
    for index in range(rom.WORDS + 1):
        contact_on_activ(cell, x(g.stack_x), g.diffusion_y(index), STACK_PAD_WIDTH, g.pad_height)

    # Code straps
    for row in range(rom.WORDS):
        drain, source = plan.nmos(row)
        if drain == source:
            box(cell, METAL1, *g.strap_box(c, row))

    # Bit line and the stack top
    bit_line_bottom = g.diffusion_y(0) - METAL1_WIDTH / 2
    box(cell, METAL1, x(g.bit_line_x) - METAL1_WIDTH / 2, bit_line_bottom,
        x(g.bit_line_x) + METAL1_WIDTH / 2, g.ceiling)
    top = g.diffusion_y(rom.WORDS)
    box(cell, METAL1, x(g.stack_x), top - METAL1_WIDTH / 2, x(g.bit_line_x), top + METAL1_WIDTH / 2)
    label(cell, METAL1_LABEL, plan.bit_line, x(g.bit_line_x), g.ceiling - 0.1)

    # Pull-up strip and its stubs
    box(cell, ACTIV, x(g.strip_left), g.activ_bottom, x(g.strip_left + g.pull_up_width), g.activ_top)
    for index, net in enumerate(plan.strip):
        contact_on_activ(cell, x(g.strip_x), g.diffusion_y(index), 2 * g.strip_pad, METAL1_WIDTH)
        box(cell, METAL1, *g.stub_box(c, index, net))

    # Foot: vss, or the tie
    pad_bottom = g.diffusion_y(0) - g.pad_height / 2
    if not plan.tied:
        box(cell, METAL1, x(g.stack_x) - STACK_PAD_WIDTH / 2, g.tap_top,
            x(g.stack_x) + STACK_PAD_WIDTH / 2, pad_bottom)
        return
    box(cell, ACTIV, *g.tie_box(c))
    for y in (g.tie_drain_y, g.tie_source_y):
        contact_on_activ(cell, x(g.stack_x), y, STACK_PAD_WIDTH, CONT_SIZE + 2 * METAL1_END)
    half = STACK_PAD_WIDTH / 2
    box(cell, METAL1, x(g.stack_x) - half, g.tie_drain_y, x(g.stack_x) + half, pad_bottom)
    box(cell, METAL1, x(g.stack_x) - half, g.tap_top, x(g.stack_x) + half, g.tie_source_y)


def draw_pair(cell, geometry, pair):
    g = geometry
    left = pair * g.pair_pitch
    right = left + 2 * g.vddv_x
    center = left + g.vddv_x
    strip_right = right - g.strip_left

    # Well, implant and well tap
    box(cell, NWELL, left + g.well_left, g.activ_bottom - NWELL_PACTIV, right - g.well_left, g.well_top)
    psd = max(PSD_GATE, PSD_PACTIV)
    box(cell, PSD, left + g.strip_left - psd, g.activ_bottom - PSD_PACTIV,
        strip_right + psd, g.activ_top + PSD_PACTIV)
    tap_half = 0.30
    box(cell, ACTIV, center - tap_half, g.well_tap_bottom, center + tap_half,
        g.well_tap_bottom + TAP_HEIGHT)
    square(cell, CONT, center, g.well_tap_y, CONT_SIZE)
    via(cell, center, g.vdd_via_y)
    box(cell, METAL1, center - VIA1_SIZE / 2 - VIA1_SIDE, g.well_tap_y - CONT_SIZE / 2 - METAL1_END,
        center + VIA1_SIZE / 2 + VIA1_SIDE, g.vdd_via_y)

    # Shared vddv line
    box(cell, METAL1, center - METAL1_WIDTH / 2, g.diffusion_y(0) - METAL1_WIDTH / 2,
        center + METAL1_WIDTH / 2, g.vddv_via_y)
    via(cell, center, g.vddv_via_y)


def draw_poly(cell, geometry):
    """Word lines narrow to the pull-up length over each pair's well and
    keep the stack length elsewhere. The edge dummies stay off active."""
    g = geometry
    wide, narrow = g.stack_length, g.pull_up_length
    edges = [g.poly_left]
    for pair in range(rom.BITS // 2):
        left = pair * g.pair_pitch
        edges += [left + g.jog_left, left + 2 * g.vddv_x - g.jog_left]
    edges.append(g.poly_right)
    for row in range(rom.WORDS):
        y = g.gate_y(row)
        for index in range(len(edges) - 1):
            half = (wide if index % 2 == 0 else narrow) / 2
            box(cell, GATPOLY, edges[index], y - half, edges[index + 1], y + half)

        # Word-line contact at the left edge
        pad = CONT_SIZE / 2 + CONT_IN_POLY
        box(cell, GATPOLY, g.poly_contact_x - pad, y - pad, g.poly_contact_x + pad, y + pad)
        square(cell, CONT, g.poly_contact_x, y, CONT_SIZE)
        box(cell, METAL1, g.left, y - CONT_SIZE / 2 - METAL1_END,
            g.poly_contact_x + CONT_SIZE / 2 + METAL1_END, y + CONT_SIZE / 2 + METAL1_END)
        label(cell, METAL1_LABEL, f"wl{row}", g.left + 0.1, y)

    # A floating dummy leaves a node that only a huge resistor holds, and the
    # operating point of the whole macro then fails, so the bottom dummy is
    # tied to vss and the top one to vdd at the left edge.
    for bottom in (g.dummy_bottom, g.dummy_top):
        box(cell, GATPOLY, g.poly_left, bottom, g.poly_right, bottom + g.stack_length)
        y = bottom + g.stack_length / 2
        box(cell, GATPOLY, g.poly_contact_x - pad, y - pad, g.poly_contact_x + pad, y + pad)
        square(cell, CONT, g.poly_contact_x, y, CONT_SIZE)
        metal = CONT_SIZE / 2 + METAL1_END
        if bottom == g.dummy_bottom:
            box(cell, METAL1, g.poly_contact_x - metal, g.tap_top - 0.01, g.poly_contact_x + metal, y + metal)
        else:
            box(cell, METAL1, g.poly_contact_x - metal, y - metal, g.poly_contact_x + metal, g.vdd_via_y)
            via(cell, g.poly_contact_x, g.vdd_via_y)


def draw_edges(cell, geometry):
    g = geometry

    # Matching dummy beside column 15, on vss
    x0, x1 = g.dummy_activ
    center = (x0 + x1) / 2
    box(cell, ACTIV, x0, g.activ_bottom, x1, g.activ_top)
    contact_on_activ(cell, center, g.diffusion_y(0), STACK_PAD_WIDTH, g.pad_height)
    box(cell, METAL1, center - STACK_PAD_WIDTH / 2, g.tap_top,
        center + STACK_PAD_WIDTH / 2, g.diffusion_y(0))

    # Tie gate line on vdd, contacted at the right edge
    box(cell, GATPOLY, g.poly_left, g.tie_gate_bottom, g.strap_x, g.tie_gate_top)
    tie_y = (g.tie_gate_bottom + g.tie_gate_top) / 2
    pad = CONT_SIZE / 2 + CONT_IN_POLY
    box(cell, GATPOLY, g.strap_x - pad, tie_y - pad, g.strap_x + pad, tie_y + pad)
    square(cell, CONT, g.strap_x, tie_y, CONT_SIZE)
    via(cell, g.strap_x, tie_y)
    box(cell, METAL1, g.strap_x - STRAP_WIDTH / 2, tie_y - 0.2, g.strap_x + STRAP_WIDTH / 2, tie_y + 0.2)
    box(cell, METAL2, g.strap_x - STRAP_WIDTH / 2, tie_y - 0.2, g.strap_x + STRAP_WIDTH / 2, g.vdd_rail[1])

    # Substrate tap and vss rail
    tap_right = x1
    box(cell, ACTIV, 0, g.tap_bottom, tap_right, g.tap_top)
    box(cell, PSD, -0.03, g.tap_bottom - 0.03, tap_right + 0.03, g.tap_top + 0.03)
    box(cell, METAL1, g.left, g.tap_bottom, tap_right, g.tap_top)
    count = int((tap_right - 0.4) // 1.0) + 1
    for index in range(count):
        square(cell, CONT, 0.2 + index * 1.0, (g.tap_bottom + g.tap_top) / 2, CONT_SIZE)
    label(cell, METAL1_LABEL, "vss", g.left + 0.1, (g.tap_bottom + g.tap_top) / 2)

    # Supply rails on Metal2
    box(cell, METAL2, g.left, g.vddv_rail[0], g.strap_x - STRAP_WIDTH / 2 - METAL2_SPACE, g.vddv_rail[1])
    box(cell, METAL2, g.left, g.vdd_rail[0], g.strap_x + STRAP_WIDTH / 2, g.vdd_rail[1])
    label(cell, METAL2_LABEL, "vddv", g.left + 0.1, g.vddv_via_y)
    label(cell, METAL2_LABEL, "vdd", g.left + 0.1, g.vdd_via_y)


def build(words):
    geometry = Geometry()
    library = gdstk.Library("bidrom", unit=1e-6, precision=1e-9)
    cell = library.new_cell("array")
    for pair in range(rom.BITS // 2):
        draw_pair(cell, geometry, pair)
    for column in range(rom.BITS):
        draw_column(cell, geometry, arraygen.column_plan(words, column))
    draw_poly(cell, geometry)
    draw_edges(cell, geometry)
    return library, geometry


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the bit-cell array from the ROM code.")
    parser.add_argument("output", type=Path)
    parser.add_argument("--code", type=Path, default=rom.DEFAULT_PATH)
    parser.add_argument("--png", type=Path)
    arguments = parser.parse_args(argv)

    library, geometry = build(rom.load(arguments.code))
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(arguments.output)
    if arguments.png:
        arguments.png.parent.mkdir(parents=True, exist_ok=True)
        picture(library.cells[0], arguments.png, "array, row 0 at the bottom, column 0 at the left")
    (x0, y0), (x1, y1) = library.cells[0].bounding_box()
    print(f"array {x1 - x0:.3f} x {y1 - y0:.3f} um, cell pitch {geometry.pitch_x:.3f} x {geometry.pitch_y:.3f} um")


if __name__ == "__main__":
    main()
