#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# draw_header.py  Header switch and its gate driver
# -----------------------------------------------------------------------------
"""The switch is one p-active strip of 16 fingers, 2.5 um each (the four
10 um devices of spice/header.sp), with sources on vdd and drains on vddv.
Its drains reach a wide Metal2 vddv rail laid over the fingers, and its
sources reach the n-well tap and vdd rail above them. The gate driver sits
below the fingers, next to the poly bar that joins the gates.
"""

import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

from shapes import (  # noqa: E402
    write_leaf,
    ACTIV, CONT, CONT_IN_ACTIV, CONT_SIZE, CONT_SPACE, CONT_TO_GATE, GATPOLY, METAL1, METAL1_LABEL,
    METAL2, METAL2_LABEL, NWELL, POLY_END, PSD, box, contact_on_activ, label, snap, square, via)

# -----------------------------------------------------------------------------
# Sizes, um
# -----------------------------------------------------------------------------
FINGERS        = 16
FINGER_WIDTH   = 2.5    # 16 x 2.5 = 40 um, the switch of spice/header.sp
SWITCH_LENGTH  = 0.3
DRIVE_P_WIDTH  = 0.5
DRIVE_N_WIDTH  = 0.15
DRIVE_LENGTH   = 0.13
STRIP_WIDTH    = 0.26   # Metal1 on each source and drain
TAP_HEIGHT     = 0.30
RAIL           = 0.40

END   = CONT_SIZE / 2 + CONT_IN_ACTIV       # active beyond a contact centre
PITCH = SWITCH_LENGTH + 2 * CONT_TO_GATE + CONT_SIZE


def column_x(index):
    return snap(END + index * PITCH)


