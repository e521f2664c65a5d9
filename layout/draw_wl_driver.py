#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# draw_wl_driver.py  Draws the sixteen word-line drivers
# -----------------------------------------------------------------------------
"""Every gate is a horizontal poly line at its row's y, as in the array. The
devices of a row alternate between two columns by parity, so each line passes
the other parity's devices between their diffusions. Drains rise to one
Metal2 track a row, 0.2 um above the row, and sources join a vertical Metal1
strap shared by the two columns of a pair.

The hold PMOS sit in one column at the right edge, past the ends of the row
lines, turned so that their gates are three vertical poly lines (pg). Each is
three fingers in the order source, drain, source, drain, with both sources on
vddv straps, because a drain on the outside lets the word line leave on
Metal1 without crossing a strap. The inner drain takes a via from the row's
track and the outer one sits under the word line's exit. The second stage
puts its PMOS last, so the holds share its n-well.

The release PMOS sit in a column of the same kind at the left edge, in a
well of their own, with the source on a vddv strap and the drain joined on
Metal1 to the row's input contact. Their pg line turns along the top of the
rows and joins the hold's.
"""

import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

from shapes import (  # noqa: E402
    write_leaf,
    ACTIV, ACTIV_SPACE, CONT, CONT_SIZE, GATPOLY, METAL1, METAL1_LABEL, METAL2, METAL2_LABEL, METAL3,
    METAL3_LABEL, NWELL, POLY_TO_ACTIV, PSD, VIA1, VIA1_SIZE, VIA2, VIA_SIZE, box, label, snap, square)

# -----------------------------------------------------------------------------
# Floorplan, um
# -----------------------------------------------------------------------------
ROWS        = 16
ROW_PITCH   = 0.63
RIGHT_EDGE  = -1.52
BOTTOM      = -2.295
TOP         = 11.045
VSS_RAIL    = (-2.265, -1.965)
# The vddv and vdd rails are 0.38 um wide, under the 0.39 um past which Mn.e
# asks 0.24 um beside a Metal2 line, and 0.25 um apart
VDDV_RAIL   = (9.985, 10.365)
VDD_RAIL    = (10.615, 10.995)
WELL_TOP    = 11.04
EDGE_CLEAR  = 0.25     # only pins and the n-well this close to the left and right edges

# -----------------------------------------------------------------------------
# Devices, from spice/wl_driver.sp
# -----------------------------------------------------------------------------
# stage, width, length
DEVICES = {
    "xn_first":   ("n", 0.30, 0.13),
    "xp_first":   ("p", 0.50, 0.13),
    "xn_second":  ("n", 0.75, 0.13),
    "xp_second":  ("p", 0.30, 0.22),
    "xp_release": ("p", 0.30, 0.13),
    "xp_hold":    ("p", 1.20, 0.13),
}
HOLD_FINGERS = 3

# -----------------------------------------------------------------------------
# Drawing choices, um
# -----------------------------------------------------------------------------
CONTACT_REACH = 0.11 + CONT_SIZE / 2    # gate edge to contact centre
DRAIN_PAD     = 0.29                    # Metal1 pad over a drain contact and its via
DRAIN_VIA     = 0.195                   # drain via and Metal2 track above the row
STRAP         = 0.16
TRACK         = 0.20
WELL_MARGIN   = 0.31                    # NW.c and NW.d
PSD_GATE      = 0.30                    # pSD.i and pSD.j
HOLD_RISE     = 0.10                    # hold centre above its row
PG_CONTACT    = 9.85                    # pg poly contact, above the last row's line
PG_VIA        = 9.61                    # pg via stack, between the last vss bar and the vddv rail
PG_LINE       = 10.045                  # pg poly run along the top
PG_STUB       = 0.50


def row_y(row):
    return snap(row * ROW_PITCH)


