"""NEWT input sampler: two bootstrapped switches mirrored about the array axis, shared controls between them."""

import os
import sys

import klayout.db as db

# pfets sit above and nfets below a channel of met2 tracks, one a net. Every source, drain and
# gate rises on its own met1 stub into the channel and drops a via onto its net's track. The P half
# is drawn at negative x and the N half is its mirror image with the net names swapped.

OUTPUT_DIR = sys.argv[1] if len(sys.argv) > 1 else "build/gds"

from sky130 import (
    NWELL, DIFF, TAP, POLY, LICON, NPC, LI, MCON, MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4, CAPM,
    NSDM, PSDM, LVTN, LABELS, PINS, nm, rectangle, cut_centres
)

# Device geometry, um
CONTACT_COLUMN = 0.36   # source or drain strip between gates, one licon wide
STRIP_GAP = 0.10        # diffusion edge to the poly strip that joins the gates
STRIP = 0.20
PAD_OFFSET = 0.40       # diffusion edge to the centre of the gate contact
STUB = 0.26
DEVICE_GAP = 0.55
VT_GAP = 1.5            # lvt to standard device, clear of lvtn.3b
WELL_GAP = 1.4          # nwells on different nets, over the 1.27 of nwell.2a

# Rows and channel
NFET_TOP = 4.2
TRACK_PITCH = 0.5
TRACK_WIDTH = 0.3
# TOP runs below both input tracks, so that every stub of the switch and its dummy runs beside
# input stubs over its whole length on either side. With an input track below TOP, the half whose
# own input had the lower track saw 0.1 fF less feedthrough than its mirror.
TRACKS = ["VDDA", "CBP", "VREF", "RSTB", "SAMP", "X", "G", "VINP", "VINN", "TOP", "CBN", "GM",
          "SAMPB", "PRE", "VSSA"]
CENTRE_TRACKS = {"SAMPD1": "CBP", "RST_TOP": "X"}
TRACK_BOTTOM = NFET_TOP + 0.95
TRACK_TOP = TRACK_BOTTOM + (len(TRACKS) - 1) * TRACK_PITCH
PFET_BOTTOM = TRACK_TOP + 0.95
PFET_WIDTH_MAX = 3.0
NFET_WIDTH_MAX = 3.0
TAP_HEIGHT = 0.41
NTAP_BOTTOM = PFET_BOTTOM + PFET_WIDTH_MAX + 0.6
PTAP_TOP = NFET_TOP - NFET_WIDTH_MAX - 0.6

# Boost capacitor
CAP_SIDE = 12.0
PLATE_MARGIN = 0.14
CAP_CLEARANCE = 1.34    # foreign met3 to a capm edge (Magic's capm.11)

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("newt_sampler")

metal1 = []             # (box, net) of every met1 shape, checked for shorts at the end
segments = {}           # (track, net) -> [x0, x1]
vias = {}               # (track, net) -> x of each via1


def box(layer, x0, y0, x1, y1):
    rectangle(top, layer, x0, y0, x1, y1)


def centred(layer, x, y, width, height):
    box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def label(layer, text, x, y, width, height):
    centred(layer, x, y, width, height)
    centred(PINS[layer], x, y, width, height)
    index = layout.layer(*LABELS[layer])
    top.shapes(index).insert(db.Text(text, db.Trans(nm(x), nm(y))))


def via_array(layer, x0, y0, x1, y1, size, space):
    for x, y in cut_centres(x0, y0, x1, y1, size, space):
        centred(layer, x, y, size, size)


def track_y(key):
    return TRACK_TOP - TRACKS.index(CENTRE_TRACKS.get(key, key)) * TRACK_PITCH


def extend(key, net, x):
    span = segments.setdefault((key, net), [x, x])
    span[0] = min(span[0], x)
    span[1] = max(span[1], x)


class Placement:
    """A run of devices along x = origin + sign * u, with its own names for the half nets."""

    def __init__(self, origin, sign, names):
        self.origin = origin
        self.sign = sign
        self.names = names

    def x(self, u):
        return self.origin + self.sign * u

    def box(self, layer, u0, y0, u1, y1):
        box(layer, self.x(u0), y0, self.x(u1), y1)

    def net(self, key):
        return self.names.get(key, key)

    def track(self, key):
        """VINP and VINN run the full width, so a half's VIN strips land on the named track."""
        net = self.net(key)
        return net if net in TRACKS else key


