#!/usr/bin/env python3
"""Floorplan of the OTA (ota_cmfb over ota_core, the trim beside it), its parent wires and their loads."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

# met3 parent wires; capacitances from Magic's sky130A tech file (aF/um2, aF/um)
WIRE_WIDTH = 0.4
AREA_AF = 12.37
FRINGE_AF = 40.99
SIDEWALL_AF = 74.0
SIDEWALL_OFFSET = 0.40
GAP = 4.0
TRACK_PITCH = 1.0

# The rails are wide straps, and their capacitance is decoupling rather than a load.
RAILS = ("vdd", "vss")

# Footprint of a schematic-only block, per device, with room for its wiring
MIM_MARGIN = 2.0
RESISTOR_PITCH = 0.35 + 0.5
RESISTOR_HEADS = 4.5
MOS_MARGIN = 1.5
WIRING_SHARE = 1.5

MARKER = "* estimated wire loads, written by layout/floorplan.py"


class FloorplanError(Exception):
    pass


@dataclass
class Block:
    name: str
    width: float
    height: float
    pins: list = field(default_factory=list)  # (net, x, y) relative to the centre line and lower edge
    drawn: bool = True
    x: float = 0.0
    y: float = 0.0

    def edge_pins(self, edge):
        """Pins on one edge: top, bottom, left or right, in the parent's coordinates."""
        found = []
        for net, px, py in self.pins:
            on = {"top": abs(py - self.height) < 0.01, "bottom": abs(py) < 0.01,
                  "left": abs(px + self.width / 2) < 0.01, "right": abs(px - self.width / 2) < 0.01}[edge]
            if on:
                found.append((net, self.x + px, self.y + py))
        return found


@dataclass
class Wire:
    """One straight segment of a parent net, vertical or horizontal."""
    net: str
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def length(self):
        return abs(self.x1 - self.x0) + abs(self.y1 - self.y0)

    @property
    def vertical(self):
        return abs(self.x1 - self.x0) < 1e-9


def read_cell(path):
    """A drawn cell's size and met3 pins from its GDS, relative to its centre line and lower edge."""
    path = Path(path)
    if not path.is_file():
        raise FloorplanError(f"{path}: no such GDS")
    library = gdstk.read_gds(path)
    tops = library.top_level()
    if len(tops) != 1:
        raise FloorplanError(f"{path}: expected one top cell, found {len(tops)}")
    cell = tops[0]
    boxes = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (235, 4)]
    if not boxes:
        raise FloorplanError(f"{path}: no boundary (235/4)")
    (x0, y0), (x1, y1) = boxes[0]
    centre = (x0 + x1) / 2
    pins = []
    for label in cell.labels:
        if (label.layer, label.texttype) != (70, 5):
            continue
        lx, ly = label.origin
        # a pin's label sits on its stub; the stub ends on the nearest edge
        distances = {"bottom": ly - y0, "top": y1 - ly, "left": lx - x0, "right": x1 - lx}
        edge = min(distances, key=distances.get)
        if distances[edge] > 2.0:
            raise FloorplanError(f"{path}: pin {label.text} lies {distances[edge]:.2f} um inside the boundary")
        px, py = lx - centre, ly - y0
        if edge == "bottom":
            py = 0.0
        elif edge == "top":
            py = y1 - y0
        elif edge == "left":
            px = -(x1 - x0) / 2
        else:
            px = (x1 - x0) / 2
        pins.append((label.text, px, py))
    if not pins:
        raise FloorplanError(f"{path}: no met3 pin labels (70/5)")
    return Block(cell.name, x1 - x0, y1 - y0, pins)


def subcircuit(text, name):
    """Ports and device lines of one .subckt in a SPICE text, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", joined, re.M | re.S | re.I)
    if not match:
        raise FloorplanError(f"no subcircuit {name}")
    lines = [line.split() for line in match.group(2).splitlines() if line.strip() and not line.startswith("*")]
    return match.group(1).split(), lines


def parameters(words):
    values = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            values[key.lower()] = float(value)
    return values


def footprint(text, name):
    """Estimated area in um2 of a schematic block from its devices."""
    _, lines = subcircuit(text, name)
    area = 0.0
    for words in lines:
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
        if model is None:
            continue
        size = parameters(words)
        if "cap_mim" in model:
            area += (size["w"] + MIM_MARGIN) * (size["l"] + MIM_MARGIN)
        elif "res_" in model:
            area += RESISTOR_PITCH * (size["l"] + RESISTOR_HEADS) * max(1.0, size["w"] / 0.35)
        else:
            area += (size["w"] + MOS_MARGIN) * (size["l"] + MOS_MARGIN)
    if area == 0.0:
        raise FloorplanError(f"{name}: no kit device to size its footprint")
    return area * WIRING_SHARE


def channel_nets(core, trim_ports):
    """Nets that run from the core's bottom pins to the trim, in track order from the top."""
    rightmost = {}
    for net, x, _ in core.edge_pins("bottom"):
        if net in trim_ports and net not in RAILS:
            rightmost[net] = max(rightmost.get(net, x), x)
    for port in trim_ports:
        if port not in RAILS and port not in rightmost and port in [net for net, _, _ in core.pins]:
            raise FloorplanError(f"trim port {port} is not on the bottom edge of ota_core")
    return sorted(rightmost, key=lambda net: rightmost[net])


