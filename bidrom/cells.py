# -----------------------------------------------------------------------------
# cells.py  Which view of each cell a run folder simulated
# -----------------------------------------------------------------------------
import re
import sys
from pathlib import Path

KIT_CELL = re.compile(r"sg13g2_\w+")


class CellsError(ValueError):
    pass


def views(text):
    """{cell: view} from the cells.spice of a run folder, where view is
    'schematic' or the line signoff writes for an extraction."""
    found = {}
    lines = text.splitlines()
    for index, line in enumerate(lines[:-1]):
        following = lines[index + 1]
        match = re.fullmatch(r"\* (\w+), (extracted by .+)", line)
        if match:
            found[match.group(1)] = match.group(2)
        elif re.fullmatch(r"\* \w+", line) and following.startswith(".subckt "):
            name = line[2:]
            if name not in found and not KIT_CELL.fullmatch(name):
                found[name] = "schematic"
    if not found:
        raise CellsError("no cell entries in cells.spice")
    return found


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m bidrom.cells RUN_FOLDER", file=sys.stderr)
        return 2
    path = Path(argv[0]) / "cells.spice"
    if not path.is_file():
        print(f"cells: {path} is missing", file=sys.stderr)
        return 2
    for cell, view in views(path.read_text()).items():
        print(f"{cell:<12} {view}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
