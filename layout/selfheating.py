#!/usr/bin/env python3
"""Writes build/extracted/CELL.selft0.spice: Magic's netlist of a drawn cell with self-heating off on every npn13G2."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HBT = re.compile(r"^(X\S*\s.*\bnpn13g2\b.*?)\s*$", re.IGNORECASE)


def cooled(text):
    """Every npn13G2 line with selft=0, as the schematic has it; refuses a netlist with none or with selft set."""
    lines, changed = [], 0
    for line in text.splitlines():
        match = HBT.match(line)
        if match:
            if "selft" in line.lower():
                raise SystemExit(f"selfheating.py: the extraction already sets selft: {line}")
            line = f"{match.group(1)} selft=0"
            changed += 1
        lines.append(line)
    if not changed:
        raise SystemExit("selfheating.py: the extracted netlist holds no npn13G2")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    for cell in sys.argv[1:]:
        source = ROOT / "build/extracted" / f"{cell}.spice"
        if not source.exists():
            raise SystemExit(f"selfheating.py: {source} is missing: run signoff extract first")
        source.with_name(f"{cell}.selft0.spice").write_text(cooled(source.read_text()))
