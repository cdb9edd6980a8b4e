"""NEWT comparator: preamp, StrongARM latch and bias, one GDS a cell."""

import os
import sys

import klayout.db as db

FOLDER = sys.argv[1] if len(sys.argv) > 1 else "build/gds"

from sky130 import (
    NWELL, DIFF, TAP, POLY, POLY_RES, LICON, LI, MCON, MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4,
    RPM, CAPM, NSDM, PSDM, NPC, LVTN, LABELS, PINS, nm, rectangle, cut_centres
)

# Routing levels, from li up, with the cut below each and its pad on either side
LEVELS = [LI, MET1, MET2, MET3, MET4]
CUTS = {MET1: (MCON, 0.17, 0.29, 0.29), MET2: (VIA1, 0.15, 0.32, 0.32),
        MET3: (VIA2, 0.2, 0.37, 0.5), MET4: (VIA3, 0.2, 0.5, 0.5)}

TRACK = 0.3             # met2 bus width
SD = 0.29               # source/drain strip between gates
HEAD = 0.33             # poly head around a gate contact


class Row:
    def __init__(self, strips, gates, y0, y1, reach):
        self.strips, self.gates, self.y0, self.y1, self.reach = strips, gates, y0, y1, reach

    def head(self, index, side):
        return self.gates[index], (self.y1 + self.reach if side == "n" else self.y0 - self.reach)


