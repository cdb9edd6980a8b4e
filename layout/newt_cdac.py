"""NEWT capacitor array, one side: 65 MIM units in a common-centroid grid with a dummy ring."""

import math
import os
import sys

import klayout.db as db

# The PDK has no gradient model, so extraction sees the common-centroid arrangement only through
# its wiring. The placement still follows the usual rule so that the drawn array is the one we
# would tape out.

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/newt_cdac.gds"

from sky130 import (
    CAPM, MET2, VIA2, MET3, VIA3, MET4, TAP, PSDM, LICON, LI, MCON, MET1, VIA1, LABELS, PINS,
    nm, rectangle, cut_centres
)

# Unit geometry, um
UNIT = 3.0              # capm side, w = l = 3 as in the schematic
PLATE_MARGIN = 0.14     # met3 around capm (capm.3)
PITCH = 4.5             # 1.22 um between plates, over the 1.2 um of capm.2b
TOP_BAND = 1.4          # met4 over each row, clear of the plate edges
TRACK = 0.4
TRACK_PITCH = 0.7
STUB = 0.5
# Foreign met3 must stay 1.34 um from a capm edge (Magic's capm.11), so the stubs of the row below
# stop that far from the row above and the outer tracks keep the same margin.
CHANNEL_MARGIN = 1.25
COLLECTOR = 0.5
COLLECTOR_PITCH = 1.2
EXTENSION = 0.6       # dummy plate past its capm, for the shorting via

ROWS = 5
COLUMNS = 13
ROW_SPACING = 1.7       # mean row pitch over the column pitch, channels included
BITS = ["B9", "B8", "B7", "B6", "B5", "B4", "BSUB", "BCAL"]
UNITS = {"B9": 32, "B8": 16, "B7": 8, "B6": 4, "B5": 2, "B4": 1, "BSUB": 1, "BCAL": 1}

# Rows 0 and 1 share a routing channel between them, rows 2 and 3 another, and row 4 uses one
# below itself. The value is the direction of each row's stubs.
STUB_SIDE = {0: -1, 1: +1, 2: -1, 3: +1, 4: -1}
CHANNEL_OF_ROW = {0: 0, 1: 0, 2: 1, 3: 1, 4: 2}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("newt_cdac")


def box(layer, x0, y0, x1, y1):
    rectangle(top, layer, x0, y0, x1, y1)


def centred(layer, x, y, width, height):
    box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def via_array(layer, x0, y0, x1, y1, size, space):
    """Fill a window with a centred grid of square cuts."""
    for x, y in cut_centres(x0, y0, x1, y1, size, space):
        centred(layer, x, y, size, size)


def label(layer, text, x, y, width, height):
    centred(layer, x, y, width, height)
    centred(PINS[layer], x, y, width, height)
    index = layout.layer(*LABELS[layer])
    top.shapes(index).insert(db.Text(text, db.Trans(nm(x), nm(y))))


