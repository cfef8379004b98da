"""Kit facts and small drawing steps shared by the layout scripts of okeref_cgen, okeref_comp and okeref_rref."""

import json
import os
import re
from pathlib import Path

import pya as db

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
TECHNOLOGY = PDK / "libs.tech/klayout"
RESISTANCES = PDK / "libs.tech/parasitics/itf/sg13g2_typ.itf"
GDS = ROOT / "build/gds"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0), "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25), "Metal2": (10, 0), "Metal2.pin": (10, 2), "Metal2.text": (10, 25), "pSD": (14, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
    "NWell": (31, 0), "Substrate": (40, 0), "PolyRes": (128, 0),
}

# rppd unit of 2 x 2 um with its heads, as the kit's model computes it (6 nm more width, 35 ohm um a head)
UNIT_OHMS = 260.0 * 2.0 / 2.006 + 2 * 35.0 / 2.0


class LayoutError(RuntimeError):
    pass


def new_layout(name):
    """A new layout in the sg13g2 technology. KLayout registers SG13_dev when started with KLAYOUT_PATH on the kit."""
    if not db.Library.library_by_name("SG13_dev", "sg13g2"):
        raise LayoutError(f"the kit's PCell library SG13_dev is missing: run in klayout -zz with KLAYOUT_PATH={TECHNOLOGY}")
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def place(layout, top, pcell, params, x, y, rotation=0):
    """Place one PCell of SG13_dev with its origin at (x, y) um, parameters given as the kit writes them."""
    cell = layout.create_cell(pcell, "SG13_dev", params)
    if cell is None:
        raise LayoutError(f"SG13_dev has no PCell {pcell}")
    transform = db.DCplxTrans(1.0, rotation, False, x, y)
    return top.insert(db.DCellInstArray(cell.cell_index(), transform))


def box(layout, top, name, left, bottom, right, upper):
    top.shapes(layer(layout, name)).insert(db.DBox(left, bottom, right, upper))


def label(layout, top, metal, text, x, y):
    """Port label and pin shape on metal in the top cell, as LVS reads ports."""
    top.shapes(layer(layout, f"{metal}.text")).insert(db.DText(text, x, y))
    top.shapes(layer(layout, f"{metal}.pin")).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))


def sheet_resistances(path=RESISTANCES):
    """Ohms a square of each conductor and ohms a cut of each via, from the kit's ITF file."""
    if not path.exists():
        raise LayoutError(f"the kit's resistance file {path} is missing")
    found = {}
    for kind, name, body in re.findall(r"^(CONDUCTOR|VIA)\s+(\S+)\s*\{([^}]*)\}", path.read_text(), re.M):
        key = "RPSQ" if kind == "CONDUCTOR" else "RPV"
        match = re.search(rf"\b{key}=([0-9.eE+-]+)", body)
        if match:
            found[name] = float(match.group(1))
    for name in ("Metal1", "Metal2", "Via1", "Cont"):
        if name not in found:
            raise LayoutError(f"{path.name} gives no resistance for {name}")
    return found


def schematic_instances(cell):
    """Instance names of a cell's schematic netlist, by which a script counts the units it must wire."""
    path = ROOT / "cells" / f"{cell}.spice"
    text = re.sub(r"\n\+", " ", path.read_text())
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?\n(.*?)^\.ends\b", text)
    if not body:
        raise LayoutError(f"{path} defines no subcircuit {cell}")
    return [line.split()[0].lower() for line in body.group(1).splitlines() if line[:1].lower() == "x"]


def check_counts(cell, drawn):
    """Fail unless every chain holds as many units as the schematic, drawn = {prefix: units}."""
    names = schematic_instances(cell)
    wrong = []
    for prefix, units in drawn.items():
        expected = sum(1 for name in names if re.fullmatch(rf"x{prefix}\d+(_\d+)?", name))
        if units != expected:
            wrong.append(f"{prefix} holds {units} units in the layout and {expected} in the schematic")
    if wrong:
        raise LayoutError(f"{cell}: " + "; ".join(wrong))


def write(layout, top, report):
    """Write build/gds/CELL.gds and the script's own figures beside it as CELL.json."""
    GDS.mkdir(parents=True, exist_ok=True)
    layout.write(str(GDS / f"{top.name}.gds"))
    (GDS / f"{top.name}.json").write_text(json.dumps(report, indent=1) + "\n")


def connectivity(layout, top):
    """Nets of the drawn metal, so that a script counts what it really wired and not what it meant to.

    Returns probe(metal, x, y), the id of the net of that metal at (x, y) um, or None where there is none.
    """
    flat = db.Layout()
    flat.assign(layout)
    flat_top = flat.cell(top.name)
    flat_top.flatten(-1, True)
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, flat_top, []))
    stack = ["Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3"]
    layers = {name: extractor.make_layer(layer(flat, name), name) for name in stack}
    for name in stack:
        extractor.connect(layers[name])
    for lower, upper in zip(stack, stack[1:]):
        extractor.connect(layers[lower], layers[upper])
    extractor.extract_netlist()

    def probe(metal, x, y):
        net = extractor.probe_net(layers[metal], db.DPoint(x, y))
        return net.cluster_id if net else None

    return probe
