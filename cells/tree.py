#!/usr/bin/env python3
"""Types out okeref_tree.spice, the 64:1 transmission-gate tree with its level inputs and vlog rail."""

import sys
from pathlib import Path

LEVELS = 6
TAPS = 1 << LEVELS
RAIL_UNITS = 9

RAIL_UNIT = "rppd w=1u l=96u"
RAIL_DECOUPLER = "cap_cmim w=25.8u l=25.8u"
CLAMP_NMOS = "sg13_hv_nmos w=1u l=0.6u"
KEEPER_PMOS = "sg13_hv_pmos w=0.5u l=4u"
INPUT_NMOS = "sg13_hv_nmos w=2u l=0.6u"
INPUT_PMOS = "sg13_hv_pmos w=0.5u l=1u"
DRIVER_NMOS = "sg13_hv_nmos w=1u l=0.6u"
DRIVER_PMOS = "sg13_hv_pmos w=2u l=0.5u"
GATE_PMOS = "sg13_hv_pmos w=10u l=0.5u"
GATE_NMOS = "sg13_hv_nmos w=2u l=0.6u"

CONTROL_WIRE = "15f"
NODE_WIRE = "1f"
SEL_WIRE = "5f"
RAIL_WIRE = "10f"

REASONS = {
    "rail": "nine units of the mirror's degeneration strip, vlog at nine times its 0.25 V, 2.15 to 2.22 V over the corners",
    "decoupler": "1 pF, a larger plate hardly moves the ripple at inp",
    "clamp": "gate on vlog keeps the 3.6 V pin off every inverter gate",
    "keeper": "long and weak so the clamp overrides it, restores the clamped high to vlog",
    "input_nmos": "wide against the input PMOS, trips well below the clamped high",
    "input_pmos": "narrow and long, sets the low trip point and the shoot-through on vlog",
    "true_nmos": "pulls the true phase of one level of gates to avss",
    "true_pmos": "wide enough to charge one level of gates from vlog",
    "inverse_nmos": "same as the true driver, so both phases switch alike",
    "inverse_pmos": "same as the true driver, so both phases switch alike",
    "gate_pmos": "10u keeps six gates under 14 kOhm with taps at 1.65 V, worst at ss, 85 C and 3.6 V",
    "gate_nmos": "small, adds conduction at 3.6 V where vlog lifts its gate",
}


def device(name, nodes, model, reason=None):
    line = f"{name} {nodes} {model}"
    return f"{line} ; {REASONS[reason]}" if reason else line


def node(level, index):
    if level == 0:
        return f"tap{index}"
    if level == LEVELS:
        return "sel"
    return f"node{level}_{index}"


# vlog is one unit of the mirror's current in an rppd strip, so it is referred to avss and the cascode
# holds avdd off it. It must stay 0.2 V above tap63 (1.84 V at slow_cold) and below the rail cascode's
# saturation edge, which is lowest at ss, 85 C and 3.0 V (about 2.27 V). The strip and its decoupler return on their own port, which
# the top level wires to the standby block's cut, so that the strip joins vlog only once the loop runs.
def rail():
    lines = ["* vlog rail, fed by one unit of the mirror"]
    stack = ["vlog", *(f"rail{index}" for index in range(1, RAIL_UNITS)), "rail_return"]
    for index in range(RAIL_UNITS):
        nodes = f"{stack[index]} {stack[index + 1]} avss"
        lines.append(device(f"xrail{index + 1}", nodes, RAIL_UNIT, "rail" if index == 0 else None))
    lines.append(device("xdecouple", "vlog rail_return", RAIL_DECOUPLER, "decoupler"))
    lines.append(f"xwire_vlog vlog avss cparasitic c={RAIL_WIRE}")
    return lines


def level_input(level):
    first = level == 0
    clamped, sense = f"clamped{level}", f"sense{level}"
    true, inverse = f"code{level}", f"code{level}_inverse"
    parts = [
        ("xclamp", f"trim{level} vlog {clamped} avss", CLAMP_NMOS, "clamp"),
        ("xkeeper", f"{clamped} {sense} vlog vlog", KEEPER_PMOS, "keeper"),
        ("xinput_nmos", f"{sense} {clamped} avss avss", INPUT_NMOS, "input_nmos"),
        ("xinput_pmos", f"{sense} {clamped} vlog vlog", INPUT_PMOS, "input_pmos"),
        ("xtrue_nmos", f"{true} {sense} avss avss", DRIVER_NMOS, "true_nmos"),
        ("xtrue_pmos", f"{true} {sense} vlog vlog", DRIVER_PMOS, "true_pmos"),
        ("xinverse_nmos", f"{inverse} {true} avss avss", DRIVER_NMOS, "inverse_nmos"),
        ("xinverse_pmos", f"{inverse} {true} vlog vlog", DRIVER_PMOS, "inverse_pmos"),
    ]
    lines = ["", f"* level {level} input"]
    for prefix, nodes, model, reason in parts:
        lines.append(device(f"{prefix}{level}", nodes, model, reason if first else None))
    lines.append(f"xwire_{true} {true} avss cparasitic c={CONTROL_WIRE}")
    lines.append(f"xwire_{inverse} {inverse} avss cparasitic c={CONTROL_WIRE}")
    return lines


def level_gates(level):
    lines = ["", f"* level {level} gates, trim{level} high picks the odd input"]
    true, inverse = f"code{level}", f"code{level}_inverse"
    for index in range(TAPS >> level):
        child, parent = node(level, index), node(level + 1, index // 2)
        nmos_gate, pmos_gate = (true, inverse) if index % 2 else (inverse, true)
        label = level == 0 and index == 0
        lines.append(device(f"xgate{level}_{index}_pmos", f"{parent} {pmos_gate} {child} vlog", GATE_PMOS, "gate_pmos" if label else None))
        lines.append(device(f"xgate{level}_{index}_nmos", f"{parent} {nmos_gate} {child} avss", GATE_NMOS, "gate_nmos" if label else None))
    return lines


def netlist():
    taps = " ".join(f"tap{index}" for index in range(TAPS))
    trims = " ".join(f"trim{level}" for level in range(LEVELS))
    lines = [
        "* okeref_tree: generated by cells/tree.py, do not edit by hand",
        f".subckt okeref_tree {taps} {trims} sel vlog rail_return avss",
        "",
        *rail(),
    ]
    for level in range(LEVELS):
        lines += level_input(level)
    for level in range(LEVELS):
        lines += level_gates(level)

    lines += ["", "* tree node wiring"]
    for level in range(1, LEVELS):
        for index in range(TAPS >> level):
            lines.append(f"xwire_{node(level, index)} {node(level, index)} avss cparasitic c={NODE_WIRE}")
    lines.append(f"xwire_sel sel avss cparasitic c={SEL_WIRE}")
    lines += [".ends okeref_tree", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("okeref_tree.spice")
    target.write_text(netlist())
