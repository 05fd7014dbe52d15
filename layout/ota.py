#!/usr/bin/env python3
"""Draws the OTA's two leaf cells, ota_core and ota_cmfb, as GDS for sky130A."""

import argparse
import sys
from pathlib import Path

import gdstk

# Device sizes: total w and l in um as in the schematics, and the fingers or units drawn
CORE = {
    "xp_tail":  ("pfet_01v8",     360,   2,   6),
    "xp_tailc": ("pfet_01v8",     150,   1,   6),
    "xp_inp":   ("pfet_01v8_lvt", 100,   1,   4),
    "xp_inn":   ("pfet_01v8_lvt", 100,   1,   4),
    "xp_cp":    ("pfet_01v8_lvt", 240,   2,   3),
    "xp_cn":    ("pfet_01v8_lvt", 240,   2,   3),
    "xn_cp":    ("nfet_01v8",     10,    0.5, 3),
    "xn_cn":    ("nfet_01v8",     10,    0.5, 3),
    "xn_lp":    ("nfet_01v8",     36,    2,   3),
    "xn_ln":    ("nfet_01v8",     36,    2,   3),
    "xn_2p":    ("nfet_01v8",     160,   1,   8),
    "xn_2n":    ("nfet_01v8",     160,   1,   8),
    "xp_2p":    ("pfet_01v8",     60,    0.5, 8),
    "xp_2n":    ("pfet_01v8",     60,    0.5, 8),
    "xr_dp":    ("res_high_po",   2.85,  52,  1),
    "xr_dn":    ("res_high_po",   2.85,  52,  1),
    "xr_zp":    ("res_high_po",   1.41,  4,   1),
    "xr_zn":    ("res_high_po",   1.41,  4,   1),
    "xc_cp":    ("cap_mim_m3_1",  17.15, 17.15, 4),
    "xc_cn":    ("cap_mim_m3_1",  17.15, 17.15, 4),
}

# Transmission gates of the CMFB networks: a, b, enable, its complement, wn, wp
SWITCHES = {
    "xs_rtp": ("ref_tp",   "refc", "ck1", "ck1_b", 1,    2),
    "xs_rbp": ("ref_bp",   "vbp",  "ck1", "ck1_b", 1,    2),
    "xs_rtn": ("ref_tn",   "refc", "ck1", "ck1_b", 1,    2),
    "xs_rbn": ("ref_bn",   "vbp",  "ck1", "ck1_b", 1,    2),
    "xs_otp": ("ref_tp",   "outp", "ck2", "ck2_b", 1,    2),
    "xs_obp": ("ref_bp",   "cmo",  "ck2", "ck2_b", 1,    2),
    "xs_otn": ("ref_tn",   "outn", "ck2", "ck2_b", 1,    2),
    "xs_obn": ("ref_bn",   "cmo",  "ck2", "ck2_b", 1,    2),
    "xs_1tp": ("first_tp", "vrep", "ck1", "ck1_b", 0.42, 0.84),
    "xs_1bp": ("first_bp", "vbn1", "ck1", "ck1_b", 0.42, 0.84),
    "xs_1tn": ("first_tn", "vrep", "ck1", "ck1_b", 0.42, 0.84),
    "xs_1bn": ("first_bn", "vbn1", "ck1", "ck1_b", 0.42, 0.84),
    "xs_2tp": ("first_tp", "o1p",  "ck2", "ck2_b", 0.42, 0.84),
    "xs_2bp": ("first_bp", "cm1",  "ck2", "ck2_b", 0.42, 0.84),
    "xs_2tn": ("first_tn", "o1n",  "ck2", "ck2_b", 0.42, 0.84),
    "xs_2bn": ("first_bn", "cm1",  "ck2", "ck2_b", 0.42, 0.84),
}
SWITCH_L = {"n": 0.15, "p": 0.35}

