"""Box-method temperature coefficient."""

import math

import pytest

from okeref.tcbox import TcBoxError, box_tc

SWEEP = [-40.0, 0.0, 40.0, 85.0]


def test_known_answer():
    # 3 mV over 125 C at 1.000 V gives 3e-3 / 125 x 1e6 = 24 ppm/C
    assert box_tc([-40, 27, 85], [0.999, 1.000, 1.002]) == pytest.approx(24.0, abs=0.01)


def test_nominal_interpolated_at_27():
    # 1.000 V at 27 C rising 10 uV/C: 1.25 mV over 125 C gives 10 ppm/C
    voltages = [1.0 + 1e-5 * (temperature - 27) for temperature in SWEEP]
    assert box_tc(SWEEP, voltages) == pytest.approx(10.0, abs=0.001)


def test_nominal_scales_result():
    # the same spread at 2.000 V is half as many ppm/C
    voltages = [2.0 + 1e-5 * (temperature - 27) for temperature in SWEEP]
    assert box_tc(SWEEP, voltages) == pytest.approx(5.0, abs=0.001)


def test_extremes_in_either_order():
    rising = [0.9990, 0.9995, 1.0005, 1.0010]
    falling = rising[::-1]
    assert box_tc(SWEEP, rising) == pytest.approx(box_tc(SWEEP, falling), rel=0.01)
    assert box_tc(SWEEP, rising) > 0


def test_extremes_inside_sweep():
    # bowl with its top inside: 2 mV spread over 125 C near 1.001 V
    assert box_tc(SWEEP, [0.999, 1.001, 1.001, 0.999]) == pytest.approx(2e-3 / 125 / 1.001 * 1e6, rel=1e-3)


@pytest.mark.parametrize(
    "temperatures, voltages",
    [
        ([-40, 27, 85], [1.0, 1.0]),
        ([27], [1.0]),
        ([], []),
        ([-40, 27, 85], [1.0, math.nan, 1.0]),
        ([-40, math.inf, 85], [1.0, 1.0, 1.0]),
        ([-40, 27, 27, 85], [1.0, 1.0, 1.0, 1.0]),
        ([85, 27, -40], [1.0, 1.0, 1.0]),
        ([-40, 0, 20], [1.0, 1.0, 1.0]),
        ([30, 60, 85], [1.0, 1.0, 1.0]),
        ([-40, 27, 85], [1.0, "1.0", 1.0]),
        ([-40, 27, 85], [1.0, None, 1.0]),
        ([-40, 27, 85], [1.0, 0.0, 1.0]),
    ],
)
def test_bad_input_fails(temperatures, voltages):
    with pytest.raises(TcBoxError):
        box_tc(temperatures, voltages)
