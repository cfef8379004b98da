#!/usr/bin/env python3
"""Verilog-A model of Okeref: block runs, fit, comparison with the whole circuit, model samples."""

import math
import subprocess
import sys
import time
from collections import defaultdict
from pathlib import Path

import numpy as np

from ngspice_pipe import IOP, ROOT, Ngspice, SimulationError, check_iop, environment, iop_ua, number, write_deck
from okeref import modelfit
from okeref.modelfit import FitError
from okeref.trim import LevelOutOfRange, TrimError, code_for, trim

TAPS = [f"tap{code}" for code in range(64)]
SUPPLIES = (3.0, 3.3, 3.6)
TRIM_TEMPERATURE = 27
TRIM_SUPPLY = 3.3

# core and buffer sweeps for the fit, and the whole circuit's for the comparison
FIT_SWEEP = (85, -40, -5)
COMPARISON_SWEEP = (-40, 85, 5)
# A moved group shifts the level by nearly a straight line in temperature, so its ends suffice.
GROUP_SWEEP = (85, -40, -125)

SAMPLES = 1000
SAMPLE_SEED = 20261225
# A tester's DC reading of 1 V, taken as 0.3 mV at one sigma, on both readings of the procedure.
READING_SIGMA_V = 0.3e-3

# the kit's local variation, one sigma, from its mismatch libraries
HBT_AREA_SIGMA = 0.10
PMOS_VTH_SIGMA_V_UM = 4.5e-3
NMOS_VTH_SIGMA_V_UM = 7.0e-3

NOISE_SWEEP = "dec 20 10 100k"
IMPEDANCE_FREQUENCIES = (1e3, 1e5)

# standby sequence with 20 ns edges, and the idle current read over 1 us late in standby
STANDBY_ENTRY = 5e-6
STANDBY_WAKE = 95e-6
STANDBY_FINISH = 140e-6
STANDBY_EDGE = 20e-9
STANDBY_READING = (93e-6, 94e-6)
# the current is a line through its values at these supplies, compared with the transistors at 3.3 V
STANDBY_SUPPLIES = (3.0, 3.6)
STANDBY_COMPARISON = 3.3
PIN_RESISTANCE = 10e3
PINS = ["stby", *(f"trim{bit}" for bit in range(6))]
DRIVES = ["stby_drive", *(f"drive{bit}" for bit in range(6))]


STARTED = time.monotonic()


def stage(text):
    print(f"model: {time.monotonic() - STARTED:6.1f} s, {text}", file=sys.stderr, flush=True)


# device groups, by the nets they join in the corner's netlist
def subcircuits(netlist):
    cells, name = defaultdict(list), None
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1].lower()
        elif keyword == ".ends":
            name = None
        elif name and keyword[0] == "x":
            cells[name].append([word.lower() for word in words])
    return cells


def devices(cells, cell, model, ports):
    count = {"npn13g2": 4, "rppd": 3, "sg13_hv_nmos": 4, "sg13_hv_pmos": 4}[model]
    found = [words[0] for words in cells[cell] if len(words) > count and words[count + 1] == model and words[1:count + 1] == ports]
    return found


def chains(cells, cell, named):
    """rppd units of a cell grouped into the resistors that join named nets, through nets of their own."""
    units = [words for words in cells[cell] if len(words) > 4 and words[4] == "rppd" and words[1] != words[2]]
    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for words in units:
        inner = [net for net in words[1:3] if net not in named]
        if len(inner) == 2:
            parent[root(inner[0])] = root(inner[1])
    groups = defaultdict(lambda: (set(), []))
    for words in units:
        inner = [net for net in words[1:3] if net not in named]
        key = root(inner[0]) if inner else tuple(sorted(words[1:3]))
        ends, members = groups[key]
        ends.update(net for net in words[1:3] if net in named)
        members.append(words[0])
    return [(frozenset(ends), members) for ends, members in groups.values()]


def resistor(found, ends, units, name):
    members = [member for chain_ends, chain in found if chain_ends == frozenset(ends) for member in chain]
    if len(members) != units:
        raise SimulationError(f"{name} holds {len(members)} units in this netlist, not {units}")
    return members


