"""Fits of the model's parameters, on curves with known answers."""

import math

import numpy as np
import pytest

from okeref import modelfit
from okeref.modelfit import FitError

TEMPERATURES = np.arange(-40.0, 86.0, 5.0)


def test_polynomial_recovers_coefficients():
    t = TEMPERATURES - 27
    values = 0.995 - 3e-6 * t + 1.1e-7 * t**2 + 1.5e-10 * t**3
    assert modelfit.polynomial(TEMPERATURES, values, 3) == pytest.approx([0.995, -3e-6, 1.1e-7, 1.5e-10], rel=1e-6, abs=1e-15)


def test_polynomial_is_taken_about_27():
    # a line through 1.0 V at 27 C, not at 0 C
    assert modelfit.polynomial([0.0, 27.0, 54.0], [0.9973, 1.0, 1.0027], 1)[0] == pytest.approx(1.0)


def test_polynomial_needs_enough_temperatures():
    with pytest.raises(FitError):
        modelfit.polynomial([27.0, 27.0, 27.0], [1.0, 1.0, 1.0], 2)


def test_ladder_offset_known():
    # 1.4620 mV a segment over 652 segments below tap 0
    codes = np.arange(64)
    n_0, residual = modelfit.ladder_offset(codes, 1.462e-3 * (652 + codes))
    assert n_0 == pytest.approx(652.0, rel=1e-9)
    assert residual < 1e-12


def test_ladder_offset_reports_a_bent_tap():
    codes = np.arange(64)
    taps = 1.462e-3 * (652 + codes)
    taps[40] += 100e-6
    _, residual = modelfit.ladder_offset(codes, taps)
    assert 90e-6 < residual < 100e-6


def test_ladder_that_falls_fails():
    with pytest.raises(FitError):
        modelfit.ladder_offset(np.arange(64), 1.0 - 1e-3 * np.arange(64))


def test_line_sensitivity_known_and_signed():
    # 200 uV a volt on 1.000 V at 3.3 V
    assert modelfit.line_sensitivity([3.0, 3.3, 3.6], [0.99994, 1.0, 1.00006]) == pytest.approx(2e-4, rel=1e-9)
    assert modelfit.line_sensitivity([3.6, 3.0], [0.99994, 1.00006]) == pytest.approx(-2e-4, rel=1e-9)


def impedance(frequencies, resistance, inductance, shunt):
    coil = 2j * math.pi * frequencies * inductance
    return resistance + coil * shunt / (coil + shunt)


def test_output_impedance_recovers_its_parts():
    frequencies = np.geomspace(10, 1e6, 51)
    fitted = modelfit.output_impedance(frequencies, impedance(frequencies, 1.58, 0.212e-3, 1000.0))
    assert fitted == pytest.approx((1.58, 0.212e-3, 1000.0), rel=1e-3)


def test_output_impedance_in_any_order():
    frequencies = np.geomspace(10, 1e6, 51)[::-1]
    fitted = modelfit.output_impedance(frequencies, impedance(frequencies, 0.7, 0.5e-3, 2500.0))
    assert fitted == pytest.approx((0.7, 0.5e-3, 2500.0), rel=1e-3)


def test_output_impedance_needs_both_bands():
    frequencies = np.geomspace(10, 1e4, 20)
    with pytest.raises(FitError):
        modelfit.output_impedance(frequencies, impedance(frequencies, 1.0, 1e-4, 1e3))


def test_noise_fit_recovers_density():
    frequencies = np.geomspace(10, 1e5, 81)
    density = modelfit.noise_density(frequencies, 95e-9, 1.2e-6, 30e3)
    white, flicker, pole = modelfit.noise(frequencies, density)
    assert white == pytest.approx(95e-9, rel=0.02)
    assert flicker == pytest.approx(1.2e-6, rel=0.02)
    assert pole == pytest.approx(30e3, rel=0.02)


def test_integrated_white_noise():
    # 100 nV/sqrt(Hz) flat over 99,990 Hz gives 31.62 uVrms
    frequencies = np.linspace(10, 1e5, 1001)
    assert modelfit.integrated(frequencies, np.full(1001, 100e-9)) == pytest.approx(100e-9 * math.sqrt(99990), rel=1e-9)


@pytest.mark.parametrize("bad", [[], [1.0, math.nan, 2.0], [1.0, math.inf]])
def test_garbled_input_fails(bad):
    with pytest.raises(FitError):
        modelfit.integrated(list(range(len(bad))), bad)


