"""Verilog-A model of Okeref, compiled with OpenVAF and run in ngspice against its equations."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "models" / "okeref.va"
MACRO = ROOT / "cells" / "okeref.spice"
VDD_WIDTH = 0.05

DEFAULTS = {
    "vn_0": 1.0, "vn_1": 0.0, "vn_2": 0.0, "vn_3": 0.0, "n_0": 652.0, "s_dd": 0.0,
    "voff_0": 0.0, "voff_1": 0.0, "voff_2": 0.0, "r_out": 1.0, "l_out": 1e-4, "r_high": 1e3,
    "noise_white": 1e-7, "noise_flicker": 1e-6, "noise_pole": 32e3, "idd": 200e-6,
    "gain_shift": 0.0, "slope_shift": 0.0, "offset_shift": 0.0, "vdd_on": 2.4, "bit_width": 0.02,
    "i_standby": 1e-6, "s_standby": 0.0, "tau_fall": 1e-6, "tau_rise": 10e-6,
}

# every parameter away from its default
FIT = {
    "vn_0": 1.0123, "vn_1": 2.1e-5, "vn_2": -3.4e-7, "vn_3": 4.5e-9, "n_0": 640.0, "s_dd": 1.7e-3,
    "voff_0": 0.0123, "voff_1": -1.1e-4, "voff_2": 2.2e-7, "r_out": 0.83, "l_out": 1.3e-4, "r_high": 870.0,
    "noise_white": 1.4e-7, "noise_flicker": 2.1e-6, "noise_pole": 21e3, "idd": 213e-6,
    "gain_shift": 1.5e-3, "slope_shift": -2.5e-6, "offset_shift": 0.7e-3, "vdd_on": 2.35, "bit_width": 0.025,
    "i_standby": 0.85e-6, "s_standby": 0.35, "tau_fall": 0.7e-6, "tau_rise": 6.5e-6,
}

VALUE = re.compile(r"^(\S+)\s+=\s+([-+0-9.eE]+)(?:,[-+0-9.eE]+)?\s*$", re.M)


def level(parameters, code, celsius=27.0, vdd=3.3):
    """The model's output by its defining equation, without the supply collapse."""
    t = celsius - 27.0
    vn = parameters["vn_0"] + parameters["vn_1"] * t + parameters["vn_2"] * t**2 + parameters["vn_3"] * t**3
    voff = parameters["voff_0"] + parameters["voff_1"] * t + parameters["voff_2"] * t**2
    ratio = (parameters["n_0"] + code) / (parameters["n_0"] + 32)
    gain = (1 + parameters["gain_shift"] + parameters["slope_shift"] * t) * ratio
    return vn * gain * (1 + parameters["s_dd"] * (vdd - 3.3)) + voff + parameters["offset_shift"]


def collapse(parameters, vdd):
    return 0.5 * (1 + math.tanh((vdd - parameters["vdd_on"]) / VDD_WIDTH))


def bit(parameters, pin, vdd):
    return 0.5 * (1 + math.tanh((pin - vdd / 2) / parameters["bit_width"]))


def density(parameters, frequency):
    """Output noise density in V^2/Hz."""
    source = parameters["noise_white"] ** 2 + parameters["noise_flicker"] ** 2 / frequency
    return source / (1 + (frequency / parameters["noise_pole"]) ** 2)


def impedance(parameters, frequency):
    coil = 2j * math.pi * frequency * parameters["l_out"]
    return abs(parameters["r_out"] + coil * parameters["r_high"] / (coil + parameters["r_high"]))


def model_card(parameters):
    lines = [".model okeref_fit okeref ("]
    lines += [f"+ {name}={value!r}" for name, value in parameters.items()]
    return "\n".join(lines) + " )"


def instance(name, trims, vout, avdd="avdd", stby="0"):
    """Instance with the trim pins on the given nodes, trim0 first, running unless stby is high."""
    return f"N{name} {avdd} 0 {' '.join(trims)} {stby} {vout} okeref_fit"