# -----------------------------------------------------------------------------
# Geometry
# -----------------------------------------------------------------------------
class Geometry:
    """Local x from the left edge. draw() shifts it onto the floorplan."""

    def __init__(self):
        # Release column, gate vertical, its well from the left edge
        reach = DEVICES["xp_release"][2] / 2 + CONTACT_REACH
        self.release_left = WELL_MARGIN
        self.release_source = snap(self.release_left + 0.07 + CONT_SIZE / 2)
        self.release_gate = snap(self.release_source + reach)
        self.release_drain = snap(self.release_gate + reach)
        self.release_right = snap(self.release_drain + CONT_SIZE / 2 + 0.07)
        self.release_well = (0, snap(self.release_right + WELL_MARGIN))

        # First stage, the input contact inside the release well
        self.first_n = snap(self.release_well[1] + WELL_MARGIN)
        self.input_x = snap(self.first_n - 0.35)
        assert self.input_x - 0.15 >= self.release_right + POLY_TO_ACTIV
        self.first_n_b = self.pair_b("xn_first", self.first_n)
        first_n_right = self.first_n_b + self.width("xn_first")
        first_well_left = snap(first_n_right + WELL_MARGIN)
        self.first_p = snap(first_well_left + WELL_MARGIN)
        self.first_p_b = self.pair_b("xp_first", self.first_p)
        first_p_right = self.first_p_b + self.width("xp_first")
        self.first_well = (first_well_left, snap(first_p_right + WELL_MARGIN))
        self.first_end = snap(first_p_right + 0.18)
        self.select_x = snap(self.first_end + 0.18 + 0.15)

        # Second stage, PMOS last
        self.second_n = snap(self.select_x + 0.36)
        self.second_n_b = self.pair_b("xn_second", self.second_n)
        second_n_right = self.second_n_b + self.width("xn_second")
        second_well_left = snap(second_n_right + WELL_MARGIN)
        self.second_p = snap(second_well_left + WELL_MARGIN)
        self.second_p_b = self.pair_b("xp_second", self.second_p)
        second_p_right = self.second_p_b + self.width("xp_second")
        self.second_end = snap(second_p_right + 0.18)

        # Hold column, three fingers, gates vertical, exit drain outside
        reach = DEVICES["xp_hold"][2] / 2 + CONTACT_REACH
        self.hold_left = snap(max(second_p_right + ACTIV_SPACE, self.second_end + POLY_TO_ACTIV))
        first = snap(self.hold_left + 0.07 + CONT_SIZE / 2)
        self.hold_sources = (first, snap(first + 4 * reach))
        self.hold_gates = tuple(snap(first + (2 * index + 1) * reach) for index in range(HOLD_FINGERS))
        self.hold_inner = snap(first + 2 * reach)
        self.exit_x = snap(first + 6 * reach)
        self.hold_right = snap(self.exit_x + CONT_SIZE / 2 + 0.07)
        self.second_well = (second_well_left, snap(self.hold_right + WELL_MARGIN))

        # The well ends at the right edge. The array's nearest well is 2.5 um on.
        self.width_total = self.second_well[1]
        self.origin = snap(RIGHT_EDGE - self.width_total)

        # pg between the last row's select and word-line tracks
        select_end = self.select_x + 0.145
        track_start = self.second_n_b + self.width("xn_second") - 0.15 - 0.145
        self.pg_x = snap((select_end + track_start) / 2)

    @staticmethod
    def width(device):
        return DEVICES[device][1]

    @staticmethod
    def pair_b(device, left):
        """Column B sits clear of column A's active and, with its drain on
        its far side, clear of the strap between them."""
        width = DEVICES[device][1]
        return snap(left + max(width + 0.21, 1.11 - width))

    @staticmethod
    def strap(left):
        return (snap(left + 0.475), snap(left + 0.475 + STRAP))

    def columns(self, device):
        left = {"xn_first": self.first_n, "xp_first": self.first_p,
                "xn_second": self.second_n, "xp_second": self.second_p}[device]
        return left, self.pair_b(device, left)


# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------
def draw_pair(cell, g, device, tracks):
    """Column A holds the even rows with the drain at its left, column B the
    odd rows with the drain at its right. Sources run to the strap between."""
    _, width, length = DEVICES[device]
    left, right = g.columns(device)
    strap = g.strap(left)
    reach = snap(length / 2 + CONTACT_REACH)
    half = snap(reach + CONT_SIZE / 2 + 0.07)
    sources = {}
    for row in range(ROWS):
        y = row_y(row)
        x0 = left if row % 2 == 0 else right
        box(cell, ACTIV, x0, y - half, x0 + width, y + half)

        # Drain, its via and the row's track
        drain_x = x0 + 0.15 if row % 2 == 0 else x0 + width - 0.15
        square(cell, CONT, drain_x, y + reach, CONT_SIZE)
        square(cell, VIA1, drain_x, y + DRAIN_VIA, VIA1_SIZE)
        box(cell, METAL1, drain_x - DRAIN_PAD / 2, y + 0.005, drain_x + DRAIN_PAD / 2,
            y + reach + CONT_SIZE / 2)
        tracks[row].append(drain_x)

        # Sources to the strap
        if width >= 0.64:
            offsets = (0.26, 0.60) if row % 2 == 0 else (0.15, 0.49)
        elif width > 0.30:
            offsets = (width - 0.15,) if row % 2 == 0 else (0.15,)
        else:
            offsets = (0.15,)
        xs = [x0 + offset for offset in offsets]
        for x in xs:
            square(cell, CONT, x, y - reach, CONT_SIZE)
        end = CONT_SIZE / 2 + 0.05
        box(cell, METAL1, min(min(xs) - end, strap[0]), y - reach - CONT_SIZE / 2,
            max(max(xs) + end, strap[1]), y - reach + CONT_SIZE / 2)
        sources[row] = y - reach
    return strap, sources


def draw_strap(cell, strap, bottom, top):
    box(cell, METAL1, strap[0], bottom, strap[1], top)


