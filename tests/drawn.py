# -----------------------------------------------------------------------------
# drawn.py  Helpers of the tests of the drawn leaves
# -----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

METAL1, METAL2, METAL3 = (8, 0), (10, 0), (30, 0)
LABELS = {(8, 25): METAL1, (10, 25): METAL2, (30, 25): METAL3}
ALLOWED = {(1, 0), (5, 0), (6, 0), (7, 0), (8, 0), (10, 0), (14, 0), (19, 0), (29, 0), (30, 0), (31, 0),
           (8, 25), (10, 25), (30, 25)}


def load_script(block):
    spec = importlib.util.spec_from_file_location(f"draw_{block}", ROOT / "layout" / f"draw_{block}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def schematic_ports(block):
    """Port names of the block's subcircuit in spice/BLOCK.sp."""
    text = (ROOT / "spice" / f"{block}.sp").read_text()
    header = text[text.index(f".subckt {block} "):].split("\n")
    words = header[0].split()[2:]
    for line in header[1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    return words


def label_boxes(cell):
    """Each label with its layer and the box of the shape it sits on."""
    found = {}
    for text in cell.labels:
        layer = LABELS[(text.layer, text.texttype)]
        x, y = text.origin
        boxes = [polygon.bounding_box() for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1])]
        under = [b for b in boxes if b[0][0] - 1e-6 <= x <= b[1][0] + 1e-6 and b[0][1] - 1e-6 <= y <= b[1][1] + 1e-6]
        assert under, f"label {text.text} is on no {layer} shape"
        found[text.text] = (layer, under[0])
    return found