def groups(netlist):
    """Each matched group: its devices as alter targets, the parameter, the one-sigma change and where it acts."""
    cells = subcircuits(netlist)
    found = {}

    # HBT areas, 10% an instance, the group's sum at sigma / sqrt(N)
    for name, cell, ports, where in (
        ("q_d", "okeref_cgen", ["k", "base", "avss", "avss"], "gain"),
        ("m_group", "okeref_cgen", ["collector", "k", "emitter", "avss"], "gain"),
        ("q_s", "okeref_comp", ["bot", "bot", "avss", "avss"], "offset"),
        ("q_c", "okeref_comp", ["fb", "fb", "vout", "avss"], "offset"),
    ):
        names = devices(cells, cell, "npn13g2", ports)
        if not names:
            raise SimulationError(f"no {name} devices in {cell}")
        instance = "xcgen" if cell == "okeref_cgen" else "xcomp"
        targets = [f"@q.{instance}.{device}.qnpn13g2[area]" for device in names]
        found[name] = (targets, 1.0, 1 + HBT_AREA_SIGMA / math.sqrt(len(names)), where)

    # rppd chains of 2 x 2 um units, the chain's sum at sigma / sqrt(N), through the multiplicity
    unit = modelfit.rppd_sigma(2.0, 2.0)
    cgen = chains(cells, "okeref_cgen", {"k", "base", "emitter", "avss", "collector", "iop", "vcn"})
    rref = chains(cells, "okeref_rref", {*TAPS, "bot", "avss"})
    ladder = [member for ends, chain in rref if len(ends) == 2 and ends <= set(TAPS) for member in chain]
    if len(ladder) != 63 * 4:
        raise SimulationError(f"the ladder holds {len(ladder)} units in this netlist, not 252")
    for name, cell, members, units in (
        ("r_prime", "xcgen", resistor(cgen, {"k", "base"}, 28, "R'"), 24.25),
        ("r_double", "xcgen", resistor(cgen, {"base", "avss"}, 126, "R''"), 126),
        ("r_ks", "xcgen", resistor(cgen, {"emitter", "avss"}, 34, "R_ks"), 34),
        ("r_main", "xrref", resistor(rref, {"tap0", "bot"}, 163, "R_main"), 163),
        ("ladder", "xrref", ladder, 63 / 4),
    ):
        targets = [f"@n.{cell}.{member}.nr1[m]" for member in members]
        found[name] = (targets, 1.0, 1 / (1 + unit / math.sqrt(units)), "gain")

    # mirror branches, degeneration strips and main devices of each
    strip = modelfit.rppd_sigma(1.0, 96.0)
    main_sigma = PMOS_VTH_SIGMA_V_UM / math.sqrt(40 * 2)
    for branch, count in (("in", 2), ("k", 6), ("rtop", 2), ("comp", 2)):
        where = "offset" if branch == "comp" else "gain"
        strips = [f"@n.xmirror.xdegen_{branch}{index}.nr1[m]" for index in range(1, count + 1)]
        mains = [f"@n.xmirror.xmain_{branch}{index}.nsg13_hv_pmos[delvto]" for index in range(1, count + 1)]
        found[f"mirror_{branch}_strips"] = (strips, 1.0, 1 / (1 + strip / math.sqrt(count)), where)
        found[f"mirror_{branch}_devices"] = (mains, 0.0, main_sigma / math.sqrt(count), where)
    return found


BUFFER_GROUPS = {
    "buffer_input": ("xminp", "nmos", 40 * 10),
    "buffer_feedback": ("xmfb", "nmos", 40 * 10),
    "buffer_load": ("xmload", "pmos", 20 * 10),
    "buffer_mirror": ("xmmirror", "pmos", 20 * 10),
}


def alter(spice, targets, value):
    spice.send(*(f"alter {target}={value!r}" for target in targets))


# block runs
CORE_IOP = tuple(probe.replace("xdut.", "") for probe in IOP)


def core_deck():
    lines = [
        ".option klu",
        "vavdd avdd 0 {vdd}",
        "xmirror avdd 0 iop k tap63 fb vcn bufbias sense vlog 0 0 okeref_mirror",
        "xcgen k iop vcn 0 okeref_cgen",
        "xbias vcn 0 0 okeref_bias",
        "xstartup avdd 0 sense iop 0 vlog vlog running okeref_startup",
        f"xrref {' '.join(TAPS)} bot 0 okeref_rref",
        "xcomp bot fb vout 0 okeref_comp",
        # the buffer's output, its bias diode and the tree's vlog rail, held where they sit in the whole circuit
        "vvout vout 0 1.0",
        "vbufbias bufbias 0 0.8",
        "vvlog vlog 0 2.2",
    ]
    saves = [f"v({tap})" for tap in TAPS] + ["v(bot)", "v(fb)", "v(avdd)", *CORE_IOP]
    return write_deck("core", "Okeref core: generator, mirror, R_ref and compensator", lines, saves, whole=False)