def place(core, cmfb, trim, tracks):
    """ota_cmfb above ota_core, centre lines aligned; the trim left of the core, level with it.

    A channel below the core carries the trim's nets, one track each, so that the OTA's inputs
    leave the core's bottom edge straight down towards the MDAC.
    """
    channel = GAP + (2 * tracks - 1) * TRACK_PITCH
    core.x, core.y = 0.0, channel
    cmfb.x, cmfb.y = 0.0, core.y + core.height + GAP
    trim.x, trim.y = -core.width / 2 - GAP - trim.width / 2, 0.0
    return channel


def route(core, cmfb, trim, trim_ports):
    """Straight wires between the facing pins of the two drawn cells, and the channel to the trim."""
    wires = []
    upper = {}
    for net, x, y in cmfb.edge_pins("bottom"):
        upper.setdefault(net, []).append(x)
    lower = {}
    for net, x, y in core.edge_pins("top"):
        lower.setdefault(net, []).append(x)
    for net in sorted(set(upper) | set(lower)):
        if net in RAILS:
            continue
        if net not in upper or net not in lower:
            raise FloorplanError(f"{net} has a pin on only one of the facing edges of ota_core and ota_cmfb")
        for x in lower[net]:
            target = min(upper[net], key=lambda other: abs(other - x))
            top = core.y + core.height
            wires.append(Wire(net, x, top, x, cmfb.y))
            if abs(target - x) > 1e-9:
                wires.append(Wire(net, x, cmfb.y, target, cmfb.y))

    # a vss shield between neighbouring tracks, so dp and dn couple to ground, not to a bias line
    order = channel_nets(core, trim_ports)
    trim_edge = trim.x + trim.width / 2
    for net, x, y in core.edge_pins("bottom"):
        if net in RAILS:
            continue
        if net in order:
            track = core.y - GAP / 2 - 2 * order.index(net) * TRACK_PITCH
            wires.append(Wire(net, x, core.y, x, track))
        else:
            wires.append(Wire(net, x, core.y, x, 0.0))
    above = None
    for index, net in enumerate(order):
        track = core.y - GAP / 2 - 2 * index * TRACK_PITCH
        right = max(x for name, x, _ in core.edge_pins("bottom") if name == net)
        wires.append(Wire(net, trim_edge, track, right, track))
        if above is not None:
            shield = track + TRACK_PITCH
            wires.append(Wire("vss", trim_edge, shield, above, shield))
        above = right
    return wires


def loads(wires):
    """Ground capacitance of each net and coupling between neighbouring parallel wires, in fF."""
    ground, coupling = {}, {}
    per_um = (AREA_AF * WIRE_WIDTH + 2 * FRINGE_AF) / 1000
    for wire in wires:
        ground[wire.net] = ground.get(wire.net, 0.0) + per_um * wire.length
    for wire in wires:
        # across is the coordinate that separates parallel wires, along the one they share
        across = wire.x0 if wire.vertical else wire.y0
        low, high = sorted((wire.y0, wire.y1) if wire.vertical else (wire.x0, wire.x1))
        neighbours = []
        for other in wires:
            if other is wire or other.vertical != wire.vertical:
                continue
            other_across = other.x0 if other.vertical else other.y0
            if other_across <= across:
                continue
            other_low, other_high = sorted((other.y0, other.y1) if other.vertical else (other.x0, other.x1))
            overlap = min(high, other_high) - max(low, other_low)
            if overlap > 0:
                neighbours.append((other_across, other, overlap))
        if not neighbours:
            continue
        nearest = min(item[0] for item in neighbours)
        for other_across, other, overlap in neighbours:
            if other_across != nearest or other.net == wire.net:
                continue
            spacing = other_across - across - WIRE_WIDTH
            value = SIDEWALL_AF / (spacing + SIDEWALL_OFFSET) * overlap / 1000
            key = tuple(sorted((wire.net, other.net)))
            coupling[key] = coupling.get(key, 0.0) + value
    return ground, coupling


def spice_lines(ground, coupling, wires):
    """The subcircuit ota_wires: each parent net's load to vss and the coupling of neighbours."""
    nets = sorted(set(ground) - set(RAILS))
    lines = [MARKER, "* met3 at 0.4 um: ground from area and fringe, coupling only between neighbouring wires",
             f".subckt ota_wires {' '.join(nets)} vss"]
    for net in nets:
        length = sum(wire.length for wire in wires if wire.net == net)
        lines.append(f"cw_{net} {net} vss {ground[net]:.3f}f $ {length:.1f} um")
    for (first, second), value in sorted(coupling.items()):
        lines.append(f"cc_{first}_{second} {first} {second} {value:.4f}f")
    lines.append(".ends ota_wires")
    return lines


