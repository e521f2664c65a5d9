#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# write_lef.py  LEF abstract of the drawn macro
# -----------------------------------------------------------------------------
"""Pins are the top cell's pin-purpose shapes, named by the label that lies
on each. Metal1 to Metal3 are blocked over the whole macro but for one
routing pitch around each pin on that layer, so that a router reaches an
edge pin however it treats an obstruction over a pin. Every other shape on
Metal2 to Metal4 becomes an obstruction of its own, sliced into rectangles,
which keeps the metal inside a cut-back covered. Each input pin carries the
gate area and each output pin the drain area of its net in the schematic
netlists."""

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

# Layers blocked whole, with the track pitch of the platform's make_tracks.tcl
COVERED = {"Metal1": 0.48, "Metal2": 0.42, "Metal3": 0.48}

# Schematic devices, ports d g s b
TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
# With ad=0 the kit's sg13_lv subcircuits give a one-finger drain w*z1,
# z1 = 0.34 um for both kinds (sg13g2_moslv_mod.lib). The drawn drains are
# larger, so this errs on the safe side of the chip's antenna check.
DRAIN_LENGTH = 0.34e-6
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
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


# -----------------------------------------------------------------------------
# Antenna areas from the schematic
# -----------------------------------------------------------------------------
def number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.lower())
    if not found:
        raise LefError(f"cannot read the value {text!r}")
    return float(found.group(1)) * SUFFIXES.get(found.group(2), 1.0)


