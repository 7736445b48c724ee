"""Trend settling tests"""

import math

import numpy as np
import pytest

from measure.settle import remaining, settled, trend

TAU = 20e-6
SPAN = 10e-6


def approach(stop, final=0.72, tau=TAU, points=4001):
    t = np.linspace(0.0, stop, points)
    return t, final * (1 - np.exp(-t / tau))


def test_trend_means_of_a_ramp():
    t = np.linspace(0.0, 30e-6, 3001)
    means = trend(t, 1e3 * t, SPAN)
    assert means == pytest.approx([5e-3, 15e-3, 25e-3], rel=1e-6)


def test_remaining_of_an_exponential_matches_its_tail():
    t, v = approach(100e-6)
    expected = 0.72 * math.exp(-(100e-6 - SPAN) / TAU) * (TAU / SPAN) * (1 - math.exp(-SPAN / TAU))
    assert remaining(trend(t, v, SPAN)) == pytest.approx(expected, rel=0.05)


@pytest.mark.parametrize("scale", [1.0, -1.0])
def test_remaining_is_the_same_for_a_falling_output(scale):
    t, v = approach(60e-6)
    rising = remaining(trend(t, v, SPAN))
    assert remaining(trend(t, scale * v, SPAN)) == pytest.approx(rising)


def test_slow_tail_that_a_fixed_window_passes_is_not_settled():
    t, v = approach(160e-6, tau=40e-6)
    late = v[-1] - v[np.searchsorted(t, 150e-6)]
    assert late < 4e-3
    ok, to_come = settled(t, v, SPAN, 2e-3)
    assert not ok and to_come > 8e-3


def test_settled_output_with_ripple():
    t = np.linspace(0.0, 40e-6, 40001)
    v = 0.72 + 0.01 * np.sin(2 * math.pi * t / 100e-9)
    ok, to_come = settled(t, v, SPAN, 2e-3)
    assert ok and to_come < 1e-4


@pytest.mark.parametrize("means, expected", [([0.0, 0.01, 0.015], 0.005), ([0.0, 0.01, 0.02], math.inf),
                                             ([0.0, 0.01, 0.02 + 1e-9], math.inf), ([0.5, 0.5, 0.5], 0.0),
                                             ([0.0, 0.01, 0.008], 0.002), ([0.0, 0.002, -0.003], math.inf)])
def test_remaining_of_known_steps(means, expected):
    assert remaining(means) == pytest.approx(expected)


@pytest.mark.parametrize("means", [[0.1, 0.2], [0.1, math.nan, 0.2]])
def test_remaining_rejects_too_few_or_bad_means(means):
    with pytest.raises(ValueError):
        remaining(means)


def test_trend_rejects_a_short_record():
    t, v = approach(25e-6)
    with pytest.raises(ValueError):
        trend(t, v, SPAN)


def test_settled_rejects_a_bad_tolerance():
    t, v = approach(60e-6)
    with pytest.raises(ValueError):
        settled(t, v, SPAN, 0.0)


def test_remaining_takes_a_step_within_the_floor_as_settled():
    assert remaining([1.0, 1.5, 1.5001], floor=0.001) == pytest.approx(0.0001)
    assert remaining([1.0, 1.5, 1.75], floor=0.001) == pytest.approx(0.25)


def test_trend_ends_where_it_is_told():
    t = np.linspace(0, 4 * SPAN, 4001)
    means = trend(t, 1e3 * t, SPAN, end=3 * SPAN)
    assert means == pytest.approx([1e3 * SPAN * 0.5, 1e3 * SPAN * 1.5, 1e3 * SPAN * 2.5], rel=1e-3)
    with pytest.raises(ValueError):
        trend(t, t, SPAN, end=5 * SPAN)
