#!/usr/bin/env python3
"""Estimated area of the blocks that stay schematic, from their netlists.

Each device gets a footprint from its drawn sizes and a margin to its neighbours (MOS: each finger
l + 0.6 um long by w/ng + 1.0 um wide, for contacts and spacing; rppd: w + 0.6 um wide by l + 1.0 um
for its heads, once for each of its b + 1 strips, and rhigh alike; cap_cmim: w + 1.2 um by l + 1.2 um). The sum is
doubled for wiring, wells and substrate ties. It is an estimate, not a layout.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ("okeref_mirror", "okeref_bias", "okeref_startup", "okeref_tree", "okeref_filter", "okeref_buffer", "okeref_standby")
WIRING = 2.0
SIZE = re.compile(r"\b(w|l|ng|b)=([0-9.]+)(u?)\b")


def size(words, name, default):
    for word in words:
        match = SIZE.fullmatch(word)
        if match and match.group(1) == name:
            return float(match.group(2))
    if default is None:
        raise ValueError(f"{words[0]} has no {name}=")
    return default


def footprint(line):
    words = line.split(";")[0].split()
    if not words or not words[0].lower().startswith("x"):
        return 0.0
    model = next((word for word in words if word.startswith(("sg13_hv", "rppd", "rhigh", "cap_cmim"))), None)
    if model is None:
        return 0.0
    w, l = size(words, "w", None), size(words, "l", None)
    if model.startswith("sg13_hv"):
        fingers = size(words, "ng", 1)
        return fingers * (l + 0.6) * (w / fingers + 1.0)
    if model in ("rppd", "rhigh"):
        return (size(words, "b", 0) + 1) * (w + 0.6) * (l + 1.0)
    return (w + 1.2) * (l + 1.2)


def estimate(block):
    text = (ROOT / "cells" / f"{block}.spice").read_text()
    return WIRING * sum(footprint(line) for line in text.splitlines())


def main():
    total = 0.0
    print("| Block | Estimated area (um2) |")
    print("|---|---|")
    for block in BLOCKS:
        area = estimate(block)
        total += area
        print(f"| {block} | {area:,.0f} |")
    print(f"| together | {total:,.0f} |")


if __name__ == "__main__":
    sys.exit(main())
