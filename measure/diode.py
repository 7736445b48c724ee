"""Diode law fit"""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
IDEALITY_RANGE = (1.0, 8.0)
GRID_POINTS = 141
EDGE_MARGIN = 1e-3


def thermal_voltage(temp_c):
    kelvin = temp_c + 273.15
    if not (math.isfinite(kelvin) and kelvin > 0):
        raise ValueError(f"temperature {temp_c} degC is not physical")
    return BOLTZMANN * kelvin / CHARGE


def _solve(ideality, v, i, phi_t):
    """Return i_s and the summed squared relative error at one ideality factor."""
    with np.errstate(over="ignore", invalid="ignore", divide="ignore"):
        ratio = np.expm1(v / (ideality * phi_t)) / i
        saturation = np.sum(ratio) / np.sum(ratio * ratio)
        cost = np.sum((saturation * ratio - 1) ** 2)
    if not math.isfinite(cost):
        return math.nan, math.inf
    return float(saturation), float(cost)


def fit_diode(v, i, temp_c, ideality_range=IDEALITY_RANGE):
    """Fit i = i_s * (exp(v / (n * phi_t)) - 1) on relative error, returning (i_s, n)."""
    v = np.asarray(v, dtype=float)
    i = np.asarray(i, dtype=float)
    if v.ndim != 1 or v.shape != i.shape:
        raise ValueError(f"voltage has shape {v.shape} and current has shape {i.shape}")
    if v.size < 4:
        raise ValueError(f"a diode fit needs at least 4 points, got {v.size}")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
        raise ValueError("I-V data contain a non-finite value")

    # Drop points without current, since their relative error is undefined
    keep = i != 0
    v, i = v[keep], i[keep]
    if v.size < 4:
        raise ValueError(f"a diode fit needs at least 4 points with current, got {v.size}")
    if not np.any(v > 0):
        raise ValueError("I-V data contain no forward point")
    phi_t = thermal_voltage(temp_c)

    # Scan the ideality factor
    low, high = ideality_range
    if not 0 < low < high:
        raise ValueError(f"ideality range {ideality_range} is not an increasing positive pair")
    grid = np.linspace(low, high, GRID_POINTS)
    costs = [_solve(ideality, v, i, phi_t)[1] for ideality in grid]
    best = int(np.argmin(costs))
    if best in (0, GRID_POINTS - 1) or not math.isfinite(costs[best]):
        raise ValueError(f"best ideality factor lies at the edge of [{low}, {high}]")

    # Refine by golden section
    ratio = (math.sqrt(5) - 1) / 2
    left, right = grid[best - 1], grid[best + 1]
    inner_left = right - ratio * (right - left)
    inner_right = left + ratio * (right - left)
    cost_left = _solve(inner_left, v, i, phi_t)[1]
    cost_right = _solve(inner_right, v, i, phi_t)[1]
    while right - left > 1e-9:
        if cost_left <= cost_right:
            right, inner_right, cost_right = inner_right, inner_left, cost_left
            inner_left = right - ratio * (right - left)
            cost_left = _solve(inner_left, v, i, phi_t)[1]
        else:
            left, inner_left, cost_left = inner_left, inner_right, cost_right
            inner_right = left + ratio * (right - left)
            cost_right = _solve(inner_right, v, i, phi_t)[1]
    ideality = 0.5 * (left + right)

    # Reject a fit pinned to the range
    if ideality - low < EDGE_MARGIN or high - ideality < EDGE_MARGIN:
        raise ValueError(f"ideality factor {ideality:.4f} lies at the edge of [{low}, {high}]")
    saturation, _ = _solve(ideality, v, i, phi_t)
    if not saturation > 0:
        raise ValueError(f"fitted saturation current {saturation} is not positive")
    return saturation, float(ideality)


def spread(values):
    """Ratio of the largest to the smallest saturation current."""
    values = np.array(list(values), dtype=float)
    if values.size == 0:
        raise ValueError("spread of an empty sequence")
    if not (np.all(np.isfinite(values)) and np.all(values > 0)):
        raise ValueError(f"values must be positive and finite, got {values.tolist()}")
    return float(values.max() / values.min())
