#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# draw_decoder.py  Address decoder, inputs, predecoders and row selects
# -----------------------------------------------------------------------------
"""Every gate is drawn with its NMOS and PMOS as vertical active strips and
its gates as horizontal poly, vss on a Metal1 line left of the NMOS strip and
vddv on one right of the PMOS strip.

The row selects sit in four columns, one per low predecode line, so that
column c holds rows c, c + 4, c + 8 and c + 12 in cells 2.52 um tall. A
high predecode line is one poly line through all four columns and is the
high gate of each select it crosses. A low line is a Metal1 line up its
column. Each select's output reaches Metal2 on its own row and runs right
over the columns to its right.

The logic sits left of the selects in two columns, L (a1 a0) and H (a3 a2),
each with its two input cells at the top, its four predecoders below and a
Metal1 bus of the complemented and buffered inputs on its left. L's outputs
run down over its own bus to four Metal2 tracks below the selects, and H's
drop onto the high poly lines right of H.
"""

import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

from shapes import (  # noqa: E402
    write_leaf,
    ACTIV, CONT, CONT_SIZE, GATPOLY, METAL1, METAL1_LABEL, METAL2, METAL2_LABEL, NWELL, PSD, VIA1,
    box, label, square)

# -----------------------------------------------------------------------------
# Rails and rows, um
# -----------------------------------------------------------------------------
ROW_PITCH   = 0.63
CELL_HEIGHT = 4 * ROW_PITCH
VSS_RAIL    = (-2.265, -1.965)
VDDV_RAIL   = (9.985, 10.385)
VDD_RAIL    = (10.595, 10.995)
VSS_VIA_Y   = -2.115
VDDV_VIA_Y  = 10.185
VDD_VIA_Y   = 10.75
TAP_SPAN    = (10.50, 10.80)    # n-well taps under the vdd rail
TAP_HALF    = 0.22
WELL_TOP    = 11.04
TRACKS      = (-0.41, -0.82, -1.23, -1.64)   # low predecode tracks, by column

HALF = CONT_SIZE / 2
PAD = 0.15                      # poly pad half size
LINE = 0.08                     # Metal1 line half width

# Select column, relative to its low line
S_PITCH   = 2.51
S_N_LEFT  = 0.22
S_N_WIDTH = 0.80
S_VSS     = S_N_LEFT + 0.15
S_OUT_N   = S_N_LEFT + 0.65
S_GAP     = S_N_LEFT + 1.10
S_P       = S_N_LEFT + 1.57
S_VDDV    = S_P + 0.36
S_P_WIDTH = 0.15
S_P_LENGTH = 0.40
S_SLOTS   = (0.0, 0.84, 1.68)
S_GATE_LOW, S_GATE_HIGH = 0.42, 1.26
S_RIGHT   = -2.51               # low line of the rightmost column

# Logic column, relative to its vss line
L_N     = 0.40
L_GAP   = L_N + 0.51
L_P     = L_N + 1.07
L_VDDV  = L_P + 0.36
BUS_PITCH = 0.38
LENGTH  = 0.13

# Predecoder and input cell slots, from the first slot
PRE_SLOTS = (0.0, 0.51, 1.05, 1.56)
PRE_GATES = (0.255, 0.765, 1.305)
PRE_PITCH = 2.175
IN_SLOTS  = (0.0, 0.51, 1.02)
IN_GATES  = (0.255, 0.765)
COLUMN_BOTTOM = -1.75           # first slot of predecoder 0
INPUT_FIRST = COLUMN_BOTTOM + 8.70
INPUT_SECOND = INPUT_FIRST + 1.82

# Hops of the input cells onto the bus, from INPUT_FIRST, and the pins. Metal2
# lines that run side by side for more than 1 um need 0.24 um (M2.e), so the
# H pins pass 0.44 um or more from the hops they cross.
HOP_A_N   = (0.05, 2.68)
HOP_A_BUF = (1.18, 1.62)
PIN_HALF  = 0.14                # 0.28 tall, for the Metal2 area rule
PINS      = {"a0": 6.90, "a2": 7.56, "a1": 8.06, "a3": 9.10}


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------
def contact(cell, x, y):
    square(cell, CONT, x, y, CONT_SIZE)
    box(cell, METAL1, x - HALF, y - HALF - 0.05, x + HALF, y + HALF + 0.05)