# CMFB capacitors: top plate, bottom plate, side of the square unit
CMFB_CAPS = {
    "xc_op":  ("outp",     "cmo",      6.92),
    "xc_on":  ("outn",     "cmo",      6.92),
    "xc_rp":  ("ref_tp",   "ref_bp",   9.85),
    "xc_rn":  ("ref_tn",   "ref_bn",   9.85),
    "xc_1p":  ("o1p",      "cm1",      4.85),
    "xc_1n":  ("o1n",      "cm1",      4.85),
    "xc_r1p": ("first_tp", "first_bp", 6.92),
    "xc_r1n": ("first_tn", "first_bn", 6.92),
}

PORTS = {
    "ota_core": "inp inn outp outn o1p o1n cmo cm1 dp dn vbt vbpc vbnc vcp vdd vss",
    "ota_cmfb": "outp outn o1p o1n cmo cm1 ck1 ck1_b ck2 ck2_b refc vbp vbn1 vrep vdd vss",
}

# GDS layers of sky130A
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
CAPM = (89, 44)
RPM = (86, 20)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
BOUNDARY = (235, 4)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

GRID = 0.005
TRACK_PITCH = 0.6
TRUNK_PITCH = 1.0
BAND_GAP = 1.6


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    """One cell's shapes, with the via stacks and labels that the bands need."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, side):
        self.rect(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def via1(self, x, y):
        self.square(VIA1, x, y, 0.15)
        self.rect(MET1, x - 0.145, y - 0.16, x + 0.145, y + 0.16)
        self.rect(MET2, x - 0.16, y - 0.15, x + 0.16, y + 0.15)

    def via2(self, x, y):
        self.square(VIA2, x, y, 0.2)
        self.rect(MET2, x - 0.185, y - 0.15, x + 0.185, y + 0.15)
        self.square(MET3, x, y, 0.4)

    def via3(self, x, y):
        self.square(VIA3, x, y, 0.2)
        self.square(MET3, x, y, 0.4)
        self.square(MET4, x, y, 0.4)

    def label(self, layer, text, x, y):
        kind, _ = LABEL[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=kind, texttype=5))


# Islands: one diffusion, resistor or capacitor each, with its connections up and down

class Mos:
    """A diffusion strip of fingers that share their sources and drains."""

    def __init__(self, kind, lvt, l, w, nodes, gates):
        assert len(nodes) == len(gates) + 1
        self.kind, self.lvt, self.l, self.w = kind, lvt, snap(l), snap(w)
        self.nodes, self.gates = nodes, gates
        self.pitch = self.l + 0.29
        self.width = 0.29 * len(nodes) + self.l * len(gates)
        self.height = self.w

    def draw(self, drawing, x, y):
        """Draws with the diffusion's lower left at (x, y); returns the connections up and down."""
        up, down = [], []
        l, w = self.l, self.w
        drawing.rect(DIFF, x, y, x + self.width, y + w)
        implant = NSDM if self.kind == "n" else PSDM
        drawing.rect(implant, x - 0.125, y - 0.125, x + self.width + 0.125, y + w + 0.125)
        if self.lvt:
            drawing.rect(LVTN, x - 0.18, y - 0.18, x + self.width + 0.18, y + w + 0.18)

        # sources and drains
        count = int((w - 0.29) / 0.34 + 1e-6) + 1
        span = 0.17 + (count - 1) * 0.34
        first = snap(y + (w - span) / 2)
        li_bottom, li_top = first - 0.08, first + span + 0.08
        mcons = int((li_top - li_bottom - 0.33) / 0.36 + 1e-6) + 1
        mcon_span = 0.17 + (mcons - 1) * 0.36
        mcon_first = snap((li_bottom + li_top - mcon_span) / 2)
        for index, net in enumerate(self.nodes):
            center = x + 0.145 + index * self.pitch
            for row in range(count):
                drawing.rect(LICON, center - 0.085, first + row * 0.34, center + 0.085, first + row * 0.34 + 0.17)
            drawing.rect(LI, center - 0.085, li_bottom, center + 0.085, li_top)
            for row in range(mcons):
                drawing.rect(MCON, center - 0.085, mcon_first + row * 0.36, center + 0.085, mcon_first + row * 0.36 + 0.17)
            up.append((center, mcon_first - 0.06, net))

        # gates, contacted below the diffusion
        pad = max(l, 0.33)
        for index, net in enumerate(self.gates):
            left = x + 0.29 + index * self.pitch
            center = left + l / 2
            drawing.rect(POLY, left, y - 0.175, left + l, y + w + 0.15)
            drawing.rect(POLY, center - pad / 2, y - 0.505, center + pad / 2, y - 0.175)
            drawing.rect(LICON, center - 0.085, y - 0.425, center + 0.085, y - 0.255)
            drawing.rect(LI, center - 0.085, y - 0.505, center + 0.085, y - 0.175)
            drawing.rect(MCON, center - 0.085, y - 0.425, center + 0.085, y - 0.255)
            down.append((center, y - 0.195, net))
        first_gate = x + 0.29 + l / 2
        last_gate = first_gate + (len(self.gates) - 1) * self.pitch
        drawing.rect(NPC, first_gate - max(pad / 2 + 0.1, 0.185), y - 0.525,
                     last_gate + max(pad / 2 + 0.1, 0.185), y - 0.155)
        return up, down


