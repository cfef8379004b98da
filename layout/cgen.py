"""okeref_cgen drawn from the kit's PCells: the HBT array, the rppd array and the I_op cascode."""

import itertools
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

CELL = "okeref_cgen"
GRID = 0.005

# rppd array, 30 by 9 with dummies all round
R_PITCH_X, R_PITCH_Y = 2.9, 3.2
R_EDGE_GAP = 1.6
R_COLUMNS, R_ROWS = 30, 9
R_X0, R_Y0 = 3.0, 3.0
STRAP = 1.0

# HBT array, 9 by 9 with dummies all round and at the centre
H_PITCH_X, H_PITCH_Y = 6.6, 7.0
H_SIZE = 9

# The HBT array sits so that the m-group's emitters drop on Metal3 straight onto R_ks in column 3.
H_X0 = R_X0 + 3 * R_PITCH_X + 1.0 - H_PITCH_X
H_Y0 = R_Y0 + 8 * R_PITCH_Y + 2 * R_EDGE_GAP + 15.0

layout, top = kit.new_layout(CELL)
sheet = kit.sheet_resistances()


def snap(value):
    return round(value / GRID) * GRID


def rect(name, left, bottom, right, upper):
    left, right = sorted((snap(left), snap(right)))
    bottom, upper = sorted((snap(bottom), snap(upper)))
    kit.box(layout, top, name, left, bottom, right, upper)


