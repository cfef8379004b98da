"""Draws okeref_rref, R_main and the trim ladder in one array of rppd units."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import kit  # noqa: E402

CELL = "okeref_rref"
UNIT = {"w": "2u", "l": "2u"}
MAIN_UNITS = 163
SEGMENTS = 63
UNITS_PER_SEGMENT = 4

# Array plan, in units: R_main around three bands of ladder segments
PITCH_X = 2.9
# Rows lie 4 um apart so that the Metal1 of a ladder turn can be 1.2 um wide, which keeps each turn near 1 ohm.
PITCH_Y = 4.0
LEFT = 3
BAND_WIDTH = 4
BANDS = 3
RIGHT = 3
BOTTOM = 2
LADDER_ROWS = SEGMENTS // BANDS
TOP = 1
COLUMNS = LEFT + BANDS * BAND_WIDTH + RIGHT
ROWS = BOTTOM + LADDER_ROWS + TOP

# Unit geometry as the rppd PCell draws it, relative to the corner of its body
HEAD_LEFT = 0.02
HEAD_RIGHT = 1.98
HEAD_WIDTH = HEAD_RIGHT - HEAD_LEFT
HEADS = {"bottom": (-0.43, -0.13), "top": (2.13, 2.43)}
CONTACTS = {"bottom": -0.28, "top": 2.28}
BODY_CENTRE = 1.0

# Metal1 beside a line wider than 0.3 um (M1.e), which every extended head is
METAL1_SPACE = 0.22
GAP = PITCH_Y - (HEADS["top"][1] - HEADS["bottom"][0])

TAP_WIDTH = 0.2
TAP_PITCH = 0.45
VIA = 0.19
VIA_SPACE = 0.22
VIA_MARGIN = VIA / 2 + 0.01
METAL2_SPACE = 0.24
TIE_WIDTH = 0.6
TIE_CLEARANCE = 1.0
EDGE = 0.5


def opposite(side):
    return "top" if side == "bottom" else "bottom"


def origin(column, row):
    return column * PITCH_X, row * PITCH_Y


def head_facing(head):
    column, row, side = head
    return (column, row + 1, "bottom") if side == "top" else (column, row - 1, "top")


# Placement

def main_path():
    """R_main from tap0 down to bot, in array columns and rows, as runs of one column each."""
    top_row = ROWS
    right = LEFT + BANDS * BAND_WIDTH

    # under the ladder, up the left side, over the top, down the right side
    runs = [(6, 2, 1), (5, 1, 2), (4, 2, 1), (3, 1, 2), (2, 2, 1), (1, 1, top_row), (2, top_row, 3), (3, 3, top_row)]
    runs += [(column, top_row, top_row) for column in range(LEFT + 1, right + RIGHT)]
    runs += [(right + RIGHT, top_row, 1), (right + 2, 1, top_row - 1), (right + 1, top_row - 1, 1), (right, 1, 1)]
    path = []
    for column, first, last in runs:
        step = 1 if last >= first else -1
        path += [(column, row) for row in range(first, last + step, step)]
    if len(path) != MAIN_UNITS or len(set(path)) != len(path):
        raise kit.LayoutError(f"the planned R_main path holds {len(set(path))} distinct units, not {MAIN_UNITS}")
    return path


def main_heads(path):
    """Entry and exit head of every R_main unit. A step sideways keeps the side, a step up or down changes it."""
    sides = []
    entry = "top"
    for index, (column, row) in enumerate(path):
        exit = opposite(entry)
        sides.append((entry, exit))
        if index + 1 == len(path):
            break
        next_column, next_row = path[index + 1]
        if next_column == column and next_row == row + (1 if exit == "top" else -1):
            entry = opposite(exit)
        elif next_row == row and abs(next_column - column) == 1:
            entry = exit
        else:
            raise kit.LayoutError(f"xmain{index + 1} and xmain{index + 2} are not joined head to head")
    return sides


def segment_place(segment):
    """Columns, row and the head towards tap0 of one ladder segment."""
    band, step = divmod(segment - 1, LADDER_ROWS)
    upward = band % 2 == 0
    row = BOTTOM + 1 + (step if upward else LADDER_ROWS - 1 - step)
    first = LEFT + 1 + band * BAND_WIDTH
    return list(range(first, first + BAND_WIDTH)), row, "bottom" if upward else "top"


def plan():
    units = {}
    path = main_path()
    sides = main_heads(path)
    for index, (column, row) in enumerate(path):
        units[column, row] = {"name": f"xmain{index + 1}", "group": "main"}

    segment_heads = {}
    for segment in range(1, SEGMENTS + 1):
        columns, row, below = segment_place(segment)
        for number, column in enumerate(columns, 1):
            if (column, row) in units:
                raise kit.LayoutError(f"xseg{segment}_{number} lands on {units[column, row]['name']}")
            units[column, row] = {"name": f"xseg{segment}_{number}", "group": "seg"}
        segment_heads[segment] = ([(column, row, below) for column in columns],
                                  [(column, row, opposite(below)) for column in columns])

    dummies = 0
    for column in range(COLUMNS + 2):
        for row in range(ROWS + 2):
            if (column, row) not in units:
                dummies += 1
                units[column, row] = {"name": f"dummy{dummies}", "group": "dummy"}

    joints = {"tap0": {"kind": "ladder", "heads": [(*path[0], "top"), *segment_heads[1][0]]}}
    for segment in range(1, SEGMENTS):
        joints[f"tap{segment}"] = {"kind": "ladder", "heads": segment_heads[segment][1] + segment_heads[segment + 1][0]}
    joints[f"tap{SEGMENTS}"] = {"kind": "ladder", "heads": segment_heads[SEGMENTS][1]}
    for index in range(MAIN_UNITS - 1):
        joints[f"main{index + 1}"] = {"kind": "main", "heads": [(*path[index], sides[index][1]),
                                                                (*path[index + 1], sides[index + 1][0])]}
    joints["bot"] = {"kind": "main", "heads": [(*path[-1], sides[-1][1])]}
    return units, joints, path, segment_heads


# Drawing

def extensions(joints):
    """How far each head's Metal1 reaches into its gap. Ladder joints go first, so its turns stay wide."""
    owner = {head: name for name, joint in joints.items() for head in joint["heads"]}
    priority = {"ladder": 2, "main": 1}
    reach = {}
    for name, joint in joints.items():
        for head in joint["heads"]:
            facing = head_facing(head)
            if owner.get(facing) == name:
                reach[head] = None
                continue
            other = owner.get(facing)
            if other is None:
                reach[head] = GAP - METAL1_SPACE
            elif priority[joint["kind"]] > priority[joints[other]["kind"]]:
                reach[head] = GAP - METAL1_SPACE
            elif priority[joint["kind"]] < priority[joints[other]["kind"]]:
                reach[head] = 0.0
            else:
                reach[head] = (GAP - METAL1_SPACE) / 2
    return reach


