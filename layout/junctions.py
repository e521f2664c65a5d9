#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# junctions.py  Junction area per node, extracted against drawn
# -----------------------------------------------------------------------------
"""Magic puts a shared diffusion's area on one device and 0 on the others. The
kit's sg13_lv_nmos and sg13_lv_pmos subcircuits test only `as`, and a device
with as=0 gets isolated-device values for as, ad, ps and pd (as = ad =
max(w/ng, wmin)*(z1 + (ng-1)/2*z2), ps = pd = 2*(max(w/ng, wmin)*((ng-1)/2+1)
+ z1 + (ng-1)/2*z2), with z1 = 0.34u, z2 = 0.38u, wmin = 0.15u; see
libs.tech/ngspice/models/sg13g2_moslv_mod.lib, .subckt sg13_lv_nmos and
.subckt sg13_lv_pmos, the `.if (as <= 1e-50)` branch). This script sums per
node the area that ngspice will use and compares it with the drawn diffusion.

For a cell other than the array (--any-cell) the reference per node is
Magic's own area, once the totals of n and p device diffusion in Magic's
netlist agree with those of the drawing.

With --write it also writes a copy of the extracted netlist in which every
source and drain gets an equal share of its node's drawn area and perimeter,
so no device has as=0. Magic's capacitor cards are kept as they are.

The exit status is 1 when a node differs by more than --limit percent, and 2
when an input is missing.
"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "layout"))

from bidrom import arraygen, rom  # noqa: E402
import draw_array as drawing  # noqa: E402

# Kit subcircuit defaults, ng = 1
Z1   = 0.34
WMIN = 0.15

def number(text, area=False):
    """Value in um (lengths) or um2 (areas, when area is set)."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    value, suffix = float(match.group(1)), match.group(2).lower()
    if area:
        return value * {"p": 1.0, "f": 1e-3, "": 1e12, "a": 1e-6}[suffix]
    return value * {"u": 1.0, "m": 1e3, "n": 1e-3, "": 1e6, "p": 1e-6}[suffix]


# -----------------------------------------------------------------------------
# Extracted devices
# -----------------------------------------------------------------------------
def devices(path):
    found = []
    for line in Path(path).read_text().splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        name, drain, gate, source, bulk, model = words[:6]
        values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        found.append({
            "name": name, "d": drain, "g": gate, "s": source, "b": bulk, "model": model,
            "kind": "n" if "nmos" in model else "p",
            "w": number(values["w"]), "l": number(values["l"]),
            "as": number(values.get("as", "0"), area=True), "ad": number(values.get("ad", "0"), area=True),
            "ps": number(values.get("ps", "0")), "pd": number(values.get("pd", "0")),
            "line": line,
        })
    return found


def used(device):
    """(as, ad, ps, pd) that the kit's subcircuit passes to the model."""
    if device["as"] <= 1e-12:
        width = max(device["w"], WMIN)
        return width * Z1, width * Z1, 2 * (width + Z1), 2 * (width + Z1)
    return device["as"], device["ad"], device["ps"], device["pd"]


def per_node(found, rule):
    area, perimeter, terminals = defaultdict(float), defaultdict(float), defaultdict(int)
    for device in found:
        source_area, drain_area, source_perimeter, drain_perimeter = (
            used(device) if rule else (device["as"], device["ad"], device["ps"], device["pd"]))
        for net, a, p in ((device["s"], source_area, source_perimeter), (device["d"], drain_area, drain_perimeter)):
            area[net, device["kind"]] += a
            perimeter[net, device["kind"]] += p
            terminals[net, device["kind"]] += 1
    return area, perimeter, terminals


# -----------------------------------------------------------------------------
# Drawn diffusion
# -----------------------------------------------------------------------------
def drawn(gds, words):
    """Area and perimeter of every source and drain diffusion, by (net, n or
    p). The perimeter keeps the gate edges, as Magic and the kit's isolated
    values do."""
    cell = gdstk.read_gds(gds).top_level()[0]
    activ = cell.get_polygons(layer=drawing.ACTIV[0], datatype=drawing.ACTIV[1])
    poly = cell.get_polygons(layer=drawing.GATPOLY[0], datatype=drawing.GATPOLY[1])
    geometry = drawing.Geometry()
    plans = [arraygen.column_plan(words, column) for column in range(rom.BITS)]

    def within(x, y, column, left, right, bottom, top):
        x0, x1 = sorted((geometry.column_x(column, left), geometry.column_x(column, right)))
        return x0 < x < x1 and bottom < y < top

    area, perimeter = defaultdict(float), defaultdict(float)
    for piece in gdstk.boolean(activ, poly, "not"):
        (x0, y0), (x1, y1) = piece.bounding_box()
        x, y = (x0 + x1) / 2, (y0 + y1) / 2
        index = round((y - geometry.diffusion_y(0)) / geometry.pitch_y)
        key = None
        for plan in plans:
            c = plan.index
            strip = (geometry.activ_bottom, geometry.activ_top)
            if within(x, y, c, 0, geometry.stack_width, *strip):
                key = plan.stack[index], "n"
            elif within(x, y, c, geometry.strip_left, geometry.strip_left + geometry.pull_up_width, *strip):
                key = plan.strip[index], "p"
            elif plan.tied and within(x, y, c, 0, geometry.stack_width, geometry.tie_bottom, geometry.activ_bottom):
                key = (plan.bit_line if y > geometry.tie_gate_top else "vss"), "n"
        if key is None:
            continue
        area[key] += piece.area()
        perimeter[key] += piece.perimeter()
    return area, perimeter


