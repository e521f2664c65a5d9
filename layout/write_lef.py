#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# write_lef.py  LEF abstract of the drawn macro
# -----------------------------------------------------------------------------
"""Pins are the top cell's pin-purpose shapes, named by the label that lies
on each. Every other shape on Metal2 to Metal4 becomes an obstruction,
sliced into rectangles, and Metal1 is blocked over the whole macro."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

from shapes import METAL1, METAL2, METAL3, METAL4  # noqa: E402

METALS = {"Metal1": METAL1, "Metal2": METAL2, "Metal3": METAL3, "Metal4": METAL4}
PIN_PURPOSE = 2
DIRECTIONS = (
    (r"a\d+|en", "INPUT", "SIGNAL"),
    (r"q\d+", "OUTPUT", "SIGNAL"),
    (r"vdd", "INOUT", "POWER"),
    (r"vss", "INOUT", "GROUND"),
)


class LefError(ValueError):
    pass


def kind(name):
    for pattern, direction, use in DIRECTIONS:
        if re.fullmatch(pattern, name):
            return direction, use
    raise LefError(f"no direction known for pin {name!r}")


def rectangles(polygons):
    """Manhattan polygons as rectangles, by slicing at every vertex x."""
    found = []
    for polygon in polygons:
        xs = sorted({round(x, 4) for x, _ in polygon.points})
        pieces = gdstk.slice(polygon, xs[1:-1], "x") if len(xs) > 2 else [[polygon]]
        for column in pieces:
            for piece in column:
                (x0, y0), (x1, y1) = piece.bounding_box()
                if abs(piece.area() - (x1 - x0) * (y1 - y0)) > 1e-6:
                    raise LefError(f"a shape that is not Manhattan near ({x0}, {y0})")
                found.append((x0, y0, x1, y1))
    return sorted(found)


def pins(cell):
    """Pin shapes by name and metal, from the top cell itself."""
    found = defaultdict(list)
    for metal, (layer, _) in METALS.items():
        shapes = [polygon for polygon in cell.polygons if polygon.layer == layer and polygon.datatype == PIN_PURPOSE]
        texts = [text for text in cell.labels if text.layer == layer and text.texttype == PIN_PURPOSE]
        for polygon in shapes:
            names = {text.text for text in texts if gdstk.inside([text.origin], polygon)[0]}
            if len(names) != 1:
                raise LefError(f"a {metal} pin shape at {polygon.bounding_box()[0]} carries labels {sorted(names)}")
            found[names.pop()].append((metal, polygon))
    if not found:
        raise LefError("the top cell has no pin shapes")
    return found


def lef(cell):
    (left, bottom), (right, top) = cell.bounding_box()
    if abs(left) > 1e-6 or abs(bottom) > 1e-6:
        raise LefError(f"the macro's lower left corner is at ({left}, {bottom}), not at the origin")
    found = pins(cell)
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell.name}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", f"  FOREIGN {cell.name} 0 0 ;",
             f"  SIZE {right:.3f} BY {top:.3f} ;", "  SYMMETRY X Y R90 ;"]

    # Pins
    for name in sorted(found, key=lambda text: (re.sub(r"\d+", "", text), int(re.sub(r"\D", "", text) or 0))):
        direction, use = kind(name)
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use in ("POWER", "GROUND"):
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for metal, polygon in found[name]:
            lines.append(f"      LAYER {metal} ;")
            for x0, y0, x1, y1 in rectangles([polygon]):
                lines.append(f"        RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;")
        lines += ["    END", f"  END {name}"]

    # Obstructions
    flat = cell.copy(cell.name + "_flat").flatten()
    lines += ["  OBS", "    LAYER Metal1 ;", f"      RECT 0.000 0.000 {right:.3f} {top:.3f} ;"]
    for metal in ("Metal2", "Metal3", "Metal4"):
        layer, datatype = METALS[metal]
        drawn = flat.get_polygons(layer=layer, datatype=datatype)
        pin_shapes = [polygon for shapes in found.values() for m, polygon in shapes if m == metal]
        rest = gdstk.boolean(drawn, pin_shapes, "not") if pin_shapes else gdstk.boolean(drawn, [], "or")
        boxes = rectangles(rest)
        if boxes:
            lines.append(f"    LAYER {metal} ;")
            lines += [f"      RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;" for x0, y0, x1, y1 in boxes]
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the LEF abstract of the drawn macro.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--cell", default="bidrom")
    arguments = parser.parse_args(argv)
    if not arguments.gds.is_file():
        sys.exit(f"write_lef: {arguments.gds} is missing")
    cells = {cell.name: cell for cell in gdstk.read_gds(arguments.gds).cells}
    if arguments.cell not in cells:
        sys.exit(f"write_lef: no cell {arguments.cell} in {arguments.gds}")
    try:
        text = lef(cells[arguments.cell])
    except LefError as error:
        sys.exit(f"write_lef: {error}")
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    main()