def head_span(head, reach):
    column, row, side = head
    _, y = origin(column, row)
    low, high = HEADS[side]
    if reach is None:
        if side == "top":
            return y + low, y + PITCH_Y + HEADS["bottom"][1]
        return y - PITCH_Y + HEADS["top"][0], y + high
    if side == "top":
        return y + low, y + high + reach
    return y + low - reach, y + high


def draw_joint(layout, top, heads, spans):
    for head in heads:
        x, _ = origin(head[0], head[1])
        low, high = spans[head]
        kit.box(layout, top, "Metal1", x + HEAD_LEFT, low, x + HEAD_RIGHT, high)
    for head in heads:
        column, row, side = head
        neighbour = (column + 1, row, side)
        if neighbour in heads:
            x, _ = origin(column, row)
            low = max(spans[head][0], spans[neighbour][0])
            high = min(spans[head][1], spans[neighbour][1])
            kit.box(layout, top, "Metal1", x + HEAD_RIGHT, low, x + PITCH_X + HEAD_LEFT, high)


def draw_dummies(layout, top, units):
    for (column, row), unit in units.items():
        if unit["group"] != "dummy":
            continue
        x, y = origin(column, row)
        if units.get((column + 1, row), {}).get("group") == "dummy":
            kit.box(layout, top, "Metal1", x + HEAD_RIGHT, y + HEADS["bottom"][0],
                    x + PITCH_X + HEAD_LEFT, y + HEADS["top"][1])
        if units.get((column, row + 1), {}).get("group") == "dummy":
            kit.box(layout, top, "Metal1", x + HEAD_LEFT, y + HEADS["top"][0],
                    x + HEAD_RIGHT, y + PITCH_Y + HEADS["bottom"][1])


