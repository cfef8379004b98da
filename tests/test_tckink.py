"""Largest kink of a temperature sweep."""

import math

import pytest

from okeref.tckink import TcKinkError, kink_uv, kinks_uv

SWEEP = [-40.0 + 5.0 * step for step in range(26)]


def bowl(temperature):
    # 1.000 V at 27 C, -10 uV/C and a curvature of 0.1 uV/C^2
    return 1.0 - 10e-6 * (temperature - 27) + 0.1e-6 * (temperature - 27) ** 2


def test_smooth_curve():
    # a parabola's kink at a step h is its curvature times h^2, 0.1 x 25 = 2.5 uV
    kink, _ = kink_uv(SWEEP, [bowl(temperature) for temperature in SWEEP])
    assert kink == pytest.approx(2.5, abs=0.01)


def test_straight_line_has_none():
    kink, _ = kink_uv(SWEEP, [1.0 + 20e-6 * temperature for temperature in SWEEP])
    assert kink == pytest.approx(0.0, abs=1e-6)


def test_step_at_one_point():
    # a 50 uV step from -30 C upward leaves -35 C 25 uV below its neighbours' mean and -30 C 25 uV above
    voltages = [bowl(temperature) + (50e-6 if temperature >= -30 else 0.0) for temperature in SWEEP]
    kink, where = kink_uv(SWEEP, voltages)
    assert kink == pytest.approx(25.0 + 2.5, abs=0.01)
    assert where == -35.0


def test_single_point_off():
    voltages = [bowl(temperature) for temperature in SWEEP]
    voltages[SWEEP.index(80.0)] += 50e-6
    kink, where = kink_uv(SWEEP, voltages)
    assert kink == pytest.approx(50.0 - 2.5, abs=0.01)
    assert where == 80.0


def test_either_direction():
    voltages = [bowl(temperature) for temperature in SWEEP]
    voltages[3] -= 40e-6
    assert kink_uv(SWEEP[::-1], voltages[::-1]) == pytest.approx(kink_uv(SWEEP, voltages))


@pytest.mark.parametrize("temperatures", [[-40, -35, -25, 85], [-40, 70, 80, 85]])
def test_unequal_steps_in_both_orders(temperatures):
    # a straight line through unequal steps has no kink, and the mean of the neighbours would see one
    line = [1.0 + 20e-6 * temperature for temperature in temperatures]
    kink, _ = kink_uv(temperatures, line)
    assert kink == pytest.approx(0.0, abs=1e-6)
    assert kink_uv(temperatures[::-1], line[::-1])[0] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("index", [1, 2])
def test_unequal_steps_worst_point_at_either_end(index):
    # 30 uV off the line at the second or third of four points, against the line through its neighbours
    temperatures = [-40.0, -35.0, 75.0, 85.0]
    voltages = [1.0 + 20e-6 * temperature for temperature in temperatures]
    voltages[index] += 30e-6
    kinks = dict(kinks_uv(temperatures, voltages))
    kink, where = kink_uv(temperatures, voltages)
    assert where == temperatures[index]
    assert kink == pytest.approx(30.0, abs=1e-6)
    # the other point sees the offset neighbour through its share of the line
    other = temperatures[3 - index]
    assert abs(kinks[other]) < kink
    assert kink_uv(temperatures[::-1], voltages[::-1]) == pytest.approx((kink, where))


@pytest.mark.parametrize(
    "temperatures, voltages",
    [
        (None, None),
        ([], []),
        (SWEEP, None),
        (None, [1.0] * 26),
    ],
)
def test_missing_table_fails(temperatures, voltages):
    with pytest.raises(TcKinkError):
        kink_uv(temperatures, voltages)


@pytest.mark.parametrize(
    "temperatures, voltages",
    [
        ([-40, 27, 85], [1.0, 1.0]),
        ([-40, 85], [1.0, 1.0]),
        ([-40, 27, 85], [1.0, math.nan, 1.0]),
        ([-40, math.inf, 85], [1.0, 1.0, 1.0]),
        ([-40, 27, 85], [1.0, "1.0", 1.0]),
        ([-40, 27, 85], [1.0, None, 1.0]),
        ([-40, 27, 85], [1.0, True, 1.0]),
        ("-40 27 85", [1.0, 1.0, 1.0]),
        ([-40, 27, 27, 85], [1.0, 1.0, 1.0, 1.0]),
        ([-40, 27, 0, 85], [1.0, 1.0, 1.0, 1.0]),
    ],
)
def test_garbled_table_fails(temperatures, voltages):
    with pytest.raises(TcKinkError):
        kink_uv(temperatures, voltages)