class Resistor:
    """A straight res_high_po, upright, with slotted contacts in each head."""

    HEAD = 2.08

    def __init__(self, w, l, top, bottom):
        self.w, self.l, self.top, self.bottom = snap(w), snap(l), top, bottom
        self.width = self.w
        self.height = self.l + 2 * self.HEAD

    def draw(self, drawing, x, y):
        w, l, head = self.w, self.l, self.HEAD
        body = y + head
        drawing.rect(POLY, x, y, x + w, y + self.height)
        drawing.rect(POLY_RES, x, body, x + w, body + l)
        drawing.rect(RPM, x - 0.2, y - 0.2, x + w + 0.2, y + self.height + 0.2)
        drawing.rect(NPC, x - 0.095, y - 0.095, x + w + 0.095, y + self.height + 0.095)
        drawing.rect(PSDM, x - 0.775, y - 0.775, x + w + 0.775, y + self.height + 0.775)
        slots = int((w - 0.59) / 0.71 + 1e-6) + 1
        center = x + w / 2
        for end, sign in ((body + l, 1), (body, -1)):
            outer = end + sign * head
            for slot in range(slots):
                slot_x = snap(center + (slot - (slots - 1) / 2) * 0.71)
                drawing.rect(LICON, slot_x - 0.095, end, slot_x + 0.095, end + sign * 2.0)
            drawing.rect(LI, x, end - sign * 0.08, x + w, outer)
            columns = int((w - 0.06 - 0.17) / 0.36 + 1e-6) + 1
            rows = int((head - 0.2 - 0.17) / 0.36 + 1e-6) + 1
            for column in range(columns):
                mx = snap(center + (column - (columns - 1) / 2) * 0.36)
                for row in range(rows):
                    my = end + sign * (0.2 + 0.085 + row * 0.36)
                    drawing.square(MCON, mx, my, 0.17)
            drawing.rect(MET1, x + 0.02, end + sign * 0.055, x + w - 0.02, outer - sign * 0.06)
        up = [(center, body + l + 0.055, self.top)]
        down = [(center, body - 0.055, self.bottom)]
        return up, down


