"""Layouts that break or keep LU.b and the wide-metal spacing rules, one GDS each."""

from pathlib import Path

import pya as db

LAYERS = {
    "Activ": (1, 0), "nSD": (7, 0), "pSD": (14, 0), "NWell": (31, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Metal1.text": (8, 25), "Metal2": (10, 0), "Metal3": (30, 0), "Metal5": (67, 0), "TopMetal2": (134, 0),
}


def new():
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout, layout.create_cell("case")


def box(layout, top, name, left, bottom, right, upper):
    top.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(left, bottom, right, upper))


def tie(layout, top, x, y, net="avss"):
    """A contacted 1 x 1 um p+ tie with its Metal1 labelled."""
    box(layout, top, "Activ", x, y, x + 1, y + 1)
    box(layout, top, "pSD", x - 0.1, y - 0.1, x + 1.1, y + 1.1)
    box(layout, top, "Cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58)
    box(layout, top, "Metal1", x + 0.1, y + 0.1, x + 0.9, y + 0.9)
    top.shapes(layout.layer(*LAYERS["Metal1.text"])).insert(db.DText(net, x + 0.5, y + 0.5))


def nplus(layout, top, left, bottom, right, upper, implant=True):
    box(layout, top, "Activ", left, bottom, right, upper)
    if implant:
        box(layout, top, "nSD", left - 0.1, bottom - 0.1, right + 0.1, upper + 0.1)


def hbt(layout, top, ring_net=None):
    """An npn13G2 at the origin, its p+ ring bare or contacted to Metal1 on ring_net."""
    cell = layout.create_cell("npn13G2", "SG13_dev", {"Nx": 1})
    if cell is None:
        raise RuntimeError("the kit's PCell library SG13_dev is missing: set KLAYOUT_PATH to the kit's klayout folder")
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans()))
    if ring_net:
        box(layout, top, "Metal1", -3.15, -3.13, 3.15, -2.63)
        box(layout, top, "Cont", -0.08, -2.96, 0.08, -2.8)
        top.shapes(layout.layer(*LAYERS["Metal1.text"])).insert(db.DText(ring_net, 0, -2.88))


def pair(layout, top, metal, wide, space, run):
    """A wide line and a 0.3 um line beside it at the given space, over the given run."""
    box(layout, top, metal, 0, 0, wide, run + 1)
    box(layout, top, metal, wide + space, 0.5, wide + space + 0.3, 0.5 + run)


def pair_mirrored(layout, top, metal, wide, space, run):
    box(layout, top, metal, 0, 0.5, 0.3, 0.5 + run)
    box(layout, top, metal, 0.3 + space, 0, 0.3 + space + wide, run + 1)


CASES = {
    "lu_far": lambda l, t: (nplus(l, t, 0, 0, 2, 2), tie(l, t, 27, 0)),
    "lu_near": lambda l, t: (nplus(l, t, 0, 0, 2, 2), tie(l, t, 17, 0)),
    "lu_long_strip": lambda l, t: (nplus(l, t, 0, 0, 30, 1, implant=False), tie(l, t, -6, 0)),
    "lu_in_nwell": lambda l, t: (nplus(l, t, 0, 0, 2, 2), box(l, t, "NWell", -1, -1, 3, 3), tie(l, t, 27, 0)),
    "lu_tie_on_other_net": lambda l, t: (nplus(l, t, 0, 0, 2, 2), tie(l, t, 10, 0, net="vout"), tie(l, t, 27, 0)),
    "lu_hbt_ring_bare": lambda l, t: (hbt(l, t), tie(l, t, 25, 0)),
    "lu_hbt_ring_tied": lambda l, t: (hbt(l, t, "avss"), tie(l, t, 25, 0)),
    "lu_hbt_ring_on_other_net": lambda l, t: (hbt(l, t, "bot"), tie(l, t, 25, 0)),
    "m1_wide_close": lambda l, t: pair(l, t, "Metal1", 0.5, 0.2, 2),
    "m1_wide_close_mirrored": lambda l, t: pair_mirrored(l, t, "Metal1", 0.5, 0.2, 2),
    "m1_wide_spaced": lambda l, t: pair(l, t, "Metal1", 0.5, 0.22, 2),
    "m1_wide_short_run": lambda l, t: pair(l, t, "Metal1", 0.5, 0.2, 1),
    "m1_narrow_close": lambda l, t: pair(l, t, "Metal1", 0.3, 0.2, 2),
    "m1_huge_close": lambda l, t: pair(l, t, "Metal1", 11, 0.5, 11),
    "m1_huge_spaced": lambda l, t: pair(l, t, "Metal1", 11, 0.6, 11),
    "m1_huge_short_run": lambda l, t: pair(l, t, "Metal1", 11, 0.5, 10),
    "m2_wide_close": lambda l, t: pair(l, t, "Metal2", 0.4, 0.22, 2),
    "m2_wide_spaced": lambda l, t: pair(l, t, "Metal2", 0.4, 0.24, 2),
    "m2_narrow_close": lambda l, t: pair(l, t, "Metal2", 0.39, 0.22, 2),
    "m3_huge_close": lambda l, t: pair(l, t, "Metal3", 11, 0.5, 11),
    "m5_wide_close_mirrored": lambda l, t: pair_mirrored(l, t, "Metal5", 0.4, 0.22, 2),
    "tm2_wide_close": lambda l, t: (box(l, t, "TopMetal2", 0, 0, 6, 61), box(l, t, "TopMetal2", 10.5, 3, 12.5, 58)),
    "tm2_wide_spaced": lambda l, t: (box(l, t, "TopMetal2", 0, 0, 6, 61), box(l, t, "TopMetal2", 11, 3, 13, 58)),
    "tm2_wide_short_run": lambda l, t: (box(l, t, "TopMetal2", 0, 0, 6, 61), box(l, t, "TopMetal2", 10.5, 3, 12.5, 53)),
}

folder = Path(globals().get("out", "build/rule_cases"))
folder.mkdir(parents=True, exist_ok=True)
for name, draw in CASES.items():
    layout, top = new()
    draw(layout, top)
    layout.write(str(folder / f"{name}.gds"))
