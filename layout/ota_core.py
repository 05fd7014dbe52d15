#!/usr/bin/env python3
"""Draws ota_core for sky130A, mirrored about its centre line at x = 0."""

from devices import BOUNDARY, MET1, MET2, MET3, MET4, PSDM, Capacitor, Drawing, Mos, Resistor, draw_ring, main

PAIRS = [("outp", "outn"), ("o1p", "o1n"), ("inp", "inn"), ("dp", "dn"), ("sp", "sn"), ("degp", "degn"),
         ("zp", "zn"), ("midp", "midn")]
SWAP = {a: b for a, b in PAIRS} | {b: a for a, b in PAIRS}

PITCH = 0.6
HALF_WIDTH = 51.0

# Riser columns of the left half on met3; the right half has the same at -x with p and n swapped
CENTRE = {"sp": -2.5, "vbt": -3.0, "o1p": -5.0, "vbpc": -6.0, "degp": -7.5, "tail": -7.5, "inp": -9.0,
          "cmo": -10.0, "dp": -12.0, "vcp": -15.0, "vss": -18.0, "vdd": -21.0}
SIDE = {"cmo": -23.0, "o1p": -24.5, "outp": -26.0, "zp": -27.5, "outn": -23.0, "zn": -24.5}
OUTER = {"vss": -48.5, "vdd": -50.0}
CAP_X = -29.2


def other(net):
    return SWAP.get(net, net)


def on(side, net):
    """A left-half net as seen on the given side (-1 left, +1 right)."""
    return net if side < 0 else other(net)


def mirrored(mos, x):
    """The right-hand copy of a strip drawn at x on the left, and its x."""
    copy = Mos(mos.kind, mos.lvt, mos.l, mos.w, [other(n) for n in reversed(mos.nodes)],
               [other(n) for n in reversed(mos.gates)])
    return copy, -(x + mos.width)


def flip(strip, x):
    if isinstance(strip, Resistor):
        return Resistor(strip.w, strip.l, other(strip.top), other(strip.bottom)), -(x + strip.width)
    return mirrored(strip, x)


class Core:
    def __init__(self):
        self.d = Drawing("ota_core")
        self.landings = {}

    # wiring

    def strap(self, x, y, track):
        self.d.vbar(MET1, x, min(y, track), max(y, track), 0.23)
        self.d.via1(x, track)

    def land(self, net, x, y):
        self.d.via2(x, y)
        self.landings.setdefault((net, x), []).append(y)

    def riser(self, net, x, low=None, high=None):
        ys = self.landings.get((net, x), [])
        low = min(ys + ([low] if low is not None else []))
        high = max(ys + ([high] if high is not None else []))
        self.d.rect(MET3, x - 0.2, low - 0.2 if low > 0 else 0, x + 0.2, high + 0.2 if high < self.top else high)

    def row(self, y, strips, below, above, reach, ties=()):
        """Gate tracks, strips and source/drain tracks upward from y; returns the tracks and the top.

        reach maps a net to the riser columns that land on its tracks, ties gives ring sides (x, net)
        that its tracks contact.
        """
        d = self.d
        low = {net: y + 0.5 + index * PITCH for index, net in enumerate(below)}
        base = y + 0.5 + (len(below) - 1) * PITCH + 0.9 if below else y + 1.0
        height = max(strip.height for strip, _ in strips)
        high = {net: base + height + 0.6 + index * PITCH for index, net in enumerate(above)}
        xs = {}
        for strip, x in strips:
            up, down = strip.draw(d, x, base)
            for cx, cy, net in up:
                self.strap(cx, cy, high[net])
                xs.setdefault(("up", net), []).append(cx)
            for cx, cy, net in down:
                self.strap(cx, cy, low[net])
                xs.setdefault(("down", net), []).append(cx)
        for direction, tracks in (("down", low), ("up", high)):
            for net, ty in tracks.items():
                points = xs.get((direction, net), []) + reach.get(net, [])
                points += [x for x, tie in ties if tie == net]
                d.hbar(MET2, min(points) - 0.3, max(points) + 0.3, ty, 0.3)
                for x in reach.get(net, []):
                    self.land(net, x, ty)
                for x, tie in ties:
                    if tie == net:
                        d.via1(x, ty)
        top = base + height + 0.6 + (len(above) - 1) * PITCH + 0.5
        return low, high, top

    def ring(self, kind, x0, y0, x1, y1, fill=False):
        draw_ring(self.d, kind, x0, y0, x1, y1)
        if fill:
            self.d.rect(PSDM, x0, y0, x1, y1)