def test_rppd_sigma_of_the_unit():
    # 2 x 2 um: sheet 1.5 %/2 = 0.75%, width and length 0.01/sqrt(2)/2 = 0.354% each,
    # root sum of squares 0.901%, times the body's share 260/(260 + 35) = 0.881, gives 0.794%
    assert modelfit.rppd_sigma(2.0, 2.0) == pytest.approx(7.944e-3, rel=1e-3)


def test_rppd_sigma_falls_with_area():
    assert modelfit.rppd_sigma(1.0, 96.0) < modelfit.rppd_sigma(2.0, 2.0) / 3


def test_samples_carry_each_groups_sigma():
    draws = modelfit.samples({"first": (2e-3, 0.0), "second": (0.0, 1e-5)}, 20000, 7)
    assert draws.shape == (20000, 2)
    assert np.std(draws[:, 0]) == pytest.approx(2e-3, rel=0.03)
    assert np.std(draws[:, 1]) == pytest.approx(1e-5, rel=0.03)


def test_samples_add_groups_in_quadrature():
    draws = modelfit.samples({"first": (3e-3,), "second": (4e-3,)}, 20000, 11)
    assert np.std(draws[:, 0]) == pytest.approx(5e-3, rel=0.03)


def test_samples_are_seeded():
    effects = {"first": (1.0,)}
    assert np.array_equal(modelfit.samples(effects, 10, 3), modelfit.samples(effects, 10, 3))


def test_samples_need_a_group():
    with pytest.raises(FitError):
        modelfit.samples({}, 10, 1)


def test_supply_line_at_3v3_and_its_slope():
    # 0.70 uA at 3.0 V and 0.94 uA at 3.6 V, so 0.82 uA at 3.3 V and 0.4 uA a volt
    current, slope = modelfit.supply_line([3.0, 3.6], [0.70e-6, 0.94e-6])
    assert current == pytest.approx(0.82e-6, rel=1e-9)
    assert slope == pytest.approx(0.4e-6 / 0.82e-6, rel=1e-9)


def test_supply_line_needs_two_supplies_and_a_positive_value():
    with pytest.raises(FitError):
        modelfit.supply_line([3.3, 3.3], [1e-6, 1e-6])
    with pytest.raises(FitError):
        modelfit.supply_line([3.0, 3.6], [-1e-6, -1e-6])


def test_average_over_unequal_steps():
    # a ramp from 0 at 0 s to 10 at 10 s, sampled unevenly, averages 2.5 from 1.5 to 3.5 s
    times = np.array([0.0, 1.0, 1.2, 4.0, 10.0])
    assert modelfit.average(times, times, 1.5, 3.5) == pytest.approx(2.5, rel=1e-12)


def test_average_takes_a_step_by_its_share():
    times = np.array([0.0, 2.0, 2.0 + 1e-9, 4.0])
    values = np.array([1.0, 1.0, 3.0, 3.0])
    assert modelfit.average(times, values, 1.0, 4.0) == pytest.approx(7.0 / 3.0, rel=1e-6)


def test_average_outside_the_waveform_fails():
    with pytest.raises(FitError):
        modelfit.average([0.0, 1.0], [1.0, 1.0], 0.5, 1.5)


def test_crossing_of_a_decay():
    times = np.linspace(0.0, 10e-6, 2001)
    values = np.where(times < 1e-6, 1.0, np.exp(-(times - 1e-6) / 0.7e-6))
    assert modelfit.crossing(times, values, 1 / math.e, 1e-6, rising=False) == pytest.approx(1.7e-6, rel=1e-3)


def test_crossing_after_a_spike_in_either_direction():
    # up through 0.5 at 1.5 s, down through 0.5 at 3.5 s, up again at 6 s
    times = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 7.0])
    values = np.array([0.0, 0.0, 1.0, 1.0, 0.0, 0.0, 1.0])
    assert modelfit.crossing(times, values, 0.5, 0.0, rising=True) == pytest.approx(1.5)
    assert modelfit.crossing(times, values, 0.5, 0.0, rising=False) == pytest.approx(3.5)
    assert modelfit.crossing(times, values, 0.5, 3.6, rising=True) == pytest.approx(6.0)


def test_crossing_that_never_comes_fails():
    with pytest.raises(FitError):
        modelfit.crossing([0.0, 1.0, 2.0], [1.0, 0.9, 0.8], 0.5, 0.0, rising=False)
    with pytest.raises(FitError):
        modelfit.crossing([0.0, 1.0, 2.0], [1.0, 0.9, 0.8], 0.5, 5.0, rising=False)
