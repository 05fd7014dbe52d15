#!/usr/bin/env python3
"""Draws ota_cmfb, the OTA's two switched-capacitor CMFB networks, mirrored about x = 0."""

import gdstk

from devices import (BOUNDARY, LI, LICON, MCON, MET1, MET2, MET3, MET4, NSDM, NWELL, PSDM, TAP,
                     Drawing, Mos, main, mim_plates, snap)

# Transmission gates: a, b, enable, its complement, wn, wp (a is the node away from the centre line)
SWITCHES = {
    "xs_otp": ("outp",     "ref_tp", "ck2", "ck2_b", 1,    2),
    "xs_rtp": ("ref_tp",   "refc",   "ck1", "ck1_b", 1,    2),
    "xs_rbp": ("vbp",      "ref_bp", "ck1", "ck1_b", 1,    2),
    "xs_obp": ("ref_bp",   "cmo",    "ck2", "ck2_b", 1,    2),
    "xs_otn": ("outn",     "ref_tn", "ck2", "ck2_b", 1,    2),
    "xs_rtn": ("ref_tn",   "refc",   "ck1", "ck1_b", 1,    2),
    "xs_rbn": ("vbp",      "ref_bn", "ck1", "ck1_b", 1,    2),
    "xs_obn": ("ref_bn",   "cmo",    "ck2", "ck2_b", 1,    2),
    "xs_2tp": ("o1p",      "first_tp", "ck2", "ck2_b", 0.42, 0.84),
    "xs_1tp": ("first_tp", "vrep",     "ck1", "ck1_b", 0.42, 0.84),
    "xs_1bp": ("vbn1",     "first_bp", "ck1", "ck1_b", 0.42, 0.84),
    "xs_2bp": ("first_bp", "cm1",      "ck2", "ck2_b", 0.42, 0.84),
    "xs_2tn": ("o1n",      "first_tn", "ck2", "ck2_b", 0.42, 0.84),
    "xs_1tn": ("first_tn", "vrep",     "ck1", "ck1_b", 0.42, 0.84),
    "xs_1bn": ("vbn1",     "first_bn", "ck1", "ck1_b", 0.42, 0.84),
    "xs_2bn": ("first_bn", "cm1",      "ck2", "ck2_b", 0.42, 0.84),
    "xreset_first": ("o1p", "o1n",     "ck1", "ck1_b", 1,    2),
}
SWITCH_L = {"n": 0.15, "p": 0.35}

# Capacitors: top plate, bottom plate, side of the square unit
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

# Left half, in the names of the p side
SWITCH_X = {"xs_ot": -24.0, "xs_rt": -22.2, "xs_rb": -16.0, "xs_ob": -14.2,
            "xs_2t": -7.8, "xs_1t": -6.0, "xs_1b": -3.8, "xs_2b": -2.0}

# Each net's track between the NMOS and PMOS rows, and its met3 lane
ROUTES = {
    "outp": (0, -25.4), "ref_tp": (1, -23.1), "ref_bp": (2, -15.1), "cmo": (3, -12.22),
    "refc": (4, -21.2), "vbp": (5, -17.0),
    "cm1": (0, 0.0), "o1p": (1, -0.9), "first_tp": (2, -6.9), "first_bp": (3, -2.9),
    "vrep": (4, -5.3), "vbn1": (5, -4.5),
}

# Pins on the top edge; the bottom edge follows the floorplan of the OTA
TOP_PINS = {"refc": -23.7, "vbp": -19.0, "ck1": -13.6, "vrep": -8.3, "vdd": -1.7,
            "vss": 1.7, "vbn1": 8.3, "ck2": 13.6, "ck1_b": 18.0, "ck2_b": 22.7}
BOTTOM_PINS = {"outp": -14.0, "cmo": -10.0, "o1p": -5.0, "cm1": 0.0}

# Rows, from the bottom
SENSE_Y = 3.0
REFRESH_TOP = 22.45
LANDING_Y = 23.9
PTAP_Y = 24.5
GATE_TRACK_Y = {"ck1": 25.4, "ck2": 26.0, "ck1_b": 35.3, "ck2_b": 35.9}
NMOS_Y = 26.9
TRACK_Y = [28.5 + 0.6 * index for index in range(6)]
NWELL_Y = 31.9
PMOS_TOP = 34.2
NTAP_Y = 36.4
RAIL_Y = {"cmo": 37.6, "refc": 38.2, "vbp": 38.8, "vrep": 39.4, "vbn1": 40.0,
          "ck1": 40.6, "ck2": 41.2, "vss": 41.8}