def standby_current(parameters, vdd):
    return parameters["i_standby"] * (1 + parameters["s_standby"] * (vdd - 3.3))


def code_pins(code, high="avdd"):
    return [high if code >> i & 1 else "0" for i in range(6)]


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed, so the Verilog-A model can't be checked")
    target = tmp_path_factory.mktemp("model") / "okeref.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True, text=True)
    assert result.returncode == 0 and target.exists(), f"OpenVAF failed on {SOURCE}:\n{result.stdout}{result.stderr}"
    return target


def simulate(folder, name, osdi, netlist, control, parameters=FIT):
    """Run one deck in ngspice -b and return every printed scalar, in order, by name."""
    deck = folder / f"{name}.cir"
    deck.write_text(
        f"okeref model, {name}\n"
        # The model must be loaded before the circuit is parsed, so pre_osdi and not osdi.
        f".control\npre_osdi {osdi}\n.endc\n"
        f"{netlist}\n{model_card(parameters)}\n"
        f".control\nset num_threads=1\nset numdgt=15\n{control}\n.endc\n.end\n"
    )
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    trouble = [line for line in log.splitlines() if re.search(r"error|warning|not available|aborted", line, re.I)]
    assert result.returncode == 0 and not trouble, f"ngspice failed on {deck}:\n" + "\n".join(trouble or [log[-2000:]])
    values = {}
    for key, number in VALUE.findall(log):
        values.setdefault(key.lower(), []).append(float(number))
    assert values, f"ngspice printed no value for {deck}"
    return values


def test_pins_in_macro_order():
    header = re.search(r"module\s+okeref\s*\(([^)]*)\)", SOURCE.read_text())
    assert header, "models/okeref.va has no module okeref"
    macro = re.search(r"^\.subckt\s+okeref\s+(.*)$", MACRO.read_text(), re.M)
    assert macro, "cells/okeref.spice has no subcircuit okeref"
    assert [pin.strip() for pin in header.group(1).split(",")] == macro.group(1).split()


def test_parameters_and_defaults():
    text = SOURCE.read_text()
    declared = dict(re.findall(r"^\s*(?:\(\*[^*]*\*\)\s*)?parameter\s+real\s+(\w+)\s*=\s*([-+0-9.eE]+)", text, re.M))
    assert set(declared) == set(DEFAULTS)
    for name, value in DEFAULTS.items():
        assert float(declared[name]) == value, name


def test_no_discrete_constructs():
    code = re.sub(r"//.*", "", SOURCE.read_text())
    for construct in ("cross", "timer", "transition", "idtmod", "absdelay", "last_crossing", "$bound_step", "@"):
        assert construct not in code, construct


@pytest.mark.parametrize("celsius, vdd", [(27, 3.3), (-40, 3.3), (85, 3.3), (27, 3.0), (27, 3.6)])
def test_dc_level(tmp_path, osdi, celsius, vdd):
    codes = (0, 32, 63)
    netlist = [f"Vdd avdd 0 {vdd}", f".temp {celsius}"]
    netlist += [instance(code, code_pins(code), f"out{code}") for code in codes]
    values = simulate(tmp_path, "level", osdi, "\n".join(netlist), "op\nprint " + " ".join(f"v(out{code})" for code in codes))
    for code in codes:
        expected = level(FIT, code, celsius, vdd)
        assert values[f"v(out{code})"][0] == pytest.approx(expected, abs=1e-6), f"code {code}"


def test_default_level_at_code_32(tmp_path, osdi):
    netlist = "Vdd avdd 0 3.3\n" + instance(32, code_pins(32), "vout")
    values = simulate(tmp_path, "default", osdi, netlist, "op\nprint v(vout)", parameters={})
    assert values["v(vout)"][0] == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("vdd", [3.0, 3.6])
