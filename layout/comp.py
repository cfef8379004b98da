"""okeref_comp: Q_S and Q_C in one common-centroid row among dummies, the reverse clamp beside it."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit

CELL = "okeref_comp"
PITCH_X = 6.7
PITCH_Y = 7.11
ROW = "DABBAABBAD"
ROWS = 3
GROUPS = {"A": "sensing", "B": "compensator", "D": "dummy"}
CUT = 0.19
CUT_PITCH = 0.41

# npn13G2 with Nx=1 about its emitter: outer p+ ring, collector strip 1.01 to 1.25 and base strip -1.26 to -1.02 on Metal1
RING_LEFT, RING_BOTTOM, RING_RIGHT, RING_TOP, RING_WIDTH = -3.15, -3.13, 3.15, 3.58, 0.5

layout, top = kit.new_layout(CELL)


def box(name, left, bottom, right, upper):
    kit.box(layout, top, name, left, bottom, right, upper)


def cuts(name, left, bottom, right, upper):
    """As many via cuts as fit in the box, centred in it."""
    columns = max(1, int((right - left - CUT) / CUT_PITCH) + 1)
    rows = max(1, int((upper - bottom - CUT) / CUT_PITCH) + 1)
    x0 = (left + right - (columns - 1) * CUT_PITCH - CUT) / 2
    y0 = (bottom + upper - (rows - 1) * CUT_PITCH - CUT) / 2
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * CUT_PITCH
            y = y0 + row * CUT_PITCH
            box(name, x, y, x + CUT, y + CUT)


def contacts(left, bottom, right, upper):
    """A row or column of 0.16 um contacts at a 0.4 um pitch along a strip."""
    count = int((max(right - left, upper - bottom) - 0.16) / 0.4) + 1
    horizontal = right - left > upper - bottom
    for index in range(count):
        if horizontal:
            x = (left + right - (count - 1) * 0.4 - 0.16) / 2 + index * 0.4
            y = (bottom + upper - 0.16) / 2
        else:
            x = (left + right - 0.16) / 2
            y = (bottom + upper - (count - 1) * 0.4 - 0.16) / 2 + index * 0.4
        box("Cont", x, y, x + 0.16, y + 0.16)


def ring(layer, left, bottom, right, upper, width):
    box(layer, left, bottom, right, bottom + width)
    box(layer, left, upper - width, right, upper)
    box(layer, left, bottom, left + width, upper)
    box(layer, right - width, bottom, right, upper)


# HBT array, emitters at the grid points
devices = []
active_row = ROWS // 2
row_y = active_row * PITCH_Y
numbers = {"sensing": 0, "compensator": 0, "dummy": 0}
for row in range(ROWS):
    for column, letter in enumerate(ROW):
        group = GROUPS[letter if row == active_row else "D"]
        numbers[group] += 1
        name = f"dummy{numbers[group]}" if group == "dummy" else f"x{group}{numbers[group]}"
        x, y = column * PITCH_X, row * PITCH_Y
        kit.place(layout, top, "npn13G2", {"Nx": 1}, x, y)
        devices.append({"name": name, "group": group, "array": "hbt", "column": column, "row": row, "x": x, "y": y})

# contacts on every HBT's own p+ ring, which the PCell leaves bare
for device in devices:
    x, y = device["x"], device["y"]
    contacts(x - 2.8, y - 2.96, x + 2.8, y - 2.8)
    contacts(x - 2.8, y + 3.25, x + 2.8, y + 3.41)
    contacts(x - 2.98, y - 2.48, x - 2.82, y + 2.93)
    contacts(x + 2.82, y - 2.48, x + 2.98, y + 2.93)

# avss mesh on the rings
columns = len(ROW)
array_left, array_right = RING_LEFT, (columns - 1) * PITCH_X + RING_RIGHT
array_bottom, array_top = RING_BOTTOM, (ROWS - 1) * PITCH_Y + RING_TOP
for column in range(columns + 1):
    left = max(array_left, (column - 1) * PITCH_X + RING_RIGHT - RING_WIDTH)
    right = min(array_right, column * PITCH_X + RING_LEFT + RING_WIDTH)
    box("Metal1", left, array_bottom, right, array_top)
for row in range(ROWS + 1):
    bottom = max(array_bottom, (row - 1) * PITCH_Y + RING_TOP - RING_WIDTH)
    upper = min(array_top, row * PITCH_Y + RING_BOTTOM + RING_WIDTH)
    box("Metal1", array_left, bottom, array_right, upper)

# buses along the active row
bus_left = array_left - 1.8
bus_right = array_right + 4.8
box("Metal3", bus_left, row_y + 1.35, array_right, row_y + 1.75)
box("Metal3", array_left, row_y - 0.5, bus_right, row_y + 0.5)
box("Metal3", array_left, row_y - 1.75, bus_right, row_y - 1.35)

for device in devices:
    x, y = device["x"], device["y"]
    if device["group"] == "dummy":
        box("Metal1", x - 0.35, y - 2.7, x + 0.35, y + 3.15)
        continue

    # collector to base on both sides of the emitter strap
    box("Metal1", x - 0.85, y - 1.26, x - 0.6, y + 1.25)
    box("Metal1", x + 0.6, y - 1.26, x + 0.85, y + 1.25)

    if device["group"] == "sensing":
        box("Metal2", x - 0.4, y + 1.01, x + 0.4, y + 1.75)
        cuts("Via1", x - 0.4, y + 1.035, x + 0.4, y + 1.225)
        cuts("Via2", x - 0.4, y + 1.46, x + 0.4, y + 1.65)
        box("Metal2", x - 3.1, y - 0.35, x - 0.9, y + 0.35)
        cuts("Via1", x - 3.1, y - 0.3, x - 2.7, y + 0.3)
    else:
        box("Metal2", x - 0.4, y - 1.75, x + 0.4, y - 1.03)
        cuts("Via1", x - 0.4, y - 1.235, x + 0.4, y - 1.045)
        cuts("Via2", x - 0.4, y - 1.65, x + 0.4, y - 1.46)
        cuts("Via2", x - 0.4, y - 0.095, x + 0.4, y + 0.095)

# reverse clamp, drain and gate on vout, source on fb
clamp_x = array_right + 1.5
clamp_y = row_y - 5.0
kit.place(layout, top, "nmosHV", {"w": "10u", "l": "0.6u", "ng": 1}, clamp_x, clamp_y)
devices.append({"name": "xclamp", "group": "clamp", "array": "clamp", "column": 0, "row": 0,
                "x": clamp_x + 0.64, "y": clamp_y + 5.0})
source_left, source_right = clamp_x - 0.45, clamp_x + 0.23
drain_left, drain_right = clamp_x + 1.05, clamp_x + 1.73
box("Metal1", source_left, clamp_y, source_right, clamp_y + 10.0)
box("Metal1", drain_left, clamp_y, drain_right, clamp_y + 10.8)
box("GatPoly", clamp_x + 0.34, clamp_y + 10.0, clamp_x + 0.94, clamp_y + 10.74)
box("Cont", clamp_x + 0.56, clamp_y + 10.42, clamp_x + 0.72, clamp_y + 10.58)
box("Metal1", clamp_x + 0.5, clamp_y + 10.35, drain_right, clamp_y + 10.8)
for left, right, bottom, upper in ((source_left, source_right, row_y - 1.75, row_y - 1.35),
                                   (drain_left, drain_right, row_y - 0.5, row_y + 0.5)):
    box("Metal2", left, bottom, right, upper)
    cuts("Via1", left, bottom + 0.05, right, upper - 0.05)
    cuts("Via2", left, bottom + 0.05, right, upper - 0.05)

# substrate ring round the array and the clamp
outer_left, outer_bottom = array_left - 1.8, array_bottom - 1.8
outer_right, outer_top = bus_right, array_top + 1.8
ring("Activ", outer_left, outer_bottom, outer_right, outer_top, 0.6)
ring("Metal1", outer_left, outer_bottom, outer_right, outer_top, 0.6)
box("Metal1", outer_left, outer_bottom, array_left, outer_top)
box("Metal1", outer_left, outer_bottom, array_right, array_bottom)
box("Metal1", outer_left, array_top, array_right, outer_top)
ring("pSD", outer_left - 0.2, outer_bottom - 0.2, outer_right + 0.2, outer_top + 0.2, 1.0)
contacts(outer_left + 0.5, outer_bottom + 0.22, outer_right - 0.5, outer_bottom + 0.38)
contacts(outer_left + 0.5, outer_top - 0.38, outer_right - 0.5, outer_top - 0.22)
contacts(outer_left + 0.22, outer_bottom + 0.7, outer_left + 0.38, outer_top - 0.7)
contacts(outer_right - 0.38, outer_bottom + 0.7, outer_right - 0.22, outer_top - 0.7)

# ports
kit.label(layout, top, "Metal3", "bot", bus_left + 0.3, row_y + 1.55)
kit.label(layout, top, "Metal3", "vout", bus_right - 0.3, row_y)
kit.label(layout, top, "Metal3", "fb", bus_right - 0.3, row_y - 1.55)
kit.label(layout, top, "Metal1", "avss", outer_left + 0.3, outer_bottom + 0.3)

# count what is really wired
probe = kit.connectivity(layout, top)
nets = {
    "bot": probe("Metal3", bus_left + 0.3, row_y + 1.55),
    "vout": probe("Metal3", bus_right - 0.3, row_y),
    "fb": probe("Metal3", bus_right - 0.3, row_y - 1.55),
    "avss": probe("Metal1", outer_left + 0.3, outer_bottom + 0.3),
}
if None in nets.values() or len(set(nets.values())) != len(nets):
    raise kit.LayoutError(f"{CELL}: the ports do not lie on four separate nets: {nets}")
wired = {"sensing": 0, "compensator": 0}
terminals = {"sensing": ("bot", "avss"), "compensator": ("fb", "vout")}
for device in devices:
    if device["group"] not in wired:
        continue
    x, y = device["x"], device["y"]
    collector = probe("Metal1", x - 0.3, y + 1.13)
    base = probe("Metal1", x - 0.3, y - 1.14)
    emitter = probe("Metal2", x + 0.6, y - 0.5)
    anode, cathode = terminals[device["group"]]
    if collector == base == nets[anode] and emitter == nets[cathode]:
        wired[device["group"]] += 1
kit.check_counts(CELL, wired)

for device in devices:
    device["x"], device["y"] = round(device["x"], 3), round(device["y"], 3)
kit.write(layout, top, {"cell": CELL, "chains": {}, "devices": devices, "matched": [["sensing", "compensator"]]})
