"""NEWT resistor strings (newt_substring, newt_calstring), one GDS a cell."""

import os
import re
import sys

import klayout.db as db

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

from sky130 import (
    NWELL, DIFF, TAP, POLY, POLY_RES, LICON, NPC, RPM, NSDM, PSDM, LVTN, LI, MCON, MET1, VIA1,
    MET2, VIA2, MET3, LABELS, PINS, nm, rectangle
)
MET2_LABEL = LABELS[MET2]
MET2_PIN = PINS[MET2]
MET3_LABEL = LABELS[MET3]
MET3_PIN = PINS[MET3]

# Slots and lanes, um
PITCH = 2.4           # one segment and one tap slot
LEAF_JOG = 0.2        # li from a leaf contact out to its met1 lane
LOGIC_JOG = 0.45      # the same in the logic rows, whose lanes are met3
TRACK_PITCH = 0.5
TRACK = 0.28
TRUNK_PITCH = 0.7
HEAD = 2.08           # res_high_po contact head beyond the body

layout = db.Layout()
layout.dbu = 0.001
cell = None
origin_y = 0.0
sign = 1


def box(layer, x0, y0, x1, y1):
    """A rectangle in the current side's local frame (the N side is the P side mirrored in y)."""
    rectangle(cell, layer, x0, origin_y + sign * y0, x1, origin_y + sign * y1)


def centred(layer, x, y, width, height):
    box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def global_y(y):
    return origin_y + sign * y


# Schematic
def read_devices(name):
    """Devices of the cell's schematic as (name, nets, model, parameters)."""
    text = open(os.path.join(ROOT, "analog", name + ".spice")).read()
    devices = []
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if not line.startswith("X"):
            continue
        words = line.split()
        model_index = next(i for i, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
        parameters = dict(word.split("=") for word in words[model_index + 1:])
        devices.append((words[0], words[1:model_index], words[model_index],
                        {key: float(value) for key, value in parameters.items()}))
    return devices


# Contacts and vias
def licon_column(x, y0, y1):
    """Diffusion contacts in a column, centred, 0.34 um apart."""
    count = max(1, int((y1 - y0 - 0.12 - 0.17) / 0.34 + 1e-6) + 1)
    start = (y0 + y1) / 2 - (count - 1) * 0.17
    for i in range(count):
        centred(LICON, x, start + i * 0.34, 0.17, 0.17)
    return start - 0.085, start + (count - 1) * 0.34 + 0.085


def mcon_pad(x, y):
    centred(LI, x, y, 0.17, 0.35)
    centred(MCON, x, y, 0.17, 0.17)
    centred(MET1, x, y, 0.26, 0.32)


def via_stack(x, y):
    """met1 up to met3 at a logic lane's start."""
    centred(MET1, x, y, 0.26, 0.32)
    centred(VIA1, x, y, 0.15, 0.15)
    centred(MET2, x, y, 0.37, 0.37)
    centred(VIA2, x, y, 0.2, 0.2)
    centred(MET3, x, y, 0.33, 0.33)


def gate_pad(x, y_edge, direction, length):
    """Poly from a gate edge to a contacted pad, 0.18 um clear of the diffusion."""
    width = max(length, 0.27)
    near = y_edge + direction * 0.18
    far = near + direction * 0.35
    box(POLY, x - length / 2, y_edge, x + length / 2, near)
    box(POLY, x - width / 2, near, x + width / 2, far)
    centre = (near + far) / 2
    centred(LICON, x, centre, 0.17, 0.17)
    centred(NPC, x, centre, 0.37, 0.37)
    mcon_pad(x, centre)
    return centre


# Transistors
class Strip:
    """One diffusion with vertical gates. nets holds the source and drain nets between the gates
    (None where a stack's inner node needs no contact)."""

    def __init__(self, kind, w, l, nets, gates, lvt):
        self.kind, self.w, self.l, self.nets, self.gates, self.lvt = kind, w, l, nets, gates, lvt

    def width(self):
        inner = sum(0.35 if net else 0.3 for net in self.nets[1:-1])
        return 2 * 0.29 + inner + len(self.gates) * self.l

    def draw(self, x0, y0, pad_direction, jog):
        """Draw from the diffusion's lower left corner. Returns the lane anchors (net, x, y) with
        the end contacts jogged outwards on li and the gate pads on the pad side."""
        w, l = self.w, self.l
        x1 = x0 + self.width()
        box(DIFF, x0, y0, x1, y0 + w)
        implant = NSDM if self.kind == "n" else PSDM
        box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + w + 0.125)
        if self.lvt:
            box(LVTN, x0 + 0.29 - 0.18, y0 - 0.18, x1 - 0.29 + 0.18, y0 + w + 0.18)
        anchors = []
        pad_edge = y0 + w if pad_direction > 0 else y0
        other_edge = y0 if pad_direction > 0 else y0 + w
        x = x0
        for index, net in enumerate(self.nets):
            last = index == len(self.nets) - 1
            end = index == 0 or last
            length = 0.29 if end else (0.35 if net else 0.3)
            if net:
                if index == 0:
                    contact = x + 0.29 - 0.06 - 0.085
                elif last:
                    contact = x + 0.06 + 0.085
                else:
                    contact = x + length / 2
                bottom, top = licon_column(contact, y0, y0 + w)
                box(LI, contact - 0.085, bottom - 0.08, contact + 0.085, top + 0.08)
                if end:
                    anchor = contact - jog if index == 0 else contact + jog
                    yc = y0 + w / 2
                    box(LI, min(anchor, contact) - 0.085, yc - 0.175, max(anchor, contact) + 0.085,
                        yc + 0.175)
                    mcon_pad(anchor, yc)
                    anchors.append((net, anchor, yc))
            x += length
            if not last:
                gate_x = x + l / 2
                box(POLY, x, other_edge - 0.13 * pad_direction, x + l, pad_edge)
                centre = gate_pad(gate_x, pad_edge, pad_direction, l)
                anchors.append((self.gates[index], gate_x, centre))
                x += l
        return anchors