def test_code_from_pins(tmp_path, osdi, vdd):
    codes = (0, 1, 16, 32, 21, 42, 63)
    soft = vdd / 2 + FIT["bit_width"]
    netlist = [f"Vdd avdd 0 {vdd}", f"Vhigh high 0 {vdd}", f"Vsoft soft 0 {soft}"]
    netlist += [instance(code, code_pins(code, "high"), f"out{code}") for code in codes]
    netlist.append(instance("soft", ["soft", "0", "0", "0", "0", "0"], "outsoft"))
    probes = " ".join(f"v(out{code})" for code in codes) + " v(outsoft) i(vhigh) i(vsoft)"
    values = simulate(tmp_path, "pins", osdi, "\n".join(netlist), "op\nprint " + probes)
    for code in codes:
        assert values[f"v(out{code})"][0] == pytest.approx(level(FIT, code, vdd=vdd), abs=1e-6), f"code {code}"
    fraction = bit(FIT, soft, vdd)
    assert 0.8 < fraction < 0.9
    assert values["v(outsoft)"][0] == pytest.approx(level(FIT, fraction, vdd=vdd), abs=1e-6)
    assert values["i(vhigh)"][0] == 0.0
    assert values["i(vsoft)"][0] == 0.0


def test_output_impedance(tmp_path, osdi):
    netlist = "\n".join(["Vdd avdd 0 3.3", instance(32, code_pins(32), "vout"), "Iprobe 0 vout dc 0 ac 1"])
    control = "ac dec 1 1k 1meg\nlet z = mag(v(vout))\nprint z[0] z[2] z[3] frequency[0] frequency[2] frequency[3]"
    values = simulate(tmp_path, "impedance", osdi, netlist, control)
    for index, frequency in ((0, 1e3), (2, 1e5), (3, 1e6)):
        assert values[f"frequency[{index}]"][0] == pytest.approx(frequency)
        assert values[f"z[{index}]"][0] == pytest.approx(impedance(FIT, frequency), rel=1e-3), f"{frequency} Hz"


def test_integrated_noise(tmp_path, osdi):
    netlist = "\n".join(["Vdd avdd 0 dc 3.3 ac 1", instance(32, code_pins(32), "vout")])
    control = "noise v(vout) vdd dec 100 10 100k\nsetplot noise2\nprint onoise_total"
    values = simulate(tmp_path, "noise", osdi, netlist, control)
    frequency = np.geomspace(10, 100e3, 200001)
    expected = math.sqrt(np.trapezoid(density(FIT, frequency), frequency))
    assert values["onoise_total"][0] == pytest.approx(expected, rel=1e-2)


def test_noise_falls_above_pole(tmp_path, osdi):
    low = 1e6
    assert low > 30 * FIT["noise_pole"]
    netlist = "\n".join(["Vdd avdd 0 dc 3.3 ac 1", instance(32, code_pins(32), "vout")])
    control = f"noise v(vout) vdd dec 1 {low:g} {10 * low:g}\nsetplot noise1\nprint onoise_spectrum[0] onoise_spectrum[1]"
    values = simulate(tmp_path, "pole", osdi, netlist, control)
    near, far = values["onoise_spectrum[0]"][0], values["onoise_spectrum[1]"][0]
    assert near == pytest.approx(math.sqrt(density(FIT, low)), rel=1e-2)
    assert far == pytest.approx(math.sqrt(density(FIT, 10 * low)), rel=1e-2)
    assert 20 * math.log10(near / far) == pytest.approx(20.0, abs=0.1)


def test_supply_current_and_collapse(tmp_path, osdi):
    supplies = [0.0, 1.0, 2.0, 2.25, FIT["vdd_on"], 2.4, 2.5, 3.0, 3.3, 3.6]
    netlist = "\n".join(["Vdd avdd 0 3.3", instance(63, code_pins(63), "vout")])
    control = "\n".join(f"alter vdd dc = {vdd}\nop\nprint v(vout) i(vdd)" for vdd in supplies)
    values = simulate(tmp_path, "supply", osdi, netlist, control)
    assert len(values["v(vout)"]) == len(supplies)
    for vdd, vout, current in zip(supplies, values["v(vout)"], values["i(vdd)"]):
        expected = collapse(FIT, vdd) * level(FIT, 63, vdd=vdd)
        assert vout == pytest.approx(expected, abs=1e-6), f"{vdd} V"
        if vdd >= 1.0:
            assert -current == pytest.approx(FIT["idd"], rel=1e-12), f"{vdd} V"
    assert values["v(vout)"][0] == 0.0
    assert values["i(vdd)"][0] == 0.0
    half = values["v(vout)"][supplies.index(FIT["vdd_on"])]
    assert half == pytest.approx(level(FIT, 63, vdd=FIT["vdd_on"]) / 2, abs=1e-6)
    assert values["v(vout)"][supplies.index(2.0)] < 1e-6


