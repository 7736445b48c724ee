"""Waveform measurements"""

import math

import numpy as np


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _trace(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or y.shape != t.shape:
        raise ValueError(f"time has shape {t.shape} and signal has shape {y.shape}")
    if t.size < 2:
        raise ValueError("a record needs at least 2 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError("record contains a non-finite value")
    if np.any(np.diff(t) < 0):
        raise ValueError("time is not increasing")
    return t, y


def read_table(path, columns):
    """Read a wrdata file written with wr_singlescale and wr_vecnames set."""
    if isinstance(columns, str):
        columns = [columns]

    # Split into header and rows
    with open(path) as handle:
        lines = [(number, line.split()) for number, line in enumerate(handle, start=1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise ValueError(f"{path}: file is empty")
    header = lines[0][1]
    if _is_number(header[0]):
        raise ValueError(f"{path}: first line holds numbers, not vector names (set wr_vecnames)")
    if len(lines) == 1:
        raise ValueError(f"{path}: header without data rows")

    # Locate the columns
    names = [header[0]] + [name for name in columns if name != header[0]]
    missing = [name for name in names if name not in header]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)} in header '{' '.join(header)}'")

    # Parse the rows
    values = np.empty((len(lines) - 1, len(header)))
    for row, (number, fields) in enumerate(lines[1:]):
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        try:
            values[row] = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric value in '{' '.join(fields)}'") from None
        if not np.all(np.isfinite(values[row])):
            raise ValueError(f"{path}:{number}: non-finite value in '{' '.join(fields)}'")

    return {name: values[:, header.index(name)].copy() for name in names}


def window(t, period, cycles):
    """Return (t0, t1) of the last whole periods of the record."""
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2 or not np.all(np.isfinite(t)):
        raise ValueError("time needs at least 2 finite points")
    if not (math.isfinite(period) and period > 0):
        raise ValueError(f"period must be positive and finite, got {period}")
    if cycles != int(cycles) or cycles < 1:
        raise ValueError(f"cycles must be a whole number of at least 1, got {cycles}")

    t1 = float(t[-1])
    t0 = t1 - cycles * period

    # Accept a record exactly as long as the window despite rounding of t1 - t0
    if t0 < t[0] - 1e-9 * period:
        raise ValueError(
            f"record of {t1 - t[0]:.6g} s is shorter than {cycles} periods of {period:.6g} s")
    return max(t0, float(t[0])), t1


def mean_over(t, y, t0, t1):
    """Time average of y over [t0, t1] by the trapezoid rule."""
    t, y = _trace(t, y)
    if not t0 < t1:
        raise ValueError(f"window [{t0}, {t1}] is empty or reversed")
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"window [{t0}, {t1}] lies outside the record [{t[0]}, {t[-1]}]")

    # Cut the record at the window edges
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    samples = np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]))

    area = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(times))
    return float(area / (t1 - t0))


def fundamental(t, v, period, cycles):
    """Peak amplitude of the component of v at 1 / period over the last whole periods."""
    t, v = _trace(t, v)
    t0, t1 = window(t, period, cycles)
    if not math.isclose(t1 - t0, cycles * period, rel_tol=1e-6):
        raise ValueError(f"record is shorter than {cycles} periods")
    phase = 2 * math.pi * t / period
    cosine = mean_over(t, v * np.cos(phase), t0, t1)
    sine = mean_over(t, v * np.sin(phase), t0, t1)
    return float(2 * math.hypot(cosine, sine))


def average_power(t, v, i, period, cycles):
    """Mean of v * i over the last whole periods."""
    t, v = _trace(t, v)
    t, i = _trace(t, i)
    t0, t1 = window(t, period, cycles)
    return mean_over(t, v * i, t0, t1)


def efficiency_percent(load_power, input_power):
    if not (math.isfinite(load_power) and math.isfinite(input_power)):
        raise ValueError(f"powers must be finite, got {load_power} and {input_power}")
    if input_power <= 0:
        raise ValueError(f"input power must be positive, got {input_power}")
    return 100.0 * load_power / input_power


def ready_timing(t, vout, ready, rise_floor=0.48, vout_floor=0.45, high_share=0.7, judged_from=0.1):
    """Find when READY settles high and whether it was asserted early.

    READY counts as asserted only with VOUT at vout_floor or more and READY at a CMOS
    high level of VOUT (high_share of it). Before the final assertion, READY above half
    of VOUT with VOUT between judged_from and rise_floor is a false assertion, and so is
    a final assertion that begins with VOUT below rise_floor. Below judged_from no stage
    of the detector holds a level, so READY is not judged there.
    """
    t, vout = _trace(t, vout)
    t, ready = _trace(t, ready)
    margin = np.minimum(ready - high_share * vout, vout - vout_floor)
    asserted = margin >= 0

    # Find the start of the final assertion
    start, t_ready, start_level = len(t), None, None
    if asserted[-1]:
        low = np.flatnonzero(~asserted)
        if low.size == 0:
            start, t_ready, start_level = 0, float(t[0]), float(vout[0])
        else:
            last = int(low[-1])
            fraction = -margin[last] / (margin[last + 1] - margin[last])
            t_ready = float(t[last] + fraction * (t[last + 1] - t[last]))
            start_level = float(vout[last] + fraction * (vout[last + 1] - vout[last]))
            start = last + 1

    # Check for assertions during start-up
    early = (ready[:start] > vout[:start] / 2) & (vout[:start] >= judged_from) & (vout[:start] < rise_floor)
    hits = np.flatnonzero(early)
    false_level = float(vout[hits[0]]) if hits.size else None
    if false_level is None and start_level is not None and start_level < rise_floor:
        false_level = start_level

    return {
        "t_ready": t_ready,
        "ready": int(asserted[-1]),
        "false_ready": int(false_level is not None),
        "false_level": false_level,
    }