def header(x0, y0, w, l, fingers, source, gate, drain):
    """The pfet header, fingers sharing contacts, sources combed above and drains below, gates
    on a poly bar below the drain comb. Its three anchors sit right of and left of the strip."""
    finger = w / fingers
    width = 2 * 0.29 + fingers * l + (fingers - 1) * 0.35
    x1 = x0 + width
    box(DIFF, x0, y0, x1, y0 + finger)
    box(PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + finger + 0.125)
    box(LVTN, x0 + 0.11, y0 - 0.18, x1 - 0.11, y0 + finger + 0.18)
    source_comb = y0 + finger + 0.35
    drain_comb = y0 - 0.4
    bar = y0 - 0.18 - 0.175
    x = x0
    columns = []
    for index in range(fingers + 1):
        end = index in (0, fingers)
        length = 0.29 if end else 0.35
        contact = x + (0.145 if end else length / 2)
        bottom, top = licon_column(contact, y0, y0 + finger)
        box(LI, contact - 0.085, bottom - 0.08, contact + 0.085, top + 0.08)
        for i in range(int((top - bottom - 0.17) / 0.36 + 1e-6) + 1):
            centred(MCON, contact, bottom + 0.085 + i * 0.36, 0.17, 0.17)
        if index % 2 == 0:
            box(MET1, contact - 0.13, bottom - 0.06, contact + 0.13, source_comb + 0.15)
        else:
            box(MET1, contact - 0.13, drain_comb - 0.15, contact + 0.13, top + 0.06)
        columns.append(contact)
        x += length
        if index < fingers:
            box(POLY, x, bar, x + l, y0 + finger + 0.13)
            x += l
    source_x = x0 - 0.5
    drain_x = x1 + 0.5
    gate_x = drain_x + 0.7
    box(MET1, source_x - 0.13, source_comb - 0.15, columns[-1] + 0.13, source_comb + 0.15)
    box(MET1, columns[1] - 0.13, drain_comb - 0.15, drain_x + 0.13, drain_comb + 0.15)
    box(POLY, x0 + 0.29, bar - 0.175, gate_x + 0.175, bar + 0.175)
    centred(LICON, gate_x, bar, 0.17, 0.17)
    centred(NPC, gate_x, bar, 0.37, 0.37)
    mcon_pad(gate_x, bar)
    return [(source, source_x, source_comb), (drain, drain_x, drain_comb), (gate, gate_x, bar)], \
        gate_x + 0.35


