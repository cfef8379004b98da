"""LU.b and the wide-metal spacing rules, measured on one GDS."""

import math
import sys

try:
    import klayout.db as db
except ImportError:
    import pya as db

LAYERS = {
    "Activ": (1, 0), "nSD": (7, 0), "nSD.block": (7, 21), "pSD": (14, 0), "NWell": (31, 0), "Cont": (6, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
STACK = ["Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
         "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]
TIE_NET = "avss"
TIE_REACH = 20.0

# rule, metal, line wider than, run above, least space (um)
SPACING = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    SPACING += [(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24), (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6)]
SPACING.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))


class Unreadable(Exception):
    pass


def load(path, top_name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unreadable(f"can't read {path}: {error}")
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise Unreadable(f"{path} has no cell {top_name}")
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise Unreadable(f"{path} has {len(tops)} top cells: name one")
        top = tops[0]
    return layout, top


def where(box, dbu):
    return f"{box.left * dbu:.3f},{box.bottom * dbu:.3f} {box.right * dbu:.3f},{box.top * dbu:.3f}"


def latchup(layout, top):
    """N+ outside NWell farther than TIE_REACH from p+ Activ contacted to Metal1 on the avss net."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    region = {name: extractor.make_layer(layout.layer(*LAYERS[name]), name) for name in LAYERS}
    tie = (region["Activ"] & region["pSD"]) - region["NWell"]
    extractor.register(tie, "tie")
    for name in ["tie"] + STACK:
        extractor.connect(tie if name == "tie" else region[name])
    for lower, upper in zip(["tie"] + STACK, STACK):
        extractor.connect(tie if lower == "tie" else region[lower], region[upper])
    for name in STACK[1::2]:
        number = LAYERS[name][0]
        for datatype in (2, 25):
            text = extractor.make_text_layer(layout.layer(number, datatype), f"{name}.{datatype}")
            extractor.connect(region[name], text)
    extractor.extract_netlist()

    ties = db.Region()
    circuit = extractor.netlist().circuit_by_name(top.name)
    for net in circuit.each_net():
        labels = [part.strip().lower() for part in (net.name or "").split(",")]
        if TIE_NET in labels:
            ties += extractor.shapes_of_net(net, tie, True)

    # The disc is a 128-gon inside the true circle, so it reaches at most 6 nm short of 20 um.
    radius = TIE_REACH / layout.dbu
    disc = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / 128)), round(radius * math.sin(2 * math.pi * k / 128)))
                       for k in range(128)])
    nplus = ((region["Activ"] - region["pSD"] - region["nSD.block"]) + (region["Activ"] & region["nSD"])) - region["NWell"]
    reach = ties.merged().minkowski_sum(disc).merged() if not ties.is_empty() else db.Region()
    far = (nplus - reach).merged()
    return [f"LU.b {where(polygon.bbox(), layout.dbu)} N+ farther than {TIE_REACH:g} um from a contacted {TIE_NET} tie"
            for polygon in far.each()]


def spacing(layout, top):
    found = {}
    for rule, metal, width, run, space in SPACING:
        lines = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[metal]))).merged()
        half = round(width / 2 / layout.dbu)
        wide = lines.sized(-half).sized(half)
        if wide.is_empty():
            continue
        pairs = lines.separation_check(wide, round(space / layout.dbu), False, db.Region.Euclidian, None,
                                       round(run / layout.dbu) + 1, None)
        for pair in pairs.each():
            place = f"{rule} {where(pair.bbox(), layout.dbu)}"
            found[place] = (f"{place} {pair.distance() * layout.dbu:.3f} um beside {metal} wider than {width:g} um "
                            f"over a run above {run:g} um, {space:g} um needed")
    return list(found.values())


def main(path, top_name=None):
    try:
        layout, top = load(path, top_name)
    except Unreadable as error:
        print(error)
        return 2
    violations = latchup(layout, top) + spacing(layout, top)
    for line in violations:
        print(line)
    print(f"{len(violations)} violations in {top.name}")
    return 1 if violations else 0


if __name__ == "__main__":
    if "gds" in globals():
        sys.exit(main(gds, globals().get("top")))
    if len(sys.argv) not in (2, 3):
        print("usage: python3 layout/rules.py GDS [TOP], or klayout -zz -r layout/rules.py -rd gds=GDS [-rd top=TOP]")
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
