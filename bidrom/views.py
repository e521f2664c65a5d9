# -----------------------------------------------------------------------------
# views.py  Checksum gate and manifest of the macro's views
# -----------------------------------------------------------------------------
"""The Liberty files are committed, so they name the layout and netlist they
were characterised from. `check` fails when the fresh build differs from
them, and `manifest` lists what `make views` copied into build/views.
"""

import argparse
import hashlib
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = Path("build/layout/bidrom.gds")
NETLIST = Path("build/extracted/bidrom_drawn.spice")
CORNERS = ("tt", "ss", "ff")
LIBERTY = tuple(Path(f"views/bidrom_{corner}.lib") for corner in CORNERS)
HEADER_LINE = re.compile(r"^ \* (layout|netlist|run|commit|cost) +(.*\S)\s*$")
CHECKSUM = re.compile(r"^(\S+) sha256 ([0-9a-f]{64})$")

# Files of build/views, with where each comes from
MADE_BY = {
    "bidrom.gds": ("", "make layout (layout/draw_bidrom.py), its sub-cells renamed bidrom_* by bidrom/views.py prefix"),
    "bidrom.lef": ("", "make layout (layout/write_lef.py)"),
    "bidrom.spice": ("", "make extract (signoff extract signoff/macro.toml bidrom, then layout/junctions.py)"),
    "bidrom.sv": ("", "rtl/bidrom.sv, committed source"),
    "bidrom_code.sv": ("", "make rtl (python3 -m bidrom.rtl_code, from rom/code.hex)"),
    "bidrom.v": ("", "make liberty (bidrom/liberty.py at tt, from rom/code.hex and the tt tables)"),
}