def test_full_level_from_3_volts(tmp_path, osdi):
    # A 1 kV level makes a part in 1e9 of the collapse factor a microvolt.
    parameters = {"vn_0": 1000.0}
    supplies = [3.0, 3.1, 3.6]
    netlist = "\n".join(["Vdd avdd 0 3.3", instance(40, code_pins(40), "vout")])
    control = "\n".join(f"alter vdd dc = {vdd}\nop\nprint v(vout)" for vdd in supplies)
    values = simulate(tmp_path, "full", osdi, netlist, control, parameters=parameters)
    for vdd, vout in zip(supplies, values["v(vout)"]):
        expected = level({**DEFAULTS, **parameters}, 40, vdd=vdd)
        assert abs(vout / expected - 1) < 1e-9, f"{vdd} V"


def test_supply_ramp(tmp_path, osdi):
    netlist = "\n".join([
        "Vdd avdd 0 pwl(0 0 100u 3.3)",
        instance(63, code_pins(63), "vout"),
        "Cload vout 0 20p",
    ])
    control = "tran 10n 150u\nmeas tran early find v(vout) at=50u\nmeas tran final find v(vout) at=150u"
    values = simulate(tmp_path, "ramp", osdi, netlist, control)
    assert abs(values["early"][0]) < 1e-6
    assert values["final"][0] == pytest.approx(level(FIT, 63), abs=1e-3)


# standby
STANDBY_AT = 5e-6
WAKE_AT = 45e-6
EDGE = 20e-9


def standby_netlist(vdd, logic):
    """The model on code 40 with stby at avdd levels from a logic waveform, through 10 kOhm.

    vout has no load, so the output network passes the level as it is and the waveform is the state's alone.
    """
    return "\n".join([
        f"Vdd avdd 0 {vdd}",
        f"Vlogic logic 0 dc 0 pwl({logic})",
        "Bstby drive 0 v=v(avdd)*v(logic)",
        "Rstby drive stby 10k",
        instance(40, code_pins(40), "vout", stby="stby"),
    ])


def sequence(*edges):
    """A logic waveform that steps at each given time, low first, with 20 ns edges."""
    points, level = ["0 0"], 0
    for at in edges:
        points.append(f"{at!r} {level}")
        level = 1 - level
        points.append(f"{at + EDGE!r} {level}")
    return " ".join(points)


@pytest.mark.parametrize("vdd", [3.0, 3.3, 3.6])
def test_standby_operating_point(tmp_path, osdi, vdd):
    netlist = "\n".join([f"Vdd avdd 0 {vdd}", f"Vstby stby 0 {vdd}", instance(40, code_pins(40), "vout", stby="stby")])
    values = simulate(tmp_path, "asleep", osdi, netlist, "op\nprint v(vout) i(vdd) i(vstby)")
    assert abs(values["v(vout)"][0]) < 1e-15
    assert -values["i(vdd)"][0] == pytest.approx(standby_current(FIT, vdd), rel=1e-9)
    assert values["i(vstby)"][0] == 0.0