def device_diffusion(gds):
    """Total source and drain diffusion of the drawn devices, n and p, in
    um2: every Activ piece outside the gates that touches a gate. Taps and
    dummies touch none. A p-piece lies under pSD, an n-piece outside it."""
    library = gdstk.read_gds(gds)
    cell = library.top_level()[0]

    def layer(pair):
        return cell.get_polygons(layer=pair[0], datatype=pair[1])

    activ, poly, psd = layer(drawing.ACTIV), layer(drawing.GATPOLY), layer(drawing.PSD)
    gates = gdstk.boolean(activ, poly, "and")
    totals = {"n": 0.0, "p": 0.0}
    for piece in gdstk.boolean(activ, poly, "not"):
        grown = gdstk.offset(piece, 0.004)
        if not gdstk.boolean(grown, gates, "and"):
            continue
        kind = "p" if gdstk.boolean(piece, psd, "and") else "n"
        totals[kind] += piece.area()
    return totals


def magic_shares(found, gds, limit):
    """Per node, Magic's own area is taken as drawn once its totals agree
    with the drawing's device diffusion within limit percent."""
    magic_area, magic_perimeter, _ = per_node(found, rule=False)
    totals = device_diffusion(gds)
    for kind in ("n", "p"):
        extracted = sum(value for (net, k), value in magic_area.items() if k == kind)
        reference = totals[kind]
        if reference and abs(extracted - reference) > limit / 100 * reference:
            raise ValueError(f"Magic's {kind}-diffusion {extracted:.3f} um2 differs from the drawn "
                             f"{reference:.3f} um2 by more than {limit:g}%")
        print(f"{kind}-diffusion: drawn {reference:.3f} um2, Magic {extracted:.3f} um2")
    return magic_area, magic_perimeter


# -----------------------------------------------------------------------------
# Top cell from its leaves
# -----------------------------------------------------------------------------
def instances(schematic):
    """Instance name by leaf subcircuit, from the top level's netlist."""
    text = re.sub(r"\n\+", " ", Path(schematic).read_text())
    return {line.split()[-1]: line.split()[0] for line in text.splitlines() if line.lower().startswith("x")}


def leaf_shares(found, leaves, names):
    """Each top device's (as, ad, ps, pd) from its own leaf's netlist, which
    has already been held to the drawing. A net inside a leaf carries the
    instance name as a prefix in the top netlist; a port keeps its name."""
    pools = {}
    for leaf, devices_of_leaf in leaves.items():
        for device in devices_of_leaf:
            key = device["model"], device["g"], device["b"], round(device["w"], 4), round(device["l"], 4)
            pools.setdefault((leaf, key, frozenset((device["d"], device["s"]))), []).append(device)

    shares = {}
    for device in found:
        owners = {leaf for leaf in leaves for net in (device["d"], device["g"], device["s"])
                  if net.startswith(names[leaf] + "_")}
        if len(owners) > 1:
            raise ValueError(f"{device['name']} joins nets of {sorted(owners)}")
        candidates = owners or set(leaves)
        match = None
        for leaf in sorted(candidates):
            prefix = names[leaf] + "_"
            local = {side: device[side][len(prefix):] if device[side].startswith(prefix) else device[side]
                     for side in ("d", "g", "s", "b")}
            key = device["model"], local["g"], local["b"], round(device["w"], 4), round(device["l"], 4)
            pool = pools.get((leaf, key, frozenset((local["d"], local["s"]))))
            if pool:
                match = pool.pop()
                swapped = match["d"] != local["d"]
                break
        if match is None:
            raise ValueError(f"{device['name']} ({device['line'].split(' sg13')[0]}) is in no leaf's netlist")
        areas = used(match)
        source, drain = areas[0::2], areas[1::2]
        if swapped:
            source, drain = drain, source
        shares[device["name"]] = {"as": source[0], "ps": source[1], "ad": drain[0], "pd": drain[1]}
    left = sum(len(pool) for pool in pools.values())
    if left:
        raise ValueError(f"{left} leaf devices are missing from the top netlist")
    return shares