class Capacitor:
    """A square cap_mim_m3_1 unit: bottom plate on met3, top plate on met4, both taken down."""

    def __init__(self, side, top, bottom):
        self.side, self.top, self.bottom = snap(side), top, bottom
        self.width = self.side + 0.6
        self.height = self.side + 0.6

    def draw(self, drawing, x, y):
        side = self.side
        cx, cy = x + 0.3, y + 0.3
        drawing.rect(MET3, x, y, x + self.width, y + self.height)
        drawing.rect(CAPM, cx, cy, cx + side, cy + side)
        drawing.rect(MET4, cx + 0.2, cy + 0.2, cx + side - 0.2, cy + side - 0.2)
        count = int((side - 0.8 - 0.2) / 0.4 + 1e-6) + 1
        offset = snap((side - (0.2 + (count - 1) * 0.4)) / 2)
        for column in range(count):
            for row in range(count):
                drawing.rect(VIA3, cx + offset + column * 0.4, cy + offset + row * 0.4,
                             cx + offset + column * 0.4 + 0.2, cy + offset + row * 0.4 + 0.2)

        # The top plate leaves on met4 and drops to met3 2 um below the bottom plate, because
        # met3 that is not a bottom plate must keep 1.2 um from one.
        top_x = cx + min(1.0, side * 0.25)
        bottom_x = cx + side - min(1.0, side * 0.25)
        drop = y - 2.0
        drawing.rect(MET4, top_x - 0.2, drop - 0.2, top_x + 0.2, cy + 0.4)
        drawing.via3(top_x, drop)
        drawing.rect(MET3, bottom_x - 0.2, y - 0.1, bottom_x + 0.2, y + 0.1)
        return [], [(top_x, drop, self.top), (bottom_x, y + 0.1, self.bottom)]


class Band:
    """A row of islands with its tracks: sources, drains and resistor tops above, gates below.

    kind is "n" or "r" (islands in one vss ring), "p" (each well group in its own ring) or "c"
    (capacitors, no ring). wells names the body net of each island for "p" bands, and below can
    set the order of the tracks below, shields included.
    """

    def __init__(self, kind, islands, wells=None, gap=0.8, below=None):
        self.kind, self.islands, self.wells, self.gap = kind, islands, wells or [], gap
        self.below = below


def groups(band):
    """Runs of neighbouring islands that share a ring, with the ring's net."""
    if band.kind == "c":
        return [(None, band.islands)]
    if band.kind in ("n", "r"):
        return [("vss", band.islands)]
    runs = []
    for island, well in zip(band.islands, band.wells):
        if runs and runs[-1][0] == well:
            runs[-1][1].append(island)
        else:
            runs.append((well, [island]))
    return runs


def draw_ring(drawing, kind, x0, y0, x1, y1):
    """A tap ring of 0.41 um with its inner edge on the box, in an n-well for kind "p"."""
    t = 0.41
    implant = NSDM if kind == "p" else PSDM
    for box in ((x0 - t, y0 - t, x1 + t, y0), (x0 - t, y1, x1 + t, y1 + t),
                (x0 - t, y0, x0, y1), (x1, y0, x1 + t, y1)):
        drawing.rect(TAP, *box)
    for box in ((x0 - t, y0 - t, x1 + t, y0), (x0 - t, y1, x1 + t, y1 + t),
                (x0 - t, y0 - t, x0, y1 + t), (x1, y0 - t, x1 + t, y1 + t)):
        drawing.rect(LI, box[0] + 0.04, box[1] + 0.04, box[2] - 0.04, box[3] - 0.04)
    drawing.rect(implant, x0 - t - 0.125, y0 - t - 0.125, x1 + t + 0.125, y0 + 0.125)
    drawing.rect(implant, x0 - t - 0.125, y1 - 0.125, x1 + t + 0.125, y1 + t + 0.125)
    drawing.rect(implant, x0 - t - 0.125, y0 - t - 0.125, x0 + 0.125, y1 + t + 0.125)
    drawing.rect(implant, x1 - 0.125, y0 - t - 0.125, x1 + t + 0.125, y1 + t + 0.125)

    # contacts along each side, clear of the corners
    for horizontal, fixed, start, end in ((True, y0 - t / 2, x0 - t, x1 + t), (True, y1 + t / 2, x0 - t, x1 + t),
                                          (False, x0 - t / 2, y0 + 0.12, y1 - 0.12),
                                          (False, x1 + t / 2, y0 + 0.12, y1 - 0.12)):
        if horizontal:
            start, end = start + 0.12, end - 0.12
        count = int((end - start - 0.17) / 0.34 + 1e-6) + 1
        first = snap((start + end) / 2 - (0.17 + (count - 1) * 0.34) / 2)
        for index in range(count):
            low = first + index * 0.34
            if horizontal:
                drawing.rect(LICON, low, fixed - 0.085, low + 0.17, fixed + 0.085)
            else:
                drawing.rect(LICON, fixed - 0.085, low, fixed + 0.085, low + 0.17)
    if kind == "p":
        drawing.rect(NWELL, x0 - t - 0.18, y0 - t - 0.18, x1 + t + 0.18, y1 + t + 0.18)