def cuts(name, box, size, space, margin, wide_space=None):
    """An array of cuts centred in a box, returned as its number of cuts."""
    left, bottom, right, upper = (snap(value) for value in box)

    def fit(length, gap):
        return max(0, int((length - 2 * margin + gap + 1e-9) // (size + gap)))

    columns, rows = fit(right - left, space), fit(upper - bottom, space)
    if wide_space and columns > 3 and rows > 3:
        space = wide_space
        columns, rows = fit(right - left, space), fit(upper - bottom, space)
    if not columns or not rows:
        raise kit.LayoutError(f"no room for {name} in {box}")
    x0 = snap((left + right - columns * size - (columns - 1) * space) / 2)
    y0 = snap((bottom + upper - rows * size - (rows - 1) * space) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = x0 + column * (size + space), y0 + row * (size + space)
            rect(name, x, y, x + size, y + size)
    return columns * rows


def via(level, box):
    """Via1 or Via2 cuts with both of their metals over the same box."""
    lower, upper = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3")}[level]
    rect(lower, *box)
    rect(upper, *box)
    return cuts(level, box, 0.19, 0.22, 0.06, wide_space=0.29)


def tie(left, bottom, right, upper):
    """A contacted p+ substrate strip."""
    rect("Activ", left, bottom, right, upper)
    rect("pSD", left - 0.03, bottom - 0.03, right + 0.03, upper + 0.03)
    rect("Metal1", left, bottom, right, upper)
    cuts("Cont", (left, bottom, right, upper), 0.16, 0.18, 0.07, wide_space=0.2)


def ring(left, bottom, right, upper, width):
    tie(left, bottom + width, left + width, upper - width)
    tie(right - width, bottom + width, right, upper - width)
    tie(left, bottom, right, bottom + width)
    tie(left, upper - width, right, upper)


def ohms(*pieces):
    """Resistance of a link from its pieces, (metal, length, width) or (via level, cuts)."""
    total = 0.0
    for piece in pieces:
        if len(piece) == 3:
            metal, length, width = piece
            total += sheet[metal] * length / width
        else:
            level, count = piece
            total += sheet[level] / count
    return total


# rppd array

def r_x(column):
    return R_X0 + column * R_PITCH_X


def r_y(row):
    return R_Y0 + row * R_PITCH_Y + (row > 0) * R_EDGE_GAP + (row > 7) * R_EDGE_GAP


def head(column, row, end):
    """Metal1 of a unit's top or bottom head as (left, bottom, right, upper)."""
    x, y = r_x(column), r_y(row)
    if end == "top":
        return x + 0.02, y + 2.13, x + 1.98, y + 2.43
    return x + 0.02, y - 0.43, x + 1.98, y - 0.13


def centre(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


def snake(name, first, columns, rows_of, upward):
    """Units of a chain in order, column after column, as (name, column, row, entry head)."""
    placed = []
    for column, going_up in zip(columns, upward):
        for row in sorted(rows_of(column), reverse=not going_up):
            placed.append((f"{name}{first + len(placed)}", column, row, "bottom" if going_up else "top"))
    return placed


# chains, interleaved so that the array turned by 180 degrees maps each chain onto itself
ACTIVE = range(1, 8)
units = []
units += snake("rks", 1, [3, 2, 1], lambda c: ACTIVE if c > 1 else range(5, 8), [False, True, False])
units += snake("rks", 18, [26, 27, 28], lambda c: ACTIVE if c < 28 else range(1, 4), [True, False, True])
units += snake("rdouble", 1, range(12, 3, -1), lambda c: ACTIVE, [c % 2 == 1 for c in range(12, 3, -1)])
units += snake("rdouble", 64, range(17, 26), lambda c: ACTIVE, [c % 2 == 1 for c in range(17, 26)])
units += snake("rprime", 1, [16, 15, 14, 13], lambda c: ACTIVE if c > 13 else range(1, 4), [False, True, False, True])
units += [(f"rprime25_{row - 3}", 13, row, "bottom" if row % 2 == 0 else "top") for row in range(4, 8)]

at = {(column, row): name for name, column, row, _ in units}
if len(at) != len(units):
    raise kit.LayoutError("two rppd units share a place")

for column in range(R_COLUMNS):
    for row in range(R_ROWS):
        kit.place(layout, top, "rppd", {"w": "2u", "l": "2u"}, snap(r_x(column)), snap(r_y(row)))

links = {"rprime": [], "rdouble": [], "rks": []}


def chain_of(name):
    return next(prefix for prefix in links if name.startswith(prefix))


def join_column(column, row):
    """Strap from a unit's top head to the bottom head of the unit above."""
    left, bottom, _, _ = head(column, row, "top")
    _, _, right, upper = head(column, row + 1, "bottom")
    rect("Metal1", left, bottom, right, upper)
    length = centre(head(column, row + 1, "bottom"))[1] - centre(head(column, row, "top"))[1]
    return ohms(("Metal1", length, right - left))


def grown(column, row, end):
    """A head grown by STRAP into the edge gap beyond the active rows."""
    left, bottom, right, upper = head(column, row, end)
    return (left, bottom, right, upper + STRAP) if end == "top" else (left, bottom - STRAP, right, upper)


def join_turn(column, row, end):
    """Strap between the heads of two units side by side at an edge of the active rows."""
    left, bottom, _, upper = grown(column, row, end)
    right = head(column + 1, row, end)[2]
    rect("Metal1", left, bottom, right, upper)
    return ohms(("Metal1", R_PITCH_X, upper - bottom))


# series links
series = [unit for unit in units if "_" not in unit[0]]
for (first, c1, r1, end), (second, c2, r2, _) in zip(series, series[1:]):
    if chain_of(first) != chain_of(second) or first in ("rks17", "rdouble63"):
        continue
    exit_head = "top" if end == "bottom" else "bottom"
    if c1 == c2:
        links[chain_of(first)].append(join_column(c1, min(r1, r2)))
    else:
        links[chain_of(first)].append(join_turn(min(c1, c2), r1, exit_head))

# The four parallel units of R' stack in column 13 with alternate heads facing, so that their
# junctions take turns between two nodes: X from R' unit 24 on the right bus, Y to base on the left.
X_BUS = (r_x(13) + 2.21, r_x(14) - 0.21)
Y_BUS = (r_x(12) + 2.21, r_x(13) - 0.21)
group_joins = [join_column(13, row) for row in range(3, 7)]
rect("Metal1", X_BUS[0], head(13, 3, "top")[1], X_BUS[1], head(13, 7, "top")[3])
rect("Metal1", Y_BUS[0], head(13, 4, "top")[1], Y_BUS[1], head(12, 7, "top")[3])
for row in (3, 5):
    rect("Metal1", r_x(13) + 1.9, head(13, row, "top")[1], X_BUS[1], head(13, row + 1, "bottom")[3])
for row in (4, 6):
    rect("Metal1", Y_BUS[0], head(13, row, "top")[1], r_x(13) + 0.1, head(13, row + 1, "bottom")[3])
rect("Metal1", r_x(13) + 1.9, head(13, 7, "top")[1], X_BUS[1], head(13, 7, "top")[3])
rect("Metal1", r_x(12) + 1.9, head(12, 7, "top")[1], Y_BUS[0] + 0.1, head(12, 7, "top")[3])

# By Thomson's principle the even split bounds the buses' share: each piece's ohms times the
# square of the fraction of the group's current that it carries under that split.
bus = X_BUS[1] - X_BUS[0]
shares = ((2, 3 / 4), (2, 1 / 4), (2, 1 / 2), (1, 1.0))
links["rprime"].append(sum(ohms(("Metal1", pitches * R_PITCH_Y, bus)) * share ** 2 for pitches, share in shares)
                       + sum(group_joins))


def pad(column, row, end, up_to="Via1"):
    """A grown head with vias up to Metal2 or Metal3, and its Via1 cuts."""
    box = grown(column, row, end)
    count = via("Via1", box)
    if up_to == "Via2":
        via("Via2", box)
    return box, count


# R'' from column 4 to column 17 on Metal2 in the lower edge gap
left_pad, left_cuts = pad(4, 1, "bottom")
right_pad, right_cuts = pad(17, 1, "bottom")
band = (left_pad[0], r_y(0) + 2.6, right_pad[2], head(4, 1, "bottom")[3])
rect("Metal2", *band)
links["rdouble"].append(ohms(("Metal1", 2 * STRAP, 1.96), ("Via1", left_cuts), ("Via1", right_cuts),
                             ("Metal2", r_x(17) - r_x(4), band[3] - band[1])))

# R_ks from column 1, where it ends inside the array, to column 26 on Metal2 over the units
end_head = head(1, 5, "bottom")
gap = (r_x(1) + 2.21, r_y(4) + 1.2, r_x(2) - 0.21, r_y(5) + 0.8)
rect("Metal1", *gap)
rect("Metal1", end_head[2] - 0.1, end_head[1], gap[0] + 0.1, end_head[3])
end_cuts = cuts("Via1", gap, 0.19, 0.22, 0.06) + cuts("Via1", end_head, 0.19, 0.22, 0.055)
far_pad, far_cuts = pad(26, 1, "bottom")
band = (end_head[0], r_y(4) + 1.0, far_pad[2], r_y(5) + 1.0)
rect("Metal2", *band)
rect("Metal2", far_pad[0], far_pad[1], far_pad[2], band[3])
links["rks"].append(ohms(("Metal1", gap[2] - end_head[2] + (gap[3] - gap[1]) / 2, gap[2] - gap[0]),
                         ("Metal1", STRAP, 1.96), ("Via1", end_cuts), ("Via1", far_cuts),
                         ("Metal2", r_x(26) - r_x(1), band[3] - band[1]),
                         ("Metal2", band[1] - far_pad[1], far_pad[2] - far_pad[0])))

# chain ends: emitter, base and k from above on Metal3, the avss ends onto dummies
port_pads = {net: pad(column, 7, "top", "Via2")[0] for net, column in (("emitter", 3), ("base", 12), ("k", 16))}
rect("Metal1", *head(25, 7, "top")[:3], head(25, 8, "bottom")[3])

# dummy units on avss
rect("Metal1", r_x(0) - 1.4, r_y(0) - 0.43, r_x(0) + 0.1, r_y(8) + 2.43)
rect("Metal1", r_x(29) + 1.9, r_y(0) - 0.43, r_x(29) + 3.4, r_y(8) + 2.43)
rect("Metal1", r_x(0) - 1.4, r_y(0) - 2.0, r_x(29) + 3.4, r_y(0) - 0.35)
rect("Metal1", r_x(0) - 1.4, r_y(8) + 2.35, r_x(29) + 3.4, r_y(8) + 4.0)
rect("Metal1", r_x(0), r_y(0) + 2.13, r_x(29) + 2.0, r_y(0) + 2.43)
rect("Metal1", r_x(0), r_y(8) - 0.43, r_x(29) + 2.0, r_y(8) - 0.13)
rect("Metal1", *head(1, 0, "top")[:3], head(1, 1, "bottom")[3])
rect("Metal1", *head(28, 7, "top")[:3], head(28, 8, "bottom")[3])
for row in range(1, 4):
    join_column(1, row)
    rect("Metal1", r_x(0) + 1.9, head(1, row, "top")[1], r_x(1) + 0.1, head(1, row + 1, "bottom")[3])
rect("Metal1", r_x(0) + 1.9, head(1, 4, "top")[1], r_x(1) + 0.1, head(1, 4, "top")[3])
for row in range(3, 7):
    join_column(28, row)
    rect("Metal1", r_x(28) + 1.9, head(28, row, "top")[1], r_x(29) + 0.1, head(28, row + 1, "bottom")[3])

ring(r_x(0) - 2.0, r_y(0) - 2.0, r_x(29) + 4.0, r_y(8) + 4.0, 0.6)


# HBT array

def h_x(column):
    return H_X0 + column * H_PITCH_X


def h_y(row):
    return H_Y0 + row * H_PITCH_Y


def h_group(column, row):
    if column in (0, H_SIZE - 1) or row in (0, H_SIZE - 1) or (column, row) == (4, 4):
        return "dummy"
    return "sense" if 3 <= column <= 5 and 3 <= row <= 5 else "group"


# Metal2 tracks in the channel above each row, out to Metal3 trunks on the right
TRACKS = {"collector": 2.2, "k": 3.5, "base": 4.8}
TRACK_HALF = 0.4
TRUNKS = {"collector": h_x(8) + 6.6, "k": h_x(8) + 8.4, "base": h_x(8) + 10.2}
TRUNK_HALF = 0.6
track_span = {}


def stub(x, y, channel, net, going_up):
    """Metal1 from a device's bar to a channel track, with its via."""
    level = h_y(channel) + TRACKS[net]
    cuts("Via1", (x - 0.25, level - TRACK_HALF, x + 0.25, level + TRACK_HALF), 0.19, 0.22, 0.06)
    low, high = track_span.get((channel, net), (x, x))
    track_span[(channel, net)] = (min(low, x), max(high, x))
    if going_up:
        rect("Metal1", x - 0.25, y + 1.01, x + 0.25, level + TRACK_HALF)
    else:
        rect("Metal1", x - 0.275, level - TRACK_HALF, x + 0.275, y - 1.02)


hbt_devices = []
numbers = {"sense": 0, "group": 0}
for row in range(H_SIZE):
    for column in range(H_SIZE):
        x, y = h_x(column), h_y(row)
        kit.place(layout, top, "npn13G2", {"Nx": 1}, snap(x), snap(y))
        group = h_group(column, row)
        numbers[group] = numbers.get(group, 0) + 1
        hbt_devices.append((group, numbers[group], column, row, x, y))

        # the PCell's outer p+ ring, contacted on both sides
        for side in (-1, 1):
            inner, outer = sorted((x + side * 2.65, x + side * 3.15))
            cuts("Cont", (inner, y - 3.13, outer, y + 3.58), 0.16, 0.18, 0.12)

        if group == "dummy":
            rect("Metal1", x - 2.7, y + 1.01, x + 2.7, y + 1.25)
            rect("Metal1", x - 2.7, y - 1.26, x + 2.7, y - 1.02)
            rect("Metal1", x - 2.7, y - 0.2, x + 2.7, y + 0.2)
        elif group == "sense":
            rect("Metal1", x - 2.7, y - 0.2, x + 2.7, y + 0.2)
            stub(x - 0.675, y, row, "k", True)
            stub(x + 0.7, y, row - 1, "base", False)
        else:
            stub(x - 0.675, y, row, "collector", True)
            stub(x + 0.7, y, row - 1, "k", False)
            cuts("Via2", (x - 0.925, y - 0.6, x + 0.925, y + 0.6), 0.19, 0.22, 0.06, wide_space=0.29)
            rect("Metal3", x - 0.925, y - 0.6, x + 0.925, y + 0.6)

# avss over the contacted ring sides and round the array
for boundary in range(H_SIZE + 1):
    left = h_x(boundary - 1) + 2.65 if boundary else h_x(0) - 3.95
    right = h_x(boundary) - 2.65 if boundary < H_SIZE else h_x(H_SIZE - 1) + 3.95
    rect("Metal1", left, h_y(0) - 4.6, right, h_y(H_SIZE - 1) + 4.6)
outline = (h_x(0) - 5.2, h_y(0) - 5.2, h_x(H_SIZE - 1) + 5.2, h_y(H_SIZE - 1) + 5.2)
ring(*outline, 0.6)
rect("Metal1", outline[0], outline[1], outline[2], h_y(0) - 4.0)
rect("Metal1", outline[0], h_y(H_SIZE - 1) + 4.0, outline[2], outline[3])
rect("Metal1", outline[0], outline[1], h_x(0) - 3.9, outline[3])
rect("Metal1", h_x(H_SIZE - 1) + 3.9, outline[1], outline[2], outline[3])

# m-group emitters on Metal3, down to R_ks
for row in range(1, 8):
    for first, last in [(1, 7)] if row in (1, 2, 6, 7) else [(1, 2), (6, 7)]:
        rect("Metal3", h_x(first) - 0.925, h_y(row) - 0.6, h_x(last) + 0.925, h_y(row) + 0.6)
for column in (1, 7):
    rect("Metal3", h_x(column) - 0.6, h_y(1), h_x(column) + 0.6, h_y(7))
rect("Metal3", *port_pads["emitter"][:3], h_y(1))

# tracks to trunks
for (channel, net), (low, _) in track_span.items():
    y = h_y(channel) + TRACKS[net]
    rect("Metal2", low - 0.4, y - TRACK_HALF, TRUNKS[net] + TRUNK_HALF, y + TRACK_HALF)
    via("Via2", (TRUNKS[net] - TRUNK_HALF, y - TRACK_HALF, TRUNKS[net] + TRUNK_HALF, y + TRACK_HALF))

# k and base from their trunks to the rppd array, under the HBT array
LOWER = {"k": r_y(8) + 7.63, "base": r_y(8) + 9.03}
for net, y in LOWER.items():
    pad_box = port_pads[net]
    rect("Metal2", pad_box[0], y - 0.5, TRUNKS[net] + TRUNK_HALF, y + 0.5)
    via("Via2", (pad_box[0], y - 0.5, pad_box[2], y + 0.5))
    via("Via2", (TRUNKS[net] - TRUNK_HALF, y - 0.5, TRUNKS[net] + TRUNK_HALF, y + 0.5))
    rect("Metal3", pad_box[0], pad_box[1], pad_box[2], y + 0.5)

# avss between the two arrays' rings
for x in (r_x(0) - 2.0, r_x(7), r_x(20)):
    rect("Metal1", x, r_y(8) + 3.4, x + 2.0, h_y(0) - 4.6)


# I_op cascode and three dummies, 2 by 2, gates contacted at the outer ends

N_PITCH_X, N_PITCH_Y = 2.2, 22.0
N_X0 = h_x(8) + 13.0
COLLECTOR_Y = h_y(4) + TRACKS["collector"]
N_Y0 = COLLECTOR_Y - 20.6

nmos_devices = []
for row in range(2):
    for column in range(2):
        x, y = N_X0 + column * N_PITCH_X, N_Y0 + row * N_PITCH_Y
        kit.place(layout, top, "nmosHV", {"w": "20u", "l": "1u", "ng": "1"}, snap(x), snap(y))
        group = "cascode" if (column, row) == (0, 0) else "dummy"
        nmos_devices.append((group, column, row, x + 0.84, y + 10.0))
        gate = y - 0.49 if row == 0 else y + 20.49
        rect("GatPoly", x + 0.34, gate - 0.31, x + 1.34, gate + 0.31)
        rect("Cont", x + 0.76, gate - 0.08, x + 0.92, gate + 0.08)
        rect("Metal1", x + 0.6, gate - 0.15, x + 1.08, gate + 0.15)
        if group == "dummy":
            outer = N_Y0 - 2.0 if row == 0 else N_Y0 + N_PITCH_Y + 22.0
            rect("Metal1", x + 0.07, outer, x + 0.23, y + 10.0)
            rect("Metal1", x + 1.45, outer, x + 1.61, y + 10.0)
            rect("Metal1", x + 0.6, outer, x + 1.08, gate)

# The PCells' thick-oxide boxes merge along each row and stay 0.96 um apart between the rows.
oxide = (N_X0 - 0.27, N_Y0 - 1.2, N_X0 + N_PITCH_X + 1.95, N_Y0 + N_PITCH_Y + 21.2)
ring(oxide[0] - 1.4, oxide[1] - 1.4, oxide[2] + 1.4, oxide[3] + 1.4, 0.6)
rect("Metal1", oxide[0] - 1.4, oxide[1] - 1.4, oxide[2] + 1.4, N_Y0 - 1.6)
rect("Metal1", oxide[0] - 1.4, N_Y0 + N_PITCH_Y + 21.6, oxide[2] + 1.4, oxide[3] + 1.4)
rect("Metal1", h_x(8) + 3.9, N_Y0 + 5.0, oxide[0] - 0.8, N_Y0 + 7.0)

# cascode source into the collector track of channel 4
rect("Metal1", N_X0 + 1.45, N_Y0 + 19.0, N_X0 + 1.61, N_Y0 + 20.2)
rect("Metal1", N_X0 + 1.33, N_Y0 + 20.0, N_X0 + 1.73, N_Y0 + 21.2)
via("Via1", (N_X0 + 1.23, COLLECTOR_Y - 0.4, N_X0 + 1.83, COLLECTOR_Y + 0.4))
rect("Metal2", TRUNKS["collector"], COLLECTOR_Y - 0.4, N_X0 + 1.83, COLLECTOR_Y + 0.4)

# trunks
levels = {net: [h_y(channel) + TRACKS[net] for channel, name in track_span if name == net] for net in TRUNKS}
levels["k"].append(LOWER["k"] + 0.1)
levels["base"].append(LOWER["base"] + 0.1)
for net, x in TRUNKS.items():
    rect("Metal3", x - TRUNK_HALF, min(levels[net]) - 0.6, x + TRUNK_HALF, max(levels[net]) + TRACK_HALF)

# ports
rect("Metal1", N_X0, N_Y0 + 9.7, N_X0 + 0.3, N_Y0 + 10.3)
kit.label(layout, top, "Metal1", "iop", N_X0 + 0.15, N_Y0 + 10.0)
kit.label(layout, top, "Metal1", "vcn", N_X0 + 0.84, N_Y0 - 0.49)
kit.label(layout, top, "Metal3", "k", TRUNKS["k"], h_y(4))
kit.label(layout, top, "Metal1", "avss", r_x(0) - 1.7, r_y(4))


# unit counts, walked on the drawn metal

probe = kit.connectivity(layout, top)


def net_at(metal, x, y):
    net = probe(metal, x, y)
    if net is None:
        raise kit.LayoutError(f"no {metal} at ({x:.2f}, {y:.2f})")
    return net


def walk(prefix, start):
    """Steps of a chain from its first net, as the units side by side at each step, and the last net."""
    pending = {}
    for name, column, row, _ in units:
        if chain_of(name) == prefix:
            pending[name] = tuple(net_at("Metal1", *centre(head(column, row, end))) for end in ("bottom", "top"))
    net, widths = start, []
    while True:
        step = [name for name, heads in pending.items() if heads[0] != heads[1] and net in heads]
        if not step:
            return widths, net
        following = {heads[1] if heads[0] == net else heads[0] for heads in (pending.pop(name) for name in step)}
        if len(following) != 1:
            raise kit.LayoutError(f"{prefix} branches after {sum(widths)} units")
        widths.append(len(step))
        net = following.pop()


avss = net_at("Metal1", r_x(0) - 1.7, r_y(4))
k_net = net_at("Metal3", TRUNKS["k"], h_y(4))
base_net = net_at("Metal3", TRUNKS["base"], LOWER["base"])
emitter_net = net_at("Metal3", h_x(1), h_y(1))
walks = {
    "rprime": (walk("rprime", k_net), base_net, [1] * 24 + [4]),
    "rdouble": (walk("rdouble", base_net), avss, [1] * 126),
    "rks": (walk("rks", emitter_net), avss, [1] * 34),
}
counts = {prefix: sum(widths) for prefix, ((widths, _), _, _) in walks.items()}
kit.check_counts(CELL, counts)
for prefix, ((widths, last), finish, steps) in walks.items():
    if last != finish:
        raise kit.LayoutError(f"{prefix} ends on the wrong net")
    if widths != steps:
        raise kit.LayoutError(f"{prefix} is wired as {widths}, not {steps}")


# figures for the project's tests

UNITS = {"rprime": 24.25, "rdouble": 126.0, "rks": 34.0}
chains = {prefix: {"units": counts[prefix], "ohms": round(UNITS[prefix] * kit.UNIT_OHMS, 3),
                   "link_ohms": round(sum(links[prefix]), 4)} for prefix in links}

devices = []
dummy_numbers = itertools.count(1)


def device(name, group, array, column, row, x, y):
    if group == "dummy":
        name = f"dummy{next(dummy_numbers)}"
    devices.append({"name": name, "group": group, "array": array, "column": column, "row": row,
                    "x": round(x, 4), "y": round(y, 4)})


for group, number, column, row, x, y in hbt_devices:
    device(f"x{group}{number}", group, "hbt", column, row, x, y)
for column in range(R_COLUMNS):
    for row in range(R_ROWS):
        name = at.get((column, row))
        device(f"x{name}", chain_of(name) if name else "dummy", "rppd", column, row, r_x(column) + 1.0, r_y(row) + 1.0)
for group, column, row, x, y in nmos_devices:
    device("xcascode", group, "cascode", column, row, x, y)

kit.write(layout, top, {
    "cell": CELL,
    "chains": chains,
    "devices": devices,
    "matched": [["sense", "group"], ["rprime", "rdouble", "rks"]],
})
print(f"{CELL}: " + ", ".join(f"{prefix} {chain['units']} units with {chain['link_ohms']} ohm of links"
                              for prefix, chain in chains.items()))
