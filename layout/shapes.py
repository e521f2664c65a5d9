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


def via_stack(cell, x, y, lower, upper):
    """Vias from Metal lower to Metal upper at one point, each with 0.05 um
    pads on the metals between."""
    vias = {1: VIA1, 2: VIA2, 3: VIA3}
    metals = {1: METAL1, 2: METAL2, 3: METAL3, 4: METAL4}
    pad = VIA_SIZE / 2 + 0.05
    for level in range(lower, upper):
        square(cell, vias[level], x, y, VIA_SIZE)
    for level in range(lower, upper + 1):
        box(cell, metals[level], x - pad, y - pad, x + pad, y + pad)