HEIGHT = 42.8
HALF_WIDTH = 28.2

# vss shield: its lane beside the sense capacitors, its turn and its lane beside the refresh capacitors
SHIELD_X = (-7.6, -11.22)
SHIELD_TURN = 12.5

# met3 lanes at each side edge, carrying the ptap strip and the NMOS gate tracks up to their rails
EDGE_LANES = {"vss": -26.2, "ck2": -26.9, "ck1": -27.6}

MIRROR = {"outp": "outn", "o1p": "o1n", "ref_tp": "ref_tn", "ref_bp": "ref_bn",
          "first_tp": "first_tn", "first_bp": "first_bn"}
P_NAME = {n: p for p, n in MIRROR.items()}


def tap_strip(d, net, x0, x1, y0):
    """A horizontal tap 0.41 um high, contacted along its length to a met1 strip."""
    t = 0.41
    d.rect(TAP, x0, y0, x1, y0 + t)
    d.rect(LI, x0 + 0.04, y0 + 0.04, x1 - 0.04, y0 + t - 0.04)
    d.rect(MET1, x0 + 0.04, y0 + 0.04, x1 - 0.04, y0 + t - 0.04)
    d.rect(PSDM if net == "vss" else NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + t + 0.125)
    center = y0 + t / 2
    for cut, pitch in ((LICON, 0.34), (MCON, 0.36)):
        count = int((x1 - x0 - 0.24 - 0.17) / pitch + 1e-6) + 1
        first = snap((x0 + x1) / 2 - (0.17 + (count - 1) * pitch) / 2)
        for index in range(count):
            d.rect(cut, first + index * pitch, center - 0.085, first + index * pitch + 0.17, center + 0.085)


def flipped(d, device, x, top):
    """Draws a device upside down, diffusion top at top, so that its gates are contacted above."""
    scratch = Drawing("scratch")
    up, down = device.draw(scratch, x, -top)
    for polygon in scratch.cell.polygons:
        d.cell.add(polygon.mirror((0, 0), (1, 0)))
    return [(cx, -cy, net) for cx, cy, net in up], [(cx, -cy, net) for cx, cy, net in down]


def lane(d, x, y0, y1):
    d.vbar(MET3, x, min(y0, y1), max(y0, y1), 0.4)


def tgate(d, center, a, b, en, en_b, wn, wp):
    """NMOS below, PMOS above, each node strapped on met1 from one diffusion to the other.

    Returns each node's x for its via to a track.
    """
    n_up, n_down = Mos("n", True, SWITCH_L["n"], wn, [a, b], [en]).draw(d, center - 0.365, NMOS_Y)
    p_up, p_down = flipped(d, Mos("p", True, SWITCH_L["p"], wp, [a, b], [en_b]), center - 0.465, PMOS_TOP)
    nodes = []
    for (xn, yn, net), (xp, yp, _) in zip(n_up, p_up):
        d.vbar(MET1, xn, yn, NMOS_Y + wn, 0.23)
        d.rect(MET1, min(xn, xp) - 0.115, NMOS_Y + wn, max(xn, xp) + 0.115, PMOS_TOP - wp)
        d.vbar(MET1, xp, PMOS_TOP - wp, yp, 0.23)
        nodes.append((xp, net))

    # gates down to the clock tracks below and up to their complements above
    for (x, y, net), track in ((n_down[0], GATE_TRACK_Y[en]), (p_down[0], GATE_TRACK_Y[en_b])):
        d.vbar(MET1, x, track, y, 0.23)
        d.via1(x, track)
    return nodes