def vertical_contacts(cell, x, bottom, top):
    """Contacts up a diffusion column, as many as fit."""
    count = int((top - bottom - 2 * CONT_IN_ACTIV - CONT_SIZE) // (CONT_SIZE + CONT_SPACE)) + 1
    span = CONT_SIZE + (count - 1) * (CONT_SIZE + CONT_SPACE)
    first = (bottom + top - span) / 2 + CONT_SIZE / 2
    for index in range(count):
        square(cell, CONT, x, first + index * (CONT_SIZE + CONT_SPACE), CONT_SIZE)


def poly_contact(cell, x, y):
    pad = CONT_SIZE / 2 + CONT_IN_ACTIV
    box(cell, GATPOLY, x - pad, y - pad, x + pad, y + pad)
    square(cell, CONT, x, y, CONT_SIZE)
    box(cell, METAL1, x - CONT_SIZE / 2, y - CONT_SIZE / 2 - 0.05, x + CONT_SIZE / 2, y + CONT_SIZE / 2 + 0.05)


# -----------------------------------------------------------------------------
# Drawing
# -----------------------------------------------------------------------------
def draw():
    cell = gdstk.Cell("header")
    right = column_x(FINGERS) + END
    half_strip = STRIP_WIDTH / 2

    # Switch fingers
    box(cell, ACTIV, 0, 0, right, FINGER_WIDTH)
    for index in range(FINGERS):
        x = column_x(index) + CONT_SIZE / 2 + CONT_TO_GATE
        box(cell, GATPOLY, x, -0.55, x + SWITCH_LENGTH, FINGER_WIDTH + POLY_END)
    box(cell, PSD, -0.30, -0.30, right + 0.30, FINGER_WIDTH + 0.30)

    # Gate bar below the fingers
    bar = (-0.55, -0.25)
    box(cell, GATPOLY, 0, bar[0], right, bar[1])
    box(cell, METAL1, 0, bar[0] + 0.05, right, bar[1] - 0.05)
    for index in range(FINGERS):
        poly_contact(cell, column_x(index) + PITCH / 2, (bar[0] + bar[1]) / 2)

    # Well tap and vdd above the fingers
    tap = (3.0, 3.0 + TAP_HEIGHT)
    box(cell, ACTIV, 0, tap[0], right, tap[1])
    vdd_rail = (tap[0] - 0.05, tap[1] + 0.05)
    box(cell, METAL1, -0.20, vdd_rail[0], right + 0.60, vdd_rail[1])
    box(cell, METAL2, -0.50, vdd_rail[0], right + 0.60, vdd_rail[1])
    for index in range(FINGERS + 1):
        square(cell, CONT, column_x(index), (tap[0] + tap[1]) / 2, CONT_SIZE)
    for index in range(0, FINGERS + 1, 2):
        x = column_x(index) + PITCH / 2 if index < FINGERS else column_x(index) - PITCH / 2
        via(cell, x, (tap[0] + tap[1]) / 2)
    label(cell, METAL2_LABEL, "vdd", -0.40, (tap[0] + tap[1]) / 2)

    # Sources up to vdd, drains to the vddv rail over the fingers
    vddv_rail = (0.35, 2.15)
    box(cell, METAL2, -0.50, vddv_rail[0], right + 0.60, vddv_rail[1])
    for index in range(FINGERS + 1):
        x = column_x(index)
        vertical_contacts(cell, x, 0, FINGER_WIDTH)
        if index % 2 == 0:
            box(cell, METAL1, x - half_strip, 0.10, x + half_strip, tap[1])
        else:
            box(cell, METAL1, x - half_strip, 0.10, x + half_strip, FINGER_WIDTH - 0.10)
            for y in (0.65, 1.25, 1.85):
                via(cell, x, y)
    label(cell, METAL2_LABEL, "vddv", -0.40, (vddv_rail[0] + vddv_rail[1]) / 2)

    well_bottom = -2.05
    box(cell, NWELL, -0.31, -0.31, right + 0.31, tap[1] + 0.24)

    # Driver pull-up, in a well reaching down from the switch's
    p_activ = (2.75, -1.70, 3.72, -1.70 + DRIVE_P_WIDTH)
    box(cell, ACTIV, *p_activ)
    p_gate = 3.17
    box(cell, NWELL, 2.40, well_bottom, right + 0.31, -0.31)
    box(cell, PSD, 2.45, p_activ[1] - 0.30, 4.02, p_activ[3] + 0.30)
    p_y = (p_activ[1] + p_activ[3]) / 2
    contact_on_activ(cell, 2.90, p_y, CONT_SIZE, CONT_SIZE + 0.10)
    contact_on_activ(cell, 3.57, p_y, CONT_SIZE, CONT_SIZE + 0.10)
    box(cell, GATPOLY, p_gate, -2.10, p_gate + DRIVE_LENGTH, p_activ[3] + POLY_END)

    # Driver pull-down, three minimum devices in series
    n_y = -2.475
    n_half = DRIVE_N_WIDTH / 2
    box(cell, ACTIV, 0.50, n_y - 0.15, 0.80, n_y + 0.15)
    box(cell, ACTIV, 0.80, n_y - n_half, 1.79, n_y + n_half)
    box(cell, ACTIV, 1.79, n_y - 0.15, 2.09, n_y + 0.15)
    contact_on_activ(cell, 0.65, n_y, CONT_SIZE, CONT_SIZE + 0.10)
    contact_on_activ(cell, 1.94, n_y, CONT_SIZE, CONT_SIZE + 0.10)
    for x in (0.92, 1.23, 1.54):
        box(cell, GATPOLY, x, n_y - n_half - POLY_END, x + DRIVE_LENGTH, -1.80)

    # en on one poly bar, from the left edge
    box(cell, GATPOLY, 0.0, -2.10, p_gate + DRIVE_LENGTH, -1.80)
    poly_contact(cell, 0.20, -1.95)
    via(cell, 0.20, -1.95)
    box(cell, METAL1, 0.0, -2.12, 0.40, -1.78)
    box(cell, METAL2, -0.50, -2.06, 0.35, -1.84)
    label(cell, METAL2_LABEL, "en", -0.40, -1.95)

    # Driver output up to the gate bar
    box(cell, METAL1, 1.86, n_y, 2.02, bar[1] - 0.05)
    box(cell, METAL1, 1.86, p_y - 0.08, 2.98, p_y + 0.08)

    # Driver pull-up source to vdd, past the right end of the switch
    strap = right + 0.40
    box(cell, METAL1, 3.49, -1.05 - 0.08, strap + 0.10, -1.05 + 0.08)
    box(cell, METAL1, 3.49, -1.13, 3.65, p_y)
    box(cell, METAL1, strap - 0.10, -1.13, strap + 0.10, vdd_rail[1])

    # Substrate tap and vss
    vss_tap = (-3.40, -3.10)
    box(cell, ACTIV, 0.0, vss_tap[0], right, vss_tap[1])
    box(cell, PSD, -0.03, vss_tap[0] - 0.03, right + 0.03, vss_tap[1] + 0.03)
    box(cell, METAL1, -0.20, vss_tap[0] - 0.05, right + 0.60, vss_tap[1] + 0.05)
    box(cell, METAL2, -0.50, vss_tap[0] - 0.05, right + 0.60, vss_tap[1] + 0.05)
    for index in range(FINGERS + 1):
        square(cell, CONT, column_x(index), (vss_tap[0] + vss_tap[1]) / 2, CONT_SIZE)
    for index in range(0, FINGERS + 1, 4):
        via(cell, column_x(index) + PITCH / 2, (vss_tap[0] + vss_tap[1]) / 2)
    box(cell, METAL1, 0.57, vss_tap[1], 0.73, n_y)
    label(cell, METAL2_LABEL, "vss", -0.40, (vss_tap[0] + vss_tap[1]) / 2)
    return cell


def main(argv=None):
    write_leaf(draw, "Draw the header switch and its driver.", argv)


if __name__ == "__main__":
    main()