# -----------------------------------------------------------------------------
# Poly lines and their contacts
# -----------------------------------------------------------------------------
def poly_contact(cell, x, y):
    box(cell, GATPOLY, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    square(cell, CONT, x, y, CONT_SIZE)


def draw_lines(cell, g):
    thick_start = snap(g.second_p - 0.18)
    for row in range(ROWS):
        y = row_y(row)

        # sel_n: pin, via, contact, then the first stage
        box(cell, METAL2, 0, y - TRACK / 2, g.input_x, y + TRACK / 2)
        box(cell, METAL2, g.input_x - 0.145, y - 0.165, g.input_x + 0.145, y + 0.165)
        square(cell, VIA1, g.input_x, y, VIA1_SIZE)
        box(cell, METAL1, g.input_x - 0.105, y - 0.215, g.input_x + 0.105, y + 0.215)
        poly_contact(cell, g.input_x, y)
        box(cell, GATPOLY, g.input_x, y - 0.065, g.first_end, y + 0.065)
        label(cell, METAL2_LABEL, f"sel_n{row}", 0.1, y)

        # select: contact, then the second stage, longer over the p-devices
        poly_contact(cell, g.select_x, y)
        square(cell, VIA1, g.select_x, y + DRAIN_VIA, VIA1_SIZE)
        box(cell, METAL1, g.select_x - 0.145, y - 0.08, g.select_x + 0.145, y + DRAIN_VIA + 0.105)
        half = DEVICES["xp_second"][2] / 2
        box(cell, GATPOLY, g.select_x, y - 0.065, thick_start + 0.1, y + 0.065)
        box(cell, GATPOLY, thick_start, y - half, g.second_end, y + half)

        # wl: track drops onto both hold drains and leaves on Metal1
        square(cell, VIA1, g.hold_inner, y + DRAIN_VIA, VIA1_SIZE)
        box(cell, METAL1, g.hold_inner - 0.145, y - 0.13, g.hold_inner + 0.145, y + DRAIN_VIA + 0.105)
        square(cell, VIA1, g.exit_x, y + DRAIN_VIA, VIA1_SIZE)
        box(cell, METAL1, g.exit_x - 0.145, y - 0.13, g.exit_x + 0.145, y + DRAIN_VIA + 0.105)
        box(cell, METAL1, g.exit_x - 0.145, y - 0.13, g.width_total, y + 0.13)
        label(cell, METAL1_LABEL, f"wl{row}", g.width_total - 0.1, y)


# -----------------------------------------------------------------------------
# Release and hold columns, and pg
# -----------------------------------------------------------------------------
def draw_release(cell, g):
    """Returns the vddv strap and its bottom end."""
    half = DEVICES["xp_release"][1] / 2
    for row in range(ROWS):
        y = row_y(row)
        box(cell, ACTIV, g.release_left, y - half, g.release_right, y + half)
        square(cell, CONT, g.release_source, y, CONT_SIZE)
        square(cell, CONT, g.release_drain, y, CONT_SIZE)

        # Drain to the input contact
        box(cell, METAL1, g.release_drain - CONT_SIZE / 2 - 0.05, y - CONT_SIZE / 2,
            g.input_x, y + CONT_SIZE / 2)
    strap = (snap(g.release_source - CONT_SIZE / 2), snap(g.release_source + CONT_SIZE / 2))
    return strap, -CONT_SIZE / 2 - 0.05


def draw_hold(cell, g):
    """Returns the vddv straps, each with its bottom end."""
    half = DEVICES["xp_hold"][1] / HOLD_FINGERS / 2
    for row in range(ROWS):
        y = row_y(row) + HOLD_RISE
        box(cell, ACTIV, g.hold_left, y - half, g.hold_right, y + half)
        for x in g.hold_sources + (g.hold_inner, g.exit_x):
            square(cell, CONT, x, y, CONT_SIZE)
    bottom = HOLD_RISE - CONT_SIZE / 2 - 0.05
    return [((snap(x - CONT_SIZE / 2), snap(x + CONT_SIZE / 2)), bottom) for x in g.hold_sources]


def draw_pg(cell, g):
    """One poly line down each gate column, joined along the top, to a
    contact and a via stack clear of the last row's tracks, then the Metal3
    stub."""
    length = DEVICES["xp_hold"][2]
    line = (snap(PG_LINE - length / 2), snap(PG_LINE + length / 2))
    hold_bottom = HOLD_RISE - DEVICES["xp_hold"][1] / HOLD_FINGERS / 2 - 0.18
    gates = [(g.release_gate, -DEVICES["xp_release"][1] / 2 - 0.18)]
    gates += [(gate, hold_bottom) for gate in g.hold_gates]
    for gate, bottom in gates:
        box(cell, GATPOLY, gate - length / 2, bottom, gate + length / 2, line[1])
    box(cell, GATPOLY, g.release_gate - length / 2, line[0], g.hold_gates[-1] + length / 2, line[1])
    poly_contact(cell, g.pg_x, PG_CONTACT)

    # Contact down to the via stack
    box(cell, METAL1, g.pg_x - 0.105, PG_VIA - 0.145, g.pg_x + 0.105, PG_CONTACT + CONT_SIZE / 2 + 0.05)
    square(cell, VIA1, g.pg_x, PG_VIA, VIA_SIZE)
    square(cell, VIA2, g.pg_x, PG_VIA, VIA_SIZE)
    for layer in (METAL1, METAL2):
        box(cell, layer, g.pg_x - PG_STUB / 2, PG_VIA - 0.145, g.pg_x + PG_STUB / 2, PG_VIA + 0.145)
    box(cell, METAL3, g.pg_x - PG_STUB / 2, PG_VIA - 0.145, g.pg_x + PG_STUB / 2, TOP)
    label(cell, METAL3_LABEL, "pg", g.pg_x, snap((VDD_RAIL[0] + VDD_RAIL[1]) / 2))


def draw_tracks(cell, g, select_tracks, wl_tracks):
    for row in range(ROWS):
        y = row_y(row) + DRAIN_VIA
        box(cell, METAL2, min(select_tracks[row]) - 0.145, y - TRACK / 2, g.select_x + 0.145, y + TRACK / 2)
        box(cell, METAL2, min(wl_tracks[row]) - 0.145, y - TRACK / 2, g.exit_x + 0.145, y + TRACK / 2)


# -----------------------------------------------------------------------------
# Wells, implant, taps and rails
# -----------------------------------------------------------------------------
def draw_supplies(cell, g, vss_straps, vddv_straps):
    width = g.width_total
    lowest = -DEVICES["xp_second"][2] / 2 - CONTACT_REACH - CONT_SIZE / 2 - 0.07
    highest = row_y(ROWS - 1) - lowest

    # Wells and p-implant, one for each stage and one for the release column
    wells = (g.release_well, g.first_well, g.second_well)
    implants = ((g.release_left - PSD_GATE, g.release_right + PSD_GATE),
                (g.first_p - PSD_GATE, g.first_p_b + g.width("xp_first") + PSD_GATE),
                (g.second_p - PSD_GATE, g.hold_right + PSD_GATE))
    for (well_left, well_right), (psd_left, psd_right) in zip(wells, implants):
        box(cell, NWELL, well_left, lowest - WELL_MARGIN, well_right, WELL_TOP)
        box(cell, PSD, psd_left, lowest - 0.18, psd_right, highest + 0.18)

        # Well tap under the vdd rail
        tap = (10.5, 10.8)
        tap_left, tap_right = well_left + 0.30, well_right - 0.30
        box(cell, ACTIV, tap_left, tap[0], tap_right, tap[1])
        box(cell, METAL1, tap_left, 10.57, tap_right, 10.94)
        count = int((tap_right - tap_left - 0.3) // 0.8) + 1
        for index in range(count):
            x = tap_left + 0.2 + index * 0.8
            square(cell, CONT, x, 10.65, CONT_SIZE)
            square(cell, VIA1, x, 10.795, VIA1_SIZE)

    # Substrate tap under the vss rail
    tap_left, tap_right = EDGE_CLEAR + 0.05, width - EDGE_CLEAR - 0.05
    box(cell, ACTIV, tap_left, VSS_RAIL[0], tap_right, VSS_RAIL[1])
    box(cell, PSD, tap_left - 0.03, BOTTOM, tap_right + 0.03, VSS_RAIL[1] + 0.03)
    box(cell, METAL1, tap_left, VSS_RAIL[0], tap_right, VSS_RAIL[1])
    count = int((tap_right - tap_left - 0.8) // 1.0) + 1
    for index in range(count):
        x = tap_left + 0.2 + index * 1.0
        square(cell, CONT, x, -2.115, CONT_SIZE)
        square(cell, VIA1, x + 0.5, -2.115, VIA1_SIZE)

    # Straps
    for strap, top in vss_straps:
        draw_strap(cell, strap, VSS_RAIL[1] - 0.05, top)
    for strap, bottom in vddv_straps:
        draw_strap(cell, strap, bottom, 10.185)
        x = (strap[0] + strap[1]) / 2
        square(cell, VIA1, x, 10.185, VIA1_SIZE)
        box(cell, METAL1, x - 0.105, 10.04, x + 0.105, 10.33)

    # Rails
    for name, (y0, y1) in (("vss", VSS_RAIL), ("vddv", VDDV_RAIL), ("vdd", VDD_RAIL)):
        box(cell, METAL2, 0, y0, width, y1)
        label(cell, METAL2_LABEL, name, width / 2, (y0 + y1) / 2)


# -----------------------------------------------------------------------------
# Cell
# -----------------------------------------------------------------------------
def build():
    g = Geometry()
    local = gdstk.Cell("wl_driver_local")
    select_tracks = {row: [] for row in range(ROWS)}
    wl_tracks = {row: [] for row in range(ROWS)}
    vss_straps, vddv_straps = [], []
    for device, tracks in (("xn_first", select_tracks), ("xp_first", select_tracks),
                           ("xn_second", wl_tracks), ("xp_second", wl_tracks)):
        strap, sources = draw_pair(local, g, device, tracks)
        if DEVICES[device][0] == "n":
            vss_straps.append((strap, max(sources.values()) + CONT_SIZE / 2))
        else:
            vddv_straps.append((strap, min(sources.values()) - CONT_SIZE / 2))
    vddv_straps.append(draw_release(local, g))
    vddv_straps.extend(draw_hold(local, g))
    draw_lines(local, g)
    draw_pg(local, g)
    draw_tracks(local, g, select_tracks, wl_tracks)
    draw_supplies(local, g, vss_straps, vddv_straps)

    # Shift onto the floorplan, flat, with the labels kept in the top cell
    cell = gdstk.Cell("wl_driver")
    for polygon in local.polygons:
        polygon.translate(g.origin, 0)
        cell.add(polygon)
    for text in local.labels:
        text.origin = (snap(text.origin[0] + g.origin), text.origin[1])
        cell.add(text)
    return cell, g


def draw():
    return build()[0]


def main(argv=None):
    write_leaf(draw, "Draw the word-line drivers.", argv)


if __name__ == "__main__":
    main()
