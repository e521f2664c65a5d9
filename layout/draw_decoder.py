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

The logic sits left of the selects in two columns on one 0.51 um slot grid,
each with a Metal1 bus of complemented and buffered inputs on its left.
Column L holds the a1 a0 predecoders with the a2, a0 and a1 input cells
above them, and column H the pg-gated a3 a2 predecoders with the a3 input
cell. A cell's output leaves on Metal2 through vias on both strips' contacts.
L's outputs rise over H's bus to four Metal2 tracks below the selects, and
H's drop onto the high poly lines in a landing column right of H, which
also takes pg from its Metal3 strip down to the gated poly.
"""

import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

from shapes import (  # noqa: E402
    write_leaf, via_stack,
    ACTIV, CONT, CONT_SIZE, GATPOLY, METAL1, METAL2, METAL2_LABEL, METAL3, METAL3_LABEL, NWELL, PSD,
    VIA1, box, label, square)

# -----------------------------------------------------------------------------
# Rails and rows, um
# -----------------------------------------------------------------------------
ROW_PITCH   = 0.63
CELL_HEIGHT = 4 * ROW_PITCH
TOP         = 11.045
VSS_RAIL    = (-2.265, -1.965)
# The vddv and vdd rails are 0.38 um wide, under the 0.39 um past which Mn.e
# asks 0.24 um beside a Metal2 line, and 0.25 um apart
VDDV_RAIL   = (9.985, 10.365)
VDD_RAIL    = (10.615, 10.995)
VSS_VIA_Y   = -2.115
VDDV_VIA_Y  = 10.185
VDD_VIA_Y   = 10.75
TAP_SPAN    = (10.50, 10.80)    # n-well taps under the vdd rail
TAP_HALF    = 0.22
SIDE_TAP_BOTTOM = 10.38         # 0.30 wide, tall enough for Act.d
WELL_TOP    = 11.04
TRACKS      = (-1.64, -1.23, -0.82, -0.41)   # low predecode tracks, by column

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
S_RIGHT   = -2.505              # low line of the rightmost column

# Logic column, relative to its vss line
L_N       = 0.34
L_GAP     = L_N + 0.51
L_P       = L_N + 1.07          # n-well edge 0.31 from both strips
L_VDDV    = L_P + 0.365
LENGTH    = 0.13
SHIFT     = 0.025               # via pad flush with its line on one side

# Buses, from line 0 to the vss line, and each line's via shift. A line's
# via moves away from a neighbour that runs past it, so the lines can sit
# at Metal1 pitch.
H_BUS_PITCHES = (0.34, 0.34, 0.34, 0.34)
H_BUS_SHIFTS  = (-SHIFT, -SHIFT, -SHIFT, -SHIFT)
L_BUS_PITCHES = (0.34, 0.34, 0.365, 0.365)
L_BUS_SHIFTS  = (0.0, SHIFT, SHIFT, 0.0)
PIN_TO_BUS    = 0.365

# Slots, from a cell's first slot. The pg PMOS is narrower than the
# contacts on both its sides, so its gate sits 0.285 um from each for Gat.d.
SLOT            = 0.51
INPUT_SLOTS     = (0.0, 0.51, 1.02)
PREDECODE_SLOTS = (0.0, 0.51, 1.02, 1.53)
GATED_SLOTS     = (0.0, 0.51, 1.02, 1.59, 2.10)
COLUMN_BOTTOM   = -1.835        # PMOS 0.31 inside the n-well at the band edge

# Spacings between the columns
COLUMN_GAP    = 0.395           # vddv line to the next column's bus
LAND_GAP      = 0.395           # H vddv line to the landings
LAND_TO_LOW   = 0.34
RISER_PITCH   = 0.41
M3_HALF       = 0.20

# Hops and pins. Metal2 stays 0.21 um from the vddv rail, so the top input
# cell of L takes a1_buf to its bus on a Metal1 bar over the strips' end.
HOP_A_N   = 0.20                # a_n via above the a_n slot, its pad on the slot's line
PIN_HALF  = 0.14                # 0.28 tall, for the Metal2 area rule
PINS      = {"a2": 6.58, "a3": 7.90, "a0": 8.60, "a1": 9.60}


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


def landing(cell, x, y):
    """Poly contact under a Via1, with Metal1 enough for its area rule. The
    via sits SHIFT left, so its pad is flush with the contact's on the right."""
    box(cell, GATPOLY, x - PAD, y - PAD, x + PAD, y + PAD)
    square(cell, CONT, x, y, CONT_SIZE)
    via(cell, x - SHIFT, y, metal2="y")
    box(cell, METAL1, x - SHIFT - 0.105, y - 0.225, x + HALF, y + 0.225)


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
    contact landing at each contacted slot. Each half of a landing is as wide
    as the device on its side, so a gate clears a wider neighbour, and each
    device runs 0.04 um past its slots for the 0.23 um of Act.c."""
    for index, width in enumerate(widths):
        box(cell, ACTIV, x - width / 2, y0 + slots[index] - 0.04, x + width / 2, y0 + slots[index + 1] + 0.04)
    for index, (slot_y, net) in enumerate(zip(slots, contacts)):
        if net is None:
            continue
        y = y0 + slot_y
        below = widths[index - 1] if index > 0 else widths[index]
        above = widths[index] if index < len(widths) else widths[index - 1]
        for width, y_end in ((below, y - 0.15), (above, y + 0.15)):
            width = max(width, 0.30)
            box(cell, ACTIV, x - width / 2, y_end, x + width / 2, y)
        contact(cell, x, y)


def well_tap(cell, x, half=TAP_HALF, bottom=TAP_SPAN[0]):
    box(cell, ACTIV, x - half, bottom, x + half, TAP_SPAN[1])
    square(cell, CONT, x, (TAP_SPAN[0] + TAP_SPAN[1]) / 2, CONT_SIZE)
    box(cell, METAL1, x - 0.11, TAP_SPAN[0], x + 0.11, VDD_VIA_Y + 0.18)
    square(cell, VIA1, x, VDD_VIA_Y, 0.19)


# -----------------------------------------------------------------------------
# Logic column
# -----------------------------------------------------------------------------
class LogicColumn:
    """Input cells and predecoders stacked from the bottom, with the bus."""

    def __init__(self, vss_x, pitches, shifts):
        self.vss = vss_x
        self.n = vss_x + L_N
        self.gap = vss_x + L_GAP
        self.p = vss_x + L_P
        self.vddv = vss_x + L_VDDV
        self.bus = [vss_x - sum(pitches[index:]) for index in range(4)]
        self.shifts = shifts
        self.p_end = self.p + 0.25 + 0.18
        self.n_end = self.n - 0.20 - 0.18
        self.next = COLUMN_BOTTOM
        self.vss_top = self.vddv_top = COLUMN_BOTTOM

    def place(self, offsets):
        slots = [self.next + offset for offset in offsets]
        self.next = slots[-1] + SLOT
        return slots

    def gate(self, cell, y, x0, x1=None):
        box(cell, GATPOLY, x0, y - LENGTH / 2, self.p_end if x1 is None else x1, y + LENGTH / 2)

    def bus_gate(self, cell, y, line):
        self.gate(cell, y, self.bus[line] - PAD)
        poly_contact(cell, self.bus[line], y)

    def gap_gate(self, cell, y, bottom):
        """Gate from the gap contact, with the gap line down to `bottom`."""
        self.gate(cell, y, self.n_end)
        poly_contact(cell, self.gap, y)
        m1_vertical(cell, self.gap, bottom - LINE, y + HALF + 0.05)

    def supplies(self, cell, vss_slots, vddv_slots):
        for y in vss_slots:
            m1_horizontal(cell, y, self.vss, self.n)
        for y in vddv_slots:
            m1_horizontal(cell, y, self.p, self.vddv)
        self.vss_top = max([self.vss_top] + list(vss_slots))
        self.vddv_top = max([self.vddv_top] + list(vddv_slots))

    def output(self, cell, y):
        """Vias on both contacts of a slot, joined on Metal2. Their Metal1
        pads grow towards the gap for the Metal1 area rule, and the NMOS one
        keeps clear of the vss line."""
        via(cell, self.n + SHIFT, y)
        box(cell, METAL1, self.n - HALF, y - 0.145, self.n + 0.235, y + 0.145)
        via(cell, self.p, y)
        box(cell, METAL1, self.p - 0.215, y - 0.145, self.p + 0.105, y + 0.145)
        m2_horizontal(cell, y, self.n + SHIFT - 0.145, self.p + 0.145)

    def hop(self, cell, y, x0, line):
        """Metal2 from a cell's via at x0 to a bus line, with the bus via."""
        x = self.bus[line] + self.shifts[line]
        m2_horizontal(cell, y, min(x0, x) - 0.145, max(x0, x) + 0.145)
        via(cell, x, y)

    def predecoder(self, cell, bus_a, bus_b):
        """NAND2 of the bus lines bus_a (next to y_n) and bus_b, then the
        inverter. Returns the output slot."""
        s0, s1, s2, s3 = self.place(PREDECODE_SLOTS)
        strip(cell, self.n, s0, PREDECODE_SLOTS, (0.30, 0.30, 0.40), ("y_n", None, "vss", "y"))
        strip(cell, self.p, s0, PREDECODE_SLOTS, (0.40, 0.40, 0.50), ("vddv", "y_n", "vddv", "y"))
        self.bus_gate(cell, s0 + SLOT / 2, bus_a)
        self.bus_gate(cell, s1 + SLOT / 2, bus_b)

        # y_n to the inverter gate
        m1_horizontal(cell, s0, self.n, self.gap)
        m1_horizontal(cell, s1, self.gap, self.p)
        self.gap_gate(cell, s2 + SLOT / 2, s0)

        self.supplies(cell, (s2,), (s0, s2))
        self.output(cell, s3)
        return s3

    def gated_predecoder(self, cell, bus_a, bus_b, pg_x):
        """NAND3 of bus_a (next to y_n), bus_b and pg, then the inverter. The
        pg gate runs right to a contact at pg_x. Returns the output slot and
        the pg gate."""
        s0, s1, s2, s3, s4 = self.place(GATED_SLOTS)
        strip(cell, self.n, s0, GATED_SLOTS, (0.40, 0.40, 0.40, 0.40), ("y_n", None, None, "vss", "y"))
        strip(cell, self.p, s0, GATED_SLOTS, (0.40, 0.40, 0.15, 0.50), ("y_n", "vddv", "y_n", "vddv", "y"))
        self.bus_gate(cell, s0 + SLOT / 2, bus_a)
        self.bus_gate(cell, s1 + SLOT / 2, bus_b)
        pg = (s2 + s3) / 2
        self.gate(cell, pg, self.n_end, pg_x + PAD)

        # y_n across, and from both PMOS contacts to the inverter gate
        m1_horizontal(cell, s0, self.n, self.p)
        m1_horizontal(cell, s2, self.gap, self.p)
        self.gap_gate(cell, s3 + SLOT / 2, s0)

        self.supplies(cell, (s3,), (s1, s3))
        self.output(cell, s4)
        return s4, pg

    def input_cell(self, cell, pin_x):
        """Inverter pair, a_n at the bottom slot and a_buf at the top one.
        Returns the a_n and a_buf slots and gate a."""
        s0, s1, s2 = self.place(INPUT_SLOTS)
        strip(cell, self.n, s0, INPUT_SLOTS, (0.30, 0.30), ("a_n", "vss", "a_buf"))
        strip(cell, self.p, s0, INPUT_SLOTS, (0.50, 0.50), ("a_n", "vddv", "a_buf"))

        # Gate a from its pin contact, gate a_n from the gap
        gate_a = s0 + SLOT / 2
        self.gate(cell, gate_a, pin_x - PAD)
        poly_contact(cell, pin_x, gate_a)
        m1_horizontal(cell, s0, self.n, self.p)
        self.gap_gate(cell, s1 + SLOT / 2, s0)

        self.supplies(cell, (s1,), (s1,))
        return s0, s2, gate_a

    def finish(self, cell, bus_tops, tap_x=None):
        """Bus lines, supply lines, well, implant and n-well tap. With tap_x
        the tap sits right of the PMOS strip, for a column whose strips reach
        under the vdd rail."""
        bottom = COLUMN_BOTTOM + SLOT / 2 - HALF - 0.05
        for x, top in zip(self.bus, bus_tops):
            m1_vertical(cell, x, bottom, top)

        # Supply lines. A vddv slot close under the rail via is filled up to
        # its pad, which would otherwise leave a notch.
        m1_vertical(cell, self.vss, VSS_VIA_Y - 0.145, self.vss_top + LINE)
        via(cell, self.vss - 2 * SHIFT, VSS_VIA_Y, metal2=None)
        m1_vertical(cell, self.vddv, COLUMN_BOTTOM - LINE, VDDV_VIA_Y)
        via(cell, self.vddv, VDDV_VIA_Y, metal2=None)
        if VDDV_VIA_Y - 0.145 - (self.vddv_top + LINE) < 0.18:
            box(cell, METAL1, self.vddv - 0.105, self.vddv_top, self.vddv + 0.105, VDDV_VIA_Y)

        # Well, implant and tap
        active_bottom = COLUMN_BOTTOM - 0.15
        active_top = self.next - SLOT + 0.15
        box(cell, NWELL, self.n + 0.51, active_bottom - 0.31, self.p + 0.56, WELL_TOP)
        box(cell, PSD, self.p - 0.55, active_bottom - 0.18, self.p + 0.55, active_top + 0.18)
        if tap_x is None:
            well_tap(cell, self.p)
        else:
            well_tap(cell, tap_x, 0.15, SIDE_TAP_BOTTOM)
            box(cell, NWELL, self.p, SIDE_TAP_BOTTOM - 0.24, tap_x + 0.15 + 0.24, WELL_TOP)