def poly_contact(cell, x, y):
    box(cell, GATPOLY, x - PAD, y - PAD, x + PAD, y + PAD)
    contact(cell, x, y)


def via(cell, x, y, along="y", metal2="x"):
    """Via1 with its Metal1 pad capped along `along` and its Metal2 pad along
    `metal2`, or with none where it lands on a rail."""
    square(cell, VIA1, x, y, 0.19)
    long_half, short_half = 0.145, 0.105
    if along == "y":
        box(cell, METAL1, x - short_half, y - long_half, x + short_half, y + long_half)
    else:
        box(cell, METAL1, x - long_half, y - short_half, x + long_half, y + short_half)
    if metal2 == "y":
        box(cell, METAL2, x - 0.10, y - long_half, x + 0.10, y + long_half)
    elif metal2 == "x":
        box(cell, METAL2, x - long_half, y - 0.10, x + long_half, y + 0.10)


def m1_vertical(cell, x, y0, y1):
    box(cell, METAL1, x - LINE, y0, x + LINE, y1)


def m1_horizontal(cell, y, x0, x1):
    box(cell, METAL1, x0, y - LINE, x1, y + LINE)


def m2_horizontal(cell, y, x0, x1):
    box(cell, METAL2, x0, y - 0.10, x1, y + 0.10)


def m2_vertical(cell, x, y0, y1):
    box(cell, METAL2, x - 0.10, y0, x + 0.10, y1)


def strip(cell, x, y0, slots, widths, contacts):
    """Vertical active strip: one device between each pair of slots, a
    contact landing at each contacted slot."""
    for index, width in enumerate(widths):
        box(cell, ACTIV, x - width / 2, y0 + slots[index], x + width / 2, y0 + slots[index + 1])
    for index, (slot, net) in enumerate(zip(slots, contacts)):
        if net is None:
            continue
        neighbours = [widths[i] for i in (index - 1, index) if 0 <= i < len(widths)]
        width = max(neighbours + [0.30])
        y = y0 + slot
        box(cell, ACTIV, x - width / 2, y - 0.15, x + width / 2, y + 0.15)
        contact(cell, x, y)