def draw_ties(layout, top):
    left = -0.2 - TIE_CLEARANCE - TIE_WIDTH
    bottom = -0.61 - TIE_CLEARANCE - TIE_WIDTH
    right = (COLUMNS + 1) * PITCH_X + 2.2 + TIE_CLEARANCE + TIE_WIDTH
    upper = (ROWS + 1) * PITCH_Y + 2.61 + TIE_CLEARANCE + TIE_WIDTH
    width = round(right - left, 2)
    height = round(upper - bottom - 2 * TIE_WIDTH, 2)
    strip = f"{TIE_WIDTH}u"
    kit.place(layout, top, "ptap1", {"w": f"{width}u", "l": strip}, left, bottom)
    kit.place(layout, top, "ptap1", {"w": f"{width}u", "l": strip}, left, upper - TIE_WIDTH)
    kit.place(layout, top, "ptap1", {"w": strip, "l": f"{height}u"}, left, bottom + TIE_WIDTH)
    kit.place(layout, top, "ptap1", {"w": strip, "l": f"{height}u"}, right - TIE_WIDTH, bottom + TIE_WIDTH)

    last_x, last_y = origin(COLUMNS + 1, ROWS + 1)
    kit.box(layout, top, "Metal1", left, bottom, right, HEADS["bottom"][0])
    kit.box(layout, top, "Metal1", left, last_y + HEADS["top"][1], right, upper)
    kit.box(layout, top, "Metal1", left, bottom, HEAD_LEFT, upper)
    kit.box(layout, top, "Metal1", last_x + HEAD_RIGHT, bottom, right, upper)
    return left, bottom, right, upper


def gap_of(head):
    column, row, side = head
    return row if side == "top" else row - 1


def sense_point(joint, spans):
    """Where a tap's Metal2 meets its joint: on a plate between two units, or halfway along a turn."""
    heads = joint["heads"]
    plates = [head for head in heads if head_facing(head) in heads]
    if plates:
        head = max(plates, key=lambda head: head[0])
        return origin(head[0], head[1])[0] + BODY_CENTRE, spans[head]
    columns = [head[0] for head in heads]
    low = max(spans[head][0] for head in heads)
    high = min(spans[head][1] for head in heads)
    return (origin(min(columns), 0)[0] + origin(max(columns), 0)[0]) / 2 + BODY_CENTRE, (low, high)


def tap_tracks(joints, spans, leads):
    """One Metal2 track for each tap that carries no current, none closer than TAP_PITCH to another in its gap."""
    gaps = {}
    for name, joint in joints.items():
        if joint["kind"] == "ladder" and name not in leads:
            gaps.setdefault(gap_of(joint["heads"][0]), []).append((name, *sense_point(joint, spans)))
    tracks = {}
    for gap, members in gaps.items():
        _, lower = origin(0, gap)
        _, upper = origin(0, gap + 1)
        candidates = [lower + CONTACTS["top"] + step * TAP_PITCH for step in range(4)]
        candidates += [upper + CONTACTS["bottom"] - step * TAP_PITCH for step in range(4)]
        taken = []
        for name, x, (low, high) in sorted(members, key=lambda member: member[2][1] - member[2][0]):
            free = [y for y in candidates if low + VIA_MARGIN <= y <= high - VIA_MARGIN
                    and all(abs(y - other) >= TAP_PITCH for other in taken)]
            if not free:
                raise kit.LayoutError(f"no Metal2 track left for {name} in gap {gap}")
            taken.append(free[0])
            tracks[name] = (x, free[0])
    return tracks


def lead_cuts(heads, spans, floor):
    cuts = []
    for head in heads:
        x, _ = origin(head[0], head[1])
        low, high = spans[head]
        y = max(low, floor) + VIA_MARGIN
        while y <= high - VIA_MARGIN:
            cuts += [(x + BODY_CENTRE + offset, y) for offset in (-0.615, -0.205, 0.205, 0.615)]
            y += VIA + VIA_SPACE
    if not cuts:
        raise kit.LayoutError("no room for the Via1 cuts of a port lead")
    return cuts