def stub(x, y_device, net, track_key):
    """Met1 from a contact at y_device to the net's track, with the via onto it."""
    ty = track_y(track_key)
    y0, y1 = sorted((y_device, ty + (0.16 if ty > y_device else -0.16)))
    # Input stubs all reach the upper input track, so the stubs beside the top-plate drains
    # are the same length in both halves whichever input they carry.
    if track_key in ("VINP", "VINN"):
        y1 = max(track_y("VINP"), track_y("VINN")) + 0.16
    box(MET1, x - STUB / 2, y0, x + STUB / 2, y1)
    metal1.append(((x - STUB / 2, y0, x + STUB / 2, y1), net))
    extend(track_key, net, x)

    # A stub from the other row that lands beside this one on the same track shares its via
    for other in vias.setdefault((track_key, net), []):
        if abs(other - x) < 0.6:
            box(MET1, min(x, other) - STUB / 2, ty - 0.16, max(x, other) + STUB / 2, ty + 0.16)
            return
    vias[(track_key, net)].append(x)
    centred(VIA1, x, ty, 0.15, 0.15)


def mos(place, u0, nfet, width, length, nets, gate, lvt=False):
    """One transistor of len(nets) - 1 fingers, gates joined by a poly strip on the channel side.
    nets are the track keys of the source and drain strips from u0 outwards. Returns the far edge."""
    fingers = len(nets) - 1
    pitch = CONTACT_COLUMN + length
    diff_end = u0 + (fingers + 1) * CONTACT_COLUMN + fingers * length
    if nfet:
        top_edge, bottom_edge, toward = NFET_TOP, NFET_TOP - width, 1
    else:
        top_edge, bottom_edge, toward = PFET_BOTTOM + width, PFET_BOTTOM, -1
    inner_edge = top_edge if nfet else bottom_edge
    place.box(DIFF, u0, bottom_edge, diff_end, top_edge)

    # Gates and the joining strip
    strip_y = inner_edge + toward * (STRIP_GAP + STRIP / 2)
    pad_u = diff_end + PAD_OFFSET
    for i in range(fingers):
        g0 = u0 + CONTACT_COLUMN + i * pitch
        far = bottom_edge - 0.13 if nfet else top_edge + 0.13
        place.box(POLY, g0, far, g0 + length, strip_y)
    place.box(POLY, u0 + CONTACT_COLUMN, strip_y - STRIP / 2, pad_u, strip_y + STRIP / 2)
    place.box(POLY, pad_u - 0.165, strip_y - 0.165, pad_u + 0.165, strip_y + 0.165)
    place.box(LICON, pad_u - 0.085, strip_y - 0.085, pad_u + 0.085, strip_y + 0.085)
    place.box(NPC, pad_u - 0.185, strip_y - 0.185, pad_u + 0.185, strip_y + 0.185)
    place.box(LI, pad_u - 0.085, strip_y - 0.18, pad_u + 0.085, strip_y + 0.18)
    place.box(MCON, pad_u - 0.085, strip_y - 0.085, pad_u + 0.085, strip_y + 0.085)
    stub(place.x(pad_u), strip_y - toward * 0.145, place.net(gate), place.track(gate))

    # Source and drain strips
    count = max(1, int((width - 0.12 - 0.17) / 0.34 + 1e-6) + 1)
    first = (bottom_edge + top_edge) / 2 - (count - 1) * 0.17
    li_low = min(first - 0.085 - 0.08, (bottom_edge + top_edge) / 2 - 0.2)
    li_high = max(first + (count - 1) * 0.34 + 0.085 + 0.08, (bottom_edge + top_edge) / 2 + 0.2)
    contacts = max(1, int((li_high - li_low - 0.17) / 0.36 + 1e-6) + 1)
    for i, key in enumerate(nets):
        uc = u0 + CONTACT_COLUMN / 2 + i * pitch
        for j in range(count):
            yc = first + j * 0.34
            place.box(LICON, uc - 0.085, yc - 0.085, uc + 0.085, yc + 0.085)
        place.box(LI, uc - 0.085, li_low, uc + 0.085, li_high)
        middle = (li_low + li_high) / 2
        for j in range(contacts):
            yc = middle + (j - (contacts - 1) / 2) * 0.36
            place.box(MCON, uc - 0.085, yc - 0.085, uc + 0.085, yc + 0.085)
        far_contact = middle - toward * ((contacts - 1) / 2 * 0.36 + 0.145)
        stub(place.x(uc), far_contact, place.net(key), place.track(key))

    # Neighbouring lvt devices share one merged lvtn shape
    if lvt:
        low = NFET_TOP - NFET_WIDTH_MAX - 0.31 if nfet else PFET_BOTTOM - 0.5
        high = NFET_TOP + 0.5 if nfet else PFET_BOTTOM + PFET_WIDTH_MAX + 0.31
        place.box(LVTN, u0 - 0.18, low, pad_u + 0.165 + 0.6, high)
    return pad_u + 0.165