# -----------------------------------------------------------------------------
# Logic column
# -----------------------------------------------------------------------------
class LogicColumn:
    """A column of two input cells over four predecoders, with its bus."""

    def __init__(self, vss_x):
        self.vss = vss_x
        self.n = vss_x + L_N
        self.gap = vss_x + L_GAP
        self.p = vss_x + L_P
        self.vddv = vss_x + L_VDDV
        self.bus = [vss_x - 0.40 - BUS_PITCH * (3 - index) for index in range(4)]
        self.p_end = self.p + 0.25 + 0.18
        self.n_end = self.n - 0.20 - 0.18

    def gate(self, cell, y, x0, x1=None):
        box(cell, GATPOLY, x0, y - LENGTH / 2, self.p_end if x1 is None else x1, y + LENGTH / 2)

    def predecoder(self, cell, y0, bus_a, bus_b):
        """NAND2 of the bus lines bus_a (next to y_n) and bus_b, then the
        inverter. Returns the output via position."""
        s0, s1, s2, s3 = (y0 + slot for slot in PRE_SLOTS)
        ga, gb, gi = (y0 + gate for gate in PRE_GATES)
        strip(cell, self.n, y0, PRE_SLOTS, (0.30, 0.30, 0.40), ("y_n", None, "vss", "y"))
        strip(cell, self.p, y0, PRE_SLOTS, (0.40, 0.40, 0.50), ("vddv", "y_n", "vddv", "y"))

        # Inputs from the bus
        for y, line in ((ga, bus_a), (gb, bus_b)):
            self.gate(cell, y, self.bus[line] - PAD)
            poly_contact(cell, self.bus[line], y)

        # y_n to the inverter gate in the gap
        self.gate(cell, gi, self.n_end)
        poly_contact(cell, self.gap, gi)
        m1_horizontal(cell, s0, self.n, self.gap)
        m1_horizontal(cell, s1, self.gap, self.p)
        m1_vertical(cell, self.gap, s0 - LINE, gi + HALF + 0.05)

        # Supplies
        m1_horizontal(cell, s2, self.vss, self.n)
        for y in (s0, s2):
            m1_horizontal(cell, y, self.p, self.vddv)

        # Output bar above the last slot, with its via
        box(cell, METAL1, self.n - LINE, s3 + 0.055, self.p + LINE, s3 + 0.305)
        out = (self.gap, s3 + 0.20)
        via(cell, *out, along="x")
        return out

    def input_cell(self, cell, y0, pin_x, flipped):
        """Inverter pair. Returns the via positions of a_n and a_buf and the
        gate-a contact."""
        order = ("a_buf", "vss", "a_n") if flipped else ("a_n", "vss", "a_buf")
        strip(cell, self.n, y0, IN_SLOTS, (0.30, 0.30), order)
        strip(cell, self.p, y0, IN_SLOTS, (0.50, 0.50), order)
        s0, s1, s2 = (y0 + slot for slot in IN_SLOTS)
        first, second = (y0 + gate for gate in IN_GATES)
        gate_a, gate_a_n = (second, first) if flipped else (first, second)

        # Gate a from its pin contact, gate a_n from the gap
        self.gate(cell, gate_a, pin_x - PAD)
        poly_contact(cell, pin_x, gate_a)
        self.gate(cell, gate_a_n, self.n_end)
        poly_contact(cell, self.gap, gate_a_n)

        # Supplies
        m1_horizontal(cell, s1, self.vss, self.n)
        m1_horizontal(cell, s1, self.p, self.vddv)

        # a_n across the strips and up or down the gap to its gate
        a_n_slot = s2 if flipped else s0
        m1_horizontal(cell, a_n_slot, self.n, self.p)
        if flipped:
            m1_vertical(cell, self.gap, gate_a_n - HALF - 0.05, a_n_slot + LINE)
        else:
            m1_vertical(cell, self.gap, a_n_slot - LINE, gate_a_n + HALF + 0.05)

        # a_buf bar on the far side of the strips' end
        a_buf_slot = s0 if flipped else s2
        if flipped:
            box(cell, METAL1, self.n - LINE, a_buf_slot - 0.305, self.p + LINE, a_buf_slot - 0.055)
        else:
            box(cell, METAL1, self.n - LINE, a_buf_slot + 0.055, self.p + LINE, a_buf_slot + 0.305)
        a_buf = (self.gap, INPUT_FIRST + HOP_A_BUF[1 if flipped else 0])
        via(cell, *a_buf, along="x")
        return a_buf, gate_a

    def draw(self, cell, pin_x, bus_of_inputs, hop_lines):
        """Draws the column. bus_of_inputs gives each predecoder's two bus
        lines; hop_lines the bus lines of a_n and a_buf of each input cell.
        Returns the predecoder outputs and the gate-a contacts."""
        outputs = [self.predecoder(cell, COLUMN_BOTTOM + PRE_PITCH * index, *lines)
                   for index, lines in enumerate(bus_of_inputs)]
        gates = []
        for index, (y0, flipped) in enumerate(((INPUT_FIRST, False), (INPUT_SECOND, True))):
            a_buf, gate_a = self.input_cell(cell, y0, pin_x[index], flipped)
            gates.append(gate_a)
            a_n = (self.gap, INPUT_FIRST + HOP_A_N[index])
            via(cell, *a_n, along="x")
            for (x, y), line in ((a_n, hop_lines[index][0]), (a_buf, hop_lines[index][1])):
                bus_x = self.bus[line]
                m2_horizontal(cell, y, bus_x - 0.145, x + 0.145)
                via(cell, bus_x, y)

        # Bus lines from the lowest gate to the highest hop
        top = {}
        for index, lines in enumerate(hop_lines):
            top[lines[0]] = INPUT_FIRST + HOP_A_N[index]
            top[lines[1]] = INPUT_FIRST + HOP_A_BUF[index]
        bottom = COLUMN_BOTTOM + PRE_GATES[0] - HALF - 0.05
        for line, x in enumerate(self.bus):
            m1_vertical(cell, x, bottom, top[line] + 0.145)

        # Supply lines, well and implant
        m1_vertical(cell, self.vss, VSS_VIA_Y - 0.145, INPUT_SECOND + IN_SLOTS[1] + LINE)
        via(cell, self.vss, VSS_VIA_Y, metal2=None)
        m1_vertical(cell, self.vddv, COLUMN_BOTTOM - LINE, VDDV_VIA_Y)
        via(cell, self.vddv, VDDV_VIA_Y, metal2=None)
        active_bottom = COLUMN_BOTTOM - 0.15
        active_top = INPUT_SECOND + IN_SLOTS[2] + 0.15
        box(cell, NWELL, self.n + 0.51, active_bottom - 0.31, self.p + 0.56, WELL_TOP)
        box(cell, PSD, self.p - 0.55, active_bottom - 0.18, self.p + 0.55, active_top + 0.18)
        well_tap(cell, self.p)
        return outputs, gates