# Taps
def tap_strip(x0, x1, y0, kind):
    """A substrate or well tap 0.41 um tall, with its li. Returns the strip's centre line."""
    box(TAP, x0, y0, x1, y0 + 0.41)
    box(PSDM if kind == "p" else NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + 0.535)
    count = int((x1 - x0 - 0.3) / 0.6) + 1
    for i in range(count):
        centred(LICON, x0 + 0.205 + i * 0.6, y0 + 0.205, 0.17, 0.17)
    box(LI, x0 + 0.04, y0 + 0.12, x0 + 0.205 + (count - 1) * 0.6 + 0.165, y0 + 0.29)
    return y0 + 0.205


# Channels
class Channel:
    """Horizontal met2 tracks, one a net, reached by met1 lanes from a leaf band and met3 lanes
    from a logic row."""

    def __init__(self, nets, y0):
        self.nets = list(dict.fromkeys(nets))
        self.y0 = y0
        self.ends = {}

    def pitch(self, net):
        # The selected path's tracks are spaced twice as far, because coupling between them and
        # the stale charge on the floating ones is what the string has to settle out.
        return 2 * TRACK_PITCH if net_order(net)[0] < net_order("VSSA")[0] else TRACK_PITCH

    def height(self):
        return 0.4 + sum(self.pitch(net) for net in self.nets)

    def y(self, net):
        index = self.nets.index(net)
        return (self.y0 + 0.2 + TRACK / 2 + sum(self.pitch(n) for n in self.nets[:index]) +
                (self.pitch(net) - TRACK_PITCH) / 2)

    def reach(self, net, x):
        low, high = self.ends.get(net, (x, x))
        self.ends[net] = (min(low, x), max(high, x))

    def met1_lane(self, net, x, y):
        ty = self.y(net)
        box(MET1, x - 0.13, min(y, ty) - 0.16, x + 0.13, max(y, ty) + 0.16)
        centred(VIA1, x, ty, 0.15, 0.15)
        self.reach(net, x)

    def met3_lane(self, net, x, y):
        ty = self.y(net)
        via_stack(x, y)
        box(MET3, x - 0.165, min(y, ty) - 0.165, x + 0.165, max(y, ty) + 0.165)
        centred(VIA2, x, ty, 0.2, 0.2)
        self.reach(net, x)

    def draw(self):
        for net, (low, high) in self.ends.items():
            ty = self.y(net)
            box(MET2, low - 0.2, ty - TRACK / 2, high + 0.2, ty + TRACK / 2)


# Leaf bands
def leaf_bands(leaves, base):
    """One-hot leaves over the gate channel, nfet band then pfet band, each slot's nfet left of
    its tap lane and pfet right of it. Gates are contacted below, towards the gate channel, and
    drains above, towards the tree. Returns the lanes to draw into the two channels."""
    wn = max([d.w for _, d in leaves.items() if d.kind == "n"] + [0.42])
    wp = max([d.w for _, d in leaves.items() if d.kind == "p"] + [0.42])
    yn0 = base + 0.53 + 0.25
    nwell0 = yn0 + wn + 0.9
    yp0 = nwell0 + 0.3
    strip_y0 = yp0 + wp + 0.53 + 0.3
    nwell1 = strip_y0 + 0.41 + 0.2
    lanes = []
    top_anchor = {}
    for (slot, kind), device in leaves.items():
        xs = slot_x(slot)
        if kind == "n":
            x0 = xs - LEAF_JOG + 0.145 - device.width()
            anchors = device.draw(x0, yn0, -1, LEAF_JOG)
            # The strip runs drain, gate, source from left to right, so the source anchor is
            # the first one and lands on the tap lane.
        else:
            x0 = xs + LEAF_JOG - 0.145
            anchors = device.draw(x0, yp0, -1, LEAF_JOG)
        for net, x, y in anchors:
            if abs(x - xs) < 1e-6:
                top_anchor[slot] = max(top_anchor.get(slot, 0), y)
            else:
                lanes.append((net, x, y))
    pslots = sorted(slot for slot, kind in leaves if kind == "p")
    if pslots:
        x0 = slot_x(pslots[0]) - 0.3
        x1 = slot_x(pslots[-1]) + 1.9
        box(NWELL, x0, nwell0, x1, nwell1)
        centre = tap_strip(x0 + 0.2, x1 - 0.2, strip_y0, "n")
        mcon_pad(x1 - 0.4, centre)
        box(LI, x0 + 0.3, centre - 0.085, x1 - 0.4, centre + 0.085)
        lanes.append(("VREF", x1 - 0.4, centre))
    return lanes, top_anchor, nwell1