def core_runs():
    """V_N against temperature and supply, the taps, V_BE(Q_S) - V_BE(Q_C), and each group's effect."""
    with Ngspice(core_deck()) as spice:
        stage("core over temperature and supply")
        vectors = ["v(tap0)", "v(tap32)", "v(tap63)", "v(bot)", "v(fb)", "v(avdd)", *CORE_IOP]
        start, stop, step = FIT_SWEEP
        points = (round((stop - start) / step) + 1) * len(SUPPLIES)
        analysis = f"dc temp {start} {stop} {step} vavdd {SUPPLIES[0]} {SUPPLIES[-1]} {SUPPLIES[1] - SUPPLIES[0]:.3f}"
        temperature, tap0, tap32, tap63, bot, fb, avdd, *iop = spice.table(analysis, "temp-sweep", points, vectors, "core.txt")
        sweep = {
            "temperature": np.array(temperature), "avdd": np.array(avdd), "tap0": np.array(tap0),
            "tap32": np.array(tap32), "tap63": np.array(tap63), "bot": np.array(bot), "fb": np.array(fb),
            "iop_ua": (np.array(iop[0]) + np.array(iop[1])) * 1e6,
        }
        check_iop(list(sweep["iop_ua"]), " in the core sweep")

        stage("core taps at 27 C and 3.3 V")
        spice.send(f"alter vavdd dc={TRIM_SUPPLY}")
        spice.solve(f"option temp={TRIM_TEMPERATURE}", "op")
        taps = np.array(spice.values(*(f"v({tap})" for tap in TAPS), "v(bot)"))
        taps = taps[:-1] - taps[-1]

        stage("core with each device group moved by one sigma")
        effects = {}
        baseline = group_point(spice)
        for name, (targets, nominal, shifted, where) in groups(environment("SIGNOFF_NETLIST")).items():
            alter(spice, targets, shifted)
            moved = group_point(spice)
            alter(spice, targets, nominal)
            effects[name] = (*group_effect(moved, baseline), where)
            stage(f"{name}: level {effects[name][0] * 1e3:+.4f} mV, slope {effects[name][1] * 1e6:+.3f} uV/C")
        spice.print_aids()
    return sweep, taps, effects


def group_point(spice):
    """Level at code 32 less V_BE(Q_C) at 85 C and -40 C and 3.3 V, with the temperatures."""
    vectors = ["v(tap32)", "v(fb)", *CORE_IOP]
    start, stop, step = GROUP_SWEEP
    temperature, tap32, fb, *iop = spice.table(f"dc temp {start} {stop} {step}", "temp-sweep", 2, vectors, "group.txt")
    check_iop([(first + second) * 1e6 for first, second in zip(*iop)], " with a group moved")
    return np.array(tap32) - (np.array(fb) - 1.0), np.array(temperature)


def group_effect(moved, baseline):
    """A group's change of the level at 27 C and of its slope, from the change at both ends."""
    (level, temperature), (reference, _) = moved, baseline
    change = level - reference
    slope = float((change[0] - change[1]) / (temperature[0] - temperature[1]))
    return float(change[1] + slope * (TRIM_TEMPERATURE - temperature[1])), slope


def against_temperature(coefficients, scale=1.0):
    """A B-source expression of a polynomial in T - 27 C, in Horner's form with no powers."""
    expression = f"{scale * coefficients[-1]!r}"
    for value in reversed(coefficients[:-1]):
        expression = f"{scale * value!r} + (temper-27)*({expression})"
    return expression


def buffer_deck(inp, iop):
    lines = [
        ".option klu",
        "vavdd avdd 0 {vdd}",
        "xbuffer inp fb vout bufbias 0 vlog vlog vlog avdd 0 okeref_buffer",
        "vvlog vlog 0 2.2",
        "xcomp bot fb vout 0 okeref_comp",
        # the mirror's copies of I_op as the core gives it, two units into fb and bot and one into the bias
        f"bfb avdd fb i={against_temperature(iop, 1e-6)}",
        f"bbot avdd bot i={against_temperature(iop, 1e-6)}",
        # An ideal source let gmin stepping drive bufbias far above the supply, where the operating point
        # failed, so the bias unit stops at avdd like the mirror's PMOS.
        f"bbias avdd bufbias i=({against_temperature(iop, 0.5e-6)})*tanh((v(avdd)-v(bufbias))/0.1)",
        # the tap that the tree passes, as the core gives it against temperature
        f"binp inp 0 v={against_temperature(inp)}",
        "iout 0 vout dc 0 ac 1",
    ]
    return write_deck("buffer", "Okeref buffer with its compensator diode", lines, ["v(inp)", "v(fb)", "v(vout)"], whole=False)