# -----------------------------------------------------------------------------
# Row selects
# -----------------------------------------------------------------------------
def select_column(cell, column, low_x):
    """Column `column` of the selects: rows column + 4k."""
    n_left = low_x + S_N_LEFT
    vss_x, out_n, gap, p, vddv = (low_x + offset for offset in (S_VSS, S_OUT_N, S_GAP, S_P, S_VDDV))
    for row_group in range(4):
        y0 = CELL_HEIGHT * row_group
        s0, s1, s2 = (y0 + slot_y for slot_y in S_SLOTS)
        low = y0 + S_GATE_LOW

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

    # H column, gated predecoders
    land = low_lines[0] - LAND_TO_LOW
    h_column = LogicColumn(land - LAND_GAP - L_VDDV, H_BUS_PITCHES, H_BUS_SHIFTS)
    # high k = (a2 sel, a3 sel); bus lines: 0 a2_n, 1 a2_buf, 2 a3_n, 3 a3_buf
    h_gated = [h_column.gated_predecoder(cell, line_a, line_b, land)
               for line_a, line_b in ((0, 2), (1, 2), (0, 3), (1, 3))]

    # Drops onto the high lines
    for row_group, (out, _) in enumerate(h_gated):
        high = CELL_HEIGHT * row_group + S_GATE_HIGH
        m2_vertical(cell, h_column.p, out - 0.10, high + 0.10)
        m2_horizontal(cell, high, h_column.p - 0.10, land)
        landing(cell, land, high)
        high_line(cell, high, land, p_columns)

    # pg from the Metal3 strip. The lowest gate sits among the tracks, so its
    # Metal1 climbs above them to the vias.
    low_via = 0.16
    for row_group, (_, pg) in enumerate(h_gated):
        if row_group == 0:
            poly_contact(cell, land, pg)
            box(cell, METAL1, land - SHIFT - 0.105, pg - 0.13, land + HALF, low_via + 0.145)
            via(cell, land - SHIFT, low_via, metal2=None)
            via_stack(cell, land - SHIFT, low_via, 2, 3, long="y")
        else:
            landing(cell, land, pg)
            via_stack(cell, land - SHIFT, pg, 2, 3, long="y")
    box(cell, METAL3, land - M3_HALF, low_via - 0.25, land + M3_HALF, TOP)
    label(cell, METAL3_LABEL, "pg", land, TOP - 0.30)

    # a3 input cell, onto H's bus
    a3_n, a3_buf, a3_gate = h_column.input_cell(cell, h_column.bus[0])
    h_column.output(cell, a3_buf)
    a3_hop = a3_n + HOP_A_N
    via(cell, h_column.gap, a3_hop)
    h_column.hop(cell, a3_hop, h_column.gap, 2)
    h_column.hop(cell, a3_buf, h_column.n + SHIFT, 3)

    # L column, predecoders with their outputs over H's bus to the tracks
    l_column = LogicColumn(h_column.bus[0] - COLUMN_GAP - L_VDDV, L_BUS_PITCHES, L_BUS_SHIFTS)
    l_pin = l_column.bus[0] - PIN_TO_BUS
    left = l_pin - 0.40
    # low c = (a0 sel, a1 sel); bus lines: 0 a1_buf, 1 a1_n, 2 a0_buf, 3 a0_n
    for column, (line_a, line_b) in enumerate(((3, 1), (2, 1), (3, 0), (2, 0))):
        out = l_column.predecoder(cell, line_a, line_b)
        riser = l_column.p + 0.05 + RISER_PITCH * column
        m2_horizontal(cell, out, l_column.p, riser + 0.10)
        m2_vertical(cell, riser, TRACKS[column] - 0.10, out + 0.10)
        m2_horizontal(cell, TRACKS[column], riser - 0.10, low_lines[column] + 0.10)

    # a2 input cell, onto H's bus
    gates = {"a3": a3_gate}
    a2_n, a2_buf, gates["a2"] = l_column.input_cell(cell, l_pin)
    l_column.output(cell, a2_buf)
    a2_hop = a2_n + HOP_A_N
    via(cell, l_column.gap, a2_hop)
    h_column.hop(cell, a2_hop, l_column.gap, 0)
    h_column.hop(cell, a2_buf, l_column.n + SHIFT, 1)

    # a0 input cell, its a_n hop high to clear the a3 pin
    a0_n, a0_buf, gates["a0"] = l_column.input_cell(cell, l_pin)
    l_column.output(cell, a0_buf)
    a0_hop = a0_n + 0.585
    via(cell, l_column.gap, a0_hop)
    l_column.hop(cell, a0_hop, l_column.gap, 3)
    l_column.hop(cell, a0_buf, l_column.n + SHIFT, 2)

    # a1 input cell, its a_n hop low under the vddv rail and a1_buf on a
    # Metal1 bar to its bus line
    a1_n, a1_buf, gates["a1"] = l_column.input_cell(cell, l_pin)
    a1_hop = a1_n + 0.065
    via(cell, l_column.gap, a1_hop)
    l_column.hop(cell, a1_hop, l_column.gap, 1)
    bar_top = a1_buf + 0.305
    box(cell, METAL1, l_column.bus[0] - LINE, a1_buf + 0.055, l_column.p + LINE, bar_top)

    # Buses, supplies and wells
    h_column.finish(cell, (a2_hop + 0.145, a2_buf + 0.145, a3_hop + 0.145, a3_buf + 0.145))
    l_column.finish(cell, (bar_top, a1_hop + 0.145, a0_buf + 0.145, a0_hop + 0.145),
                    tap_x=l_column.p + 0.73)

    # Pins, each with a Metal1 jog to its gate
    for name in ("a0", "a1", "a2", "a3"):
        x = h_column.bus[0] if name == "a3" else l_pin
        y, gate = PINS[name], gates[name]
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