class Cell:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.name = name

    def box(self, layer, x0, y0, x1, y1):
        rectangle(self.top, layer, x0, y0, x1, y1)

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """Centred grid of square cuts inside a window."""
        for x, y in cut_centres(x0, y0, x1, y1, size, space):
            self.centred(layer, x, y, size, size)

    def stack(self, x, y, low, high):
        """Cuts and landing pads from one routing level up to another at a point."""
        for level in LEVELS[LEVELS.index(low) + 1:LEVELS.index(high) + 1]:
            cut, size, below, above = CUTS[level]
            under = LEVELS[LEVELS.index(level) - 1]
            self.centred(under, x, y, below, below if under != LI else 0.33)
            self.centred(cut, x, y, size, size)
            self.centred(level, x, y, above, above)

    def wire(self, layer, x0, y0, x1, y1, width):
        """Straight run of one width between two points on one line."""
        if abs(y1 - y0) < 1e-9:
            self.box(layer, min(x0, x1) - width / 2, y0 - width / 2, max(x0, x1) + width / 2, y0 + width / 2)
        else:
            self.box(layer, x0 - width / 2, min(y0, y1) - width / 2, x0 + width / 2, max(y0, y1) + width / 2)

    def label(self, layer, text, x, y, width=0.5, height=0.5):
        self.centred(layer, x, y, width, height)
        self.centred(PINS[layer], x, y, width, height)
        index = self.layout.layer(*LABELS[layer])
        self.top.shapes(index).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    def write(self, folder):
        os.makedirs(folder, exist_ok=True)
        self.layout.write(os.path.join(folder, self.name + ".gds"))

    # Devices

    def mos(self, x, y, width, length, heads, kind="n", lvt=False, strip=None):
        """One diffusion with a gate per letter of heads ('n' or 's': side of its contact, '-':
        none). Returns the strip and gate centres and the diffusion's vertical extent."""
        sd = strip or (SD if length >= HEAD else HEAD + 0.21 - length)
        count = len(heads)
        total = (count + 1) * sd + count * length
        y1 = y + width
        self.box(DIFF, x, y, x + total, y1)
        implant = NSDM if kind == "n" else PSDM
        self.box(implant, x - 0.125, y - 0.125, x + total + 0.125, y1 + 0.125)
        if lvt:
            self.box(LVTN, x + sd - 0.18, y - 0.18, x + total - sd + 0.18, y1 + 0.18)
        strips = [x + sd / 2 + i * (sd + length) for i in range(count + 1)]
        gates = [x + sd + length / 2 + i * (sd + length) for i in range(count)]
        for xs in strips:
            self.box(LI, xs - 0.085, y, xs + 0.085, y1)
            self.cuts(LICON, xs - 0.085, y + 0.1, xs + 0.085, y1 - 0.1, 0.17, 0.17)
            self.cuts(MCON, xs - 0.085, y + 0.1, xs + 0.085, y1 - 0.1, 0.17, 0.19)
            self.box(MET1, xs - 0.115, y, xs + 0.115, y1)
        # A poly contact keeps 0.19 um from n diffusion and 0.235 um from p diffusion
        reach = 0.275 if kind == "n" else 0.32
        extra = reach - 0.275
        for xg, side in zip(gates, heads):
            self.box(POLY, xg - length / 2, y - 0.13, xg + length / 2, y1 + 0.13)
            if side == "-":
                continue
            half = max(length, HEAD) / 2
            if side == "n":
                self.box(POLY, xg - half, y1 + 0.11 + extra, xg + half, y1 + 0.44 + extra)
                self.box(POLY, xg - length / 2, y1, xg + length / 2, y1 + 0.44 + extra)
                yc = y1 + reach
            else:
                self.box(POLY, xg - half, y - 0.44 - extra, xg + half, y - 0.11 - extra)
                self.box(POLY, xg - length / 2, y - 0.44 - extra, xg + length / 2, y)
                yc = y - reach
            self.centred(LICON, xg, yc, 0.17, 0.17)
            self.centred(LI, xg, yc, 0.33, 0.17)
            self.centred(NPC, xg, yc, 0.37, 0.37)
        for side, yc in (("n", y1 + reach), ("s", y - reach)):
            placed = [xg for xg, head in zip(gates, heads) if head == side]
            if placed:
                self.box(NPC, min(placed) - 0.185, yc - 0.185, max(placed) + 0.185, yc + 0.185)
        return Row(strips, gates, y, y1, reach)

    def resistor(self, x, y, length, across=False):
        """res_high_po 1 um wide, upwards from (x, y), or rightwards from it if across. Returns the
        centres of its first and second contacts."""
        def place(layer, u0, v0, u1, v1):
            if across:
                self.box(layer, x + v0, y + u0, x + v1, y + u1)
            else:
                self.box(layer, x + u0, y + v0, x + u1, y + v1)

        width = 1.0
        end = 2 * 2.08 + length
        place(POLY, 0, 0, width, end)
        place(POLY_RES, 0, 2.08, width, end - 2.08)
        place(NPC, -0.095, -0.095, width + 0.095, end + 0.095)
        for v0, v1, c0, c1 in ((0, 2.16, 0.08, 2.08), (end - 2.16, end, end - 2.08, end - 0.08)):
            for uc in (0.28, 0.72):
                place(LICON, uc - 0.095, c0, uc + 0.095, c1)
            place(LI, 0, v0, width, v1)
            place(MET1, 0.05, v0 + 0.03, width - 0.05, v1 - 0.03)
            for uc in (0.245, 0.755):
                for k in range(5):
                    vc = v0 + 0.26 + k * 0.36
                    place(MCON, uc - 0.085, vc - 0.085, uc + 0.085, vc + 0.085)
        first, second = (width / 2, 1.08), (width / 2, end - 1.08)
        if across:
            return (x + first[1], y + first[0]), (x + second[1], y + second[0])
        return (x + first[0], y + first[1]), (x + second[0], y + second[1])

    def resistor_implants(self, x0, y0, x1, y1):
        """Marker and implant over a group of resistor bodies, given their poly extent."""
        self.box(RPM, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
        self.box(PSDM, x0 - 0.11, y0 - 0.11, x1 + 0.11, y1 + 0.11)

    def ring(self, x0, y0, x1, y1, kind="p", width=0.41):
        """Tap ring with li and met1 over it; the box is its outer edge."""
        implant = PSDM if kind == "p" else NSDM
        sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
                 (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)]
        for bx0, by0, bx1, by1 in sides:
            self.box(TAP, bx0, by0, bx1, by1)
            self.box(LI, bx0, by0, bx1, by1)
            self.box(MET1, bx0, by0, bx1, by1)
        self.box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + width + 0.125)
        self.box(implant, x0 - 0.125, y1 - width - 0.125, x1 + 0.125, y1 + 0.125)
        self.box(implant, x0 - 0.125, y0 - 0.125, x0 + width + 0.125, y1 + 0.125)
        self.box(implant, x1 - width - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        inset = (width - 0.17) / 2
        for cut, space in ((LICON, 0.19), (MCON, 0.19)):
            self.cuts(cut, x0 + 0.3, y0 + inset, x1 - 0.3, y0 + inset + 0.17, 0.17, space)
            self.cuts(cut, x0 + 0.3, y1 - inset - 0.17, x1 - 0.3, y1 - inset, 0.17, space)
            self.cuts(cut, x0 + inset, y0 + width + 0.3, x0 + inset + 0.17, y1 - width - 0.3, 0.17, space)
            self.cuts(cut, x1 - inset - 0.17, y0 + width + 0.3, x1 - inset, y1 - width - 0.3, 0.17, space)

    def mim(self, x, y, side=3.2):
        """MIM plate pair with its lower left capm corner at (x, y)."""
        self.box(CAPM, x, y, x + side, y + side)
        self.box(MET3, x - 0.14, y - 0.14, x + side + 0.14, y + side + 0.14)
        self.cuts(VIA3, x + 0.3, y + 0.3, x + side - 0.3, y + side - 0.3, 0.2, 0.2)
        self.box(MET4, x + 0.1, y + 0.1, x + side - 0.1, y + side - 0.1)


    def strap(self, row, index, y):
        """Extend a strip's met1 strap to a height."""
        xs = row.strips[index]
        self.box(MET1, xs - 0.115, min(y, row.y0), xs + 0.115, max(y, row.y1))

    def li_strap(self, row, index, y):
        xs = row.strips[index]
        self.box(LI, xs - 0.085, min(y, row.y0), xs + 0.085, max(y, row.y1))

    def gate_bar(self, row, first, last, side):
        """li bar across the contacted heads of a run of gates on one side."""
        _, yc = row.head(first, side)
        self.box(LI, row.gates[first] - 0.165, yc - 0.085, row.gates[last] + 0.165, yc + 0.085)

    def gate_tap(self, row, index, side, level=MET2, reach=0.6):
        """Lead from a gate head, clear of the strip straps, up to a routing level. Returns it."""
        xg, yc = row.head(index, side)
        yt = row.y1 + reach if side == "n" else row.y0 - reach
        self.box(LI, xg - 0.145, min(yc, yt), xg + 0.145, max(yc, yt))
        self.stack(xg, yt, LI, level)
        return xg, yt


# Bias
def draw_bias():
    cell = Cell("newt_bias")

    # Isolation resistor along the bottom, IBIAS on its left
    ibias_end, nbias_end = cell.resistor(1.5, 1.2, 30.0, across=True)
    cell.resistor_implants(1.5, 1.2, 1.5 + 34.16, 2.2)

    # Diode as two bias-unit fingers between dummies
    diode = cell.mos(2.0, 4.0, 5.0, 1.0, "snns")
    cell.gate_bar(diode, 0, 3, "s")
    for index in (0, 1, 3, 4):
        cell.li_strap(diode, index, diode.y0 - 0.36)
    cell.box(LI, 0.2, diode.y0 - 0.36, diode.strips[4] + 0.085, diode.y0 - 0.19)
    cell.gate_bar(diode, 1, 2, "n")
    cell.li_strap(diode, 2, diode.y1 + 0.36)
    diode_top = cell.gate_tap(diode, 1, "n")

    # Power-down clamps, IBIAS | VSSA | NBIAS
    clamps = cell.mos(10.0, 4.0, 1.0, 0.15, "nn")
    cell.gate_bar(clamps, 0, 1, "n")
    pd = cell.gate_tap(clamps, 1, "n")
    cell.strap(clamps, 1, 0.2)
    cell.strap(clamps, 0, 9.6)
    cell.stack(clamps.strips[0], 9.6, MET1, MET2)
    cell.strap(clamps, 2, 3.0)
    cell.stack(clamps.strips[2], 3.0, MET1, MET2)

    # IBIAS
    cell.stack(*ibias_end, MET1, MET2)
    cell.wire(MET2, ibias_end[0], ibias_end[1], ibias_end[0], 9.6, TRACK)
    cell.wire(MET2, ibias_end[0], 9.6, clamps.strips[0], 9.6, TRACK)
    cell.wire(MET2, diode_top[0], diode_top[1], diode_top[0], 9.6, TRACK)

    # NBIAS
    cell.stack(*nbias_end, MET1, MET2)
    cell.wire(MET2, clamps.strips[2], 3.0, nbias_end[0], 3.0, TRACK)
    cell.wire(MET2, nbias_end[0], 3.0, nbias_end[0], nbias_end[1], TRACK)

    # Ring and pins
    width, height = 37.2, 11.0
    cell.ring(0, 0, width, height)
    top = height + 0.8
    cell.wire(MET2, clamps.strips[0], 9.6, clamps.strips[0], top, TRACK)
    cell.label(MET2, "IBIAS", clamps.strips[0], top)
    cell.wire(MET2, pd[0], pd[1], 13.0, pd[1], TRACK)
    cell.wire(MET2, 13.0, pd[1], 13.0, top, TRACK)
    cell.label(MET2, "PD", 13.0, top)
    cell.wire(MET2, nbias_end[0], 3.0, nbias_end[0], top, TRACK)
    cell.label(MET2, "NBIAS", nbias_end[0], top)
    cell.label(MET1, "VSSA", width / 2, height - 0.205, 1.0, 0.41)
    # The bias draws nothing from VDDA. Its port is a met1 pad above the ring, so the ports still
    # match the schematic.
    cell.label(MET1, "VDDA", 20.0, top, 1.0, 0.5)
    cell.write(FOLDER)


# Preamp
def draw_preamp():
    cell = Cell("newt_preamp")

    # Input pair, lvt 5/0.6 fingers as AA BBBB AA between dummies, A (INP) contacted north and
    # B (INN) south
    pair = cell.mos(-4.595, 0.0, 5.0, 0.6, "nnnssssnnn", lvt=True)
    source_track, outn_track, outp_track = 2.5, 1.25, 3.75
    nets = ["S", "S", "OUTN", "S", "OUTP", "S", "OUTP", "S", "OUTN", "S", "S"]
    for index, net in enumerate(nets):
        y = {"S": source_track, "OUTN": outn_track, "OUTP": outp_track}[net]
        cell.stack(pair.strips[index], y, MET1, MET2)
    for y in (source_track, outn_track, outp_track):
        cell.wire(MET2, pair.strips[0], y, pair.strips[-1], y, TRACK)
    cell.gate_bar(pair, 1, 8, "n")
    cell.gate_bar(pair, 3, 6, "s")
    inp = (0.0, pair.y1 + 0.6)
    inn = (0.0, pair.y0 - 0.6)
    cell.box(LI, -0.145, pair.y1 + 0.19, 0.145, inp[1])
    cell.stack(*inp, LI, MET2)
    cell.box(LI, -0.145, inn[1], 0.145, pair.y0 - 0.19)
    cell.stack(*inn, LI, MET2)

    # Pair guard ring; each dummy's gate is tied to its outer strip on SOURCE, so LVS drops it
    cell.ring(-5.8, -1.6, 5.8, 6.61)
    for index, strip in ((0, 0), (9, 10)):
        xg, yc = pair.head(index, "n")
        xs = pair.strips[strip]
        cell.li_strap(pair, strip, yc + 0.085)
        cell.box(LI, min(xg, xs) - 0.085, yc - 0.085, max(xg, xs) + 0.085, yc + 0.085)

    # Loads: two 30 um segments each, as dummy, P, N, N, P, dummy
    pitch = 1.48
    bottom = 7.8
    ends = []
    for index in range(6):
        ends.append(cell.resistor(-4.2 + index * pitch, bottom, 30.0))
    cell.resistor_implants(-4.2, bottom, -4.2 + 5 * pitch + 1.0, bottom + 34.16)
    lower_y = ends[0][0][1]
    upper_y = ends[0][1][1]
    vdda_track = lower_y + 0.5
    out_tap = lower_y - 0.5
    for index in (0, 2, 4, 5):
        cell.stack(ends[index][0][0], vdda_track, MET1, MET2)
    cell.wire(MET2, -12.0, vdda_track, ends[5][0][0], vdda_track, TRACK)
    for index in (0, 5):
        x = ends[index][0][0]
        cell.box(MET1, x - 0.25, lower_y, x + 0.25, upper_y)
    # MIDP over the N segments on met2, MIDN between them on met1
    cell.stack(ends[1][1][0], upper_y, MET1, MET2)
    cell.stack(ends[4][1][0], upper_y, MET1, MET2)
    cell.wire(MET2, ends[1][1][0], upper_y, ends[4][1][0], upper_y, TRACK)
    cell.box(MET1, ends[2][1][0], upper_y - 0.5, ends[3][1][0], upper_y + 0.5)

    # Output lines down to the pair
    outp_x, outn_x = ends[1][0][0], ends[3][0][0]
    cell.stack(outp_x, out_tap, MET1, MET3)
    cell.stack(outn_x, out_tap, MET1, MET3)
    cap_row = 2.6
    left_bottom, right_bottom = 0.4, 4.6
    top_via = 7.2
    cell.wire(MET3, outp_x, out_tap, outp_x, outp_track, TRACK)
    cell.wire(MET3, outn_x, out_tap, outn_x, left_bottom, TRACK)
    cell.stack(outp_x, outp_track, MET2, MET3)
    cell.stack(outn_x, outn_track, MET2, MET3)
    cell.label(MET3, "OUTP", outp_x, 6.9, 0.3, 0.5)
    cell.label(MET3, "OUTN", outn_x, 6.9, 0.3, 0.5)

    # Band-limit caps, mirrored about the pair's axis: CLIMITP left (top OUTP), CLIMITN right
    side = 3.2
    caps = ((-1, outp_x, outn_x, left_bottom), (1, outn_x, outp_x, right_bottom))
    for sign, top_x, bottom_x, bottom_y in caps:
        x0 = 6.8 if sign > 0 else -6.8 - side
        y0 = cap_row - side / 2
        cell.mim(x0, y0, side)
        inner = x0 if sign > 0 else x0 + side
        cell.wire(MET4, inner, cap_row, top_x, cap_row, 0.5)
        cell.wire(MET4, top_x, cap_row, top_x, top_via, 0.5)
        cell.stack(top_x, top_via, MET3, MET4)
        tab = inner + 0.4 * sign
        edge = y0 - 0.14 if bottom_y < y0 else y0 + side + 0.14
        cell.box(MET3, tab - 0.25, edge, tab + 0.25, bottom_y)
        cell.stack(tab, bottom_y, MET2, MET3)
        cell.wire(MET2, tab, bottom_y, bottom_x, bottom_y, TRACK)
        cell.stack(bottom_x, bottom_y, MET2, MET3)

    # Tail from ten bias-unit fingers between dummies, enable switch beside it
    tail = cell.mos(-9.12, -8.6, 5.0, 1.0, "s" + "n" * 10 + "s")
    enable = cell.mos(7.65, -8.6, 5.0, 0.15, "ss")
    cell.ring(-10.3, -10.0, 10.2, -2.19)
    cell.gate_bar(tail, 0, 11, "s")
    for index in range(0, 13):
        if index % 2 or index in (0, 12):
            cell.li_strap(tail, index, tail.y0 - 0.36)
    cell.box(LI, -9.9, tail.y0 - 0.36, tail.strips[12] + 0.085, tail.y0 - 0.19)
    tail_track = tail.y0 + 2.5
    for index in range(2, 11, 2):
        cell.stack(tail.strips[index], tail_track, MET1, MET2)
    for index in (0, 2):
        cell.stack(enable.strips[index], tail_track, MET1, MET2)
    cell.wire(MET2, tail.strips[2], tail_track, enable.strips[2], tail_track, TRACK)
    cell.gate_bar(tail, 1, 10, "n")
    nbias = cell.gate_tap(tail, 5, "n")
    cell.wire(MET2, nbias[0], nbias[1], -13.0, nbias[1], TRACK)
    cell.label(MET2, "NBIAS", -13.0, nbias[1])
    cell.gate_bar(enable, 0, 1, "s")
    enable_tap = cell.gate_tap(enable, 0, "s")

    # Both rings on VSSA, implant closed between them
    cell.box(PSDM, -10.425, -2.065, 10.325, -1.725)
    for x in (-5.5, 5.0):
        cell.box(MET1, x, -2.4, x + 0.5, -1.4)
    cell.label(MET1, "VSSA", 0.0, 6.405, 1.0, 0.41)

    # Common source: enable switch up to the pair and down to the lift device
    source_x = enable.strips[1]
    cell.stack(source_x, tail.y0 + 4.0, MET1, MET3)
    cell.wire(MET3, source_x, -16.2, source_x, -1.9, TRACK)
    cell.wire(MET3, source_x, -1.9, 0.0, -1.9, TRACK)
    cell.wire(MET3, 0.0, -1.9, 0.0, source_track, TRACK)
    cell.stack(0.0, source_track, MET2, MET3)

    # Enable delay: three inverters, the MOS capacitor and the lift device, NMOS above PMOS
    n_bottom, p_top = -12.6, -15.2
    link, tap = -13.5, -14.3

    def nfet(xg, width, length):
        sd = SD if length >= HEAD else HEAD + 0.21 - length
        row = cell.mos(xg - sd - length / 2, n_bottom, width, length, "s")
        cell.strap(row, 0, -9.8)
        return row

    def pfet(xg, width, length):
        sd = SD if length >= HEAD else HEAD + 0.21 - length
        row = cell.mos(xg - sd - length / 2, p_top - width, width, length, "n", kind="p")
        cell.strap(row, 0, -18.0)
        return row

    def gate_line(xg, low, high):
        cell.box(LI, xg - 0.085, low, xg + 0.085, high)

    # Each input is taken to met1 left of its gate, clear of the drain strap beside it
    stages = [(-8.0, (0.5, 0.15), (1.0, 0.15)),
              (-4.5, (0.42, 4.0), (0.42, 1.0)),
              (3.0, (1.0, 0.15), (2.0, 0.15))]
    drains = []
    inputs = []
    for xg, (wn, ln), (wp, lp) in stages:
        lower = nfet(xg, wn, ln)
        upper = pfet(xg, wp, lp)
        gate_line(xg, upper.head(0, "n")[1], lower.head(0, "s")[1])
        cell.box(LI, xg - 0.745, tap - 0.165, xg + 0.085, tap + 0.165)
        cell.stack(xg - 0.6, tap, LI, MET1)
        inputs.append(xg - 0.6)
        cell.strap(lower, 1, link - 0.15)
        cell.strap(upper, 1, link)
        cell.wire(MET1, lower.strips[1], link, upper.strips[1], link, 0.3)
        drains.append(upper.strips[1])
    capacitor = nfet(0.0, 2.0, 2.0)
    cell.strap(capacitor, 1, -9.8)
    gate_line(0.0, tap, capacitor.head(0, "s")[1])
    cell.stack(0.0, tap, LI, MET1)
    lift = pfet(8.115, 0.5, 0.15)
    gate_line(8.115, lift.head(0, "n")[1], tap)
    cell.stack(8.115, tap, LI, MET2)
    cell.wire(MET1, drains[0], tap, inputs[1], tap, 0.3)
    cell.wire(MET1, drains[1], tap, inputs[2], tap, 0.3)
    cell.wire(MET1, drains[2], tap, 8.115, tap, 0.3)
    cell.wire(MET2, 8.115, tap, enable_tap[0], enable_tap[1], TRACK)
    cell.stack(lift.strips[1], lift.y0 + 0.25, MET1, MET3)
    cell.stack(inputs[0], tap, MET1, MET2)
    cell.wire(MET2, inputs[0], tap, inputs[0], -19.5, TRACK)
    cell.label(MET2, "SAMP", inputs[0], -19.5)

    # Supply tap under the PMOS, VDDA up the left side to the loads
    cell.box(NWELL, -9.5, -18.4, 10.0, -13.6)
    cell.box(TAP, -9.3, -18.2, 9.8, -17.79)
    cell.box(NSDM, -9.425, -18.325, 9.925, -17.665)
    cell.box(LI, -9.3, -18.2, 9.8, -17.79)
    cell.box(MET1, -9.3, -18.2, 9.8, -17.79)
    cell.cuts(LICON, -9.0, -18.08, 9.5, -17.91, 0.17, 0.19)
    cell.cuts(MCON, -9.0, -18.08, 9.5, -17.91, 0.17, 0.19)
    cell.box(MET1, -12.2, -18.2, -9.3, -17.79)
    cell.stack(-12.0, -18.0, MET1, MET3)
    cell.wire(MET3, -12.0, -18.0, -12.0, vdda_track, TRACK)
    cell.stack(-12.0, vdda_track, MET2, MET3)
    cell.label(MET3, "VDDA", -12.0, 0.0, 0.3, 0.5)

    # Inputs out to the sides
    cell.wire(MET2, inp[0], inp[1], -13.0, inp[1], TRACK)
    cell.label(MET2, "INP", -13.0, inp[1])
    cell.wire(MET2, inn[0], inn[1], 13.0, inn[1], TRACK)
    cell.label(MET2, "INN", 13.0, inn[1])

    cell.write(FOLDER)


# Latch
def draw_latch():
    cell = Cell("newt_latch")

    # Clocked tail and input pair on the axis, TAIL shared down the middle
    tail = cell.mos(-0.735, 0.0, 2.0, 0.15, "ss")
    pair = cell.mos(-0.935, 2.8, 4.0, 0.5, "ss")
    cell.strap(tail, 1, pair.y0)
    for index in (0, 2):
        cell.strap(tail, index, -1.4)
    cell.gate_bar(tail, 0, 1, "s")
    cell.box(LI, -0.145, -0.6, 0.145, tail.y0 - 0.19)
    cell.stack(0.0, -0.6, LI, MET2)
    for sign, name in ((-1, "INP"), (1, "INN")):
        xg, yc = pair.head(0 if sign < 0 else 1, "s")
        cell.box(LI, min(xg, 1.5 * sign), yc - 0.085, max(xg, 1.5 * sign), yc + 0.085)
        cell.stack(1.5 * sign, yc, LI, MET2)
        cell.wire(MET2, 1.5 * sign, yc, 8.8 * sign, yc, TRACK)
        cell.label(MET2, name, 8.8 * sign, yc)

    # Cross-coupled pairs, mirrored: DRAINP [OUTB] OUTA | OUTB [OUTA] DRAINN, PMOS over NMOS
    # on one poly line a side. Each gate crosses to the far drain line in li, the left one
    # low in the channel and the right one high.
    for x in (-1.365, 0.435):
        cell.mos(x, 7.6, 2.0, 0.15, "-")
        cell.mos(x, 10.75, 2.0, 0.15, "-", kind="p")
    cross = {-1: 9.9, 1: 10.4}
    for sign in (-1, 1):
        xg = 0.9 * sign
        yc = cross[sign]
        cell.box(POLY, xg - 0.075, 7.47, xg + 0.075, 12.88)
        cell.centred(POLY, xg, yc, 0.33, 0.33)
        cell.centred(LICON, xg, yc, 0.17, 0.17)
        cell.centred(NPC, xg, yc, 0.37, 0.37)
        far = -0.63 * sign
        cell.box(LI, min(xg, far) - 0.165, yc - 0.085, max(xg, far) + 0.165, yc + 0.085)
        cell.stack(far, yc, LI, MET1)
        edge = 9.6 if sign < 0 else 10.75
        cell.box(LI, far - 0.085, min(yc, edge), far + 0.085, max(yc, edge))
        cell.box(MET1, 0.63 * sign - 0.115, 9.6, 0.63 * sign + 0.115, 10.75)

    # Reset switches: DRAINP [CLK] VDDA [CLK] OUTA, mirrored
    reset = [cell.mos(-1.905, 13.6, 1.0, 0.15, "nn", kind="p"),
             cell.mos(0.435, 13.6, 1.0, 0.15, "nn", kind="p")]
    cell.gate_bar(reset[0], 0, 1, "n")
    cell.gate_bar(reset[1], 0, 1, "n")
    cell.box(LI, reset[0].gates[1], 14.6 + 0.235, reset[1].gates[0], 14.6 + 0.405)
    cell.box(LI, -0.145, 14.835, 0.145, 15.2)
    cell.stack(0.0, 15.2, LI, MET2)
    cell.wire(MET2, 0.0, 15.2, 0.0, -2.4, TRACK)
    cell.label(MET2, "CLK", 0.0, -2.4)
    for sign in (-1, 1):
        side = 0 if sign < 0 else 1
        outer = 0 if sign < 0 else 2
        # Drain lines: input pair to the NMOS sources, then to the reset switch
        cell.strap(pair, outer, 7.2)
        cell.wire(MET1, pair.strips[outer], 7.2, 1.17 * sign, 7.2, 0.3)
        cell.box(MET1, 1.17 * sign - 0.115, 7.2, 1.17 * sign + 0.115, 7.6)
        cell.stack(1.17 * sign, 8.6, MET1, MET2)
        cell.wire(MET2, 1.17 * sign, 8.6, 2.2 * sign, 8.6, TRACK)
        cell.wire(MET2, 2.2 * sign, 8.6, 2.2 * sign, 14.1, TRACK)
        reset_drain = reset[side].strips[outer]
        cell.wire(MET2, 2.2 * sign, 14.1, reset_drain, 14.1, TRACK)
        cell.stack(reset_drain, 14.1, MET1, MET2)
        # Output lines up through PMOS and reset, supply straps beside them
        cell.box(MET1, 0.63 * sign - 0.115, 12.75, 0.63 * sign + 0.115, 13.6)
        cell.box(MET1, 1.17 * sign - 0.115, 12.75, 1.17 * sign + 0.115, 13.6)
        cell.box(MET1, 1.17 * sign - 0.115, 14.6, 1.17 * sign + 0.115, 15.9)
        cell.stack(0.63 * sign, 14.1, MET1, MET2)
        cell.wire(MET2, 0.63 * sign, 14.1, 0.63 * sign, 18.5, TRACK)
        cell.wire(MET2, 0.63 * sign, 18.5, 0.875 * sign, 18.5, TRACK)

    # Supply tap across the n-well
    cell.box(NWELL, -7.0, 10.2, 7.0, 18.0)
    cell.box(TAP, -6.8, 15.7, 6.8, 16.11)
    cell.box(NSDM, -6.925, 15.575, 6.925, 16.235)
    cell.box(LI, -6.8, 15.7, 6.8, 16.11)
    cell.box(MET1, -6.8, 15.7, 6.8, 16.11)
    cell.cuts(LICON, -6.5, 15.82, 6.5, 15.99, 0.17, 0.19)
    cell.cuts(MCON, -6.5, 15.82, 6.5, 15.99, 0.17, 0.19)
    cell.stack(-6.55, 15.9, MET1, MET2)
    cell.wire(MET2, -6.55, 15.9, -8.8, 15.9, TRACK)
    cell.label(MET2, "VDDA", -8.8, 15.9)

    # Buffers, NOR latch and output inverter, PMOS row under NMOS row. Strips are widened so
    # that a gate can take a met1 pad beside a strap that passes it.
    wide = 0.5
    logic = {}
    for name, x, heads in (("inverter", -6.65, 2), ("nor_b", -4.1, 2), ("buffer_a", -1.55, 1),
                           ("buffer_b", 0.2, 1), ("nor_a", 1.9, 2)):
        lower = cell.mos(x, 16.6, 1.0, 0.35, "n" * heads, kind="p", strip=wide)
        upper = cell.mos(x, 20.9, 0.5, 0.35, "s" * heads, strip=wide)
        for xg in upper.gates:
            cell.box(LI, xg - 0.165, lower.y1 + 0.32, xg + 0.165, upper.y0 - 0.275)
        logic[name] = (lower, upper)
    cell.box(PSDM, -6.775, 16.475, 4.225, 17.725)
    cell.box(NSDM, -6.775, 20.775, 4.225, 21.525)

    def supply(name, p_strips, n_strips):
        lower, upper = logic[name]
        for index in p_strips:
            cell.strap(lower, index, 15.9)
        for index in n_strips:
            cell.strap(upper, index, 22.2)

    supply("inverter", (0, 2), (0, 2))
    supply("nor_b", (0,), (0, 2))
    supply("buffer_a", (0,), (0,))
    supply("buffer_b", (1,), (1,))
    supply("nor_a", (2,), (0, 2))

    def output(name, p_strip, n_strip, y):
        lower, upper = logic[name]
        cell.strap(lower, p_strip, y)
        cell.strap(upper, n_strip, y)
        cell.stack(lower.strips[p_strip], y, MET1, MET2)
        if abs(lower.strips[p_strip] - upper.strips[n_strip]) > 1e-6:
            cell.stack(upper.strips[n_strip], y, MET1, MET2)

    def gate(name, index, y):
        xg = logic[name][1].gates[index]
        cell.stack(xg, y, LI, MET2)
        return xg

    output("inverter", 1, 1, 20.3)
    output("nor_b", 2, 1, 19.7)
    output("buffer_a", 1, 1, 19.1)
    output("buffer_b", 0, 0, 19.1)
    output("nor_a", 0, 1, 20.3)
    gate("buffer_a", 0, 18.5)
    gate("buffer_b", 0, 18.5)
    cell.wire(MET2, -8.8, 20.3, logic["inverter"][0].strips[1], 20.3, TRACK)
    cell.label(MET2, "COMP", -8.8, 20.3)
    cell.wire(MET2, gate("nor_b", 0, 19.1), 19.1, logic["buffer_a"][0].strips[1], 19.1, TRACK)
    cell.wire(MET2, gate("nor_a", 1, 19.1), 19.1, logic["buffer_b"][0].strips[0], 19.1, TRACK)
    gate("inverter", 0, 19.7)
    gate("inverter", 1, 19.7)
    cell.wire(MET2, logic["inverter"][1].gates[0], 19.7, gate("nor_a", 0, 19.7), 19.7, TRACK)
    cell.wire(MET2, gate("nor_b", 1, 20.3), 20.3, logic["nor_a"][1].strips[1], 20.3, TRACK)

    # Guard ring
    cell.ring(-8.0, -1.61, 8.0, 22.41)
    cell.label(MET1, "VSSA", -4.0, -1.405, 1.0, 0.41)
    cell.write(FOLDER)


if __name__ == "__main__":
    draw_bias()
    draw_preamp()
    draw_latch()