# -----------------------------------------------------------------------------
# Netlist with drawn shares
# -----------------------------------------------------------------------------
def write_shares(extracted, found, drawn_area, drawn_perimeter, output, shares=None):
    _, _, terminals = per_node(found, rule=False)
    cards = {}
    for device in found:
        if shares is not None:
            values = shares[device["name"]]
        else:
            values = {}
            for side, net in (("s", device["s"]), ("d", device["d"])):
                key = net, device["kind"]
                values["a" + side] = drawn_area[key] / terminals[key]
                values["p" + side] = drawn_perimeter[key] / terminals[key]
        words = [word for word in device["line"].split() if word.split("=")[0] not in ("as", "ad", "ps", "pd")]
        words[6:6] = [f"ad={values['ad']:.6g}p", f"pd={values['pd']:.6g}u",
                      f"as={values['as']:.6g}p", f"ps={values['ps']:.6g}u"]
        cards[device["name"]] = " ".join(words)
    lines = []
    for line in Path(extracted).read_text().splitlines():
        name = line.split()[0] if line.startswith("X") else None
        lines.append(cards.get(name, line))
    lines[0] += ", source and drain areas replaced by drawn shares (layout/junctions.py)"
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines) + "\n")


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare extracted junction areas with the drawing.")
    parser.add_argument("--extracted", type=Path, default=ROOT / "build" / "extracted" / "array.spice")
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "layout" / "array.gds")
    parser.add_argument("--code", type=Path, default=rom.DEFAULT_PATH)
    parser.add_argument("--limit", type=float, default=5.0, help="largest difference in percent")
    parser.add_argument("--write", type=Path, help="netlist with drawn shares")
    parser.add_argument("--all", action="store_true", help="print every node")
    parser.add_argument("--top", type=Path,
                        help="top level's schematic: take every device's areas from its leaf's netlist")
    parser.add_argument("--leaf", action="append", default=[], metavar="CELL=NETLIST",
                        help="a leaf's netlist that holds the drawn areas, with --top")
    parser.add_argument("--any-cell", action="store_true",
                        help="take Magic's per-node areas once their totals match the drawing, for cells other than the array")
    arguments = parser.parse_args(argv)

    for path in (arguments.extracted, arguments.gds):
        if not path.is_file():
            print(f"FAIL  {path} is missing; run make layout and signoff extract signoff/array.toml array")
            return 2

    found = devices(arguments.extracted)
    if not found:
        print(f"FAIL  no devices in {arguments.extracted}")
        return 2
    shares = None
    if arguments.top:
        try:
            names = instances(arguments.top)
            leaves = {}
            for pair in arguments.leaf:
                leaf, path = pair.split("=", 1)
                leaves[leaf] = devices(path)
                if not leaves[leaf]:
                    raise ValueError(f"no devices in {path}")
            missing = set(names) - set(leaves)
            if missing:
                raise ValueError(f"no --leaf netlist for {', '.join(sorted(missing))}")
            shares = leaf_shares(found, leaves, names)
            for device in found:
                device.update(shares[device["name"]])
            drawn_area, drawn_perimeter = magic_shares(found, arguments.gds, arguments.limit)
        except (OSError, ValueError) as error:
            print(f"FAIL  {error}")
            return 2
    elif arguments.any_cell:
        try:
            drawn_area, drawn_perimeter = magic_shares(found, arguments.gds, arguments.limit)
        except ValueError as error:
            print(f"FAIL  {error}")
            return 2
    else:
        drawn_area, drawn_perimeter = drawn(arguments.gds, rom.load(arguments.code))
    magic_area, _, _ = per_node(found, rule=False)
    spice_area, spice_perimeter, terminals = per_node(found, rule=True)

    rows = []
    for key in sorted(set(spice_area) | set(drawn_area), key=lambda item: (item[1], item[0])):
        reference = drawn_area.get(key, 0.0)
        difference = 100 * (spice_area[key] - reference) / reference if reference else float("inf")
        rows.append((key, terminals[key], reference, magic_area[key], spice_area[key], difference,
                     drawn_perimeter.get(key, 0.0), spice_perimeter[key]))

    print(f"{'node':<12} {'type':<4} {'terms':>5} {'drawn um2':>10} {'magic um2':>10} {'ngspice um2':>11} "
          f"{'diff %':>8} {'drawn um':>9} {'ngspice um':>10}")
    shown = [row for row in rows if arguments.all or abs(row[5]) > arguments.limit
             or row[0][0] in ("bl14", "vddv", "vss") or row[0][0].startswith("stack14_")]
    for (net, kind), count, reference, magic, spice, difference, perimeter, spice_p in shown:
        print(f"{net:<12} {kind:<4} {count:>5} {reference:>10.4f} {magic:>10.4f} {spice:>11.4f} "
              f"{difference:>8.1f} {perimeter:>9.3f} {spice_p:>10.3f}")

    over = [row for row in rows if abs(row[5]) > arguments.limit]
    total_drawn = sum(row[2] for row in rows)
    total_spice = sum(row[4] for row in rows)
    print(f"nodes {len(rows)}, over {arguments.limit:g}%: {len(over)}; "
          f"total drawn {total_drawn:.3f} um2, ngspice {total_spice:.3f} um2")

    if arguments.write:
        write_shares(arguments.extracted, found, drawn_area, drawn_perimeter, arguments.write, shares)
        print(f"wrote {arguments.write}")
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())