def cards(path):
    """Cards of one SPICE file, continuations joined and comments dropped."""
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].split("$ ")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise LefError(f"{path.name} starts with a continuation line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


class Netlist:
    """Subcircuits of a top netlist and of spice/NAME.sp beside it for every
    subcircuit that it uses and does not define."""

    def __init__(self, path):
        self.folder = path.parent
        self.subcircuits = {}
        self.known = {}
        self.read(path)

    def read(self, path):
        if not path.is_file():
            raise LefError(f"netlist {path} is missing")
        current = None
        for card in cards(path):
            words = card.split()
            if words[0] == ".subckt":
                if current is not None or len(words) < 2:
                    raise LefError(f"{path.name}: misplaced .subckt {card!r}")
                current = words[1]
                ports = [word for word in words[2:] if "=" not in word]
                self.subcircuits[current] = (ports, [])
            elif words[0] == ".ends":
                if current is None:
                    raise LefError(f"{path.name}: .ends with no .subckt")
                current = None
            elif words[0].startswith("."):
                continue
            elif current is None:
                raise LefError(f"{path.name}: card outside a subcircuit {card!r}")
            elif words[0][0] == "x":
                nodes = [word for word in words[1:] if "=" not in word]
                values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                if len(nodes) < 2:
                    raise LefError(f"{path.name}: instance with no subcircuit {card!r}")
                self.subcircuits[current][1].append((nodes[-1], nodes[:-1], values))
            elif words[0][0] not in "crl":
                raise LefError(f"{path.name}: cannot read the card {card!r}")
        if current is not None:
            raise LefError(f"{path.name}: subcircuit {current} has no .ends")

    def subcircuit(self, name):
        if name not in self.subcircuits:
            self.read(self.folder / f"{name}.sp")
            if name not in self.subcircuits:
                raise LefError(f"no subcircuit {name} in {self.folder / (name + '.sp')}")
        return self.subcircuits[name]

    def areas(self, name, port):
        """Gate area and drain area on one port of a subcircuit, in um2."""
        if (name, port) in self.known:
            return self.known[name, port]
        _, instances = self.subcircuit(name)
        gate = drain = 0.0
        for model, nodes, values in instances:
            if model in TRANSISTORS:
                if len(nodes) != 4:
                    raise LefError(f"{name}: a {model} with {len(nodes)} terminals")
                if "w" not in values or "l" not in values:
                    raise LefError(f"{name}: a {model} with no w or l")
                width, length = number(values["w"]), number(values["l"])
                count = number(values.get("m", "1"))
                if nodes[1] == port:
                    gate += width * length * count * 1e12
                for terminal, given in ((0, "ad"), (2, "as")):
                    if nodes[terminal] != port:
                        continue
                    area = number(values.get(given, "0"))
                    if area <= 0:
                        if number(values.get("ng", "1")) != 1:
                            raise LefError(f"{name}: a multi-finger {model} with no {given}")
                        area = width * DRAIN_LENGTH
                    drain += area * count * 1e12
            elif model == "cparasitic":
                continue
            else:
                inner, _ = self.subcircuit(model)
                if len(inner) != len(nodes):
                    raise LefError(f"{name}: {model} has {len(inner)} ports, given {len(nodes)} nodes")
                for node, inner_port in zip(nodes, inner):
                    if node == port:
                        more_gate, more_drain = self.areas(model, inner_port)
                        gate += more_gate
                        drain += more_drain
        self.known[name, port] = (gate, drain)
        return gate, drain


def antenna_areas(path, cell, names):
    """Gate and drain area of every named port of subcircuit cell."""
    netlist = Netlist(Path(path))
    ports, _ = netlist.subcircuit(cell.lower())
    found = {}
    for name in names:
        if name.lower() not in ports:
            raise LefError(f"pin {name} is no port of {cell} in {path}")
        found[name] = netlist.areas(cell.lower(), name.lower())
    return found


# -----------------------------------------------------------------------------
# Abstract
# -----------------------------------------------------------------------------
def lef(cell, areas):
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
        else:
            lines += antenna(name, direction, found[name][0][0], areas)
        lines.append("    PORT")
        for metal, polygon in found[name]:
            lines.append(f"      LAYER {metal} ;")
            for x0, y0, x1, y1 in rectangles([polygon]):
                lines.append(f"        RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;")
        lines += ["    END", f"  END {name}"]

    # Obstructions
    # A layer blocked whole keeps one pitch clear around each of its pins,
    # and the drawn metal there is listed shape by shape below.
    flat = cell.copy(cell.name + "_flat").flatten()
    outline = gdstk.rectangle((0, 0), (right, top))
    lines.append("  OBS")
    for metal in METALS:
        layer, datatype = METALS[metal]
        drawn = flat.get_polygons(layer=layer, datatype=datatype)
        pin_shapes = [polygon for shapes in found.values() for m, polygon in shapes if m == metal]
        rest = gdstk.boolean(drawn, pin_shapes, "not") if pin_shapes else gdstk.boolean(drawn, [], "or")
        boxes = []
        if metal in COVERED:
            clear = gdstk.offset(pin_shapes, COVERED[metal], join="miter") if pin_shapes else []
            boxes += rectangles(gdstk.boolean(outline, clear, "not"))
            rest = gdstk.boolean(rest, clear, "and")
        boxes += rectangles(rest)
        if boxes:
            lines.append(f"    LAYER {metal} ;")
            lines += [f"      RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;" for x0, y0, x1, y1 in boxes]
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def antenna(name, direction, metal, areas):
    """Gate area of an input, drain area of an output, on the pin's layer."""
    if name not in areas:
        raise LefError(f"no antenna area for pin {name}")
    gate, drain = areas[name]
    if direction == "INPUT":
        if gate <= 0:
            raise LefError(f"input pin {name} drives no gate in the netlist")
        return ["    ANTENNAMODEL OXIDE1 ;", f"    ANTENNAGATEAREA {gate:.4f} LAYER {metal} ;"]
    if drain <= 0:
        raise LefError(f"output pin {name} has no drain in the netlist")
    return [f"    ANTENNADIFFAREA {drain:.4f} LAYER {metal} ;"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the LEF abstract of the drawn macro.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--cell", default="bidrom")
    parser.add_argument("--netlist", type=Path, default=ROOT / "spice" / "bidrom.sp",
                        help="top netlist; its blocks are read from NAME.sp beside it")
    arguments = parser.parse_args(argv)
    if not arguments.gds.is_file():
        sys.exit(f"write_lef: {arguments.gds} is missing")
    cells = {cell.name: cell for cell in gdstk.read_gds(arguments.gds).cells}
    if arguments.cell not in cells:
        sys.exit(f"write_lef: no cell {arguments.cell} in {arguments.gds}")
    cell = cells[arguments.cell]
    try:
        signals = [name for name in pins(cell) if kind(name)[1] == "SIGNAL"]
        text = lef(cell, antenna_areas(arguments.netlist, cell.name, signals))
    except LefError as error:
        sys.exit(f"write_lef: {error}")
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    main()
