"""Diode fit tests"""

import math

import numpy as np
import pytest

from measure.diode import fit_diode, spread, thermal_voltage

SATURATION = 3e-7
IDEALITY = 1.45


def diode_curve(saturation=SATURATION, ideality=IDEALITY, temp_c=27.0):
    v = np.linspace(-0.3, 0.6, 31)
    return v, saturation * np.expm1(v / (ideality * thermal_voltage(temp_c)))


def test_thermal_voltage_at_27c():
    assert thermal_voltage(27.0) == pytest.approx(0.025865, rel=1e-4)
    assert thermal_voltage(125.0) / thermal_voltage(-40.0) == pytest.approx(398.15 / 233.15)


def test_thermal_voltage_rejects_a_temperature_below_absolute_zero():
    with pytest.raises(ValueError):
        thermal_voltage(-300.0)


@pytest.mark.parametrize("temp_c", [-40.0, 27.0, 125.0])
def test_fit_diode_recovers_a_synthetic_diode(temp_c):
    v, i = diode_curve(temp_c=temp_c)
    saturation, ideality = fit_diode(v, i, temp_c)
    assert saturation == pytest.approx(SATURATION, rel=0.01)
    assert ideality == pytest.approx(IDEALITY, rel=0.01)


def test_fit_diode_does_not_return_i_s_for_twice_the_current():
    v, i = diode_curve(saturation=2 * SATURATION)
    saturation, _ = fit_diode(v, i, 27.0)
    assert saturation == pytest.approx(2 * SATURATION, rel=0.01)
    assert saturation != pytest.approx(SATURATION, rel=0.01)


def test_fit_diode_weighs_small_currents_like_large_ones():
    v, i = diode_curve()
    noise = np.random.default_rng(7).normal(0.0, 0.01, v.size)
    saturation, ideality = fit_diode(v, i * (1 + noise), 27.0)
    assert saturation == pytest.approx(SATURATION, rel=0.03)
    assert ideality == pytest.approx(IDEALITY, rel=0.01)


def test_fit_diode_ignores_points_without_current():
    v, i = diode_curve()
    v = np.append(v, 0.0)
    i = np.append(i, 0.0)
    assert fit_diode(v, i, 27.0)[0] == pytest.approx(SATURATION, rel=0.01)


@pytest.mark.parametrize("current", [
    lambda v: v / 1e4,
    lambda v: SATURATION * np.expm1(v / (0.7 * thermal_voltage(27.0))),
])
def test_fit_diode_rejects_data_the_law_does_not_describe(current):
    v = np.linspace(-0.3, 0.6, 31)
    with pytest.raises(ValueError, match="edge"):
        fit_diode(v, current(v), 27.0)


@pytest.mark.parametrize("v, i", [
    ([0.1, 0.2, 0.3], [1e-6, 2e-6, 4e-6]),
    ([0.1, 0.2, 0.3, 0.4], [1e-6, 2e-6, 4e-6]),
    ([0.1, 0.2, 0.3, math.nan], [1e-6, 2e-6, 4e-6, 8e-6]),
    ([-0.4, -0.3, -0.2, -0.1], [-3e-7, -3e-7, -2.9e-7, -2.6e-7]),
])
def test_fit_diode_rejects_short_mismatched_or_reverse_only_data(v, i):
    with pytest.raises(ValueError):
        fit_diode(v, i, 27.0)


@pytest.mark.parametrize("values", [[1e-7, 3e-7, 2e-7], [3e-7, 2e-7, 1e-7]])
def test_spread_is_max_over_min_in_either_order(values):
    assert spread(values) == pytest.approx(3.0)


def test_spread_of_one_value_is_one():
    assert spread(iter([2e-7])) == 1.0


@pytest.mark.parametrize("values", [[], [1e-7, 0.0], [1e-7, -2e-7], [1e-7, math.nan],
                                    [1e-7, math.inf]])
def test_spread_rejects_empty_or_non_positive_values(values):
    with pytest.raises(ValueError):
        spread(values)


def test_fit_accepts_a_wider_ideality_range():
    v = np.linspace(0.01, 0.12, 12)
    i = 2e-8 * (np.exp(v / (0.85 * thermal_voltage(0.0))) - 1)
    with pytest.raises(ValueError):
        fit_diode(v, i, 0.0)
    saturation, ideality = fit_diode(v, i, 0.0, (0.6, 8.0))
    assert saturation == pytest.approx(2e-8, rel=0.01)
    assert ideality == pytest.approx(0.85, rel=0.01)


def test_fit_rejects_a_reversed_ideality_range():
    v = np.linspace(0.01, 0.12, 12)
    i = 2e-8 * (np.exp(v / (1.3 * thermal_voltage(27.0))) - 1)
    with pytest.raises(ValueError):
        fit_diode(v, i, 27.0, (8.0, 1.0))
