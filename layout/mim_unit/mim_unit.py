#!/usr/bin/env python3
"""One Miller capacitor unit of ota_core alone, with a met3 stub to each plate, for extraction."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from devices import BOUNDARY, MET3, Capacitor, Drawing, write  # noqa: E402

parser = argparse.ArgumentParser(description=__doc__)
parser.add_argument("--out", default="build/mim_unit/gds")
args = parser.parse_args()

drawing = Drawing("mim_unit")
for x, y, net in Capacitor(17.15, "top", "bottom").draw(drawing, 0, 0)[1]:
    drawing.rect(MET3, x - 0.2, y - 1.5, x + 0.2, y)
    drawing.label(MET3, net, x, y - 1.2)
drawing.rect(BOUNDARY, -2, -5, 20, 20)
out = Path(args.out)
out.mkdir(parents=True, exist_ok=True)
write(drawing.cell, out)
