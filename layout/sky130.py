"""SKY130 drawing layers (sky130A.map) and the shape primitives of the layout scripts."""

import klayout.db as db

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
RPM = (86, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)

# Text and pin purposes of the routing layers
LABELS = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PINS = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}


def nm(value):
    """um to database units, on the 5 nm grid."""
    return int(round(value * 200)) * 5


def rectangle(cell, layer, x0, y0, x1, y1):
    """A box between two corners in um, in either order."""
    shape = db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1)))
    cell.shapes(cell.layout().layer(*layer)).insert(shape)


def cut_centres(x0, y0, x1, y1, size, space):
    """Centres of a centred grid of square cuts that fills a window."""
    pitch = size + space
    columns = max(1, int((x1 - x0 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y1 - y0 - size) / pitch + 1e-6) + 1)
    start_x = (x0 + x1) / 2 - (columns - 1) * pitch / 2
    start_y = (y0 + y1) / 2 - (rows - 1) * pitch / 2
    return [(start_x + i * pitch, start_y + j * pitch) for i in range(columns) for j in range(rows)]