def tie(place, u, nfet, net_key):
    """Met1 from a supply or well rail across the row into the channel."""
    rail_y = PTAP_TOP - TAP_HEIGHT / 2 if nfet else NTAP_BOTTOM + TAP_HEIGHT / 2
    stub(place.x(u), rail_y, place.net(net_key), place.track(net_key))
    return u + 0.4


def row(place, u, nfet, items):
    """Places a row's devices and ties in order. Returns the span in u."""
    start = u
    previous_lvt = None
    for item in items:
        if item[0] == "tie":
            u = tie(place, u + 0.3, nfet, item[1]) + 0.3
            continue
        width, length, nets, gate, lvt = item
        if previous_lvt is not None and previous_lvt != lvt:
            u += VT_GAP - DEVICE_GAP
        u = mos(place, u, nfet, width, length, nets, gate, lvt) + DEVICE_GAP
        previous_lvt = lvt
    return start, u - DEVICE_GAP


def rails(x0, x1, nfet, net):
    """Tap strip, its contacts and a met1 rail along a row."""
    if nfet:
        y0 = PTAP_TOP - TAP_HEIGHT
        implant = PSDM
    else:
        y0 = NTAP_BOTTOM
        implant = NSDM
    y1 = y0 + TAP_HEIGHT
    box(TAP, x0, y0, x1, y1)
    box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    via_array(LICON, x0 + 0.1, y0 + 0.12, x1 - 0.1, y1 - 0.12, 0.17, 0.2)
    box(LI, x0, y0, x1, y1)
    via_array(MCON, x0 + 0.1, y0 + 0.12, x1 - 0.1, y1 - 0.12, 0.17, 0.25)
    box(MET1, x0, y0 - 0.05, x1, y1 + 0.05)
    metal1.append(((x0, y0 - 0.05, x1, y1 + 0.05), net))


# Half rows, from the axis outwards
# The switch and its cross-coupled dummy sit first, under the reset pfet, so that the three
# top-plate drains meet on a short TOP segment beside the axis.
NFET_ROW = [
    (3.0, 0.15, ["VIN_OTHER", "TOP", "VIN_OTHER"], "VSSA", True),  # XDM
    (3.0, 0.15, ["VIN", "TOP", "VIN"], "G", True),                  # XSW
    (1.0, 0.15, ["CBN", "VIN", "CBN"], "G", True),                  # XIN
    (0.5, 0.15, ["X", "CBN"], "G", True),                           # XXF
    (1.0, 0.15, ["CBN", "X"], "SAMP", True),                        # XXS
    (2.0, 0.15, ["G", "GM"], "VDDA", False),                        # XOFF1
    (2.0, 0.15, ["GM", "VSSA"], "SAMPB", False),                    # XOFF2
    (1.0, 0.15, ["CBN", "VSSA"], "PRE", False),                     # XPRE
    ("tie", "VSSA"),
]
PFET_VDDA_ROW = [
    (2.5, 0.35, ["VREF", "TOP", "VREF"], "RSTB", True),             # XRS
    (1.0, 0.15, ["VDDA", "X"], "SAMP", False),                      # XXH
    ("tie", "VDDA"),
]
PFET_BOOST_ROW = [
    (3.0, 0.35, ["CBP", "G"], "X", False),                          # XON
    (1.0, 0.15, ["VDDA", "CBP"], "G", False),                       # XCHG
    ("tie", "CBP"),
]
CENTRE_NFETS = [
    (1.0, 0.15, ["SAMPB", "VSSA"], "SAMP", False),                  # XSBN
    (0.42, 0.5, ["VSSA", "SAMPD1"], "SAMPB", False),                # XD1N
    (0.42, 0.5, ["PRE", "VSSA"], "SAMPD1", False),                  # XD2N
    ("tie", "VSSA"),
    (0.5, 0.15, ["RSTB", "VSSA"], "RST_TOP", False),                # XRBN
]
CENTRE_PFETS = [
    (2.0, 0.15, ["SAMPB", "VDDA"], "SAMP", False),                  # XSBP
    (0.42, 0.5, ["VDDA", "SAMPD1"], "SAMPB", False),                # XD1P
    (0.42, 0.5, ["PRE", "VDDA"], "SAMPD1", False),                  # XD2P
    ("tie", "VDDA"),
    (1.0, 0.15, ["RSTB", "VDDA"], "RST_TOP", False),                # XRBP
]