# Placement
def assign_units():
    """Point-symmetric assignment: bit 4 at the centre, SUB and CAL mirrored beside it, then pairs
    of mirrored cells handed out from the centre outwards to whichever bit has the largest share
    still to place, so every bit spreads over the whole array."""
    centre = (ROWS // 2, COLUMNS // 2)
    grid = {centre: "B4", (centre[0], centre[1] - 1): "BSUB", (centre[0], centre[1] + 1): "BCAL"}
    pairs = []
    for row in range(ROWS):
        for column in range(COLUMNS):
            mirror = (ROWS - 1 - row, COLUMNS - 1 - column)
            if (row, column) < mirror and (row, column) not in grid:
                distance = math.hypot((row - centre[0]) * ROW_SPACING, column - centre[1])
                pairs.append((distance, (row, column), mirror))
    pairs.sort()
    left = {bit: UNITS[bit] // 2 for bit in ["B9", "B8", "B7", "B6", "B5"]}
    for _, cell, mirror in pairs:
        bit = max(left, key=lambda name: (left[name] / (UNITS[name] // 2), -UNITS[name]))
        grid[cell] = grid[mirror] = bit
        left[bit] -= 1
    assert all(count == 0 for count in left.values())
    return grid


GRID = assign_units()
# Every bit centred, SUB and CAL as a pair
for group in (["B9"], ["B8"], ["B7"], ["B6"], ["B5"], ["B4"], ["BSUB", "BCAL"]):
    cells = [cell for cell, name in GRID.items() if name in group]
    assert len(cells) == sum(UNITS[bit] for bit in group), group
    assert sum(r for r, _ in cells) == len(cells) * (ROWS // 2), group
    assert sum(c for _, c in cells) == len(cells) * (COLUMNS // 2), group

CHANNEL_BITS = {}
for (row, _), bit in GRID.items():
    CHANNEL_BITS.setdefault(CHANNEL_OF_ROW[row], set()).add(bit)
SLOTS = max(len(bits) for bits in CHANNEL_BITS.values())
TRACK_SLOT = {ch: {bit: i for i, bit in enumerate(b for b in BITS if b in bits)}
              for ch, bits in CHANNEL_BITS.items()}

# Vertical stack, from the top dummy row (row -1) down to the bottom one (row ROWS)
PLATE = UNIT + 2 * PLATE_MARGIN
CHANNEL = 2 * CHANNEL_MARGIN + (SLOTS - 1) * TRACK_PITCH + TRACK
GAP = PITCH - PLATE
row_top = {}
channel_top = {}
y = 0.0
for row in range(-1, ROWS + 1):
    row_top[row] = y
    y -= PLATE
    if row in CHANNEL_OF_ROW and STUB_SIDE[row] < 0:
        channel_top[CHANNEL_OF_ROW[row]] = y
        y -= CHANNEL
    else:
        y -= GAP
BOTTOM = y + GAP


def capm_box(row, column):
    x0 = column * PITCH + PLATE_MARGIN
    y1 = row_top[row] - PLATE_MARGIN
    return x0, y1 - UNIT, x0 + UNIT, y1


def track_y(channel, bit):
    return channel_top[channel] - CHANNEL_MARGIN - TRACK / 2 - TRACK_SLOT[channel][bit] * TRACK_PITCH


# Units with their plates and top-plate cuts
for row in range(-1, ROWS + 1):
    for column in range(-1, COLUMNS + 1):
        x0, y0, x1, y1 = capm_box(row, column)
        box(CAPM, x0, y0, x1, y1)
        box(MET3, x0 - PLATE_MARGIN, y0 - PLATE_MARGIN, x1 + PLATE_MARGIN, y1 + PLATE_MARGIN)
        ym = (y0 + y1) / 2
        via_array(VIA3, x0 + 0.3, ym - TOP_BAND / 2 + 0.3, x1 - 0.3, ym + TOP_BAND / 2 - 0.3, 0.2, 0.2)

# Top plates: a met4 band over each row, joined by a link at the right end
# The link stays in the gap before the dummy column. A strap over the middle of the array would
# add top-plate coupling to bits 5 and 4 alone, which calibration never sees. TOP leaves through a
# break in the dummy frame at the first channel.
x_first = capm_box(0, 0)[0] - 0.6
x_last = capm_box(0, COLUMNS - 1)[2] + 0.6
link_x = capm_box(0, COLUMNS - 1)[2] + 0.65
for row in range(ROWS):
    x0, y0, x1, y1 = capm_box(row, 0)
    ym = (y0 + y1) / 2
    box(MET4, x_first, ym - TOP_BAND / 2, x_last, ym + TOP_BAND / 2)
first_band = (capm_box(0, 0)[1] + capm_box(0, 0)[3]) / 2
last_band = (capm_box(ROWS - 1, 0)[1] + capm_box(ROWS - 1, 0)[3]) / 2
box(MET4, link_x - 0.3, last_band - TOP_BAND / 2, link_x + 0.3, first_band + TOP_BAND / 2)
exit_y = channel_top[0] - CHANNEL / 2
exit_x = capm_box(0, COLUMNS)[2] + EXTENSION + 1.5
box(MET4, link_x - 0.3, exit_y - 0.5, exit_x, exit_y + 0.5)
label(MET4, "TOP", exit_x - 0.5, exit_y, 1.0, 1.0)

# Bottom plates: a stub from each unit into its channel, a via onto its bit's track
reach = {}
for (row, column), bit in GRID.items():
    x0, y0, x1, y1 = capm_box(row, column)
    channel = CHANNEL_OF_ROW[row]
    ty = track_y(channel, bit)
    if STUB_SIDE[row] < 0:
        sx = x0 - PLATE_MARGIN + 0.4 + STUB / 2
        box(MET3, sx - STUB / 2, y0 - PLATE_MARGIN, sx + STUB / 2, ty - 0.2)
    else:
        sx = x1 + PLATE_MARGIN - 0.4 - STUB / 2
        box(MET3, sx - STUB / 2, ty + 0.2, sx + STUB / 2, y1 + PLATE_MARGIN)
    centred(VIA2, sx, ty, 0.2, 0.2)
    key = (channel, bit)
    reach[key] = max(reach.get(key, -1e9), sx + 0.3)

# Collectors left of the dummy ring, one per bit, running down to the pins
dummy_left = capm_box(0, -1)[0] - EXTENSION
collector_x = {bit: dummy_left - 2.0 - COLLECTOR / 2 - i * COLLECTOR_PITCH
               for i, bit in enumerate(reversed(BITS))}
pin_y = BOTTOM - 3.0
for bit in BITS:
    tracks = [track_y(ch, bit) for ch in CHANNEL_BITS if bit in CHANNEL_BITS[ch]]
    cx = collector_x[bit]
    box(MET3, cx - COLLECTOR / 2, pin_y - 0.5, cx + COLLECTOR / 2, max(tracks) + 0.3)
    for channel in CHANNEL_BITS:
        if bit in CHANNEL_BITS[channel]:
            ty = track_y(channel, bit)
            box(MET2, cx - 0.3, ty - TRACK / 2, reach[(channel, bit)], ty + TRACK / 2)
            centred(VIA2, cx, ty, 0.2, 0.2)
    label(MET3, bit, cx, pin_y, COLLECTOR, 0.8)

# Dummy ring: top plate and plate tied together and to VSSA through a met4 frame. Each dummy's
# plate reaches outwards past its capm for the via that shorts it, so LVS drops the dummy.
for row in range(-1, ROWS + 1):
    for column in range(-1, COLUMNS + 1):
        if 0 <= row < ROWS and 0 <= column < COLUMNS:
            continue
        x0, y0, x1, y1 = capm_box(row, column)
        ym = (y0 + y1) / 2
        if row == -1:
            box(MET3, x0 - PLATE_MARGIN, y1, x1 + PLATE_MARGIN, y1 + EXTENSION)
            via_array(VIA3, x0 + 0.3, y1 + 0.2, x1 - 0.3, y1 + 0.4, 0.2, 0.2)
            box(MET4, x0 + 0.1, ym, x1 - 0.1, y1 + 0.5)
        elif row == ROWS:
            box(MET3, x0 - PLATE_MARGIN, y0 - EXTENSION, x1 + PLATE_MARGIN, y0)
            via_array(VIA3, x0 + 0.3, y0 - 0.4, x1 - 0.3, y0 - 0.2, 0.2, 0.2)
            box(MET4, x0 + 0.1, y0 - 0.5, x1 - 0.1, ym)
        elif column == -1:
            box(MET3, x0 - EXTENSION, y0 - PLATE_MARGIN, x0, y1 + PLATE_MARGIN)
            via_array(VIA3, x0 - 0.4, y0 + 0.3, x0 - 0.2, y1 - 0.3, 0.2, 0.2)
        else:
            box(MET3, x1, y0 - PLATE_MARGIN, x1 + EXTENSION, y1 + PLATE_MARGIN)
            via_array(VIA3, x1 + 0.2, y0 + 0.3, x1 + 0.4, y1 - 0.3, 0.2, 0.2)

top_band = (capm_box(-1, 0)[1] + capm_box(-1, 0)[3]) / 2
bottom_band = (capm_box(ROWS, 0)[1] + capm_box(ROWS, 0)[3]) / 2
for row_band in (top_band, bottom_band):
    box(MET4, capm_box(0, -1)[0], row_band - TOP_BAND / 2, capm_box(0, COLUMNS)[2], row_band + TOP_BAND / 2)
x0, _, x1, _ = capm_box(0, -1)
box(MET4, x0 - 0.5, bottom_band, x1 - 0.2, top_band)
x0, _, x1, _ = capm_box(0, COLUMNS)
box(MET4, x0 + 0.2, bottom_band, x1 + 0.5, exit_y - 0.9)
box(MET4, x0 + 0.2, exit_y + 0.9, x1 + 0.5, top_band)

# Substrate tie under the VSSA pin, so the extracted substrate is VSSA
tx0, ty1 = capm_box(-1, -1)[0] - 0.14, row_top[-1] + 4.0
tx1 = capm_box(-1, -1)[2] + 0.14
box(TAP, tx0, ty1 - 0.6, tx1, ty1)
box(PSDM, tx0 - 0.125, ty1 - 0.725, tx1 + 0.125, ty1 + 0.125)
box(LI, tx0, ty1 - 0.6, tx1, ty1)
via_array(LICON, tx0 + 0.15, ty1 - 0.45, tx1 - 0.15, ty1 - 0.15, 0.17, 0.17)
via_array(MCON, tx0 + 0.15, ty1 - 0.45, tx1 - 0.15, ty1 - 0.15, 0.17, 0.19)
box(MET1, tx0, ty1 - 0.6, tx1, ty1)
via_array(VIA1, tx0 + 0.2, ty1 - 0.45, tx1 - 0.2, ty1 - 0.15, 0.15, 0.17)
box(MET2, tx0, ty1 - 0.6, tx1, ty1)
via_array(VIA2, tx0 + 0.2, ty1 - 0.5, tx1 - 0.2, ty1 - 0.1, 0.2, 0.2)
box(MET3, tx0, ty1 - 0.6, tx1, ty1)
via_array(VIA3, tx0 + 0.2, ty1 - 0.5, tx1 - 0.2, ty1 - 0.1, 0.2, 0.2)
xm = (tx0 + tx1) / 2
box(MET4, xm - TOP_BAND / 2, ty1, xm + TOP_BAND / 2, (capm_box(-1, -1)[1] + capm_box(-1, -1)[3]) / 2)
box(MET4, tx0, ty1 - 0.6, tx1, ty1)
label(MET4, "VSSA", xm, ty1 - 0.3, TOP_BAND, 0.6)

# The array does not use VDDA. Its port sits on a met1 pad beside the tie, so the ports still
# match the schematic and the level above.
label(MET1, "VDDA", tx1 + 2.0, ty1 - 0.3, 1.0, 0.6)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
