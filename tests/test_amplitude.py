"""Amplitude search tests"""

import math

import pytest

from measure.amplitude import next_amplitude, within


def test_next_amplitude_scales_toward_the_target():
    assert next_amplitude(0.5, 0.25, 0.3) == pytest.approx(0.6)
    assert next_amplitude(0.5, 0.6, 0.3) == pytest.approx(0.25)


@pytest.mark.parametrize("source, peak, target", [(0.5, 0.0, 0.3), (0.5, -0.2, 0.3),
                                                  (math.nan, 0.2, 0.3), (0.5, 0.2, math.inf)])
def test_next_amplitude_rejects_a_bad_peak_or_value(source, peak, target):
    with pytest.raises(ValueError):
        next_amplitude(source, peak, target)


@pytest.mark.parametrize("measured, expected", [(0.3029, True), (0.2971, True), (0.3031, False),
                                                (0.2969, False)])
def test_within_one_percent_on_both_sides(measured, expected):
    assert within(measured, 0.3) is expected


def test_within_uses_the_given_tolerance():
    assert within(0.31, 0.3, tolerance=0.05)
    assert not within(0.33, 0.3, tolerance=0.05)


def test_within_rejects_a_zero_target():
    with pytest.raises(ValueError):
        within(0.3, 0.0)
