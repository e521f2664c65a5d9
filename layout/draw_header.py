#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# draw_header.py  Header switch and its gate driver
# -----------------------------------------------------------------------------
"""The switch is one p-active strip of 20 fingers, 2.0 um each (the four
10 um devices of spice/header.sp), with vertical gates joined by a poly bar
below the strip. Drains drop to the vddv rail along the bottom edge, and
sources reach the vdd rail laid over the strip. The gate driver sits at the
right end, with its PMOS in the switch's well. Its three long NMOS stand
side by side outside the well as vertical strips under one poly plate, and
Metal1 joins them in series. en enters on Metal2 from the top and right
edges, and a Metal1 strap brings vddv up to a stub on the right edge.
"""

import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

from shapes import (  # noqa: E402
    write_leaf,
    ACTIV, CONT, CONT_IN_ACTIV, CONT_SIZE, CONT_SPACE, CONT_TO_GATE, GATPOLY, METAL1, METAL2, METAL2_LABEL,
    NWELL, PSD, box, label, square, via)

# -----------------------------------------------------------------------------
# Outline and Metal2, um
# -----------------------------------------------------------------------------
RIGHT      = 18.00
TOP        = 3.27

# The rails are 0.24 apart, since Mn.e applies to lines over 0.39 wide. vss
# lines up with the output buffer's vss rail.
VDDV_RAIL  = (0.00, 0.40)
VDD_RAIL   = (0.64, 1.32)
VSS_RAIL   = (1.56, 1.96)
EN_LINE    = (2.20, 2.40)
VDDV_STUB  = (2.90, 3.10)

# -----------------------------------------------------------------------------
# Switch
# -----------------------------------------------------------------------------
FINGERS       = 20
FINGER_WIDTH  = 2.0     # 20 x 2.0 = 40 um, the switch of spice/header.sp
SWITCH_LENGTH = 0.3
SWITCH_LEFT   = 0.31    # NW.c from the well's left edge
SWITCH_SPAN   = (0.61, 0.61 + FINGER_WIDTH)
GATE_BAR      = (0.13, 0.43)
WELL_SPAN     = (0.30, 2.92)
STRIP_HALF    = 0.105   # Metal1 on each column, wide enough for Via1
VDDV_VIA_Y    = 0.20
VDD_VIA_Y     = 0.98

END   = CONT_SIZE / 2 + CONT_IN_ACTIV
PITCH = SWITCH_LENGTH + 2 * CONT_TO_GATE + CONT_SIZE
SWITCH_RIGHT = SWITCH_LEFT + 2 * END + FINGERS * PITCH

# -----------------------------------------------------------------------------
# Driver
# -----------------------------------------------------------------------------
DRIVE_P_WIDTH  = 0.5
DRIVE_N_WIDTH  = 0.15
DRIVE_P_LENGTH = 0.13
DRIVE_N_LENGTH = 2.0
P_X            = 14.75
P_SPAN_X       = (P_X - DRIVE_P_WIDTH / 2, P_X + DRIVE_P_WIDTH / 2)
WELL_RIGHT     = 15.31   # NW.c past the PMOS, NW.d short of the NMOS
SPINE_X        = 15.31
STACK_X        = (15.77, 16.28, 16.79)   # gate side first, vss side last
N_WIDE         = 0.15    # half width of an N strip at its contacts (Cnt.c)
TAP_X          = 17.345  # pSD 0.30 clear of the last gate
STRAP_X        = 17.75

# Driver rows, y
OUT_Y          = 0.76    # pull-up drain
P_GATE_Y       = 0.98
P_SOURCE_Y     = 1.30
WELL_TAP       = (1.95, 2.25)
EN_CONTACT     = 2.30
BAR_CONTACT    = 0.28
VSS_TAP        = (1.50, 2.99)
VSS_VIA_Y      = 1.76

# The N gates stop 0.07 short of the strips' wide ends (Gat.d), not 0.11 from
# the contacts, so the contact rows sit 0.22 beyond the poly.
N_GATE         = (0.62, 0.62 + DRIVE_N_LENGTH)
STACK_LOW      = N_GATE[0] - 0.22
STACK_HIGH     = N_GATE[1] + 0.22