def half(side):
    """The left half in left-half coordinates, drawn from the table lines of one side."""
    d = Drawing(f"half_{side}")
    name = (lambda net: net) if side == "p" else (lambda net: P_NAME.get(net, net))
    caps = {key[:-1]: value for key, value in CMFB_CAPS.items() if key.endswith(side)}
    ends = {}

    def reach(net, y):
        ends.setdefault(name(net), []).append(y)

    # output loop, sense capacitor: its pins below, its top plate up to the outp lane
    top, bottom, size = caps["xc_o"]
    x0, y0 = BOTTOM_PINS["cmo"] + 0.2 - size - 0.6, SENSE_Y
    left, low, right, high = mim_plates(d, x0, y0, size)
    pin_top = BOTTOM_PINS[name(top)]
    d.vbar(MET4, pin_top, 0.8, low + 0.6, 0.4)
    d.via3(pin_top, 1.0)
    d.vbar(MET3, pin_top, 0.0, 1.2, 0.4)
    d.label(MET3, top, pin_top, 0.5)
    d.vbar(MET3, BOTTOM_PINS[name(bottom)], 0.0, y0 + 0.1, 0.4)
    d.label(MET3, bottom, BOTTOM_PINS[name(bottom)], 0.5)
    strap_x = left + 0.6
    outp_lane = ROUTES[name(top)][1]
    d.rect(MET4, strap_x - 0.2, high - 0.4, strap_x + 0.2, high + 1.2)
    d.rect(MET4, outp_lane - 0.2, high + 0.8, strap_x + 0.2, high + 1.2)
    d.via3(outp_lane, high + 1.0)
    reach(top, high + 1.0)
    reach(bottom, y0 + size + 0.5)

    # first-stage loop, sense capacitor on the shared cm1 plate
    top, bottom, size = caps["xc_1"]
    left, low, right, high = mim_plates(d, -0.8 - size, SENSE_Y, size, plate=False)
    pin_top = BOTTOM_PINS[name(top)]
    d.vbar(MET4, pin_top, 0.8, low + 0.6, 0.4)
    d.via3(pin_top, 1.0)
    d.vbar(MET3, pin_top, 0.0, 1.2, 0.4)
    d.label(MET3, top, pin_top, 0.5)
    up_x = ROUTES[name(top)][1]
    d.vbar(MET4, up_x, high - 0.6, high + 1.85, 0.4)
    d.via3(up_x, high + 1.65)
    reach(top, high + 1.65)

    # refresh capacitors, top edges level, both plates taken up to their lanes
    for key, plate_right in (("xc_r", -13.62), ("xc_r1", -2.3)):
        top, bottom, size = caps[key]
        left, low, right, high = mim_plates(d, plate_right - size - 0.6, REFRESH_TOP - size - 0.6, size)
        top_x, bottom_x = ROUTES[name(top)][1], ROUTES[name(bottom)][1]
        d.vbar(MET4, top_x, high - 0.6, LANDING_Y + 0.2, 0.4)
        d.via3(top_x, LANDING_Y)
        reach(top, LANDING_Y)
        reach(bottom, REFRESH_TOP - 0.1)

    # vss shield between the loops, from the sense row up to the ptap strip
    # cmo follows the output common mode, so its coupling into cm1 and first_bp closes the same
    # positive loop through the first stage as the outputs' own.
    d.vbar(MET3, SHIELD_X[0], 1.5, SHIELD_TURN + 0.2, 0.4)
    d.hbar(MET3, SHIELD_X[1] - 0.2, SHIELD_X[0] + 0.2, SHIELD_TURN, 0.4)
    d.vbar(MET3, SHIELD_X[1], SHIELD_TURN - 0.2, PTAP_Y + 0.405, 0.4)
    d.via1(SHIELD_X[1], PTAP_Y + 0.205)
    d.via2(SHIELD_X[1], PTAP_Y + 0.205)

    # switches
    nodes = {}
    for key, center in SWITCH_X.items():
        a, b, en, en_b, wn, wp = SWITCHES[key + side]
        for x, net in tgate(d, center, a, b, en, en_b, wn, wp):
            nodes.setdefault(name(net), []).append(x)

    # the reset switch's own node, from the centre device
    reset_a, reset_b = SWITCHES["xreset_first"][:2]
    nodes.setdefault(name(reset_a if side == "p" else reset_b), []).append(-0.32)

    # tracks, vias and lanes
    rails = {}
    for net, xs in nodes.items():
        track, lane_x = ROUTES[net]
        y = TRACK_Y[track]
        for x in xs:
            d.via1(x, y)
        d.hbar(MET2, min(xs + [lane_x]) - 0.16, max(xs + [lane_x]) + 0.16, y, 0.3)
        d.via2(lane_x, y)
        reach_y = [y] + ends.get(net, [])
        if net in RAIL_Y:
            reach_y.append(RAIL_Y[net])
            rails[net] = lane_x
            d.via2(lane_x, RAIL_Y[net])
        lane(d, lane_x, min(reach_y) - 0.2, max(reach_y) + 0.2)
    return d, rails