def row_length(items):
    length = 0.0
    previous_lvt = None
    for item in items:
        if item[0] == "tie":
            length += 1.0
            continue
        width, gate_length, nets, gate, lvt = item
        fingers = len(nets) - 1
        if previous_lvt is not None and previous_lvt != lvt:
            length += VT_GAP - DEVICE_GAP
        length += (fingers + 1) * CONTACT_COLUMN + fingers * gate_length + PAD_OFFSET + 0.165 + DEVICE_GAP
        previous_lvt = lvt
    return length - DEVICE_GAP


# Centre controls, drawn once about the axis
centre_width = max(row_length(CENTRE_NFETS), row_length(CENTRE_PFETS))
centre = Placement(-centre_width / 2, 1, {})
row(centre, 0.0, True, CENTRE_NFETS)
row(centre, 0.0, False, CENTRE_PFETS)
# Keep the top-plate runs well clear of the centre, whose controls are not mirrored
half_start = centre_width / 2 + 2.0

# The reset pfet's drain sits straight above the dummy's, so their top-plate stubs meet in one via
RESET_SHIFT = (CONTACT_COLUMN + 0.35) - (CONTACT_COLUMN + 0.15)

SIDES = {
    "P": {"CBP": "CBPP", "CBN": "CBNP", "G": "GP", "X": "XP", "GM": "GMP", "TOP": "TOPP",
          "VIN": "VINP", "VIN_OTHER": "VINN"},
    "N": {"CBP": "CBPN", "CBN": "CBNN", "G": "GN", "X": "XN", "GM": "GMN", "TOP": "TOPN",
          "VIN": "VINN", "VIN_OTHER": "VINP"},
}

row_ends = {}
for side, sign in (("P", -1), ("N", 1)):
    place = Placement(0.0, sign, SIDES[side])
    _, n_end = row(place, half_start, True, NFET_ROW)
    _, vdda_end = row(place, half_start - RESET_SHIFT, False, PFET_VDDA_ROW)
    boost_start, boost_end = row(place, vdda_end + 0.72 + WELL_GAP, False, PFET_BOOST_ROW)
    rows_end = max(n_end, boost_end)
    row_ends[side] = (n_end, vdda_end)

    # Boost well on the top plate, with its own tap
    place.box(NWELL, boost_start - 0.36, PFET_BOTTOM - 0.5, boost_end + 0.2, NTAP_BOTTOM + TAP_HEIGHT + 0.18)
    place.box(PSDM, boost_start - 0.125, PFET_BOTTOM - 0.125, boost_end - 0.2, PFET_BOTTOM + PFET_WIDTH_MAX + 0.125)
    x0, x1 = sorted((place.x(boost_start - 0.18), place.x(boost_end)))
    rails(x0, x1, False, place.net("CBP"))

    # Capacitor past the rows, centred on the channel
    cap_u = rows_end + 2.2
    yc = (TRACK_TOP + TRACK_BOTTOM) / 2
    place.box(CAPM, cap_u, yc - CAP_SIDE / 2, cap_u + CAP_SIDE, yc + CAP_SIDE / 2)
    place.box(MET3, cap_u - PLATE_MARGIN, yc - CAP_SIDE / 2 - PLATE_MARGIN,
              cap_u + CAP_SIDE + PLATE_MARGIN, yc + CAP_SIDE / 2 + PLATE_MARGIN)
    place.box(MET4, cap_u + 0.1, yc - CAP_SIDE / 2 + 0.1, cap_u + CAP_SIDE - 0.1, yc + CAP_SIDE / 2 - 0.1)
    x0, x1 = sorted((place.x(cap_u + 0.3), place.x(cap_u + CAP_SIDE - 0.3)))
    via_array(VIA3, x0, yc - CAP_SIDE / 2 + 0.3, x1, yc + CAP_SIDE / 2 - 0.3, 0.2, 0.6)

    # Bottom plate: a met3 tab back to its track
    ty = track_y("CBN")
    place.box(MET3, cap_u - 1.0, ty - 0.3, cap_u, ty + 0.3)
    centred(VIA2, place.x(cap_u - 0.7), ty, 0.2, 0.2)
    extend("CBN", place.net("CBN"), place.x(cap_u - 0.7))

    # Top plate: met4 tab to a met3 island clear of the capm, down to its track
    ty = track_y("CBP")
    island_u = cap_u - PLATE_MARGIN - CAP_CLEARANCE - 0.5
    place.box(MET4, island_u - 0.3, ty - 0.3, cap_u + 0.5, ty + 0.3)
    place.box(MET3, island_u - 0.3, ty - 0.3, island_u + 0.3, ty + 0.3)
    centred(VIA3, place.x(island_u), ty, 0.2, 0.2)
    centred(VIA2, place.x(island_u), ty, 0.2, 0.2)
    extend("CBP", place.net("CBP"), place.x(island_u))

