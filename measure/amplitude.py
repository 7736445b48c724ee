"""Carrier amplitude search"""

import math


def next_amplitude(source_amplitude, measured_peak, target):
    """Scale the source amplitude so that the measured peak lands on target."""
    values = (source_amplitude, measured_peak, target)
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"amplitudes must be finite, got {values}")
    if measured_peak <= 0:
        raise ValueError(f"measured peak must be positive, got {measured_peak}")
    return source_amplitude * target / measured_peak


def within(measured, target, tolerance=0.01):
    if not (math.isfinite(measured) and math.isfinite(target)) or target == 0:
        raise ValueError(f"cannot compare {measured} with target {target}")
    return abs(measured / target - 1) <= tolerance