def buffer_runs(inp, iop):
    """Buffer offset against temperature and supply, its output impedance, and its pairs' effect."""
    with Ngspice(buffer_deck(inp, iop)) as spice:
        stage("buffer offset and output impedance")
        start, stop, step = FIT_SWEEP
        temperature, inp_v, fb = spice.temperature_sweep(start, stop, step, "v(inp)", "v(fb)", name="buffer.txt")
        offset = np.array(fb) - np.array(inp_v)

        at_supply = []
        for supply in SUPPLIES:
            spice.send(f"alter vavdd dc={supply}")
            spice.solve(f"option temp={TRIM_TEMPERATURE}", "op")
            first, second = spice.values("v(fb)", "v(inp)")
            at_supply.append(first - second)
        spice.send(f"alter vavdd dc={TRIM_SUPPLY}")

        # the impedance at the corner's temperature, as the whole circuit's is taken
        spice.send(f"option temp={environment('SIGNOFF_TEMP')}")
        frequencies, real, imaginary = impedance_table(spice, "ac dec 10 10 1meg", "buffer_impedance.txt")
        r_out, l_out, r_high = modelfit.output_impedance(frequencies, real + 1j * imaginary)

        effects = {}
        base = at_supply[1]
        for name, (device, kind, area) in BUFFER_GROUPS.items():
            sigma = (NMOS_VTH_SIGMA_V_UM if kind == "nmos" else PMOS_VTH_SIGMA_V_UM) / math.sqrt(area)
            target = [f"@n.xbuffer.{device}.nsg13_hv_{kind}[delvto]"]
            alter(spice, target, sigma)
            spice.solve(f"option temp={TRIM_TEMPERATURE}", "op")
            first, second = spice.values("v(fb)", "v(inp)")
            alter(spice, target, 0.0)
            effects[name] = (first - second - base, 0.0, "offset")
    return np.array(temperature), offset, at_supply, (r_out, l_out, r_high), effects


def impedance_table(spice, analysis, name):
    """Frequency, real and imaginary part of v(vout) for a 1 A AC current into vout."""
    table = spice.deck.with_name(name)
    table.unlink(missing_ok=True)
    spice.solve(analysis, f"wrdata {table.name} v(vout)")
    rows = [line.split() for line in table.read_text().splitlines() if line.strip()] if table.exists() else []
    if not rows or rows[0][:2] != ["frequency", "v(vout)"] or len(rows) < 2:
        raise SimulationError(f"{name} holds no impedance table")
    columns = list(zip(*[row[:3] for row in rows[1:]]))
    return [np.array([number(name, text) for text in column]) for column in columns]


# whole circuit
def whole_dc_runs():
    """The production trim's code, then the whole circuit at codes 0, trimmed and 63 over temperature and supply."""
    lines = [".option klu", f".param supply={TRIM_SUPPLY}", "vavdd avdd 0 {supply}"]
    deck = write_deck("whole", "Okeref whole circuit for the model comparison", lines, ("v(vout)", "v(avdd)", "i(vavdd)", *IOP))
    sweeps = {}
    with Ngspice(deck) as spice:
        stage("whole circuit reading at code 32")
        spice.apply(32)
        vout32, supply_current, *iop = spice.operating_point(TRIM_TEMPERATURE, "v(vout)", "i(vavdd)", *IOP)
        check_iop([iop_ua(*iop)], " at the trim reading")
        idd = -number("i(vavdd)", supply_current)
        trimmed = code_for(number("v(vout)", vout32))
        start, stop, step = COMPARISON_SWEEP
        vectors = ("v(vout)", "v(avdd)", *IOP)
        for code in sorted({0, trimmed, 63}):
            stage(f"whole circuit at code {code} over temperature and supply")
            spice.apply(code)
            # one sweep a supply, each from the held start, since a nested sweep starts each block from nothing
            columns = []
            for supply in SUPPLIES:
                spice.send(f"alter vavdd dc={supply!r}")
                columns.append(spice.temperature_rising(start, stop, step, vectors, f"whole_code{code}_{supply:g}v.txt"))
            temperature, vout, avdd, *iop = (np.concatenate(parts) for parts in zip(*columns))
            check_iop(list((iop[0] + iop[1]) * 1e6), f" at code {code}")
            sweeps[code] = (temperature, avdd, vout)
        spice.send(f"alter vavdd dc={TRIM_SUPPLY!r}")
        spice.print_aids()
    return number("v(vout)", vout32), idd, trimmed, sweeps


