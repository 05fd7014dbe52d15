"""Drawing primitives of sky130A shared by the OTA's cell scripts: layers, vias and devices."""

import argparse
from pathlib import Path

import gdstk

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

    def hbar(self, layer, x0, x1, y, width):
        self.rect(layer, x0, y - width / 2, x1, y + width / 2)

    def vbar(self, layer, x, y0, y1, width):
        self.rect(layer, x - width / 2, y0, x + width / 2, y1)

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


def mim_plates(drawing, x, y, side, plate=True):
    """One cap_mim_m3_1 unit's plates, met3 box corner at (x, y), met4 sheet on a via3 array.

    plate=False leaves out the met3 box, for units that share one bottom plate. Returns the capm box.
    """
    cx, cy = x + 0.3, y + 0.3
    if plate:
        drawing.rect(MET3, x, y, x + side + 0.6, y + side + 0.6)
    drawing.rect(CAPM, cx, cy, cx + side, cy + side)
    drawing.rect(MET4, cx + 0.2, cy + 0.2, cx + side - 0.2, cy + side - 0.2)
    count = int((side - 0.8 - 0.2) / 0.4 + 1e-6) + 1
    offset = snap((side - (0.2 + (count - 1) * 0.4)) / 2)
    for column in range(count):
        for row in range(count):
            drawing.rect(VIA3, cx + offset + column * 0.4, cy + offset + row * 0.4,
                         cx + offset + column * 0.4 + 0.2, cy + offset + row * 0.4 + 0.2)
    return cx, cy, cx + side, cy + side


class Capacitor:
    """A square cap_mim_m3_1 unit: bottom plate on met3, top plate on met4, both taken down."""

    def __init__(self, side, top, bottom):
        self.side, self.top, self.bottom = snap(side), top, bottom
        self.width = self.side + 0.6
        self.height = self.side + 0.6

    def draw(self, drawing, x, y):
        side = self.side
        cx, cy, _, _ = mim_plates(drawing, x, y, side)

        # The top plate leaves on met4 and drops to met3 2 um below the bottom plate, because
        # met3 that is not a bottom plate must keep 1.2 um from one.
        top_x = cx + min(1.0, side * 0.25)
        bottom_x = cx + side - min(1.0, side * 0.25)
        drop = y - 2.0
        drawing.rect(MET4, top_x - 0.2, drop - 0.2, top_x + 0.2, cy + 0.4)
        drawing.via3(top_x, drop)
        drawing.rect(MET3, bottom_x - 0.2, y - 0.1, bottom_x + 0.2, y + 0.1)
        return [], [(top_x, drop, self.top), (bottom_x, y + 0.1, self.bottom)]


def draw_ring(drawing, kind, x0, y0, x1, y1):
    """A tap ring of 0.41 um with its inner edge on the box, in an n-well for kind "p".

    Every side is contacted along its whole length, tap to li and li to a met1 ring, so no part of
    the ring hangs on long li. Wires cross the ring on met2 or above.
    """
    t = 0.41
    implant = NSDM if kind == "p" else PSDM
    sides = ((x0 - t, y0 - t, x1 + t, y0), (x0 - t, y1, x1 + t, y1 + t),
             (x0 - t, y0 - t, x0, y1 + t), (x1, y0 - t, x1 + t, y1 + t))
    for box in sides:
        drawing.rect(TAP, *box)
        drawing.rect(LI, box[0] + 0.04, box[1] + 0.04, box[2] - 0.04, box[3] - 0.04)
        drawing.rect(MET1, box[0] + 0.04, box[1] + 0.04, box[2] - 0.04, box[3] - 0.04)
    drawing.rect(implant, x0 - t - 0.125, y0 - t - 0.125, x1 + t + 0.125, y0 + 0.125)
    drawing.rect(implant, x0 - t - 0.125, y1 - 0.125, x1 + t + 0.125, y1 + t + 0.125)
    drawing.rect(implant, x0 - t - 0.125, y0 - t - 0.125, x0 + 0.125, y1 + t + 0.125)
    drawing.rect(implant, x1 - 0.125, y0 - t - 0.125, x1 + t + 0.125, y1 + t + 0.125)

    # contacts along each side: licon at 0.34 um, mcon at 0.36 um
    for horizontal, fixed, start, end in ((True, y0 - t / 2, x0 - t, x1 + t), (True, y1 + t / 2, x0 - t, x1 + t),
                                          (False, x0 - t / 2, y0 + 0.12, y1 - 0.12),
                                          (False, x1 + t / 2, y0 + 0.12, y1 - 0.12)):
        if horizontal:
            start, end = start + 0.12, end - 0.12
        for cut, pitch in ((LICON, 0.34), (MCON, 0.36)):
            count = int((end - start - 0.17) / pitch + 1e-6) + 1
            first = snap((start + end) / 2 - (0.17 + (count - 1) * pitch) / 2)
            for index in range(count):
                low = first + index * pitch
                if horizontal:
                    drawing.rect(cut, low, fixed - 0.085, low + 0.17, fixed + 0.085)
                else:
                    drawing.rect(cut, fixed - 0.085, low, fixed + 0.085, low + 0.17)
    if kind == "p":
        drawing.rect(NWELL, x0 - t - 0.18, y0 - t - 0.18, x1 + t + 0.18, y1 + t + 0.18)


def write(cell, out):
    """Writes one cell into OUT/NAME.gds."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    path = out / f"{cell.name}.gds"
    library.write_gds(path)
    print(f"wrote {path}")


def main(draw, description):
    """Command line of a cell script: draws the cell and writes it into --out."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--out", default="build/gds", help="folder for the GDS file")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    write(draw(), out)