def draw_via(layout, top, x, y):
    kit.box(layout, top, "Via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def draw_ports(layout, top, joints, spans, edge, foot):
    """Metal2 from every tap to the right edge and from bot to the bottom edge, with their label points."""
    ports = {}
    tracks = tap_tracks(joints, spans, [f"tap{SEGMENTS}"])
    for name, (x, y) in tracks.items():
        draw_via(layout, top, x, y)
        kit.box(layout, top, "Metal2", x - VIA / 2 - 0.05, y - TAP_WIDTH / 2, edge, y + TAP_WIDTH / 2)
        ports[name] = (edge - 0.1, y)

    # The branch current enters at tap63 and leaves at bot, so both leads are wide and have many cuts.
    # The tree reads tap63 through the same lead, which adds its drop to the top step.
    heads = joints[f"tap{SEGMENTS}"]["heads"]
    gap = gap_of(heads[0])
    floor = max(y for name, (_, y) in tracks.items() if gap_of(joints[name]["heads"][0]) == gap)
    floor += TAP_WIDTH / 2 + METAL2_SPACE
    cuts = lead_cuts(heads, spans, floor)
    ceiling = origin(0, gap + 1)[1] + HEADS["top"][1]
    kit.box(layout, top, "Metal2", min(x for x, _ in cuts) - VIA / 2 - 0.05, floor, edge, ceiling)
    leads = {f"tap{SEGMENTS}": (cuts, edge - sum(x for x, _ in cuts) / len(cuts), ceiling - floor)}
    ports[f"tap{SEGMENTS}"] = (edge - 0.1, (floor + ceiling) / 2)

    head = joints["bot"]["heads"][0]
    cuts = lead_cuts([head], spans, -float("inf"))
    x = origin(head[0], head[1])[0]
    kit.box(layout, top, "Metal2", x + HEAD_LEFT, foot, x + HEAD_RIGHT, max(y for _, y in cuts) + VIA / 2 + 0.05)
    leads["bot"] = (cuts, sum(y for _, y in cuts) / len(cuts) - foot, HEAD_WIDTH)
    ports["bot"] = (x + BODY_CENTRE, foot + 0.1)

    for cuts, _, _ in leads.values():
        for x, y in cuts:
            draw_via(layout, top, x, y)
    for name, (x, y) in ports.items():
        kit.label(layout, top, "Metal2", name, x, y)
    return ports, leads


# Checks

def middle(heads):
    return sum(origin(head[0], head[1])[0] for head in heads) / len(heads)


def link_ohms(sheet, joint, spans, before, after):
    """Metal1 between the heads of consecutive units: straight across a gap, or along a bar of heads."""
    ahead = [head for head in joint["heads"] if head[:2] in before]
    behind = [head for head in joint["heads"] if head[:2] in after]
    across = [head for head in ahead if head_facing(head) in behind]
    ohms = 0.0
    if across:
        column, row, side = across[0]
        _, y = origin(column, row)
        length = abs((y + (PITCH_Y if side == "top" else -PITCH_Y) + CONTACTS[opposite(side)]) - (y + CONTACTS[side]))
        ohms += sheet["Metal1"] * length / (len(across) * HEAD_WIDTH)
    if len(across) != len(ahead) or len(across) != len(behind):
        bars = [spans[head] for head in ahead + behind if head_facing(head) not in joint["heads"]]
        height = min(high - low for low, high in bars)
        ohms += sheet["Metal1"] * abs(middle(ahead) - middle(behind)) / height
    return ohms


def walk(probe, units, start, end, tap_nets=None):
    """Units met from start to end on the drawn nets, one list for each step from node to node."""
    by_net = {}
    for (column, row), unit in units.items():
        x, y = origin(column, row)
        nets = [probe("Metal1", x + BODY_CENTRE, y + CONTACTS[side]) for side in ("bottom", "top")]
        if None in nets:
            raise kit.LayoutError(f"{unit['name']} has a head without Metal1")
        if nets[0] != nets[1]:
            by_net.setdefault(nets[0], []).append((unit["name"], nets[1]))
            by_net.setdefault(nets[1], []).append((unit["name"], nets[0]))
    visited = {start}
    node = start
    steps = []
    while node != end:
        forward = [(name, other) for name, other in by_net.get(node, []) if other not in visited]
        targets = {other for _, other in forward}
        if len(targets) != 1:
            names = sorted(name for name, _ in forward)
            raise kit.LayoutError(f"the walk stops or splits after {len(steps)} steps at {names}")
        node = targets.pop()
        visited.add(node)
        steps.append([name for name, _ in forward])
        if tap_nets is not None and tap_nets[len(steps)] != node:
            raise kit.LayoutError(f"step {len(steps)} of the ladder ends on no tap of its own")
    return steps


def centroid(units, group):
    points = [origin(column, row) for (column, row), unit in units.items() if unit["group"] == group]
    return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))