def whole_noise_runs():
    """The whole circuit's output noise density at code 32 into 20 pF, and its output impedance.

    I_op at this point is the noise bench's own row, so no separate operating point is solved here.
    """
    lines = ["vavdd avdd 0 dc {vdd} ac 1", "iout 0 vout dc 0 ac 0"]
    deck = write_deck("noise", "Okeref whole circuit noise and output impedance", lines, ("v(vout)", "onoise_spectrum", "onoise_total"))
    with Ngspice(deck) as spice:
        stage("whole circuit noise and output impedance")
        return noise_and_impedance(spice, "")


def noise_and_impedance(spice, prefix):
    """Output noise density at code 32, then |Z| of the output, with avdd as the noise input."""
    spice.apply(32)
    table = spice.deck.with_name(f"{prefix}noise_density.txt")
    table.unlink(missing_ok=True)
    spice.solve(f"noise v(vout) vavdd {NOISE_SWEEP}", "setplot noise1", f"wrdata {table.name} onoise_spectrum")
    frequencies, density = read_columns(table, ["frequency", "onoise_spectrum"])
    spice.send("alter vavdd acmag=0", "alter iout acmag=1")
    impedance = impedances(spice, f"{prefix}impedance.txt")
    spice.send("alter vavdd acmag=1", "alter iout acmag=0")
    return frequencies, density, impedance


def impedances(spice, name):
    """|Z| of the output at 1 kHz and 100 kHz from one AC analysis."""
    frequencies, real, imaginary = impedance_table(spice, "ac dec 1 1k 100k", name)
    found = []
    for frequency in IMPEDANCE_FREQUENCIES:
        index = int(np.argmin(np.abs(frequencies - frequency)))
        if not math.isclose(frequencies[index], frequency, rel_tol=1e-6):
            raise SimulationError(f"{name} holds no point at {frequency:g} Hz")
        found.append(abs(complex(real[index], imaginary[index])))
    return found


def read_columns(path, names):
    rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()] if Path(path).exists() else []
    if not rows or rows[0] != names or len(rows) < 3:
        raise SimulationError(f"{Path(path).name} does not hold {' '.join(names)}")
    return [np.array([number(name, row[index]) for row in rows[1:]]) for index, name in enumerate(names)]


# standby
def standby_drive():
    """stby at avdd levels through 10 kOhm, low in DC and for the transient's start, high from entry to wake."""
    entry, wake = STANDBY_ENTRY, STANDBY_WAKE
    edges = f"0 0 {entry!r} 0 {entry + STANDBY_EDGE!r} 1 {wake!r} 1 {wake + STANDBY_EDGE!r} 0"
    return [
        f"vstandby standby 0 dc 0 pwl({edges})",
        "bstby stby_drive 0 v=v(avdd)*v(standby)",
        f"rstby stby_drive stby {PIN_RESISTANCE:g}",
    ]


def standby_vectors():
    return ["v(vout)", "i(vavdd)", *(f"v({node})" for node in PINS + DRIVES)]


def idle_current(columns):
    """Current from avdd and from every pin's driver, the standby bench's reading."""
    vectors = standby_vectors()
    current = -columns[vectors.index("i(vavdd)")]
    for pin, drive in zip(PINS, DRIVES):
        current = current + (columns[vectors.index(f"v({drive})")] - columns[vectors.index(f"v({pin})")]) / PIN_RESISTANCE
    return current


def transient(spice, finish, vectors, name):
    """A transient from the running state with its step capped at 0.5 us, as columns from time on."""
    table = spice.deck.with_name(name)
    table.unlink(missing_ok=True)
    spice.solve(f"tran 50n {finish!r} 0 0.5u", f"wrdata {table.name} {' '.join(vectors)}")
    time_points, *columns = read_columns(table, ["time", *vectors])
    if time_points[-1] < finish * (1 - 1e-9):
        raise SimulationError(f"{name} ends at {time_points[-1]:.4g} s, before {finish:.4g} s")
    return time_points, columns


def standby_deck(supply):
    lines = [
        ".option klu reltol=1e-4",
        f".include {ROOT / 'cells' / 'okeref.spice'}",
        ".param code=32 cload=20p",
        f".include {ROOT / 'benches' / 'pins.inc'}",
        f"vavdd avdd 0 {supply!r}",
        *standby_drive(),
        "xdut avdd 0 trim0 trim1 trim2 trim3 trim4 trim5 stby vout okeref",
        "cload vout 0 {cload}",
        # breakpoints every 50 ns for 10 us after the wake, the step that passes the loop's snap
        f"vsnap snap 0 pulse(0 1 {STANDBY_WAKE!r} 50n 50n 0 100n 100)",
        "rsnap snap 0 1k",
    ]
    title = f"Okeref whole circuit into standby and back at {supply:g} V"
    return write_deck(f"standby_{supply:g}v", title, lines, (*standby_vectors(), *IOP), whole=False)


