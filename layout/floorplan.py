#!/usr/bin/env python3
"""Floorplan of the OTA (ota_cmfb over ota_core over the trim), its parent wires and their loads."""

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
    net: str
    x: float
    y0: float
    y1: float
    jog: float = 0.0

    @property
    def length(self):
        return abs(self.y1 - self.y0) + self.jog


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


def place(core, cmfb, trim):
    """ota_cmfb above ota_core and the trim below it, centre lines aligned."""
    core.x, core.y = 0.0, 0.0
    cmfb.x, cmfb.y = 0.0, core.height + GAP
    trim.x, trim.y = 0.0, -GAP - trim.height


def route(core, cmfb, trim, trim_ports):
    """Straight vertical wires between facing pins, and the core's other bottom pins past the trim."""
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
            wires.append(Wire(net, x, core.height, cmfb.y, abs(target - x)))

    core_bottom = core.edge_pins("bottom")
    for port in trim_ports:
        if port not in RAILS and port not in [net for net, _, _ in core_bottom] and port in [
                net for net, _, _ in core.pins]:
            raise FloorplanError(f"trim port {port} is not on the bottom edge of ota_core")
    for net, x, y in core_bottom:
        if net in RAILS:
            continue
        if net in trim_ports:
            wires.append(Wire(net, x, 0.0, -GAP))
        else:
            # leaves the OTA past the trim, in a channel beside it
            wires.append(Wire(net, x, 0.0, trim.y))
    return wires


def loads(wires):
    """Ground capacitance of each net and coupling between neighbouring parallel wires, in fF."""
    ground, coupling = {}, {}
    per_um = (AREA_AF * WIRE_WIDTH + 2 * FRINGE_AF) / 1000
    for wire in wires:
        ground[wire.net] = ground.get(wire.net, 0.0) + per_um * wire.length
    for wire in wires:
        low, high = sorted((wire.y0, wire.y1))
        neighbours = []
        for other in wires:
            if other is wire or other.x <= wire.x:
                continue
            other_low, other_high = sorted((other.y0, other.y1))
            overlap = min(high, other_high) - max(low, other_low)
            if overlap > 0:
                neighbours.append((other.x, other, overlap))
        if not neighbours:
            continue
        _, other, overlap = min(neighbours, key=lambda item: item[0])
        if other.net == wire.net:
            continue
        spacing = other.x - wire.x - WIRE_WIDTH
        value = SIDEWALL_AF / (spacing + SIDEWALL_OFFSET) * overlap / 1000
        key = tuple(sorted((wire.net, other.net)))
        coupling[key] = coupling.get(key, 0.0) + value
    return ground, coupling


def spice_lines(ground, coupling, wires):
    lines = [MARKER, "* met3 at 0.4 um: ground from area and fringe, coupling only between neighbouring wires"]
    for net in sorted(ground):
        length = sum(wire.length for wire in wires if wire.net == net)
        lines.append(f"cw_{net} {net} vss {ground[net]:.3f}f $ {length:.1f} um")
    for (first, second), value in sorted(coupling.items()):
        lines.append(f"cc_{first}_{second} {first} {second} {value:.4f}f")
    return lines


def update(spice_path, lines):
    """Replaces the marked block at the end of the ota subcircuit."""
    text = Path(spice_path).read_text()
    match = re.search(r"^\.ends ota\s*$", text, re.M)
    if not match:
        raise FloorplanError(f"{spice_path}: no '.ends ota'")
    start = text.find(MARKER)
    head = text[:start].rstrip("\n") + "\n\n" if start >= 0 else text[:match.start()].rstrip("\n") + "\n\n"
    Path(spice_path).write_text(head + "\n".join(lines) + "\n" + text[match.start():])


def current(spice_path):
    """The marked block now in ota.spice, or None."""
    text = Path(spice_path).read_text()
    start = text.find(MARKER)
    if start < 0:
        return None
    end = re.search(r"^\.ends ota\s*$", text[start:], re.M)
    if not end:
        raise FloorplanError(f"{spice_path}: no '.ends ota' after the wire loads")
    return text[start:start + end.start()].rstrip("\n").split("\n")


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
        axes.plot([wire.x, wire.x], [wire.y0, wire.y1], color="tab:red", linewidth=0.8)
    named = {}
    for wire in wires:
        named.setdefault(wire.net, wire)
    for net, wire in named.items():
        axes.text(wire.x, max(wire.y0, wire.y1) + 0.5, net, rotation=90, fontsize=6, ha="center", va="bottom")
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
        trim = Block("trim", core.width, area / core.width, drawn=False)
        place(core, cmfb, trim)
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
                f"devices. Parent wires on met3 in red, {GAP:g} um between blocks. {args.note}")
        picture([cmfb, core, trim], wires, args.picture, note)
        print(f"wrote {args.picture}")


if __name__ == "__main__":
    main()
