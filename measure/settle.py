"""Settling of a slow output on its trend"""

import math

import numpy as np

from measure.waveform import mean_over


def trend(t, v, span, windows=3, end=None):
    """Means of v over consecutive windows of length span that end at end, or the record's end."""
    t = np.asarray(t, dtype=float)
    if not (math.isfinite(span) and span > 0):
        raise ValueError(f"window length must be positive, got {span}")
    if windows < 3 or windows != int(windows):
        raise ValueError(f"the trend needs at least 3 windows, got {windows}")
    end = float(t[-1]) if end is None else float(end)
    if t.size < 2 or end > float(t[-1]) or end - float(t[0]) < windows * span * (1 - 1e-9):
        raise ValueError(f"record is shorter than {windows} windows of {span:.3g} s")
    edges = [max(end - (windows - k) * span, float(t[0])) for k in range(windows + 1)]
    return [mean_over(t, v, edges[k], edges[k + 1]) for k in range(windows)]


def remaining(means, floor=0.0):
    """Change still to come after the last window, for a first-order approach.

    Steps between window means that shrink by a constant ratio r add up to
    step * r / (1 - r). A step that grows, or steps of opposite sign with the last one
    no smaller, give no bound and return infinity. Steps of opposite sign that shrink
    are ripple around the final level and return the last step. A last step within floor
    is numerical noise of a settled record and is returned as it is.
    """
    means = [float(value) for value in means]
    if len(means) < 3 or not all(math.isfinite(value) for value in means):
        raise ValueError(f"need at least 3 finite window means, got {means}")
    previous = means[-2] - means[-3]
    last = means[-1] - means[-2]
    if abs(last) <= floor:
        return abs(last)
    if previous == 0:
        return math.inf
    ratio = last / previous
    if ratio < 0:
        return abs(last) if abs(ratio) < 1 else math.inf
    if ratio >= 1:
        return math.inf
    return abs(last * ratio / (1 - ratio))


def settled(t, v, span, tolerance, windows=3):
    """Return (settled, change to come) for the trend of v over the last windows."""
    if not (math.isfinite(tolerance) and tolerance > 0):
        raise ValueError(f"tolerance must be positive, got {tolerance}")
    to_come = remaining(trend(t, v, span, windows))
    return to_come <= tolerance, to_come