class Layout:
    """Stacks bands upward in two columns, gives every net a met3 trunk on the left, and joins them.

    Bands of the first column reach the trunks on met2 tracks. Those of the second column, right of
    the first, reach them on met4 tracks, which pass over the first column.
    """

    def __init__(self, name, nets, right=()):
        self.name = name
        self.drawing = Drawing(name)
        self.trunk_x = {net: 1.0 + index * TRUNK_PITCH for index, net in enumerate(nets)}
        self.right_nets, self.pending = list(right), []
        self.trunk_span = {}
        self.left = {1: 1.0 + len(nets) * TRUNK_PITCH + 2.0}
        self.y = {1: 0.0, 2: 0.0}
        self.right = self.left[1]

    def reach(self, net, y):
        low, high = self.trunk_span.get(net, (y, y))
        self.trunk_span[net] = (min(low, y), max(high, y))

    def track(self, net, y, x_end, column, x_start=None):
        """A track from the net's trunk to x_end at height y.

        A net on a trunk right of the bands gets its track from x_start onward once the bands are all placed.
        """
        if net in self.right_nets and net not in self.trunk_x:
            self.pending.append((net, y, x_start, column))
            return
        trunk = self.trunk_x[net]
        if trunk > x_end:
            x_end, trunk = trunk, x_start
            self.drawing.rect(MET2, trunk - 0.2, y - 0.15, x_end + 0.2, y + 0.15)
            self.drawing.via2(x_end, y)
            self.reach(net, y)
            return
        if column == 1:
            self.drawing.rect(MET2, trunk - 0.2, y - 0.15, x_end + 0.2, y + 0.15)
            self.drawing.via2(trunk, y)
        else:
            self.drawing.rect(MET4, trunk - 0.2, y - 0.2, x_end + 0.25, y + 0.2)
            self.drawing.via3(trunk, y)
        self.reach(net, y)

    def land(self, x, y, layer, column):
        """Takes a met1 or met3 strap at (x, y) onto the column's track layer."""
        d = self.drawing
        if layer == MET3:
            if column == 1:
                d.via2(x, y)
            else:
                d.via3(x, y)
            return
        d.via1(x, y)
        if column == 2:
            d.via2(x, y)
            d.via3(x, y)
            d.square(MET3, x, y, 0.5)

    def add(self, band, column=1):
        d = self.drawing
        if column not in self.left:
            self.left[column] = self.right + 4.0
        pitch = TRACK_PITCH if column == 1 else 1.2
        runs = groups(band)
        ringed = band.kind != "c"
        side, below, above = (1.2, 1.2, 1.2) if band.kind == "r" else (0.5, 1.0, 0.6)

        # horizontal placement of islands and rings
        placed, x = [], self.left[column] + (0.41 + side + 0.2 if ringed else 0.0)
        boxes = []
        for net, islands in runs:
            start = x
            for island in islands:
                placed.append((island, x))
                x = snap(x + island.width + band.gap)
            x -= band.gap
            boxes.append((net, start, x))
            x += (2 * (0.41 + side) + 2.0 if band.kind == "p" else band.gap)
        height = max(island.height for island, _ in placed)

        # nets below and above
        ups, downs = [], []
        for island, _ in placed:
            if isinstance(island, Mos):
                ups += island.nodes
                downs += island.gates
            elif isinstance(island, Resistor):
                ups.append(island.top)
                downs.append(island.bottom)
            else:
                downs += [island.top, island.bottom]
        for net, _, _ in boxes:
            if net:
                ups.append(net)
        up_nets = list(dict.fromkeys(ups))
        down_nets = list(dict.fromkeys(downs))
        if band.below:
            assert set(down_nets) <= set(band.below)
            down_nets = band.below

        # vertical placement
        base = snap(self.y[column] + BAND_GAP)
        down_tracks = {net: base + pitch / 2 + index * pitch for index, net in enumerate(down_nets)}
        top_of_down = base + len(down_nets) * pitch
        if band.kind == "c":
            bottom = top_of_down + 2.6
        else:
            bottom = top_of_down + 0.6 + 0.41 + below
        top = bottom + height
        ring_top = top + (above if ringed else 0.0)
        up_base = ring_top + (0.41 + 0.6 if ringed else 0.6)
        up_tracks = {net: up_base + pitch / 2 + index * pitch for index, net in enumerate(up_nets)}

        connections_up, connections_down = [], []
        for island, ix in placed:
            up, down = island.draw(d, ix, bottom + (height - island.height if isinstance(island, Capacitor) else 0))
            connections_up += up
            connections_down += down

        # rings, each taken up to its net's track at both top corners
        if ringed:
            for net, x0, x1 in boxes:
                rx0, ry0, rx1, ry1 = x0 - side, bottom - below, x1 + side, top + above
                draw_ring(d, "p" if band.kind == "p" else "n", rx0, ry0, rx1, ry1)
                if band.kind == "r":
                    d.rect(PSDM, rx0, ry0, rx1, ry1)
                for corner in (rx0 - 0.205, rx1 + 0.205):
                    d.square(MCON, corner, ry1 + 0.205, 0.17)
                    connections_up.append((corner, ry1 + 0.205 - 0.145, net))
                self.right = max(self.right, rx1 + 0.41 + 0.18)

        # straps up and down to the tracks
        x_end, x_start = {}, {}
        strap = MET3 if band.kind == "c" else MET1
        for direction, connections, tracks in (("up", connections_up, up_tracks), ("down", connections_down, down_tracks)):
            for cx, cy, net in connections:
                ty = tracks[net]
                if strap == MET3:
                    d.rect(MET3, cx - 0.2, cy, cx + 0.2, ty)
                else:
                    d.rect(MET1, cx - 0.115, cy, cx + 0.115, ty)
                self.land(cx, ty, strap, column)
                x_end[(direction, net)] = max(x_end.get((direction, net), cx), cx)
                x_start[(direction, net)] = min(x_start.get((direction, net), cx), cx)
            for net, ty in tracks.items():
                self.track(net, ty, x_end.get((direction, net), x), column, x_start.get((direction, net)))

        self.right = max(self.right, x + 1.0)
        self.y[column] = up_base + len(up_nets) * pitch

    def finish(self, ports):
        d = self.drawing
        for index, net in enumerate(self.right_nets):
            self.trunk_x[net] = self.right + 1.0 + index * TRUNK_PITCH
        for net, y, x_start, column in self.pending:
            assert column == 1
            self.track(net, y, x_start, column, x_start)
        if self.right_nets:
            self.right = max(self.trunk_x.values()) + 1.0
        for net, (low, high) in self.trunk_span.items():
            x = self.trunk_x[net]
            d.rect(MET3, x - 0.2, low - 0.5, x + 0.2, high + 0.5)
        for net in ports.split():
            if net not in self.trunk_span:
                # still labelled, so that LVS reports the open port
                print(f"{self.name}: port {net} has no connection", file=sys.stderr)
                self.reach(net, 1.0)
                x = self.trunk_x[net]
                d.rect(MET3, x - 0.2, 0.5, x + 0.2, 1.5)
            low, high = self.trunk_span[net]
            d.label(MET3, net, self.trunk_x[net], (low + high) / 2)
        d.rect(BOUNDARY, 0, 0, self.right, max(self.y.values()) + BAND_GAP)
        return d.cell