def well_tap(cell, x):
    box(cell, ACTIV, x - TAP_HALF, TAP_SPAN[0], x + TAP_HALF, TAP_SPAN[1])
    square(cell, CONT, x, (TAP_SPAN[0] + TAP_SPAN[1]) / 2, CONT_SIZE)
    box(cell, METAL1, x - 0.11, TAP_SPAN[0], x + 0.11, VDD_VIA_Y + 0.18)
    square(cell, VIA1, x, VDD_VIA_Y, 0.19)


# -----------------------------------------------------------------------------
# Row selects
# -----------------------------------------------------------------------------
def select_column(cell, column, low_x):
    """Column `column` of the selects: rows column + 4k."""
    n_left = low_x + S_N_LEFT
    vss_x, out_n, gap, p, vddv = (low_x + offset for offset in (S_VSS, S_OUT_N, S_GAP, S_P, S_VDDV))
    for row_group in range(4):
        y0 = CELL_HEIGHT * row_group
        s0, s1, s2 = (y0 + slot for slot in S_SLOTS)
        low, high = y0 + S_GATE_LOW, y0 + S_GATE_HIGH

        # Strips
        box(cell, ACTIV, n_left, s0 - 0.15, n_left + S_N_WIDTH, s2 + 0.15)
        contact(cell, out_n, s0)
        contact(cell, vss_x, s2)
        strip(cell, p, y0, S_SLOTS, (S_P_WIDTH, S_P_WIDTH), ("out", "vddv", "out"))

        # Low gate from its line, wide over the PMOS
        box(cell, GATPOLY, low_x - PAD, low - LENGTH / 2, p - 0.255, low + LENGTH / 2)
        box(cell, GATPOLY, p - 0.255, low - S_P_LENGTH / 2, p + 0.255, low + S_P_LENGTH / 2)
        poly_contact(cell, low_x, low)

        # Output across the gap, with its via on its own row
        row = 4 * row_group + column
        track = ROW_PITCH * row
        m1_horizontal(cell, s0, out_n, p)
        m1_horizontal(cell, s2, gap, p)
        m1_vertical(cell, gap, min(s0 - LINE, track - 0.145), max(s2 + LINE, track + 0.145))
        via(cell, gap, track)
        m2_horizontal(cell, track, gap - 0.145, 0.0)
        label(cell, METAL2_LABEL, f"sel_n{row}", -0.10, track)

        # vddv
        m1_horizontal(cell, s1, p, vddv)

    # Lines up the column
    top_low = CELL_HEIGHT * 3 + S_GATE_LOW
    m1_vertical(cell, low_x, TRACKS[column] - 0.145, top_low + HALF + 0.05)
    via(cell, low_x, TRACKS[column])
    m1_vertical(cell, vss_x, VSS_RAIL[0], CELL_HEIGHT * 3 + S_SLOTS[2] + LINE)
    m1_vertical(cell, vddv, S_SLOTS[1] - LINE, VDDV_VIA_Y)
    via(cell, vddv, VDDV_VIA_Y, metal2=None)

    # Well and implant
    top = CELL_HEIGHT * 3 + S_SLOTS[2] + 0.15
    box(cell, NWELL, p - 0.46, -0.46, p + 0.46, WELL_TOP)
    box(cell, PSD, p - 0.375, -0.33, p + 0.375, top + 0.18)
    well_tap(cell, p)
    return low_x, p


def high_line(cell, y, x0, p_columns):
    """High predecode poly, wide over each select PMOS."""
    box(cell, GATPOLY, x0, y - LENGTH / 2, p_columns[-1] + 0.255, y + LENGTH / 2)
    for p in p_columns:
        box(cell, GATPOLY, p - 0.255, y - S_P_LENGTH / 2, p + 0.255, y + S_P_LENGTH / 2)