def main():
    units, joints, path, segment_heads = plan()
    layout, top = kit.new_layout(CELL)
    sheet = kit.sheet_resistances()

    # units, one PCell each
    for column, row in sorted(units):
        kit.place(layout, top, "rppd", UNIT, *origin(column, row))

    # Metal1 joints between heads
    reach = extensions(joints)
    spans = {head: head_span(head, reach[head]) for joint in joints.values() for head in joint["heads"]}
    for joint in joints.values():
        draw_joint(layout, top, joint["heads"], spans)
    draw_dummies(layout, top, units)
    left, bottom, right, upper = draw_ties(layout, top)
    kit.label(layout, top, "Metal1", "avss", left + TIE_WIDTH / 2, (bottom + upper) / 2)

    # taps on Metal2 to the right edge, bot to the bottom edge
    ports, leads = draw_ports(layout, top, joints, spans, right + EDGE, bottom - EDGE)

    # count what is wired, from the drawn nets
    probe = kit.connectivity(layout, top)
    port_nets = {name: probe("Metal2", x, y) for name, (x, y) in ports.items()}
    names = [f"tap{index}" for index in range(SEGMENTS + 1)] + ["bot"]
    missing = [name for name in names if port_nets.get(name) is None]
    if missing:
        raise kit.LayoutError(f"ports without metal: {missing}")
    main_steps = walk(probe, units, port_nets["bot"], port_nets["tap0"])
    if any(len(step) != 1 for step in main_steps):
        raise kit.LayoutError("R_main has units in parallel")
    taps = {step: port_nets[f"tap{SEGMENTS - step}"] for step in range(SEGMENTS + 1)}
    ladder_steps = walk(probe, units, taps[0], taps[SEGMENTS], taps)
    counted = {"main": sum(map(len, main_steps)), "seg": sum(map(len, ladder_steps))}
    print(f"{CELL}: R_main counts {counted['main']} units in series, the ladder {counted['seg']} units in "
          f"{len(ladder_steps)} segments")
    kit.check_counts(CELL, counted)

    # links between consecutive units
    # The ladder's whole current reaches R_main through the joint at tap0, so it counts with R_main.
    main_links = link_ohms(sheet, joints["tap0"], spans, {head[:2] for head in segment_heads[1][0]}, {path[0]})
    for index in range(MAIN_UNITS - 1):
        main_links += link_ohms(sheet, joints[f"main{index + 1}"], spans, {path[index]}, {path[index + 1]})
    ladder_links = 0.0
    for segment in range(1, SEGMENTS):
        ladder_links += link_ohms(sheet, joints[f"tap{segment}"], spans,
                                  {head[:2] for head in segment_heads[segment][1]},
                                  {head[:2] for head in segment_heads[segment + 1][0]})
    chains = {
        "main": {"units": counted["main"], "ohms": round(MAIN_UNITS * kit.UNIT_OHMS, 2),
                 "link_ohms": round(main_links, 3)},
        "seg": {"units": counted["seg"], "ohms": round(SEGMENTS * kit.UNIT_OHMS / UNITS_PER_SEGMENT, 2),
                "link_ohms": round(ladder_links, 3)},
    }
    for name, chain in chains.items():
        share = 100 * chain["link_ohms"] / chain["ohms"]
        print(f"{CELL}: links of {name} {chain['link_ohms']:.3f} ohm, {share:.4f}% of the chain")

    for name, (cuts, length, width) in leads.items():
        ohms = sheet["Via1"] / len(cuts) + sheet["Metal2"] * length / width
        print(f"{CELL}: lead of {name} {ohms:.2f} ohm, {len(cuts)} Via1 cuts")

    main_centre, ladder_centre = centroid(units, "main"), centroid(units, "seg")
    distance = ((main_centre[0] - ladder_centre[0]) ** 2 + (main_centre[1] - ladder_centre[1]) ** 2) ** 0.5
    print(f"{CELL}: centroids of R_main and the ladder lie {distance:.3f} um apart")

    devices = []
    for (column, row), unit in sorted(units.items(), key=lambda item: item[1]["name"]):
        x, y = origin(column, row)
        devices.append({"name": unit["name"], "group": unit["group"], "array": "rppd", "column": column, "row": row,
                        "x": round(x + BODY_CENTRE, 3), "y": round(y + BODY_CENTRE, 3)})
    kit.write(layout, top, {"cell": CELL, "chains": chains, "devices": devices, "matched": []})


if __name__ == "__main__":
    main()