class ViewsError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Checksums
# -----------------------------------------------------------------------------
def file_checksum(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def read_layout(path):
    """(library, its one top cell) of a GDS file."""
    import gdstk

    path = Path(path)
    if not path.is_file():
        raise ViewsError(f"{path}: missing")
    try:
        library = gdstk.read_gds(str(path))
    except OSError as error:
        raise ViewsError(f"{path}: not a readable GDS ({error})") from None
    tops = library.top_level()
    if len(tops) != 1:
        raise ViewsError(f"{path}: {len(tops)} top cells")
    return library, tops[0]


def layout_checksum(path):
    """sha256 of the top cell's flattened polygons and labels, sorted.

    gdstk stamps every written file with the time, so two builds of one
    source differ byte for byte and the file itself cannot be checksummed.
    """
    _, top = read_layout(path)
    rows = [f"cell {top.name}"]
    for polygon in top.get_polygons(include_paths=True):
        points = " ".join(f"{round(x * 1000)},{round(y * 1000)}" for x, y in polygon.points)
        rows.append(f"polygon {polygon.layer}/{polygon.datatype} {points}")
    for label in top.get_labels():
        x, y = label.origin
        rows.append(f"label {label.layer}/{label.texttype} {round(x * 1000)},{round(y * 1000)} {label.text}")
    return hashlib.sha256("\n".join(sorted(rows)).encode()).hexdigest()


# -----------------------------------------------------------------------------
# Liberty headers
# -----------------------------------------------------------------------------
def read_header(path):
    """{key: text} of a Liberty file's generated header; checksums as (path, hex)."""
    path = Path(path)
    if not path.is_file():
        raise ViewsError(f"{path}: missing")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("library"):
            break
        match = HEADER_LINE.match(line)
        if match:
            found[match[1]] = match[2]
    for key in ("layout", "netlist", "run"):
        if key not in found:
            raise ViewsError(f"{path}: the header has no {key} line")
    for key in ("layout", "netlist"):
        match = CHECKSUM.match(found[key])
        if not match:
            raise ViewsError(f"{path}: the {key} line {found[key]!r} is not 'PATH sha256 HEX'")
        found[key] = (match[1], match[2])
    return found


def stale(libraries, layout_sum, netlist_sum):
    """What in the Liberty headers differs from the build, one line each."""
    problems = []
    for path in libraries:
        header = read_header(path)
        for key, fresh in (("layout", layout_sum), ("netlist", netlist_sum)):
            if header[key][1] != fresh:
                problems.append(f"{path}: {header[key][0]} was {header[key][1][:12]}..., the build is {fresh[:12]}...")
    return problems


def check(root=ROOT, corners=CORNERS):
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown or not corners:
        raise ViewsError(f"no Liberty corner to check among {list(corners)}; the corners are {', '.join(CORNERS)}")
    libraries = [root / f"views/bidrom_{corner}.lib" for corner in corners]
    problems = stale(libraries, layout_checksum(root / LAYOUT), file_checksum(root / NETLIST))
    if problems:
        raise ViewsError("the Liberty files are not of this build; rerun `make liberty`:\n  " + "\n  ".join(problems))
    return len(libraries)


# -----------------------------------------------------------------------------
# Cell names of the delivered GDS
# -----------------------------------------------------------------------------
PREFIX = "bidrom_"


def prefix_cells(source, target, prefix=PREFIX):
    """Copy a GDS with every cell below the top renamed PREFIX + name.

    The drawn sub-cells carry plain names (array, header, ...) that a chip's
    own cells could share, and a GDS merge would then swap one for the
    other. The copy must flatten to the same polygons and labels.
    """
    library, top = read_layout(source)
    names = {cell.name for cell in library.cells}
    renamed = {}
    for cell in library.cells:
        if cell is top or cell.name.startswith(prefix):
            continue
        new = prefix + cell.name
        if new in names:
            raise ViewsError(f"{source}: cell {cell.name} cannot become {new}, which exists")
        renamed[cell.name] = new
        cell.name = new
    library.write_gds(str(target))
    if layout_checksum(target) != layout_checksum(source):
        raise ViewsError(f"{target}: the renamed copy does not flatten to the source's polygons and labels")
    return renamed


# -----------------------------------------------------------------------------
# Manifest
# -----------------------------------------------------------------------------
def manifest(folder):
    folder = Path(folder)
    rows = [("file", "corner", "sha256", "made by")]
    for path in sorted(folder.iterdir()):
        if path.name == "manifest.txt":
            continue
        corner, made = MADE_BY.get(path.name, ("", ""))
        match = re.fullmatch(r"bidrom_(\w+)\.lib", path.name)
        if match:
            header = read_header(path)
            corner = match[1]
            made = f"make liberty: {header['run']} ({header.get('commit', 'commit not recorded')}; {header.get('cost', 'cost not recorded')})"
        if not made:
            raise ViewsError(f"{path}: no record of what makes it")
        rows.append((path.name, corner or "-", file_checksum(path)[:16], made))
    widths = [max(len(row[index]) for row in rows) for index in range(3)]
    lines = ["# " + "-" * 77, "# manifest.txt  Views of the bidrom macro", "# " + "-" * 77]
    lines += ["  ".join(field.ljust(width) for field, width in zip(row[:3], widths)) + "  " + row[3] for row in rows]
    (folder / "manifest.txt").write_text("\n".join(lines) + "\n")
    return rows[1:]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Checksum gate and manifest of the macro's views.")
    commands = parser.add_subparsers(dest="command", required=True)
    checking = commands.add_parser("check", help="fail when the Liberty files are not of the fresh build")
    checking.add_argument("corners", nargs="*", default=list(CORNERS))
    listing = commands.add_parser("manifest", help="write FOLDER/manifest.txt")
    listing.add_argument("folder", type=Path)
    naming = commands.add_parser("prefix", help=f"copy a GDS with its sub-cells renamed {PREFIX}*")
    naming.add_argument("source", type=Path)
    naming.add_argument("target", type=Path)
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "check":
            print(f"views: {check(corners=arguments.corners)} Liberty files match the layout and netlist of this build")
        elif arguments.command == "prefix":
            renamed = prefix_cells(arguments.source, arguments.target)
            print(f"views: {len(renamed)} sub-cells renamed in {arguments.target}: "
                  + ", ".join(f"{old} to {new}" for old, new in renamed.items()))
        else:
            print(f"views: {len(manifest(arguments.folder))} files listed in {arguments.folder / 'manifest.txt'}")
    except ViewsError as error:
        sys.exit(f"views: {error}")


if __name__ == "__main__":
    main()