# Grounded met1 between the centre and each half, across the channel and the pfet row. Without
# it the unmirrored control stubs of the centre coupled about 0.03 fF more of RST_TOP and SAMPB
# into one top plate than into the other.
for sign in (-1, 1):
    x = sign * (half_start - 1.0)
    y0, y1 = PTAP_TOP - TAP_HEIGHT / 2, NTAP_BOTTOM - 0.3
    box(MET1, x - STUB / 2, y0, x + STUB / 2, y1)
    metal1.append(((x - STUB / 2, y0, x + STUB / 2, y1), "VSSA"))

# Wells, implants and taps along the whole rows
n_end_p, vdda_end_p = row_ends["P"]
n_end_n, vdda_end_n = row_ends["N"]
well_left, well_right = -vdda_end_p - 0.36, vdda_end_n + 0.36
box(NWELL, well_left, PFET_BOTTOM - 0.5, well_right, NTAP_BOTTOM + TAP_HEIGHT + 0.18)
box(PSDM, well_left + 0.18, PFET_BOTTOM - 0.125, well_right - 0.18, PFET_BOTTOM + PFET_WIDTH_MAX + 0.125)
rails(well_left + 0.18, well_right - 0.18, False, "VDDA")
box(NSDM, -n_end_p - 0.2, NFET_TOP - NFET_WIDTH_MAX - 0.125, n_end_n + 0.2, NFET_TOP + 0.125)
rails(-n_end_p - 0.2, n_end_n + 0.2, True, "VSSA")

# Tracks
for (key, net), (x0, x1) in segments.items():
    ty = track_y(key)
    box(MET2, x0 - 0.2, ty - TRACK_WIDTH / 2, x1 + 0.2, ty + TRACK_WIDTH / 2)

# Ports
for net, key in (("VINP", "VINP"), ("VINN", "VINN"), ("SAMP", "SAMP"), ("VREF", "VREF"),
                 ("TOPP", "TOP"), ("TOPN", "TOP"), ("RST_TOP", "RST_TOP")):
    x0, x1 = segments[(key, net)]
    ty = track_y(key)
    label(MET2, net, (x0 + x1) / 2, ty, 0.3, TRACK_WIDTH)
label(MET1, "VDDA", 0.0, NTAP_BOTTOM + TAP_HEIGHT / 2, 0.5, TAP_HEIGHT)
label(MET1, "VSSA", 0.0, PTAP_TOP - TAP_HEIGHT / 2, 0.5, TAP_HEIGHT)

# No two nets may touch on met1 or on one track
clashes = []
for i, (a, net_a) in enumerate(metal1):
    for b, net_b in metal1[i + 1:]:
        if net_a != net_b and not (a[2] + 0.14 <= b[0] or b[2] + 0.14 <= a[0] or a[3] + 0.14 <= b[1]
                                   or b[3] + 0.14 <= a[1]):
            clashes.append(f"{net_a} {a} against {net_b} {b}")
assert not clashes, "\n".join(clashes)
by_track = {}
for (key, net), (x0, x1) in segments.items():
    by_track.setdefault(CENTRE_TRACKS.get(key, key), []).append((x0 - 0.2, x1 + 0.2, net))
for track, spans in by_track.items():
    spans.sort()
    for (a0, a1, net_a), (b0, b1, net_b) in zip(spans, spans[1:]):
        assert a1 + 0.3 <= b0, (track, net_a, net_b)

os.makedirs(OUTPUT_DIR, exist_ok=True)
layout.write(os.path.join(OUTPUT_DIR, "newt_sampler.gds"))