def update(spice_path, lines):
    """Replaces ota_wires at the end of ota.spice, or appends it."""
    text = Path(spice_path).read_text()
    start = text.find(MARKER)
    head = text[:start] if start >= 0 else text
    Path(spice_path).write_text(head.rstrip("\n") + "\n\n" + "\n".join(lines) + "\n")


def current(spice_path):
    """ota_wires as ota.spice now has it, or None; the wrapper must instantiate it on the same ports."""
    text = Path(spice_path).read_text()
    start = text.find(MARKER)
    if start < 0:
        return None
    lines = text[start:].rstrip("\n").split("\n")
    header = next((line for line in lines if line.startswith(".subckt ota_wires ")), None)
    if header is None or lines[-1] != ".ends ota_wires":
        raise FloorplanError(f"{spice_path}: ota_wires is not whole")
    ports = header.split()[2:]
    if not re.search(rf"^xwires\s+{re.escape(' '.join(ports))}\s+ota_wires\s*$", text[:start], re.M):
        raise FloorplanError(f"{spice_path}: the ota wrapper does not instantiate ota_wires on its ports "
                             f"({' '.join(ports)})")
    return lines


def picture(blocks, wires, path, note):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import patches, pyplot

    figure, axes = pyplot.subplots(figsize=(6, 8), dpi=100)
    colours = {True: "#d8e4f0", False: "#eeeeee"}
    for block in blocks:
        axes.add_patch(patches.Rectangle((block.x - block.width / 2, block.y), block.width, block.height,
                                         facecolor=colours[block.drawn], edgecolor="0.2"))
        kind = "drawn" if block.drawn else "schematic, estimated"
        axes.text(block.x, block.y + block.height / 2, f"{block.name}\n{block.width:.0f} x {block.height:.0f} um\n({kind})",
                  ha="center", va="center", fontsize=9)
    for wire in wires:
        axes.plot([wire.x0, wire.x1], [wire.y0, wire.y1], color="0.6" if wire.net in RAILS else "tab:red", linewidth=0.8)
    left = min(block.x - block.width / 2 for block in blocks)
    right = max(block.x + block.width / 2 for block in blocks)
    bottom = min(block.y for block in blocks)
    top = max(block.y + block.height for block in blocks)
    axes.set_xlim(left - 10, right + 10)
    axes.set_ylim(bottom - 10, top + 10)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_ylabel("um")
    axes.set_title("OTA floorplan", fontsize=11)
    figure.text(0.01, 0.01, note, fontsize=7, color="0.3", wrap=True)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path)
    pyplot.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/gds", help="folder with ota_core.gds and ota_cmfb.gds")
    parser.add_argument("--cells", default="cells", help="folder with trim.spice and ota.spice")
    parser.add_argument("--write-loads", action="store_true", help="rewrite the wire loads in ota.spice")
    parser.add_argument("--check", action="store_true",
                        help="fail unless ota.spice holds the wire loads of these GDS files")
    parser.add_argument("--picture", help="PNG of the floorplan")
    parser.add_argument("--note", default="", help="caption text naming the commit that drew it")
    args = parser.parse_args()

    try:
        core = read_cell(Path(args.gds) / "ota_core.gds")
        cmfb = read_cell(Path(args.gds) / "ota_cmfb.gds")
        trim_text = (Path(args.cells) / "trim.spice").read_text()
        trim_ports, _ = subcircuit(trim_text, "trim")
        area = footprint(trim_text, "trim")
        trim = Block("trim", area / core.height, core.height, drawn=False)
        place(core, cmfb, trim, len(channel_nets(core, trim_ports)))
        wires = route(core, cmfb, trim, trim_ports)
    except (FloorplanError, OSError) as problem:
        sys.exit(f"floorplan: {problem}")

    ground, coupling = loads(wires)
    lines = spice_lines(ground, coupling, wires)
    print("\n".join(lines))
    if args.check:
        try:
            committed = current(Path(args.cells) / "ota.spice")
        except (FloorplanError, OSError) as problem:
            sys.exit(f"floorplan: {problem}")
        if committed != lines:
            sys.exit("floorplan: the wire loads in cells/ota.spice are not those of this layout; "
                     "run python3 layout/floorplan.py --write-loads")
        print("floorplan: the wire loads in cells/ota.spice match the layout")
    if args.write_loads:
        update(Path(args.cells) / "ota.spice", lines)
    if args.picture:
        note = ("ota_core and ota_cmfb from their GDS; the trim's footprint is estimated from its schematic "
                f"devices. Parent wires in red, vss shields in grey, {GAP:g} um between blocks. {args.note}")
        picture([cmfb, core, trim], wires, args.picture, note)
        print(f"wrote {args.picture}")


if __name__ == "__main__":
    main()