def standby_runs():
    """Idle current at each supply, and the fall and rise of vout at the corner's supply.

    The standby state involves every block, so these runs are of the whole circuit. Only the run at the
    corner's supply goes on through the wake, and the others stop at it. Each supply has a process of its
    own, because a second transient in one ngspice session stopped at the wake with too small a step.
    """
    vdd = float(environment("SIGNOFF_VDD"))
    currents, times = {}, None
    vectors = [*standby_vectors(), *IOP]
    for supply in sorted({*STANDBY_SUPPLIES, STANDBY_COMPARISON, vdd}):
        full = math.isclose(supply, vdd)
        stage(f"whole circuit into standby at {supply:g} V" + (" and back" if full else ""))
        with Ngspice(standby_deck(supply)) as spice:
            finish = STANDBY_FINISH if full else STANDBY_WAKE
            time_points, columns = transient(spice, finish, vectors, f"standby_{supply:g}v.txt")
        iop = (columns[vectors.index(IOP[0])] + columns[vectors.index(IOP[1])]) * 1e6
        check_iop([iop[0], np.interp(STANDBY_ENTRY, time_points, iop)], f" before standby at {supply:g} V")
        currents[supply] = modelfit.average(time_points, idle_current(columns), *STANDBY_READING)
        if currents[supply] <= 0:
            raise SimulationError(f"the idle current at {supply:g} V is {currents[supply] * 1e6:.4g} uA, not above zero")
        if full:
            check_iop([iop[-1]], f" after the wake at {supply:g} V")
            times = standby_times(time_points, columns[vectors.index("v(vout)")])
    return currents, times


def standby_times(time_points, vout):
    """tau_fall and tau_rise: from each stby edge's middle to vout at 1/e and at 1 - 1/e of its running value."""
    running = float(np.interp(STANDBY_ENTRY, time_points, vout))
    if running <= 0:
        raise FitError(f"vout runs at {running:.4g} V before standby")
    entry = STANDBY_ENTRY + STANDBY_EDGE / 2
    wake = STANDBY_WAKE + STANDBY_EDGE / 2
    fall = modelfit.crossing(time_points, vout, running / math.e, entry, rising=False) - entry
    rise = modelfit.crossing(time_points, vout, running * (1 - 1 / math.e), wake, rising=True) - wake
    return fall, rise


# model
def parameters(sweep, taps, buffer_temperature, buffer_offset, buffer_supply, impedance, noise):
    at_trim = np.isclose(sweep["avdd"], TRIM_SUPPLY)
    temperature = sweep["temperature"][at_trim]
    level = (sweep["tap32"] - sweep["bot"])[at_trim]
    vn = modelfit.polynomial(temperature, level, 3)

    # line sensitivity of V_N at every temperature, and the buffer's own at 27 C
    sensitivities = []
    for point in np.unique(sweep["temperature"]):
        here = np.isclose(sweep["temperature"], point)
        sensitivities.append(modelfit.line_sensitivity(sweep["avdd"][here], (sweep["tap32"] - sweep["bot"])[here]))
    buffer_line = np.polyfit(SUPPLIES, buffer_supply, 1)[0]
    s_dd = float(np.mean(sensitivities)) + buffer_line / vn[0]

    # V_off: V_BE(Q_S) - V_BE(Q_C) with vout at 1.0 V, and the buffer's offset
    compensator = (sweep["bot"] - (sweep["fb"] - 1.0))[at_trim]
    buffer = np.interp(temperature, buffer_temperature[::-1], buffer_offset[::-1])
    voff = modelfit.polynomial(temperature, compensator + buffer, 2)

    n_0, residual = modelfit.ladder_offset(range(64), taps)
    white, flicker, pole = noise
    r_out, l_out, r_high = impedance
    values = {
        "vn_0": vn[0], "vn_1": vn[1], "vn_2": vn[2], "vn_3": vn[3], "n_0": n_0, "s_dd": s_dd,
        "voff_0": voff[0], "voff_1": voff[1], "voff_2": voff[2], "r_out": r_out, "l_out": l_out, "r_high": r_high,
        "noise_white": white, "noise_flicker": flicker, "noise_pole": pole,
    }
    return values, residual