# Cells

def mos(name, nodes, gates):
    model, w, l, fingers = CORE[name]
    return Mos("n" if model.startswith("n") else "p", model.endswith("lvt"), l, w / fingers, nodes, gates)


def alternate(first, second, fingers):
    """Source and drain nodes of a plain multi-finger device, first at the ends."""
    return [(first, second)[index % 2] for index in range(fingers + 1)]


def units(pattern, first, second):
    """Two-finger units sharing the outer node, in the order of pattern (A or B)."""
    nodes, gates = [], []
    for letter in pattern:
        drain, gate = first if letter == "A" else second
        nodes += [None, drain]
        gates += [gate, gate]
    return nodes, gates


def shared(pattern, common, first, second):
    nodes, gates = units(pattern, first, second)
    return [common if node is None else node for node in nodes] + [common], gates


def ota_core():
    # Trunks from left to right. A track crosses every trunk right of its own, so the outputs
    # come first and never pass over cm1.
    nets = ["outp", "outn", "vdd", "vss", "vbt", "vbpc", "tail_mid", "tail", "inp", "inn", "dp", "dn", "vcp",
            "o1p", "o1n", "vbnc", "sp", "sn", "cm1", "degp", "degn", "zp", "zn", "cmo"]
    layout = Layout("ota_core", nets)

    # second-stage NMOS at the bottom of the first column
    nodes, gates = shared("ABBAABBA", "vss", ("outp", "o1p"), ("outn", "o1n"))
    layout.add(Band("n", [Mos("n", False, CORE["xn_2p"][2], CORE["xn_2p"][1] / CORE["xn_2p"][3], nodes, gates)]))

    # NMOS cascodes, then the loads, single fingers taken in turn
    # The loads' gate track (cm1) must not lie next to an output track: a fraction of a femtofarad
    # from the outputs to cm1 closes a positive common-mode loop through the first stage. The
    # cascode band below it ends in its vss ring track, which shields it.
    cascodes = []
    for index in range(CORE["xn_cp"][3]):
        cascodes.append(mos("xn_cp", ["sp", "o1p"], ["vbnc"]))
        cascodes.append(mos("xn_cn", ["sn", "o1n"], ["vbnc"]))
    layout.add(Band("n", cascodes, gap=0.8))
    loads = []
    for index in range(CORE["xn_lp"][3]):
        loads.append(mos("xn_lp", ["degp", "sp"], ["cm1"]))
        loads.append(mos("xn_ln", ["degn", "sn"], ["cm1"]))
    layout.add(Band("n", loads, gap=0.8))

    # PMOS cascodes, each in a well on its own source
    fingers = CORE["xp_cp"][3]
    layout.add(Band("p", [mos("xp_cp", alternate("dp", "o1p", fingers), ["vcp"] * fingers),
                          mos("xp_cn", alternate("dn", "o1n", fingers), ["vcp"] * fingers)],
                    wells=["dp", "dn"]))

    # input pair: two rows, AB over BA, a dummy at each end tied to the tail
    for pattern in ("AB", "BA"):
        nodes, gates = shared(pattern, "tail", ("dp", "inp"), ("dn", "inn"))
        pair = Mos("p", True, CORE["xp_inp"][2], CORE["xp_inp"][1] / CORE["xp_inp"][3],
                   ["tail"] + nodes + ["tail"], ["tail"] + gates + ["tail"])
        layout.add(Band("p", [pair], wells=["vdd"]))

    # second-stage PMOS and the tail cascode, each in a vdd well
    nodes, gates = shared("ABBAABBA", "vdd", ("outp", "cmo"), ("outn", "cmo"))
    layout.add(Band("p", [Mos("p", False, CORE["xp_2p"][2], CORE["xp_2p"][1] / CORE["xp_2p"][3], nodes, gates)],
                    wells=["vdd"]))
    fingers = CORE["xp_tailc"][3]
    layout.add(Band("p", [mos("xp_tailc", alternate("tail_mid", "tail", fingers), ["vbpc"] * fingers)],
                    wells=["vdd"]))
    # second column: resistors, Miller capacitors and the tail
    _, w_dp, l_dp, _ = CORE["xr_dp"]
    _, w_dn, l_dn, _ = CORE["xr_dn"]
    _, w_zp, l_zp, _ = CORE["xr_zp"]
    _, w_zn, l_zn, _ = CORE["xr_zn"]
    layout.add(Band("r", [Resistor(w_dp, l_dp, "degp", "vss"), Resistor(w_dn, l_dn, "degn", "vss"),
                          Resistor(w_zp, l_zp, "o1p", "zp"), Resistor(w_zn, l_zn, "o1n", "zn")], gap=2.5), column=2)

    for pattern in ("ABBA", "BAAB"):
        caps = []
        for letter in pattern:
            name, top, bottom = ("xc_cp", "zp", "outp") if letter == "A" else ("xc_cn", "zn", "outn")
            side = CORE[name][1]
            caps.append(Capacitor(side, top, bottom))
        layout.add(Band("c", caps, gap=3.0), column=2)

    # tail above them
    fingers = CORE["xp_tail"][3]
    layout.add(Band("p", [mos("xp_tail", alternate("vdd", "tail_mid", fingers), ["vbt"] * fingers)],
                    wells=["vdd"]), column=2)

    return layout.finish(PORTS["ota_core"])


