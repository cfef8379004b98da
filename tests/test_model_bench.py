"""The model bench's own measurements: device groups, group effects and the comparison."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
from ngspice_pipe import SimulationError  # noqa: E402
from okeref.modelfit import FitError  # noqa: E402

NETLIST = ROOT / "tests" / "cases" / "model_groups.spice"
NAMED = {"k", "base", "emitter", "avss", "collector", "iop", "vcn"}


def test_devices_by_their_nets():
    cells = model.subcircuits(NETLIST)
    assert model.devices(cells, "okeref_cgen", "npn13g2", ["k", "base", "avss", "avss"]) == ["x1", "x2"]
    assert model.devices(cells, "okeref_cgen", "npn13g2", ["collector", "k", "emitter", "avss"]) == ["x3", "x4", "x5"]


def test_chains_join_units_through_their_own_nets():
    found = model.chains(model.subcircuits(NETLIST), "okeref_cgen", NAMED)
    assert sorted(model.resistor(found, {"k", "base"}, 2, "R'")) == ["x10", "x11"]
    assert sorted(model.resistor(found, {"base", "avss"}, 3, "R''")) == ["x12", "x13", "x14"]
    assert sorted(model.resistor(found, {"emitter", "avss"}, 2, "R_ks")) == ["x15", "x16"]


def test_shorted_dummies_join_no_chain():
    members = [member for _, chain in model.chains(model.subcircuits(NETLIST), "okeref_cgen", NAMED) for member in chain]
    assert "x17" not in members and "x18" not in members


def test_ladder_and_main_apart():
    found = model.chains(model.subcircuits(NETLIST), "okeref_rref", {"tap0", "tap1", "tap2", "bot", "avss"})
    assert sorted(model.resistor(found, {"tap0", "bot"}, 2, "R_main")) == ["x2", "x3"]
    assert model.resistor(found, {"tap1", "tap2"}, 1, "segment") == ["x0"]


def test_wrong_unit_count_fails():
    found = model.chains(model.subcircuits(NETLIST), "okeref_cgen", NAMED)
    with pytest.raises(SimulationError):
        model.resistor(found, {"base", "avss"}, 126, "R''")


def test_group_effect_known():
    # ends 85 C and -40 C; the group lifts the level by 1 mV at -40 C and 2.25 mV at 85 C,
    # so 10 uV/C, and 1 mV + 67 x 10 uV = 1.67 mV at 27 C
    temperatures = np.array([85.0, -40.0])
    baseline = (np.array([1.0, 0.99]), temperatures)
    moved = (np.array([1.00225, 0.991]), temperatures)
    level, slope = model.group_effect(moved, baseline)
    assert slope == pytest.approx(10e-6)
    assert level == pytest.approx(1.67e-3)


def test_against_temperature_reads_back():
    expression = model.against_temperature([1.7, -2e-3, 1e-6])
    for temper in (-40.0, 27.0, 85.0):
        t = temper - 27
        assert eval(expression.replace("temper", repr(temper))) == pytest.approx(1.7 - 2e-3 * t + 1e-6 * t * t)


def sweep(values):
    temperature = np.array([85.0, 27.0, -40.0])
    return temperature, np.full(3, 3.3), np.array(values)


@pytest.mark.parametrize("first, second", [((1.0, 1.0, 1.0), (1.0, 1.0005, 1.0)), ((1.0, 1.0005, 1.0), (1.0, 1.0, 1.0))])
def test_largest_difference_in_either_order(first, second):
    assert model.largest_difference({0: sweep(first)}, {0: sweep(second)}) == pytest.approx(0.5e-3)


def test_largest_difference_over_codes():
    whole = {0: sweep((1.0, 1.0, 1.0)), 63: sweep((1.0, 1.0, 1.0))}
    models = {0: sweep((1.0, 1.0002, 1.0)), 63: sweep((0.9993, 1.0, 1.0))}
    assert model.largest_difference(whole, models) == pytest.approx(0.7e-3)


def test_points_that_differ_fail():
    temperature, supply, vout = sweep((1.0, 1.0, 1.0))
    with pytest.raises(SimulationError):
        model.largest_difference({0: (temperature, supply, vout)}, {0: (temperature[::-1], supply, vout)})


def standby_waveform(tau_fall, tau_rise, running=0.995):
    """vout through the standby sequence, with a spike at entry and a delay at the wake like the transistors'."""
    entry = model.STANDBY_ENTRY + model.STANDBY_EDGE / 2
    wake = model.STANDBY_WAKE + model.STANDBY_EDGE / 2
    times = np.linspace(0.0, model.STANDBY_FINISH, 280001)
    vout = np.full(times.shape, running)
    spike = (times > entry) & (times < entry + 0.05e-6)
    vout[spike] = 1.6
    asleep = times >= entry + 0.05e-6
    vout[asleep] = running * np.exp(-(times[asleep] - entry) / tau_fall)
    awake = times >= wake
    vout[awake] = running * (1 - np.exp(-(times[awake] - wake) / tau_rise))
    return times, vout


def test_standby_times_from_each_edge():
    times, vout = standby_waveform(0.3e-6, 5.5e-6)
    fall, rise = model.standby_times(times, vout)
    assert fall == pytest.approx(0.3e-6, rel=1e-3)
    assert rise == pytest.approx(5.5e-6, rel=1e-3)


def test_standby_times_fail_where_vout_never_returns():
    times, vout = standby_waveform(0.3e-6, 5.5e-6)
    vout[times >= model.STANDBY_WAKE] = 0.0
    with pytest.raises(FitError):
        model.standby_times(times, vout)


def test_idle_current_adds_every_pin():
    vectors = model.standby_vectors()
    columns = [np.zeros(2) for _ in vectors]
    columns[vectors.index("i(vavdd)")] = np.array([-0.8e-6, -0.8e-6])
    # 10 mV across the stby pin's 10 kOhm and 20 mV across trim5's, so 1 uA and 2 uA more
    columns[vectors.index("v(stby_drive)")] = np.full(2, 3.3)
    columns[vectors.index("v(stby)")] = np.full(2, 3.29)
    columns[vectors.index("v(drive5)")] = np.full(2, 3.3)
    columns[vectors.index("v(trim5)")] = np.full(2, 3.28)
    assert model.idle_current(columns) == pytest.approx([3.8e-6, 3.8e-6], rel=1e-9)


def test_stby_drive_low_before_entry_and_after_the_wake():
    source = model.standby_drive()[0]
    assert source.startswith("vstandby standby 0 dc 0 pwl(")
    points = [float(value) for value in source[source.index("pwl(") + 4:-1].split()]
    times, levels = points[::2], points[1::2]
    assert levels == [0, 0, 1, 1, 0]
    assert times[1:] == pytest.approx([
        model.STANDBY_ENTRY, model.STANDBY_ENTRY + model.STANDBY_EDGE,
        model.STANDBY_WAKE, model.STANDBY_WAKE + model.STANDBY_EDGE,
    ])