# Logic rows
def logic_row(items, well, y0, channel):
    """Devices in one row over a channel, nfets below and pfets above in one well, every terminal
    on a met3 lane down into the channel. Each item carries the x that it should sit at (a tree
    gate over the groups it joins), and the row keeps that order."""
    devices = [device for _, device in items]
    wn = max([d.w for d in devices if isinstance(d, Strip) and d.kind == "n"] + [0.42])
    wp = max([d.w for d in devices if isinstance(d, Strip) and d.kind == "p"] + [0.42] +
             [d[0] / d[2] for d in devices if not isinstance(d, Strip)])
    strip_y0 = y0 + 0.5
    yn0 = strip_y0 + 0.41 + 0.4 + 0.53
    nwell0 = yn0 + wn + 0.7
    yp0 = nwell0 + 0.3 + 0.53
    ntap_y0 = yp0 + wp + 0.7
    nwell1 = ntap_y0 + 0.41 + 0.2

    tap_lane = 0.0
    well_lane = 0.7
    x = 1.4
    for preferred, device in sorted(items, key=lambda item: item[0]):
        if not isinstance(device, Strip):
            w, l, fingers, nets = device
            span = 0.5 + 2 * 0.29 + fingers * l + (fingers - 1) * 0.35 + 1.55
            x = max(x, preferred - span / 2)
            anchors, right = header(x + 0.5, yp0, w, l, fingers, *nets)
            for net, ax, ay in anchors:
                channel.met3_lane(net, ax, ay)
            x = right + 0.65
            continue
        span = device.width() + 2 * LOGIC_JOG - 0.29 + 0.2
        x = max(x, preferred - span / 2)
        y_base = yn0 if device.kind == "n" else yp0
        x0 = x + LOGIC_JOG - 0.145 + 0.2
        anchors = device.draw(x0, y_base, -1, LOGIC_JOG)
        for net, ax, ay in anchors:
            channel.met3_lane(net, ax, ay)
        x = x0 + device.width() - 0.145 + LOGIC_JOG + 0.65

    box(NWELL, 0.35, nwell0, x - 0.3, nwell1)
    centre = tap_strip(0.55, x - 0.5, ntap_y0, "n")
    box(LI, 0.59, centre - 0.085, well_lane + 0.085, centre + 0.085)
    centred(MCON, well_lane, centre, 0.17, 0.17)
    channel.met3_lane(well, well_lane, centre)
    centre = tap_strip(-0.2, x, strip_y0, "p")
    centred(MCON, tap_lane, centre, 0.17, 0.17)
    channel.met3_lane("VSSA", tap_lane, centre)
    return nwell1, x


def slot_x(slot):
    return (slot + 0.5) * PITCH + PITCH / 2


def column_x(column):
    return column * PITCH + PITCH / 2


