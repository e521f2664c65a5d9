#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# draw_out_buffer.py  Draws the output buffer and power-good detector
# -----------------------------------------------------------------------------
"""Each slice sits above its bit line, with its NMOS strip towards the pair
boundary and its PMOS strip towards the pair axis, so the slices mirror in
pairs as the array's columns do. Gates run in x across both strips. The pg
gate is one poly line through every slice, contacted only at the detector.

Local coordinates: u is the distance from a slice's pair axis and v the
distance left of slice 0's outer boundary (the detector's side). y is taken
from the block's bottom edge.
"""

import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "layout"))

from draw_array import Geometry  # noqa: E402
from shapes import (  # noqa: E402
    write_leaf,
    ACTIV, CONT, CONT_SIZE, GATPOLY, METAL1, METAL1_LABEL, METAL2, METAL2_LABEL, METAL3, METAL3_LABEL, NWELL,
    PSD, VIA1, VIA2, VIA_SIZE, box, label, square, via)

# -----------------------------------------------------------------------------
# Placement, um
# -----------------------------------------------------------------------------
BOTTOM     = 12.045   # block bottom edge in array coordinates
TOP        = 3.27     # block height
COLUMNS    = 16
TAP_HALF   = 0.35

# Rails, local y
VDD_RAIL   = (0.25, 0.85)
VSS_RAIL   = (1.56, 1.96)
EN_LINE    = (2.20, 2.40)
VDDV_LINE  = (2.90, 3.10)

# Slice strips, u
P_WIDE     = (0.45, 0.75)
P_NARROW   = (0.525, 0.675)
N_WIDE     = (1.45, 1.75)
N_NARROW   = (1.525, 1.675)
P_X        = 0.60
N_X        = 1.60
ACTIV_SPAN = (0.35, 2.52)

# Slice rows and gates, y
ROW0, ROW1, ROW2, ROW3 = 0.50, 1.07, 1.64, 2.37
GATE_BL    = (0.72, 0.85)
GATE_PG    = (1.29, 1.42)
GATE_INV_P = (1.83, 2.18)
GATE_INV_N = (1.94, 2.07)
BL_CONTACT = 0.68
INV_CONTACT = 1.75

# Taps above the strips
TAP_SPAN   = (2.73, 3.03)
TAP_Y      = 2.88
WELL_EDGE  = 1.06
PSD_EDGE   = 1.05

CONTACT_HALF = CONT_SIZE / 2
PAD_HALF   = 0.15   # poly pad around a contact
END        = 0.05   # Metal1 end cap over a contact


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------
def contact(cell, x, y, along="y"):
    """Cont with its Metal1, capped on the two ends along `along`."""
    square(cell, CONT, x, y, CONT_SIZE)
    long_half, short_half = CONTACT_HALF + END, CONTACT_HALF
    if along == "y":
        box(cell, METAL1, x - short_half, y - long_half, x + short_half, y + long_half)
    else:
        box(cell, METAL1, x - long_half, y - short_half, x + long_half, y + short_half)


def poly_contact(cell, x, y):
    box(cell, GATPOLY, x - PAD_HALF, y - PAD_HALF, x + PAD_HALF, y + PAD_HALF)
    contact(cell, x, y)


class Frame:
    """Maps a slice's or the detector's local x onto array x."""

    def __init__(self, origin, sign):
        self.origin = origin
        self.sign = sign

    def x(self, local):
        return self.origin + self.sign * local

    def box(self, cell, layer, x0, y0, x1, y1):
        box(cell, layer, self.x(x0), y0 + BOTTOM, self.x(x1), y1 + BOTTOM)

    def contact(self, cell, x, y, along="y"):
        contact(cell, self.x(x), y + BOTTOM, along)

    def poly_contact(self, cell, x, y):
        poly_contact(cell, self.x(x), y + BOTTOM)

    def via(self, cell, x, y):
        via(cell, self.x(x), y + BOTTOM)