def ota_cmfb():
    # cm1 sits at the far end, beside the first-stage nodes and away from the output loop
    # cm1 gets its trunk on the right, beyond the first-stage switches and capacitors, where no
    # output wire reaches: every crossing with outp, outn or cmo adds to a positive CM loop.
    nets = ["outp", "outn", "cmo", "vdd", "vss", "ck1", "ck2", "ck1_b", "ck2_b", "refc", "vbp", "vrep", "vbn1",
            "ref_tp", "ref_bp", "ref_tn", "ref_bn", "first_tp", "first_bp", "first_tn", "first_bn",
            "o1p", "o1n"]
    layout = Layout("ota_cmfb", nets, right=["cm1"])

    # capacitor tracks: the output loop's, a vss shield, then the first-stage loop's
    below = ["outp", "cmo", "outn", "ref_tp", "ref_bp", "ref_tn", "ref_bn", "vss",
             "first_tp", "first_bp", "first_tn", "first_bn", "o1p", "o1n", "cm1"]
    layout.add(Band("c", [Capacitor(side, top, bottom) for top, bottom, side in CMFB_CAPS.values()], gap=3.0,
                    below=below))
    layout.add(Band("n", [Mos("n", True, SWITCH_L["n"], wn, [a, b], [en])
                          for a, b, en, _, wn, _ in SWITCHES.values()], gap=0.8))
    layout.add(Band("p", [Mos("p", True, SWITCH_L["p"], wp, [a, b], [en_b])
                          for a, b, _, en_b, _, wp in SWITCHES.values()], wells=["vdd"] * len(SWITCHES), gap=0.8))
    return layout.finish(PORTS["ota_cmfb"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gds", help="folder for the GDS files")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for build in (ota_core, ota_cmfb):
        cell = build()
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell)
        library.write_gds(out / f"{cell.name}.gds")
        print(f"wrote {out / cell.name}.gds")


if __name__ == "__main__":
    main()
