#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# draw_wl_driver.py  Draws the sixteen word-line drivers
# -----------------------------------------------------------------------------
"""Every gate is a horizontal poly line at its row's y, as in the array. The
devices of a row alternate between two columns by parity, so each line passes
the other parity's devices between their diffusions. Drains rise to one
Metal2 track a row, 0.2 um above the row, and sources join a vertical Metal1
strap shared by the two columns of a pair.
"""

import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

from shapes import (  # noqa: E402
    write_leaf,
    ACTIV, CONT, CONT_SIZE, GATPOLY, METAL1, METAL1_LABEL, METAL2, METAL2_LABEL, NWELL, PSD, VIA1,
    VIA1_SIZE, box, label, snap, square)

# -----------------------------------------------------------------------------
# Floorplan, um
# -----------------------------------------------------------------------------
ROWS        = 16
ROW_PITCH   = 0.63
RIGHT_EDGE  = -1.52
BOTTOM      = -2.295
TOP         = 11.045
VSS_RAIL    = (-2.265, -1.965)
VDDV_RAIL   = (9.985, 10.385)
VDD_RAIL    = (10.595, 10.995)
EDGE_CLEAR  = 0.25     # nothing but the pins this close to the left and right edges

# -----------------------------------------------------------------------------
# Devices, from spice/wl_driver.sp
# -----------------------------------------------------------------------------
# stage, width, length
DEVICES = {
    "xn_first":  ("n", 0.30, 0.13),
    "xp_first":  ("p", 0.50, 0.13),
    "xp_second": ("p", 0.40, 0.22),
    "xn_second": ("n", 0.75, 0.13),
}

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


def row_y(row):
    return snap(row * ROW_PITCH)


# -----------------------------------------------------------------------------
# Geometry
# -----------------------------------------------------------------------------
class Geometry:
    """Local x from the left edge. draw() shifts it onto the floorplan."""

    def __init__(self):
        self.input_x = 0.40
        self.first_n = 0.75
        self.first_n_b = self.pair_b("xn_first", self.first_n)
        first_n_right = self.first_n_b + self.width("xn_first")
        self.well_left = snap(first_n_right + WELL_MARGIN)
        self.first_p = snap(self.well_left + WELL_MARGIN)
        self.first_p_b = self.pair_b("xp_first", self.first_p)
        first_p_right = self.first_p_b + self.width("xp_first")
        self.first_end = snap(first_p_right + 0.18)
        self.select_x = snap(self.first_end + 0.18 + 0.15)
        self.second_p = snap(self.select_x + 0.36)
        self.second_p_b = self.pair_b("xp_second", self.second_p)
        second_p_right = self.second_p_b + self.width("xp_second")
        self.well_right = snap(second_p_right + WELL_MARGIN)
        self.second_n = snap(self.well_right + WELL_MARGIN)
        self.second_n_b = self.pair_b("xn_second", self.second_n)
        second_n_right = self.second_n_b + self.width("xn_second")
        self.second_end = snap(second_n_right + 0.18)
        self.exit_x = snap(second_n_right + 0.32)
        self.width_total = snap(self.exit_x + DRAIN_PAD / 2 + EDGE_CLEAR)
        self.origin = snap(RIGHT_EDGE - self.width_total)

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
                "xp_second": self.second_p, "xn_second": self.second_n}[device]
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
    second_p_end = snap(g.second_p_b + g.width("xp_second") + 0.18)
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
        box(cell, GATPOLY, g.select_x, y - half, second_p_end, y + half)
        box(cell, GATPOLY, second_p_end - 0.1, y - 0.065, g.second_end, y + 0.065)

        # wl: track drops to Metal1 at the right edge
        square(cell, VIA1, g.exit_x, y, VIA1_SIZE)
        box(cell, METAL2, g.exit_x - 0.145, y - TRACK / 2, g.exit_x + 0.145, y + DRAIN_VIA + TRACK / 2)
        box(cell, METAL1, g.exit_x - 0.145, y - 0.13, g.width_total, y + 0.13)
        label(cell, METAL1_LABEL, f"wl{row}", g.width_total - 0.1, y)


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

    # Well and p-implant over both p-device pairs
    box(cell, NWELL, g.well_left, lowest - WELL_MARGIN, g.well_right, TOP)
    psd_left = g.first_p - PSD_GATE
    psd_right = g.second_p_b + g.width("xp_second") + PSD_GATE
    box(cell, PSD, psd_left, lowest - 0.18, psd_right, highest + 0.18)

    # Well tap under the vdd rail
    tap = (10.5, 10.8)
    tap_left, tap_right = g.well_left + 0.30, g.well_right - 0.30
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
                           ("xp_second", wl_tracks), ("xn_second", wl_tracks)):
        strap, sources = draw_pair(local, g, device, tracks)
        if DEVICES[device][0] == "n":
            vss_straps.append((strap, max(sources.values()) + CONT_SIZE / 2))
        else:
            vddv_straps.append((strap, min(sources.values()) - CONT_SIZE / 2))
    draw_lines(local, g)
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
