# -----------------------------------------------------------------------------
# shapes.py  SG13G2 layers, rules and drawing helpers
# -----------------------------------------------------------------------------
import gdstk

# -----------------------------------------------------------------------------
# Layers
# -----------------------------------------------------------------------------
ACTIV        = (1, 0)
GATPOLY      = (5, 0)
CONT         = (6, 0)
NSD          = (7, 0)
METAL1       = (8, 0)
METAL2       = (10, 0)
PSD          = (14, 0)
VIA1         = (19, 0)
VIA2         = (29, 0)
METAL3       = (30, 0)
NWELL        = (31, 0)
VIA3         = (49, 0)
METAL4       = (50, 0)
METAL1_LABEL = (8, 25)
METAL2_LABEL = (10, 25)
METAL3_LABEL = (30, 25)
METAL4_LABEL = (50, 25)
METAL1_PIN   = (8, 2)
METAL2_PIN   = (10, 2)
METAL3_PIN   = (30, 2)
METAL4_PIN   = (50, 2)

# -----------------------------------------------------------------------------
# Rules, um
# -----------------------------------------------------------------------------
GRID            = 0.005
ACTIV_WIDTH     = 0.15   # Act.a
ACTIV_SPACE     = 0.21   # Act.b
GATE_LENGTH     = 0.13   # Gat.a
GATE_SPACE      = 0.18   # Gat.b
CONT_SIZE       = 0.16   # Cnt.a
CONT_SPACE      = 0.18   # Cnt.b
CONT_IN_ACTIV   = 0.07   # Cnt.c
CONT_IN_POLY    = 0.07   # Cnt.d
POLY_CONT_SPACE = 0.14   # Cnt.e
CONT_TO_GATE    = 0.11   # Cnt.f
POLY_END        = 0.18   # Gat.c
POLY_TO_ACTIV   = 0.07   # Gat.d
METAL1_WIDTH    = 0.16   # M1.a
METAL1_SPACE    = 0.18   # M1.b
METAL1_END      = 0.05   # M1.c1
METAL_WIDTH     = 0.20   # Mn.a
METAL2_SPACE    = 0.21   # Mn.b
METAL_AREA      = 0.145  # Mn.d is 0.144 um2
VIA_SIZE        = 0.19   # V1.a and Vn.a
VIA_SPACE       = 0.22   # V1.b and Vn.b
VIA1_SIZE       = VIA_SIZE
VIA1_SIDE       = 0.01   # V1.c
VIA1_END        = 0.05   # V1.c1
NWELL_PACTIV    = 0.31   # NW.c
NWELL_NACTIV    = 0.31   # NW.d
NWELL_TIE       = 0.24   # NW.e
NWELL_SPACE     = 0.62   # NW.b
PSD_GATE        = 0.30   # pSD.i and pSD.j
PSD_PACTIV      = 0.18   # pSD.c


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))


def contact_on_activ(cell, x, y, pad_width, pad_height):
    square(cell, CONT, x, y, CONT_SIZE)
    box(cell, METAL1, x - pad_width / 2, y - pad_height / 2, x + pad_width / 2, y + pad_height / 2)


def via(cell, x, y):
    """Via1 with its Metal1 pad, long in y for V1.c1."""
    square(cell, VIA1, x, y, VIA1_SIZE)
    box(cell, METAL1, x - VIA1_SIZE / 2 - VIA1_SIDE, y - VIA1_SIZE / 2 - VIA1_END,
        x + VIA1_SIZE / 2 + VIA1_SIDE, y + VIA1_SIZE / 2 + VIA1_END)


def via_stack(cell, x, y, lower, upper, long="x"):
    """Vias from Metal lower to Metal upper at one point. Each metal gets a
    pad 0.05 um past the via across and long enough along `long` for the
    0.144 um2 minimum area of Metal2 and above (Mn.d)."""
    vias = {1: VIA1, 2: VIA2, 3: VIA3}
    metals = {1: METAL1, 2: METAL2, 3: METAL3, 4: METAL4}
    across = VIA_SIZE / 2 + 0.05
    along = max(across, METAL_AREA / (4 * across))
    half_x, half_y = (along, across) if long == "x" else (across, along)
    for level in range(lower, upper):
        square(cell, vias[level], x, y, VIA_SIZE)
    for level in range(lower, upper + 1):
        box(cell, metals[level], x - half_x, y - half_y, x + half_x, y + half_y)


# -----------------------------------------------------------------------------
# Writing and pictures
# -----------------------------------------------------------------------------
COLOURS = {(31, 0): "#d8d8a0", PSD: "#f0c8c8", ACTIV: "#3c9a3c", GATPOLY: "#c83232", CONT: "#000000",
           METAL1: "#3264c8", VIA1: "#ffffff", METAL2: "#b464b4", METAL3: "#e0a030", METAL4: "#40b0b0"}
METALS = (METAL1, METAL2, METAL3, METAL4)


def picture(cell, path, title, width=8.0):
    """The cell's drawn layers, to scale, as a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    from matplotlib.patches import Polygon

    (x0, y0), (x1, y1) = cell.bounding_box()
    height = min(max(width * (y1 - y0) / (x1 - x0) + 0.8, 2.5), 9.0)
    figure, axes = pyplot.subplots(figsize=(width, height), dpi=90)
    for layer, colour in COLOURS.items():
        alpha = 0.45 if layer in METALS else 0.9
        for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
            axes.add_patch(Polygon(polygon.points, closed=True, facecolor=colour, edgecolor="none", alpha=alpha))
    axes.set_xlim(x0 - 0.5, x1 + 0.5)
    axes.set_ylim(y0 - 0.5, y1 + 0.5)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(title)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)


def write_leaf(draw, description, argv=None):
    """Command line of a leaf script: OUT.gds [--png FILE]."""
    import argparse
    from pathlib import Path

    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("output", type=Path)
    parser.add_argument("--png", type=Path)
    arguments = parser.parse_args(argv)
    cell = draw()
    library = gdstk.Library("bidrom", unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(arguments.output)
    if arguments.png:
        picture(cell, arguments.png, cell.name)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{cell.name} x {x0:.3f}..{x1:.3f}, y {y0:.3f}..{y1:.3f} um, {(x1 - x0) * (y1 - y0):.1f} um2")