def reach(pairs):
    """Riser columns on both sides from the left half's (net, x) list."""
    result = {}
    for net, x in pairs:
        result.setdefault(net, []).append(x)
        result.setdefault(other(net), []).append(-x)
    return result


def sides(x0, x1, net):
    return [(x0 - 0.205, net), (x1 + 0.205, net)]


def alternate(first, second, fingers):
    return [(first, second)[index % 2] for index in range(fingers + 1)]


def quad_row(core, y, kind, lvt, l, w, nodes, gate, gap, below, above, risers, ring=None):
    """One row of a cross-quad: the left cell with the given nodes, the right cell its mirror image.

    The second row of the quad passes the nodes of the other device. ring draws a ring around each
    cell and ties it to that cell's first node.
    """
    left = Mos(kind, lvt, l, w, nodes, [gate] * (len(nodes) - 1))
    x_left = -gap / 2 - left.width
    right, x_right = mirrored(left, x_left)
    ties = []
    if ring:
        margin = 0.6
        for cell, x in ((left, x_left), (right, x_right)):
            ties += sides(x - margin, x + cell.width + margin, cell.nodes[0])
    low, high, top = core.row(y, [(left, x_left), (right, x_right)], below, above, risers, ties)
    if ring:
        for cell, x in ((left, x_left), (right, x_right)):
            core.ring(ring, x - 0.6, y, x + cell.width + 0.6, top)
    return low, high, top