def write_model(values):
    folder = Path(environment("SIGNOFF_DIR"))
    card = folder / "okeref_fit.inc"
    body = " ".join(f"{name}={value:.9e}" for name, value in values.items())
    card.write_text(f"* fitted by benches/model.py at corner {environment('SIGNOFF_CORNER')}\n.model okeref_fit okeref ({body})\n")
    osdi = folder / "okeref.osdi"
    run = subprocess.run(["openvaf", str(ROOT / "models" / "okeref.va"), "-o", str(osdi)], capture_output=True, text=True)
    (folder / "openvaf.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not osdi.exists():
        raise SimulationError(f"openvaf could not compile models/okeref.va, see {folder / 'openvaf.log'}")
    return card, osdi


def model_deck(card):
    lines = [
        "Okeref Verilog-A model on its pins",
        f".include {card}",
        f".include {ROOT / 'benches' / 'pins.inc'}",
        f".param code=32 supply={TRIM_SUPPLY}",
        "vavdd avdd 0 dc {supply} ac 1",
        *standby_drive(),
        "n1 avdd 0 trim0 trim1 trim2 trim3 trim4 trim5 stby vout okeref_fit",
        "cload vout 0 20p",
        "iout 0 vout dc 0 ac 0",
        ".end",
        "",
    ]
    deck = Path(environment("SIGNOFF_DIR")) / "model.sp"
    deck.write_text("\n".join(lines))
    return deck


def model_runs(card, osdi, codes, effects, vn):
    """The model at the comparison's points, its noise and impedance, and its mismatch samples through the trim."""
    with Ngspice(model_deck(card), osdi=osdi) as spice:
        stage("model over temperature and supply")
        start, stop, step = COMPARISON_SWEEP
        points = (round((stop - start) / step) + 1) * len(SUPPLIES)
        analysis = f"dc temp {start} {stop} {step} vavdd {SUPPLIES[0]} {SUPPLIES[-1]} {SUPPLIES[1] - SUPPLIES[0]:.3f}"
        sweeps = {}
        for code in codes:
            spice.apply(code)
            temperature, vout, avdd = spice.table(analysis, "temp-sweep", points, ("v(vout)", "v(avdd)"), f"model_code{code}.txt")
            sweeps[code] = (np.array(temperature), np.array(avdd), np.array(vout))

        stage("model noise and output impedance")
        # the corner's temperature and supply, as the whole circuit's noise deck runs
        spice.send(f"option temp={environment('SIGNOFF_TEMP')}", f"alter vavdd dc={environment('SIGNOFF_VDD')}")
        frequencies, density, impedance = noise_and_impedance(spice, "model_")

        stage(f"{SAMPLES} model samples through the production trim")
        spice.send(f"alter vavdd dc={TRIM_SUPPLY}")
        figures = yield_samples(spice, effects, vn)
    return sweeps, (frequencies, density), impedance, figures


def model_standby(card, osdi):
    """The model's idle current in standby at the comparison's supply."""
    with Ngspice(model_deck(card), osdi=osdi) as spice:
        stage("model into standby and back")
        spice.send(f"alter vavdd dc={STANDBY_COMPARISON!r}")
        time_points, columns = transient(spice, STANDBY_FINISH, standby_vectors(), "model_standby.txt")
        return modelfit.average(time_points, idle_current(columns), *STANDBY_READING)


def yield_samples(spice, effects, vn):
    """Samples of gain, slope and offset shifts, each trimmed through the tester's noisy readings."""
    table = {
        name: (level if where == "gain" else 0.0, slope, level if where == "offset" else 0.0)
        for name, (level, slope, where) in effects.items()
    }
    shifts = modelfit.samples(table, SAMPLES, SAMPLE_SEED)
    readings = np.random.default_rng(SAMPLE_SEED + 1).normal(0.0, READING_SIGMA_V, (SAMPLES, 2))

    untrimmed, good, escapes, refused = [], 0, 0, 0
    for index, (gain, slope, offset) in enumerate(shifts):
        spice.send(
            f"alter @n1[gain_shift]={float(gain / vn)!r}",
            f"alter @n1[slope_shift]={float(slope / vn)!r}",
            f"alter @n1[offset_shift]={float(offset)!r}",
        )
        reads = iter(readings[index])
        truth = []

        def measure():
            value = number("v(vout)", spice.operating_point(TRIM_TEMPERATURE, "v(vout)")[0])
            truth.append(value)
            return value + next(reads)

        try:
            result = trim(measure, spice.apply)
            accepted = True
        except LevelOutOfRange:
            accepted = False
        except TrimError:
            accepted = False
            refused += 1
        untrimmed.append(truth[0])
        within = len(truth) == 2 and abs(truth[1] - 1.0) <= 0.002
        good += accepted and within
        escapes += accepted and not within
    return {
        "yield_pct": 100.0 * good / SAMPLES,
        "escapes": escapes,
        "refused": refused,
        "sigma_untrimmed_mv": float(np.std(untrimmed, ddof=1) * 1e3),
        "sigma_slope_ppm": float(np.std(shifts[:, 1], ddof=1) * 1e6),
    }


def largest_difference(whole, model):
    worst = 0.0
    for code, (temperature, avdd, vout) in whole.items():
        model_temperature, model_avdd, model_vout = model[code]
        if not (np.allclose(temperature, model_temperature) and np.allclose(avdd, model_avdd)):
            raise SimulationError(f"the model's points at code {code} differ from the whole circuit's")
        worst = max(worst, float(np.max(np.abs(vout - model_vout))))
    return worst


def standby_main():
    """The bench model_standby: the standby parameters, and the model's idle current against the transistors'.

    It is a bench of its own, so that the vlog rail fault, which also breaks the wake, reruns the model's
    comparison of the level alone and is caught there.
    """
    standby_currents, (tau_fall, tau_rise) = standby_runs()
    i_standby, s_standby = modelfit.supply_line(STANDBY_SUPPLIES, [standby_currents[supply] for supply in STANDBY_SUPPLIES])
    card, osdi = write_model(dict(i_standby=i_standby, s_standby=s_standby, tau_fall=tau_fall, tau_rise=tau_rise))
    model = model_standby(card, osdi)
    transistor_standby = standby_currents[STANDBY_COMPARISON]
    print(f"standby_ua = {i_standby * 1e6:.4f}")
    print(f"standby_model_ua = {model * 1e6:.4f}")
    print(f"standby_transistors_ua = {transistor_standby * 1e6:.4f}")
    print(f"standby_error_pct = {100 * abs(model - transistor_standby) / transistor_standby:.3f}")
    print(f"tau_fall_us = {tau_fall * 1e6:.4f}")
    print(f"tau_rise_us = {tau_rise * 1e6:.4f}")
    print(f"s_standby = {s_standby:.6e}")


def main():
    if sys.argv[1:] == ["standby"]:
        standby_main()
        return
    sweep, taps, core_effects = core_runs()
    at_trim = np.isclose(sweep["avdd"], TRIM_SUPPLY)
    inp = modelfit.polynomial(sweep["temperature"][at_trim], sweep["tap32"][at_trim], 2)
    iop = modelfit.polynomial(sweep["temperature"][at_trim], sweep["iop_ua"][at_trim], 2)
    buffer_temperature, buffer_offset, buffer_supply, impedance, buffer_effects = buffer_runs(inp, iop)
    frequencies, density, whole_impedance = whole_noise_runs()
    noise = modelfit.noise(frequencies, density)
    vout32, idd, trimmed, whole = whole_dc_runs()

    values, residual = parameters(sweep, taps, buffer_temperature, buffer_offset, buffer_supply, impedance, noise)
    values.update(idd=idd)
    card, osdi = write_model(values)
    effects = {**core_effects, **buffer_effects}
    model, (model_frequencies, model_density), model_impedance, figures = model_runs(
        card, osdi, sorted(whole), effects, values["vn_0"]
    )

    error = largest_difference(whole, model)
    transistor_noise = modelfit.integrated(frequencies, density)
    model_noise = modelfit.integrated(model_frequencies, model_density)
    impedance_error = max(abs(m - t) / t for m, t in zip(model_impedance, whole_impedance))

    print(f"error_mv = {error * 1e3:.4f}")
    print(f"yield_pct = {figures['yield_pct']:.2f}")
    print(f"noise_uvrms = {model_noise * 1e6:.3f}")
    print(f"noise_transistors_uvrms = {transistor_noise * 1e6:.3f}")
    print(f"noise_error_pct = {100 * abs(model_noise - transistor_noise) / transistor_noise:.3f}")
    for frequency, m, t in zip(IMPEDANCE_FREQUENCIES, model_impedance, whole_impedance):
        print(f"zout_{frequency / 1e3:g}k_ohm = {m:.4f}")
        print(f"zout_transistors_{frequency / 1e3:g}k_ohm = {t:.4f}")
    print(f"zout_error_pct = {100 * impedance_error:.3f}")
    print(f"sigma_untrimmed_mv = {figures['sigma_untrimmed_mv']:.4f}")
    print(f"sigma_slope_ppm = {figures['sigma_slope_ppm']:.3f}")
    print(f"escapes = {figures['escapes']}")
    print(f"refused = {figures['refused']}")
    print(f"code = {trimmed}")
    print(f"vout_code32_v = {vout32:.6f}")
    print(f"tap_residual_uv = {residual * 1e6:.3f}")
    for name, value in values.items():
        print(f"{name} = {value:.6e}")
    for name, (level, slope, where) in effects.items():
        print(f"sigma_{name}_mv = {abs(level) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, FitError, TrimError) as error:
        sys.exit(f"model: {error}")