class Floorplan:
    """Pair axes and boundaries taken from the drawn array."""

    def __init__(self):
        array = Geometry()
        self.pair_pitch = array.pair_pitch
        self.axis0 = array.vddv_x
        self.half = array.pair_pitch / 2
        self.bit_line = array.vddv_x - array.bit_line_x
        self.boundary0 = self.axis0 - self.half
        self.right = self.boundary0 + (COLUMNS // 2) * self.pair_pitch + TAP_HALF + 0.03

    def axis(self, pair):
        return self.axis0 + pair * self.pair_pitch

    def slice_frame(self, column):
        pair, mirrored = divmod(column, 2)
        return Frame(self.axis(pair), 1 if mirrored else -1)

    def boundary(self, index):
        return self.boundary0 + index * self.pair_pitch


# -----------------------------------------------------------------------------
# Output slice
# -----------------------------------------------------------------------------
def draw_slice(cell, plan, column):
    frame = plan.slice_frame(column)
    gap = plan.bit_line

    # Strips, narrow at the 0.15 um gates
    bottom, top = ACTIV_SPAN
    frame.box(cell, ACTIV, P_NARROW[0], bottom, P_NARROW[1], top)
    for y0, y1 in ((0.35, 0.65), (0.92, 1.22), (1.49, top)):
        frame.box(cell, ACTIV, P_WIDE[0], y0, P_WIDE[1], y1)
    frame.box(cell, ACTIV, N_NARROW[0], bottom, N_NARROW[1], top)
    for y0, y1 in ((0.35, 0.65), (1.49, 1.79), (2.22, top)):
        frame.box(cell, ACTIV, N_WIDE[0], y0, N_WIDE[1], y1)

    # Gates
    p_end = P_NARROW[0] - 0.18
    n_end = N_NARROW[1] + 0.18
    frame.box(cell, GATPOLY, p_end, GATE_BL[0], n_end, GATE_BL[1])
    frame.poly_contact(cell, gap, BL_CONTACT)
    frame.box(cell, GATPOLY, P_WIDE[0] - 0.18, GATE_INV_P[0], gap + PAD_HALF, GATE_INV_P[1])
    frame.box(cell, GATPOLY, gap + PAD_HALF, GATE_INV_N[0], n_end, GATE_INV_N[1])
    frame.poly_contact(cell, gap, INV_CONTACT)

    # Diffusion contacts
    for x, y in ((P_X, ROW0), (P_X, ROW1), (P_X, ROW2), (P_X, ROW3),
                 (N_X, ROW0), (N_X, ROW2), (N_X, ROW3)):
        frame.contact(cell, x, y)

    # Bit line, from the bottom edge to its gate
    half = 0.08
    frame.box(cell, METAL1, gap - half, 0, gap + half, BL_CONTACT + CONTACT_HALF + END)
    label(cell, METAL1_LABEL, f"bl{column}", frame.x(gap), BOTTOM + 0.1)

    # NAND2 output to the inverter gate
    frame.box(cell, METAL1, N_X - half, ROW0 - CONTACT_HALF - END, N_X + half, ROW1 + half)
    frame.box(cell, METAL1, P_X - half - END, ROW1 - half, N_X + half, ROW1 + half)
    frame.box(cell, METAL1, gap - half, ROW1 - half, gap + half, INV_CONTACT + CONTACT_HALF + END)

    # Supplies to the spines
    frame.box(cell, METAL1, 0, ROW0 - half, P_X + half + END, ROW0 + half)
    frame.box(cell, METAL1, 0, ROW2 - half, P_X + half + END, ROW2 + half)
    frame.box(cell, METAL1, N_X - half - END, ROW2 - half, plan.half, ROW2 + half)

    # Output, up to the top edge on Metal2
    frame.box(cell, METAL1, P_X - half - END, ROW3 - half, N_X + half + END, ROW3 + half)
    frame.via(cell, gap, ROW3)
    frame.box(cell, METAL2, gap - 0.10, ROW3 - 0.145, gap + 0.10, TOP)
    label(cell, METAL2_LABEL, f"q{column}", frame.x(gap), BOTTOM + TOP - 0.1)


def draw_pair(cell, plan, pair):
    frame = Frame(plan.axis(pair), 1)
    frame.box(cell, NWELL, -WELL_EDGE, 0.04, WELL_EDGE, TOP)
    frame.box(cell, PSD, -PSD_EDGE, ACTIV_SPAN[0] - 0.18, PSD_EDGE, ACTIV_SPAN[1] + 0.18)

    # vdd spine and well tap
    frame.box(cell, ACTIV, -TAP_HALF, TAP_SPAN[0], TAP_HALF, TAP_SPAN[1])
    square(cell, CONT, frame.x(0), TAP_Y + BOTTOM, CONT_SIZE)
    frame.box(cell, METAL1, -0.08, 0.405, 0.08, TAP_Y + CONTACT_HALF + END)
    frame.via(cell, 0, sum(VDD_RAIL) / 2)


def draw_boundary(cell, plan, index):
    frame = Frame(plan.boundary(index), 1)

    # vss spine and substrate tap
    frame.box(cell, ACTIV, -TAP_HALF, TAP_SPAN[0], TAP_HALF, TAP_SPAN[1])
    frame.box(cell, PSD, -TAP_HALF - 0.03, TAP_SPAN[0] - 0.03, TAP_HALF + 0.03, TAP_SPAN[1] + 0.03)
    square(cell, CONT, frame.x(0), TAP_Y + BOTTOM, CONT_SIZE)
    frame.box(cell, METAL1, -0.08, VSS_RAIL[0], 0.08, TAP_Y + CONTACT_HALF + END)
    frame.via(cell, 0, VSS_RAIL[0] + 0.20)


# -----------------------------------------------------------------------------
# Power-good detector
# -----------------------------------------------------------------------------
# Column A holds the NMOS stack and the pg inverter NMOS, column B the en and
# pg inverter PMOS. B rises out of the top row of the wide vddv PMOS, which
# shares its good_n diffusion.
A_X        = 0.75
A_WIDE     = (0.60, 0.90)
A_NARROW   = (0.675, 0.825)
B_X        = 1.67
B_WIDE     = (1.52, 1.82)
B_NARROW   = (1.595, 1.745)
WIDE_SPAN  = (1.52, 4.02)     # the 2.5 um vddv PMOS
WIDE_ROWS  = (0.84, 1.35)     # vdd below its gate, good_n above
GATE_VDDV1 = (0.72, 0.85)
GATE_VDDV2 = (1.03, 1.16)
GATE_EN    = (1.57, 1.70)
GATE_GOOD   = (2.14, 2.27)
PG_P_TOP   = 2.49             # the pg PMOS gate runs on to 0.35 um long
A_ROWS     = (0.50, 1.92, 2.71)   # good_n, vss, pg
PG_RISER   = 0.365
GOOD_RISER = 1.12
GOOD_CONTACT = 2.20
PG_CONTACT = 1.19
PG_VIA     = (0.195, 1.205)   # Via1 and Via2 of the pg stub, between the rails
PG_PAD     = (1.06, 1.35)     # its Metal2, 0.21 from both rails
EN_CONTACT = (4.80, 1.635)
VDDV_CONTACT = (5.20, 1.095)
VDD_RISER  = 4.35
DETECTOR_LEFT = 5.60


def draw_detector(cell, plan):
    frame = Frame(plan.boundary0, -1)
    half = 0.08

    # Column A, wide from the vss row up for the pg inverter
    frame.box(cell, ACTIV, A_NARROW[0], 0.35, A_NARROW[1], 2.86)
    for y0, y1 in ((0.35, 0.65), (1.77, 2.86)):
        frame.box(cell, ACTIV, A_WIDE[0], y0, A_WIDE[1], y1)
    for y in A_ROWS:
        frame.contact(cell, A_X, y)

    # Wide vddv PMOS and column B above it
    frame.box(cell, ACTIV, WIDE_SPAN[0], 0.69, WIDE_SPAN[1], 1.50)
    frame.box(cell, ACTIV, B_NARROW[0], 1.50, B_NARROW[1], 2.86)
    for y0, y1 in ((1.77, 2.07), (2.56, 2.86)):
        frame.box(cell, ACTIV, B_WIDE[0], y0, B_WIDE[1], y1)
    columns = [B_X + 0.34 * index for index in range(7)]
    for x in columns:
        for y in WIDE_ROWS:
            frame.contact(cell, x, y, along="x")
    for y in (1.92, 2.71):
        frame.contact(cell, B_X, y)

    # Well, implant and well tap
    frame.box(cell, NWELL, 1.21, 0.38, 4.33, 3.17)
    frame.box(cell, PSD, 1.22, 0.51, 4.32, 1.68)
    frame.box(cell, PSD, 1.22, 0.51, 2.12, 3.04)
    frame.box(cell, ACTIV, 2.40, 2.25, 3.00, 2.55)
    frame.contact(cell, 2.70, 2.40)

    # Gates
    a_end = A_NARROW[0] - 0.18
    frame.box(cell, GATPOLY, a_end, GATE_VDDV1[0], 1.10, GATE_VDDV1[1])
    frame.box(cell, GATPOLY, 0.97, GATE_VDDV1[0], 1.10, GATE_VDDV2[1])
    frame.box(cell, GATPOLY, a_end, GATE_VDDV2[0], VDDV_CONTACT[0], GATE_VDDV2[1])
    frame.poly_contact(cell, *VDDV_CONTACT)
    frame.box(cell, GATPOLY, a_end, GATE_EN[0], EN_CONTACT[0], GATE_EN[1])
    frame.poly_contact(cell, *EN_CONTACT)
    frame.box(cell, GATPOLY, A_WIDE[0] - 0.18, GATE_GOOD[0], B_WIDE[1] + 0.18, GATE_GOOD[1])
    frame.box(cell, GATPOLY, GOOD_RISER - 0.15, GATE_GOOD[0], B_NARROW[1] + 0.18, PG_P_TOP)
    frame.poly_contact(cell, GOOD_RISER, GOOD_CONTACT)

    # pg: the slices' gate line ends in a contact on the boundary
    frame.poly_contact(cell, 0, PG_CONTACT)
    frame.box(cell, METAL1, -CONTACT_HALF - END, PG_CONTACT - half, PG_RISER + half, PG_CONTACT + half)
    frame.box(cell, METAL1, PG_RISER - half, PG_CONTACT - half, PG_RISER + half, A_ROWS[2] + half)
    frame.box(cell, METAL1, PG_RISER - half, A_ROWS[2] - half, B_X + half + END, A_ROWS[2] + half)

    # pg down to the bottom edge on Metal3, for the row gates and holding PMOS
    x, y = PG_VIA
    square(cell, VIA1, frame.x(x), BOTTOM + y, VIA_SIZE)
    square(cell, VIA2, frame.x(x), BOTTOM + y, VIA_SIZE)
    frame.box(cell, METAL1, x - 0.145, y - 0.12, x + 0.145, y + 0.12)
    frame.box(cell, METAL2, x - 0.265, PG_PAD[0], x + 0.265, PG_PAD[1])
    frame.box(cell, METAL3, x - 0.20, 0, x + 0.20, PG_PAD[1])
    label(cell, METAL3_LABEL, "pg", frame.x(x), BOTTOM + 0.2)

    # good_n
    frame.box(cell, METAL1, A_X - half, A_ROWS[0] - half, GOOD_RISER + half, A_ROWS[0] + half)
    frame.box(cell, METAL1, GOOD_RISER - half, A_ROWS[0] - half,
              GOOD_RISER + half, GOOD_CONTACT + CONTACT_HALF + END)
    frame.box(cell, METAL1, GOOD_RISER - half, WIDE_ROWS[1] - half,
              columns[-1] + half + END, WIDE_ROWS[1] + half)

    # vss, padded out for the Metal1 area rule
    frame.via(cell, A_X, VSS_RAIL[0] + 0.20)
    frame.box(cell, METAL1, A_X - 0.105, VSS_RAIL[0] + 0.055, A_X + 0.105, A_ROWS[1] + 0.15)

    # vdd
    frame.box(cell, METAL1, columns[0] - half - END, WIDE_ROWS[0] - half, VDD_RISER + half, WIDE_ROWS[0] + half)
    for x in columns[1::2]:
        frame.via(cell, x, WIDE_ROWS[0] - 0.18)
    frame.box(cell, METAL1, VDD_RISER - half, WIDE_ROWS[0] - half, VDD_RISER + half, 2.0)
    frame.box(cell, METAL1, B_X - half - END, 1.84, VDD_RISER + half, 2.0)
    frame.box(cell, METAL1, 2.70 - half, 1.84, 2.70 + half, 2.40 + CONTACT_HALF + END)

    # en and vddv up to their Metal2 inputs
    # Both lines run on past their vias so that they meet the Metal2 area rule.
    x, y = EN_CONTACT
    frame.box(cell, METAL1, x - half, y - CONTACT_HALF - END, x + half, sum(EN_LINE) / 2 + 0.145)
    frame.via(cell, x, sum(EN_LINE) / 2)
    frame.box(cell, METAL2, x - 0.80, EN_LINE[0], DETECTOR_LEFT, EN_LINE[1])
    x, y = VDDV_CONTACT
    frame.box(cell, METAL1, x - half, y - CONTACT_HALF - END, x + half, sum(VDDV_LINE) / 2 + 0.145)
    frame.via(cell, x, sum(VDDV_LINE) / 2)
    frame.box(cell, METAL2, x - 0.80, VDDV_LINE[0], DETECTOR_LEFT, VDDV_LINE[1])
    left = frame.x(DETECTOR_LEFT)
    label(cell, METAL2_LABEL, "en", left + 0.1, BOTTOM + sum(EN_LINE) / 2)
    label(cell, METAL2_LABEL, "vddv", left + 0.1, BOTTOM + sum(VDDV_LINE) / 2)


# -----------------------------------------------------------------------------
# Block
# -----------------------------------------------------------------------------
def draw(plan=None):
    plan = plan or Floorplan()
    cell = gdstk.Cell("out_buffer")
    for pair in range(COLUMNS // 2):
        draw_pair(cell, plan, pair)
    for index in range(COLUMNS // 2 + 1):
        draw_boundary(cell, plan, index)
    for column in range(COLUMNS):
        draw_slice(cell, plan, column)
    draw_detector(cell, plan)

    # pg gate line through every slice
    last = plan.slice_frame(COLUMNS - 1)
    box(cell, GATPOLY, plan.boundary0, BOTTOM + GATE_PG[0], last.x(N_NARROW[1] + 0.18), BOTTOM + GATE_PG[1])

    # Rails
    left = plan.boundary0 - DETECTOR_LEFT
    for name, (y0, y1) in (("vdd", VDD_RAIL), ("vss", VSS_RAIL)):
        box(cell, METAL2, left, BOTTOM + y0, plan.right, BOTTOM + y1)
        label(cell, METAL2_LABEL, name, left + 0.1, BOTTOM + (y0 + y1) / 2)
    return cell


def main(argv=None):
    write_leaf(draw, "Draw the output buffer and power-good detector.", argv)


if __name__ == "__main__":
    main()