# String
def string(segments, length, width):
    """Segments side by side, current upwards in each, a dummy at both ends, inside a substrate
    ring. Each tap's return wire runs down the slot right of its segment. Returns the string's
    half height."""
    count = len(segments)
    half = length / 2 + HEAD
    edge = width / 2
    slots = max(1, int((width + 0.1) / 0.71 + 1e-6))
    columns = max(2, int((width - 0.27) / 0.36 + 1e-6) + 1)
    for column in range(count + 2):
        x = column_x(column)
        box(POLY, x - edge, -half, x + edge, half)
        box(POLY_RES, x - edge, -length / 2, x + edge, length / 2)
        for direction in (1, -1):
            inner = direction * length / 2
            outer = direction * (length / 2 + 2.0)
            for i in range(slots):
                slot = x + (i - (slots - 1) / 2) * 0.71
                box(LICON, slot - 0.095, inner, slot + 0.095, outer)
            box(LI, x - edge, inner - direction * 0.08, x + edge, direction * half)
            for i in range(6):
                y = direction * (length / 2 + 0.095 + i * 0.36)
                for j in range(columns):
                    centred(MCON, x + (j - (columns - 1) / 2) * 0.36, y, 0.17, 0.17)
            box(MET1, x - edge + 0.05, inner - direction * 0.055, x + edge - 0.05,
                direction * (half - 0.03))
    left, right = column_x(0) - edge, column_x(count + 1) + edge
    box(RPM, left - 0.29, -half - 0.2, right + 0.29, half + 0.2)
    box(PSDM, left - 0.11, -half - 0.11, right + 0.11, half + 0.11)
    box(NPC, left - 0.095, -half - 0.095, right + 0.095, half + 0.095)

    # Substrate ring
    ring_x0, ring_x1 = left - 0.29 - 0.5 - 0.41, right + 0.29 + 0.5 + 0.41
    ring_y1 = half + 0.2 + 0.5 + 0.41
    for y0 in (-ring_y1, ring_y1 - 0.41):
        tap_strip(ring_x0, ring_x1, y0, "p")
        box(LI, ring_x0 + 0.12, y0 + 0.12, ring_x1 - 0.12, y0 + 0.29)
    for x0 in (ring_x0, ring_x1 - 0.41):
        box(TAP, x0, -ring_y1, x0 + 0.41, ring_y1)
        box(PSDM, x0 - 0.125, -ring_y1 - 0.125, x0 + 0.535, ring_y1 + 0.125)
        for i in range(int((2 * ring_y1 - 1.0) / 0.6)):
            centred(LICON, x0 + 0.205, -ring_y1 + 0.6 + i * 0.6, 0.17, 0.17)
        box(LI, x0 + 0.12, -ring_y1 + 0.12, x0 + 0.29, ring_y1 - 0.12)

    # Dummies tied to the ring on li
    for column, edge in ((0, ring_x0 + 0.2), (count + 1, ring_x1 - 0.2)):
        x = column_x(column)
        for direction in (1, -1):
            y = direction * (length / 2 + 1.0)
            box(LI, min(x, edge), y - 0.2, max(x, edge), y + 0.2)

    # Return wires, top of segment k down to the bottom of segment k + 1
    jog = length / 2 + 1.0
    for slot in range(count + 1):
        xs = slot_x(slot)
        box(MET1, xs - 0.13, -ring_y1 - 0.3, xs + 0.13, ring_y1 + 0.3)
        if slot >= 1:
            box(MET1, column_x(slot), jog - 0.15, xs + 0.13, jog + 0.15)
        if slot < count:
            box(MET1, xs - 0.13, -jog - 0.15, column_x(slot + 1), -jog + 0.15)
    # Tap 0 is VSSA, so it ties to the ring where it crosses it
    for y in (ring_y1 - 0.205, -ring_y1 + 0.205):
        centred(MCON, slot_x(0), y, 0.17, 0.17)
    return ring_y1, ring_x0, ring_x1