HALF = CONT_SIZE / 2
LINE = 0.08             # Metal1 line half width
PAD  = 0.15             # poly pad half size


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------
def column_x(index):
    return SWITCH_LEFT + END + index * PITCH


def contact(cell, x, y):
    """Cont with its Metal1, capped in y."""
    square(cell, CONT, x, y, CONT_SIZE)
    box(cell, METAL1, x - HALF, y - HALF - 0.05, x + HALF, y + HALF + 0.05)


def poly_contact(cell, x, y):
    box(cell, GATPOLY, x - PAD, y - PAD, x + PAD, y + PAD)
    contact(cell, x, y)


def column_contacts(x, bottom, top):
    """Centres of as many contacts as fit up a diffusion column."""
    count = int((top - bottom - 2 * CONT_IN_ACTIV - CONT_SIZE) // (CONT_SIZE + CONT_SPACE)) + 1
    span = CONT_SIZE + (count - 1) * (CONT_SIZE + CONT_SPACE)
    first = (bottom + top - span) / 2 + HALF
    return [first + index * (CONT_SIZE + CONT_SPACE) for index in range(count)]


# -----------------------------------------------------------------------------
# Switch
# -----------------------------------------------------------------------------
def draw_switch(cell):
    bottom, top = SWITCH_SPAN
    box(cell, ACTIV, SWITCH_LEFT, bottom, SWITCH_RIGHT, top)
    box(cell, PSD, SWITCH_LEFT - 0.18, bottom - 0.30, SWITCH_RIGHT + 0.18, top + 0.30)

    # Fingers and the bar below them
    for index in range(FINGERS):
        x = column_x(index) + HALF + CONT_TO_GATE
        box(cell, GATPOLY, x, GATE_BAR[0], x + SWITCH_LENGTH, top + 0.18)
    first = column_x(0) + HALF + CONT_TO_GATE
    box(cell, GATPOLY, first, GATE_BAR[0], P_X + PAD, GATE_BAR[1])

    # Sources up to vdd, drains down to vddv
    for index in range(FINGERS + 1):
        x = column_x(index)
        rows = column_contacts(x, bottom, top)
        for y in rows:
            square(cell, CONT, x, y, CONT_SIZE)
        if index % 2 == 0:
            box(cell, METAL1, x - STRIP_HALF, rows[0] - HALF - 0.05, x + STRIP_HALF, rows[-1] + HALF + 0.05)
            via(cell, x, VDD_VIA_Y)
        else:
            box(cell, METAL1, x - STRIP_HALF, VDDV_VIA_Y - 0.145, x + STRIP_HALF, rows[-1] + HALF + 0.05)
            via(cell, x, VDDV_VIA_Y)


# -----------------------------------------------------------------------------
# Gate driver
# -----------------------------------------------------------------------------
def draw_driver(cell):
    source_column = column_x(FINGERS)

    # Pull-up, sharing the switch's well and implant
    p_bottom, p_top = OUT_Y - HALF - CONT_IN_ACTIV, P_SOURCE_Y + HALF + CONT_IN_ACTIV
    box(cell, ACTIV, P_SPAN_X[0], p_bottom, P_SPAN_X[1], p_top)
    box(cell, PSD, P_SPAN_X[0] - 0.30, p_bottom - 0.18, P_SPAN_X[1] + 0.30, p_top + 0.18)
    contact(cell, P_X, OUT_Y)
    contact(cell, P_X, P_SOURCE_Y)
    box(cell, GATPOLY, P_SPAN_X[0] - 0.18, P_GATE_Y, SPINE_X, P_GATE_Y + DRIVE_P_LENGTH)

    # Pull-down strips, wide only at their contacts
    strip_bottom = STACK_LOW - HALF - CONT_IN_ACTIV
    strip_top = STACK_HIGH + HALF + CONT_IN_ACTIV
    for x in STACK_X:
        box(cell, ACTIV, x - DRIVE_N_WIDTH / 2, strip_bottom, x + DRIVE_N_WIDTH / 2, strip_top)
        for y in (STACK_LOW, STACK_HIGH):
            box(cell, ACTIV, x - N_WIDE, y - HALF - CONT_IN_ACTIV, x + N_WIDE, y + HALF + CONT_IN_ACTIV)
            contact(cell, x, y)

    # One poly plate gates all three, with the en contact on its left
    n_end = STACK_X[-1] + DRIVE_N_WIDTH / 2 + 0.18
    box(cell, GATPOLY, SPINE_X, N_GATE[0], n_end, N_GATE[1])
    poly_contact(cell, SPINE_X, EN_CONTACT)

    # Series joins, alternating between the two ends
    first, middle, last = STACK_X
    box(cell, METAL1, first, STACK_HIGH - LINE, middle, STACK_HIGH + LINE)
    box(cell, METAL1, middle, STACK_LOW - LINE, last, STACK_LOW + LINE)

    # Drains to the switch's gate bar
    poly_contact(cell, P_X, BAR_CONTACT)
    box(cell, METAL1, P_X - LINE, BAR_CONTACT, P_X + LINE, OUT_Y)
    box(cell, METAL1, P_X - LINE, STACK_LOW - LINE, first, STACK_LOW + LINE)

    # Pull-up source and well tap to the switch's last source column
    box(cell, METAL1, source_column, P_SOURCE_Y - LINE, P_X + LINE, P_SOURCE_Y + LINE)
    box(cell, ACTIV, P_SPAN_X[0], WELL_TAP[0], P_SPAN_X[1], WELL_TAP[1])
    tap_y = sum(WELL_TAP) / 2
    contact(cell, P_X, tap_y)
    box(cell, METAL1, source_column, tap_y - LINE, P_X + LINE, tap_y + LINE)

    # Substrate tap and vss
    box(cell, ACTIV, TAP_X - 0.15, VSS_TAP[0], TAP_X + 0.15, VSS_TAP[1])
    box(cell, PSD, TAP_X - 0.18, VSS_TAP[0] - 0.03, TAP_X + 0.18, VSS_TAP[1] + 0.03)
    rows = column_contacts(TAP_X, *VSS_TAP)
    for y in rows:
        square(cell, CONT, TAP_X, y, CONT_SIZE)
    box(cell, METAL1, TAP_X - LINE, rows[0] - HALF - 0.05, TAP_X + LINE, rows[-1] + HALF + 0.05)
    box(cell, METAL1, last, STACK_HIGH - LINE, TAP_X + LINE, STACK_HIGH + LINE)
    via(cell, TAP_X, VSS_VIA_Y)

    # en up to Metal2
    en_y = sum(EN_LINE) / 2
    via(cell, SPINE_X, en_y)
    box(cell, METAL1, SPINE_X - LINE, EN_CONTACT - 0.40, SPINE_X + LINE, EN_CONTACT)   # M1.d area
    box(cell, METAL2, SPINE_X - 0.25, EN_LINE[0], RIGHT, EN_LINE[1])
    box(cell, METAL2, SPINE_X - 0.10, EN_LINE[0], SPINE_X + 0.10, TOP)
    label(cell, METAL2_LABEL, "en", RIGHT - 0.10, en_y)

    # vddv strap to the right-edge stub
    stub_y = sum(VDDV_STUB) / 2
    box(cell, METAL1, STRAP_X - STRIP_HALF, VDDV_VIA_Y - 0.145, STRAP_X + STRIP_HALF, stub_y + 0.145)
    via(cell, STRAP_X, VDDV_VIA_Y)
    via(cell, STRAP_X, stub_y)
    box(cell, METAL2, STRAP_X - 0.50, VDDV_STUB[0], RIGHT, VDDV_STUB[1])


# -----------------------------------------------------------------------------
# Block
# -----------------------------------------------------------------------------
def draw():
    cell = gdstk.Cell("header")
    draw_switch(cell)
    draw_driver(cell)
    box(cell, NWELL, 0, WELL_SPAN[0], WELL_RIGHT, WELL_SPAN[1])

    # Rails
    for name, (y0, y1) in (("vddv", VDDV_RAIL), ("vdd", VDD_RAIL), ("vss", VSS_RAIL)):
        box(cell, METAL2, 0, y0, RIGHT, y1)
        label(cell, METAL2_LABEL, name, 0.10, (y0 + y1) / 2)
    return cell


def main(argv=None):
    write_leaf(draw, "Draw the header switch and its driver.", argv)


if __name__ == "__main__":
    main()