def draw():
    core = Core()
    d = core.d

    # supply channel along the bottom edge
    for side in (-1, 1):
        d.hbar(MET2, side * CENTRE["vss"], side * OUTER["vss"], 1.0, 0.3)
        d.hbar(MET2, side * CENTRE["vdd"], side * OUTER["vdd"], 2.0, 0.3)
        core.land("vss", side * CENTRE["vss"], 1.0)
        core.land("vss", side * OUTER["vss"], 1.0)
        core.land("vdd", side * CENTRE["vdd"], 2.0)
        core.land("vdd", side * OUTER["vdd"], 2.0)
    supply = lambda net: reach([(net, CENTRE[net])])

    # tail and tail cascode in one vdd well
    y = 3.5
    tail = Mos("p", False, 2, 60, alternate("vdd", "tail_mid", 6), ["vbt"] * 6)
    cascode = Mos("p", False, 1, 25, alternate("tail_mid", "tail", 3), ["vbpc"] * 3)
    x_tail = -tail.width / 2
    x_cascode = x_tail - 0.8 - cascode.width
    strips = [(tail, x_tail), (cascode, x_cascode), mirrored(cascode, x_cascode)]
    x0, x1 = x_cascode - 0.6, -x_cascode + 0.6
    risers = reach([("vbt", CENTRE["vbt"]), ("vbpc", CENTRE["vbpc"]), ("tail", CENTRE["tail"])]) | supply("vdd")
    _, _, top = core.row(y, strips, ["vbt", "vbpc"], ["vdd", "tail_mid", "tail"], risers, sides(x0, x1, "vdd"))
    core.ring("p", x0, y, x1, top)

    # input pair, one row ABBA with a dummy at each end
    y = top + 2.6
    nodes = ["tail", "tail", "dp", "tail", "dn", "tail", "dn", "tail", "dp", "tail", "tail"]
    gates = ["tail", "inp", "inp", "inn", "inn", "inn", "inn", "inp", "inp", "tail"]
    pair = Mos("p", True, 1, 25, nodes, gates)
    x_pair = -pair.width / 2
    x0, x1 = x_pair - 0.6, -x_pair + 0.6
    risers = reach([("inp", CENTRE["inp"]), ("tail", CENTRE["tail"]), ("dp", CENTRE["dp"])]) | supply("vdd")
    _, _, top = core.row(y, [(pair, x_pair)], ["inp", "inn", "tail"], ["tail", "dp", "dn", "vdd"], risers,
                         sides(x0, x1, "vdd"))
    core.ring("p", x0, y, x1, top)

    # PMOS cascodes, a cross-quad of wells on their own sources
    y = top + 2.8
    risers = reach([("vcp", CENTRE["vcp"]), ("o1p", CENTRE["o1p"]), ("dp", CENTRE["dp"])])
    for first in ("p", "n"):
        source, drain = ("dp", "o1p") if first == "p" else ("dn", "o1n")
        _, _, top = quad_row(core, y, "p", True, 2, 30, alternate(source, drain, 4), "vcp", 3.8, ["vcp"],
                             ["o1p", "o1n", "dp", "dn"], risers, ring="p")
        y = top + 2.8
    cascode_top = top

    # cmo pins joined across the centre, below the reach of cm1
    y_cmo = cascode_top + 1.2
    d.hbar(MET4, CENTRE["cmo"] - 0.2, -CENTRE["cmo"] + 0.2, y_cmo, 0.4)
    for x in (CENTRE["cmo"], -CENTRE["cmo"]):
        d.via3(x, y_cmo)
        core.landings.setdefault(("cmo", x), []).append(y_cmo)

    # NMOS cascodes and loads, cross-quads in one vss ring
    y = cascode_top + 2.4
    ring_bottom = y
    risers = reach([("vbnc", 0.0), ("sp", CENTRE["sp"]), ("o1p", CENTRE["o1p"])])
    risers["vbnc"] = [0.0]
    nmos_rows = []
    for first in ("n", "p"):
        source, drain = ("sp", "o1p") if first == "p" else ("sn", "o1n")
        nmos_rows.append(("cascode", alternate(source, drain, 2), "vbnc", ["vbnc"], ["sp", "sn", "o1p", "o1n"]))
    for first in ("n", "p"):
        source, drain = ("degp", "sp") if first == "p" else ("degn", "sn")
        nmos_rows.append(("load", alternate(source, drain, 2), "cm1", ["cm1"], ["degp", "degn", "sp", "sn"]))
    nmos_rows[-1] = nmos_rows[-1][:4] + (nmos_rows[-1][4] + ["vss"],)
    for kind, nodes, gate, below, above in nmos_rows:
        if kind == "cascode":
            w, l, row_risers = 2.5, 0.5, risers
        else:
            w, l = 9, 2
            row_risers = reach([("sp", CENTRE["sp"]), ("degp", CENTRE["degp"])]) | {"cm1": [0.0]}
            row_risers |= supply("vss")
        left = Mos("n", False, l, w, nodes, [gate] * 2)
        x_left = -0.4 - left.width
        strips = [(left, x_left), mirrored(left, x_left)]
        ties = sides(-7.6 - 0.6, 7.6 + 0.6, "vss") if "vss" in above else []
        _, _, top = core.row(y, strips, below, above, row_risers, ties)
        y = top
    core.ring("n", -8.2, ring_bottom, 8.2, top)
    loads_top = top

    # degeneration resistors D A B B A D, two series segments each
    y = loads_top + 2.6
    pitch = 2.85 + 1.3
    segments = [("vss", "vss"), ("degp", "midp"), ("vss", "midn"), ("degn", "midn"), ("vss", "midp"),
                ("vss", "vss")]
    strips = [(Resistor(2.85, 26, top_net, bottom_net), (index - 2.5) * pitch - 2.85 / 2)
              for index, (top_net, bottom_net) in enumerate(segments)]
    x0, x1 = -2.5 * pitch - 2.85 / 2 - 1.2, 2.5 * pitch + 2.85 / 2 + 1.2
    risers = reach([("degp", CENTRE["degp"])]) | supply("vss")
    _, _, top = core.row(y, strips, ["midp", "midn", "vss"], ["degp", "degn", "vss"], risers,
                         sides(x0, x1, "vss"))
    core.ring("n", x0, y, x1, top, fill=True)
    centre_top = top

    # pins and jogs along the top edge
    y_outp, y_cmo_jog, y_o1p = centre_top + 3.2, centre_top + 2.4, centre_top + 1.6
    core.top = centre_top + 4.6
    side_top = centre_top

    # second stages and zero resistors, left half drawn and mirrored
    for side in (-1, 1):
        x = lambda value: -side * value
        n = lambda net: on(side, net)
        centre_x = -38.0

        # jogs from the top pins to the side columns
        for net, pin_x, y_jog in (("outp", -14.0, y_outp), ("cmo", CENTRE["cmo"], y_cmo_jog),
                                  ("o1p", CENTRE["o1p"], y_o1p)):
            d.hbar(MET2, x(pin_x), x(SIDE[net]), y_jog, 0.3)
            core.land(n(net), x(pin_x), y_jog)
            core.land(n(net), x(SIDE[net]), y_jog)

        def band(strip, top_edge, below, above, supply_net, kind):
            x_left = centre_x - strip.width / 2
            if side > 0:
                strip, x_left = flip(strip, x_left)
            height = 0.5 + (len(below) - 1) * PITCH + 0.9 + strip.height + 0.6 + (len(above) - 1) * PITCH + 0.5
            y0 = top_edge - height
            ring_x0, ring_x1 = x_left - 1.2, x_left + strip.width + 1.2
            columns = {}
            for net in below + above:
                columns[n(net)] = [x(OUTER[net])] if net == supply_net else [x(SIDE[net])]
            core.row(y0, [(strip, x_left)], [n(net) for net in below], [n(net) for net in above], columns,
                     sides(ring_x0, ring_x1, supply_net))
            core.ring(kind, ring_x0, y0, ring_x1, y0 + height, fill=isinstance(strip, Resistor))
            return y0 - 2.6

        top_edge = side_top
        second_p = Mos("p", False, 0.5, 7.5, alternate("vdd", "outp", 8), ["cmo"] * 8)
        top_edge = band(second_p, top_edge, ["cmo"], ["outp", "vdd"], "vdd", "p")
        second_n = Mos("n", False, 1, 20, alternate("vss", "outp", 8), ["o1p"] * 8)
        top_edge = band(second_n, top_edge, ["o1p"], ["outp", "vss"], "vss", "n")
        zero = Resistor(1.41, 4, "o1p", "zp")
        top_edge = band(zero, top_edge, ["zp"], ["o1p", "vss"], "vss", "n")

        # Miller capacitors, A B B A from the top on the left
        pattern = ["p", "n", "n", "p"]
        y_cap = top_edge - 1.2 - 17.75
        for index, letter in enumerate(pattern):
            net_out, net_z = ("outp", "zp") if letter == "p" else ("outn", "zn")
            net_out, net_z = on(side, net_out), on(side, net_z)
            unit = Capacitor(17.15, net_z, net_out)
            temp = Drawing("unit")
            _, down = unit.draw(temp, CAP_X - unit.width, y_cap)
            for polygon in temp.cell.polygons:
                d.cell.add(polygon.mirror((0, 0), (0, 1)) if side > 0 else polygon)
            down = [(-cx if side > 0 else cx, cy, net) for cx, cy, net in down]
            track = {net_z: y_cap - 2.6, net_out: y_cap - 3.2}
            for cx, cy, net in down:
                d.rect(MET3, cx - 0.2, track[net], cx + 0.2, cy)
                d.via2(cx, track[net])
                column = x(SIDE[on(side, net)])
                d.hbar(MET2, cx, column, track[net], 0.3)
                core.land(net, column, track[net])
            y_cap -= 22.5
        cap_bottom = y_cap + 22.5 - 3.2

    # capacitor nets across the centre on met4
    for index, net in enumerate(["outp", "outn", "zp", "zn"]):
        y_cross = cap_bottom + 12.0 + index * 1.0
        left, right = SIDE[net], -SIDE[other(net)]
        d.hbar(MET4, left - 0.2, right + 0.2, y_cross, 0.4)
        for column in (left, right):
            d.via3(column, y_cross)
            core.landings.setdefault((net, column), []).append(y_cross)

    # risers
    height = core.top
    pins_bottom = {"vbt": CENTRE["vbt"], "vbpc": CENTRE["vbpc"], "inp": CENTRE["inp"], "dp": CENTRE["dp"],
                   "vcp": CENTRE["vcp"], "vss": CENTRE["vss"], "vdd": CENTRE["vdd"]}
    pins_top = {"outp": -14.0, "cmo": CENTRE["cmo"], "o1p": CENTRE["o1p"]}
    for (net, x), ys in sorted(core.landings.items()):
        base = net if x <= 0 else other(net)
        low = 0.0 if pins_bottom.get(base) == -abs(x) else None
        high = height if pins_top.get(base) == -abs(x) else None
        core.riser(net, x, low, high)
    core.riser("cm1", 0.0, high=height)
    core.riser("vbnc", 0.0, low=0.0)

    # pin labels
    for net, px in pins_bottom.items():
        d.label(MET3, net, px, 0.5)
        d.label(MET3, other(net), -px, 0.5)
    d.label(MET3, "vbnc", 0.0, 0.5)
    for net, px in pins_top.items():
        d.label(MET3, net, px, height - 0.5)
        d.label(MET3, other(net), -px, height - 0.5)
    d.label(MET3, "cm1", 0.0, height - 0.5)

    d.rect(BOUNDARY, -HALF_WIDTH, 0, HALF_WIDTH, height)
    return d.cell


if __name__ == "__main__":
    main(draw, __doc__)