# -----------------------------------------------------------------------------
# Block
# -----------------------------------------------------------------------------
def draw():
    cell = gdstk.Cell("decoder")

    # Selects
    low_lines = [S_RIGHT - S_PITCH * (3 - column) for column in range(4)]
    columns = [select_column(cell, column, x) for column, x in enumerate(low_lines)]
    p_columns = [p for _, p in columns]

    # H column and its drops onto the high lines
    drop_even = low_lines[0] - 0.40
    drop_odd = drop_even - 0.45
    h_column = LogicColumn(drop_odd - 0.45 - L_VDDV)
    h_pins = [h_column.bus[0] - 0.40 - 0.38 * (1 - index) for index in range(2)]
    # high k = (a2 sel, a3 sel); bus lines: 3 a2_n, 1 a2_buf, 2 a3_n, 0 a3_buf
    h_outputs, h_gates = h_column.draw(cell, h_pins, ((3, 2), (1, 2), (3, 0), (1, 0)),
                                       ((3, 1), (2, 0)))
    for row_group, (x, y) in enumerate(h_outputs):
        drop = drop_even if row_group % 2 == 0 else drop_odd
        high = CELL_HEIGHT * row_group + S_GATE_HIGH
        m2_horizontal(cell, y, x - 0.145, drop + 0.10)
        m2_vertical(cell, drop, min(y, high) - 0.10, max(y, high) + 0.145)
        box(cell, GATPOLY, drop - PAD, high - PAD, drop + PAD, high + PAD)
        square(cell, CONT, drop, high, CONT_SIZE)
        via(cell, drop, high, metal2="y")
        box(cell, METAL1, drop - 0.105, high - 0.225, drop + 0.105, high + 0.225)
        high_line(cell, high, drop, p_columns)

    # L column, its outputs down over its bus and along the tracks
    l_column = LogicColumn(h_pins[0] - 0.40 - L_VDDV)
    l_pin = l_column.bus[0] - 0.40
    # low c = (a0 sel, a1 sel); bus lines: 3 a0_n, 1 a0_buf, 2 a1_n, 0 a1_buf
    l_outputs, l_gates = l_column.draw(cell, (l_pin, l_pin), ((3, 2), (1, 2), (3, 0), (1, 0)),
                                       ((3, 1), (2, 0)))
    for column, (x, y) in enumerate(l_outputs):
        riser = l_column.gap - 0.50 - 0.41 * column
        m2_horizontal(cell, y, riser - 0.10, x + 0.145)
        m2_vertical(cell, riser, TRACKS[column] - 0.10, y + 0.10)
        m2_horizontal(cell, TRACKS[column], riser - 0.10, low_lines[column] + 0.10)

    # Pins, each with a Metal1 jog to its gate
    left = l_pin - 0.40
    for name, x, gate in zip(("a0", "a1", "a2", "a3"), (l_pin, l_pin) + tuple(h_pins),
                             tuple(l_gates) + tuple(h_gates)):
        y = PINS[name]
        pin(cell, name, left, x, y)
        m1_vertical(cell, x, min(y, gate) - 0.145, max(y, gate) + 0.145)

    # Substrate tap under the selects
    tap_left, tap_right = columns[0][0] - 0.20, -0.30
    box(cell, ACTIV, tap_left, VSS_RAIL[0], tap_right, VSS_RAIL[1])
    box(cell, PSD, tap_left - 0.03, VSS_RAIL[0] - 0.03, tap_right + 0.03, VSS_RAIL[1] + 0.03)
    box(cell, METAL1, tap_left, VSS_RAIL[0], tap_right, VSS_RAIL[1])
    x = tap_left + 0.20
    while x + 0.25 + 0.15 < tap_right:
        square(cell, CONT, x, VSS_VIA_Y, CONT_SIZE)
        square(cell, VIA1, x + 0.25, VSS_VIA_Y, 0.19)
        x += 0.50

    # Rails
    for name, (y0, y1) in (("vss", VSS_RAIL), ("vddv", VDDV_RAIL), ("vdd", VDD_RAIL)):
        box(cell, METAL2, left, y0, 0.0, y1)
        label(cell, METAL2_LABEL, name, left + 0.10, (y0 + y1) / 2)
    return cell


def pin(cell, name, left, x, y):
    """Address pin from the left edge to a Via1 at x."""
    box(cell, METAL2, left, y - PIN_HALF, x + 0.145, y + PIN_HALF)
    square(cell, VIA1, x, y, 0.19)
    box(cell, METAL1, x - 0.105, y - 0.225, x + 0.105, y + 0.225)
    label(cell, METAL2_LABEL, name, left + 0.10, y)


def main(argv=None):
    write_leaf(draw, "Draw the address decoder.", argv)


if __name__ == "__main__":
    main()