def test_stby_reads_against_half_the_supply(tmp_path, osdi):
    # stby one bit width above avdd/2 leaves the state at 1 - bit, between standby and running
    vdd = 3.3
    pin = vdd / 2 + FIT["bit_width"]
    netlist = "\n".join([f"Vdd avdd 0 {vdd}", f"Vstby stby 0 {pin}", instance(40, code_pins(40), "vout", stby="stby")])
    values = simulate(tmp_path, "half", osdi, netlist, "op\nprint v(vout) i(vdd)")
    state = 1 - bit(FIT, pin, vdd)
    assert 0.1 < state < 0.2
    assert values["v(vout)"][0] == pytest.approx(state * level(FIT, 40), abs=1e-6)
    current = FIT["idd"] * state + standby_current(FIT, vdd) * (1 - state)
    assert -values["i(vdd)"][0] == pytest.approx(current, rel=1e-6)


@pytest.mark.parametrize("vdd", [3.0, 3.6])
def test_standby_current_from_the_transient(tmp_path, osdi, vdd):
    late = WAKE_AT - 1e-6
    control = "\n".join([
        "tran 10n 60u 0 10n",
        "meas tran running find i(vdd) at=4u",
        f"meas tran idle find i(vdd) at={late!r}",
        f"meas tran asleep find v(vout) at={late!r}",
        "meas tran back find i(vdd) at=59u",
    ])
    values = simulate(tmp_path, "idle", osdi, standby_netlist(vdd, sequence(STANDBY_AT, WAKE_AT)), control)
    assert -values["running"][0] == pytest.approx(FIT["idd"], rel=1e-9)
    assert -values["idle"][0] == pytest.approx(standby_current(FIT, vdd), rel=1e-6)
    assert abs(values["asleep"][0]) < 1e-9
    # 14 us after the wake, about two tau_rise, the current has come most of the way back
    state = 1 - math.exp(-(59e-6 - WAKE_AT - EDGE / 2) / FIT["tau_rise"])
    assert -values["back"][0] == pytest.approx(FIT["idd"] * state + standby_current(FIT, vdd) * (1 - state), rel=1e-3)


def test_vout_falls_and_rises_with_the_time_constants(tmp_path, osdi):
    entry, wake = STANDBY_AT + EDGE / 2, WAKE_AT + EDGE / 2
    running = level(FIT, 40)
    control = "\n".join([
        "tran 10n 80u 0 10n",
        f"meas tran fallen when v(vout)={running / math.e!r} fall=1",
        f"meas tran risen when v(vout)={running * (1 - 1 / math.e)!r} rise=1",
        "meas tran settled find v(vout) at=80u",
    ])
    values = simulate(tmp_path, "edges", osdi, standby_netlist(3.3, sequence(STANDBY_AT, WAKE_AT)), control)
    assert values["fallen"][0] - entry == pytest.approx(FIT["tau_fall"], rel=2e-3)
    assert values["risen"][0] - wake == pytest.approx(FIT["tau_rise"], rel=2e-3)
    assert values["settled"][0] == pytest.approx(running * (1 - math.exp(-(80e-6 - wake) / FIT["tau_rise"])), abs=1e-5)


def test_short_pulse_resumes_from_where_it_fell(tmp_path, osdi):
    # a 2 us pulse leaves the state near exp(-2 us / tau_fall), and the wake rises from there with tau_rise
    pulse = 2e-6
    entry, wake = STANDBY_AT + EDGE / 2, STANDBY_AT + pulse + EDGE / 2
    later = wake + FIT["tau_rise"]
    running = level(FIT, 40)
    # read where the wake's edge begins, since the waveform turns at its middle
    control = "\n".join([
        "tran 10n 20u 0 10n",
        f"meas tran lowest find v(vout) at={STANDBY_AT + pulse!r}",
        f"meas tran later find v(vout) at={later!r}",
    ])
    values = simulate(tmp_path, "pulse", osdi, standby_netlist(3.3, sequence(STANDBY_AT, STANDBY_AT + pulse)), control)
    assert values["lowest"][0] == pytest.approx(running * math.exp(-(pulse - EDGE / 2) / FIT["tau_fall"]), rel=2e-3)
    fallen = math.exp(-(wake - entry) / FIT["tau_fall"])
    assert values["later"][0] == pytest.approx(running * (1 - (1 - fallen) / math.e), rel=2e-3)