def ota_cmfb():
    d = Drawing("ota_cmfb")
    rail_x = {net: [abs(x)] for net, x in TOP_PINS.items() if net in RAIL_Y}

    # halves: the p side as drawn, the n side mirrored
    for side in ("p", "n"):
        part, rails = half(side)
        for polygon in part.cell.polygons:
            d.cell.add(polygon.mirror((0, 0), (0, 1)) if side == "n" else polygon)
        for label in part.cell.labels:
            x, y = label.origin
            d.cell.add(gdstk.Label(label.text, (-x if side == "n" else x, y), layer=label.layer,
                                   texttype=label.texttype))
        for net, x in rails.items():
            rail_x.setdefault(net, []).append(abs(x))

    # cm1 plate under both first-stage sense capacitors, its pin and its lane
    size = CMFB_CAPS["xc_1p"][2]
    d.rect(MET3, -0.8 - size, SENSE_Y, 0.8 + size, SENSE_Y + size + 0.6)
    d.vbar(MET3, 0.0, 0.0, SENSE_Y + 0.1, 0.4)
    d.label(MET3, "cm1", 0.0, 0.5)
    d.vbar(MET3, 0.0, SENSE_Y + size + 0.5, TRACK_Y[ROUTES["cm1"][0]] + 0.2, 0.4)
    d.via2(0.0, TRACK_Y[ROUTES["cm1"][0]])

    # reset switch across the centre line
    a, b, en, en_b, wn, wp = SWITCHES["xreset_first"]
    tgate(d, 0.0, a, b, en, en_b, wn, wp)

    # taps and the n-well
    tap_strip(d, "vss", -26.5, 26.5, PTAP_Y)
    tap_strip(d, "vdd", -26.6, 26.6, NTAP_Y)
    d.rect(NWELL, -26.8, NWELL_Y, 26.8, NTAP_Y + 0.6)

    # gate tracks and side lanes
    for net in ("ck1", "ck2"):
        reach = abs(EDGE_LANES[net]) + 0.2
        d.hbar(MET2, -reach, reach, GATE_TRACK_Y[net], 0.3)
    for net in ("ck1_b", "ck2_b"):
        reach = max(abs(x) for x in SWITCH_X.values()) + 0.3
        d.hbar(MET2, -reach, reach, GATE_TRACK_Y[net], 0.3)
    for sign in (-1, 1):
        for net, x in EDGE_LANES.items():
            x *= sign
            low = PTAP_Y + 0.205 if net == "vss" else GATE_TRACK_Y[net]
            if net == "vss":
                d.via1(x, low)
            d.via2(x, low)
            d.via2(x, RAIL_Y[net])
            lane(d, x, low - 0.2, RAIL_Y[net] + 0.2)
            rail_x.setdefault(net, []).append(abs(x))

    # rails, symmetric
    for net, xs in rail_x.items():
        reach = max(xs) + 0.2
        d.hbar(MET2, -reach, reach, RAIL_Y[net], 0.3)

    # top pins
    for net, x in TOP_PINS.items():
        if net in RAIL_Y:
            y = RAIL_Y[net]
            d.via2(x, y)
        elif net == "vdd":
            y = NTAP_Y + 0.205
            d.via1(x, y)
            d.via2(x, y)
        else:
            y = GATE_TRACK_Y[net]
            d.via2(x, y)
        d.vbar(MET3, x, y - 0.2, HEIGHT, 0.4)
        d.label(MET3, net, x, HEIGHT - 0.5)

    d.rect(BOUNDARY, -HALF_WIDTH, 0.0, HALF_WIDTH, HEIGHT)
    return d.cell


if __name__ == "__main__":
    main(ota_cmfb, __doc__)