# Cells
def build(name, ports):
    global cell, origin_y, sign
    cell = layout.create_cell(name)
    devices = read_devices(name)
    segments = [d for d in devices if d[0].startswith("XR")]
    length = segments[0][3]["l"]
    width = segments[0][3]["w"]
    count = len(segments)

    def strip_of(device):
        _, nets, model, p = device
        kind = "p" if "pfet" in model else "n"
        return Strip(kind, p["w"], p["l"], [nets[2], nets[0]], [nets[1]], "lvt" in model)

    def tap_of(net):
        return 0 if net == "VSSA" else int(net[1:])

    # Sort the schematic's devices
    leaves = {"P": {}, "N": {}}
    trees = {"P": [], "N": []}
    logic = []
    heads = []
    stacks = {}
    for device in devices:
        label, nets, model, p = device
        if label.startswith("XR"):
            continue
        if label == "XHEAD":
            heads.append((p["w"], p["l"], int(p.get("nf", 1)), (nets[2], nets[1], nets[0])))
        elif re.match(r"X[PN]\d+_\d+[NP]$", label):
            strip = strip_of(device)
            # Leaves: nfet strip drain-gate-source, so its source sits next to the tap lane
            if strip.kind == "n":
                strip.nets = [nets[0], nets[2]]
            leaves[label[1]][(tap_of(nets[2]), strip.kind)] = strip
        elif re.match(r"X[PN]T", label):
            strip = strip_of(device)
            strip.well = "VREF"
            trees[label[1]].append((label, strip))
        elif re.match(r"XF\d+N\d$", label):
            stacks.setdefault(label[:-2], []).append(device)
        else:
            strip = strip_of(device)
            strip.well = "VDDA"
            logic.append((label, strip))
    for key, members in stacks.items():
        members.sort()
        nets = [members[0][1][0]] + [None] * (len(members) - 1) + [members[-1][1][2]]
        strip = Strip("n", members[0][3]["w"], members[0][3]["l"], nets,
                      [m[1][1] for m in members], False)
        strip.well = "VDDA"
        logic.append((key, strip))

    # Decoders split between the two sides to keep the rows short
    def decoder_index(label):
        match = re.match(r"XF(\d+)", label)
        return int(match.group(1)) if match else -1

    outputs = 1 + max(decoder_index(label) for label, _ in logic)
    decoders = {"P": [d for d in logic if decoder_index(d[0]) < outputs // 2],
                "N": [d for d in logic if decoder_index(d[0]) >= outputs // 2]}

    # String
    origin_y, sign = 0.0, 1
    ring_y1, ring_x0, ring_x1 = string(segments, length, width)

    # Both sides: gate channel, leaves, channel, tree row, channel, decoder row
    trunk_nets = {}
    channels = []
    frames = {}
    right = ring_x1
    for side in ("P", "N"):
        origin_y, sign = (ring_y1 + 0.3, 1) if side == "P" else (-ring_y1 - 0.3, -1)
        gate_nets = sorted({net for device in leaves[side].values() for net in device.gates},
                           key=net_order)
        gate_channel = Channel(gate_nets, 0.3)
        lanes, top_anchor, band_top = leaf_bands(leaves[side],
                                                 gate_channel.y0 + gate_channel.height())
        for net, x, y in lanes:
            if net in gate_nets:
                gate_channel.met1_lane(net, x, y)
        lanes = [lane for lane in lanes if lane[0] not in gate_nets]

        # Each tree gate sits over the leaves of the node that it passes on
        where = {}
        for net, x, _ in lanes:
            if re.match(r"[PN]G\d+$", net):
                where.setdefault(net, []).append(x)
        tree_items = []
        for label, device in sorted(trees[side], key=lambda item: tree_level(item[0])):
            child, parent = device.nets
            centre = sum(where[child]) / len(where[child])
            tree_items.append((centre, device))
            where.setdefault(parent, []).append(centre)
        if side == "P":
            tree_items += [(slot_x(count), head) for head in heads]

        tree_nets = [net for net, _, _ in lanes] + ["VSSA", "VREF", "T%d" % count if side == "P" else "VSSA"]
        for _, device in tree_items:
            tree_nets += ([n for n in device.nets if n] + device.gates if isinstance(device, Strip)
                          else list(device[3]))
        tree_channel = Channel(sorted(set(tree_nets), key=net_order), band_top + 0.5)

        # Tap lanes from the string into the leaves, and the end slot into the channel
        end_slot, end_net = (count, "T%d" % count) if side == "P" else (0, "VSSA")
        for slot in range(count + 1):
            xs = slot_x(slot)
            if slot in top_anchor:
                box(MET1, xs - 0.13, -0.3, xs + 0.13, top_anchor[slot] + 0.16)
            elif slot == end_slot:
                tree_channel.met1_lane(end_net, xs, -0.3)
        for net, x, y in lanes:
            tree_channel.met1_lane(net, x, y)

        tree_top, tree_right = logic_row(tree_items, "VREF", tree_channel.y0 + tree_channel.height(),
                                         tree_channel)
        decoder_nets = ["VSSA", "VDDA"]
        for _, device in decoders[side]:
            decoder_nets += [n for n in device.nets if n] + device.gates
        decoder_channel = Channel(sorted(set(decoder_nets), key=net_order), tree_top + 0.5)
        decoder_top, decoder_right = logic_row([(0.0, d) for _, d in decoders[side]], "VDDA",
                                               decoder_channel.y0 + decoder_channel.height(),
                                               decoder_channel)
        # The VSSA track runs the whole channel to shield the selected path from the gate lines
        tree_channel.reach("VSSA", max(high for _, high in tree_channel.ends.values()))
        for channel in (gate_channel, tree_channel, decoder_channel):
            channel.draw()
            frames[id(channel)] = (origin_y, sign)
            channels.append(channel)
            for net in channel.ends:
                trunk_nets.setdefault(net, []).append(channel)
        right = max(right, tree_right, decoder_right)

    # Trunks on met3 left of everything, for nets that both channels carry and for the ports
    trunks = [net for net in sorted(trunk_nets, key=net_order) if len(trunk_nets[net]) > 1]

    # The outputs are labelled where their tracks end, to keep them short
    for net in ports:
        if net in trunks:
            continue
        channel = trunk_nets[net][0]
        origin_y, sign = frames[id(channel)]
        low = channel.ends[net][0]
        centred(MET2, low, channel.y(net), 0.6, TRACK)
        origin_y, sign = 0.0, 1
        y = origin_y + frames[id(channel)][0] + frames[id(channel)][1] * channel.y(net)
        cell.shapes(layout.layer(*MET2_PIN)).insert(db.Box(nm(low - 0.3), nm(y - TRACK / 2),
                                                           nm(low + 0.3), nm(y + TRACK / 2)))
        cell.shapes(layout.layer(*MET2_LABEL)).insert(db.Text(net, db.Trans(nm(low), nm(y))))

    for index, net in enumerate(trunks):
        x = ring_x0 - 1.0 - index * TRUNK_PITCH
        ys = []
        for side_index, channel in enumerate(trunk_nets[net]):
            origin_y, sign = frames[id(channel)]
            ty = channel.y(net)
            centred(VIA2, x, ty, 0.2, 0.2)
            box(MET2, x - 0.2, ty - TRACK / 2, channel.ends[net][0], ty + TRACK / 2)
            ys.append(global_y(ty))
        origin_y, sign = 0.0, 1
        top_y = max(ys) + 1.0
        box(MET3, x - 0.165, min(ys) - 0.165, x + 0.165, top_y)
        if net in ports:
            centred(MET3_PIN, x, top_y - 0.3, 0.33, 0.6)
            cell.shapes(layout.layer(*MET3_LABEL)).insert(db.Text(net, db.Trans(nm(x), nm(top_y - 0.3))))
    missing = [net for net in ports if net not in trunk_nets]
    assert not missing, missing


def tree_level(label):
    return int(re.match(r"X[PN]T(\d+)", label).group(1))


def net_order(net):
    """Tracks from the leaves outwards: the selected path (tap, group and tree nodes, output),
    a VSSA shield, then the switching lines and supplies."""
    match = re.match(r"([A-Z]+?)(\d*)(?:_(\d+))?$", net)
    prefix, number = match.group(1), int(match.group(2) or 0)
    ranks = ["T", "PG", "NG", "PH", "NH", "PI", "NI", "BP", "BN", "VSSA", "FS", "FB", "K", "KN", "C",
             "CN", "F", "PD", "VREF", "VDDA"]
    rank = next((i for i, p in enumerate(ranks)
                 if prefix == p or (p in ("BP", "BN") and prefix.startswith(p))), len(ranks))
    return (rank, prefix, number, net)


CELLS = {
    "newt_substring": "VDDA VSSA K3 K2 K1 K0 PD BPSUB BNSUB VREF".split(),
    "newt_calstring": "VDDA VSSA C5 C4 C3 C2 C1 C0 PD BPCAL BNCAL VREF".split(),
}

os.makedirs(OUTPUT, exist_ok=True)
for name, ports in CELLS.items():
    layout = db.Layout()
    layout.dbu = 0.001
    build(name, ports)
    layout.write(os.path.join(OUTPUT, name + ".gds"))
