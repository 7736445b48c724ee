#!/usr/bin/env python3
"""Feasibility record of the ideal ladder"""

import argparse
import json
import math
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot", "fs_cold", "sf_hot"]
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "pico_doubler.limits.toml"
BENCH = "feasibility"
TYPICAL_HOT_C = 70.0
VOUT_TARGET = 0.70
EFFICIENCY_TARGET = 20.0
DIFFERENCE_SHARE = 0.03
FIELDS = ("corner", "temp", "scale", "cpump_pf", "vpk", "iload", "unshared", "reaches_load", "vout", "efficiency", "levels")

# The kit's measured device facts, ideal ladder at 200 mV peak and 1 uA. A pair is a range
# that the facts give ("32 to 38"), None is "none" or "never 0.70 V".
FACTS = {
    (7, "tt"): {"highest": (0.743, 0.743), "highest_scale": (9.4, 9.4), "efficiency_at_highest": (11.8, 11.8),
                "window": None, "best_efficiency": (17.0, 17.0)},
    (7, "ss_cold"): {"highest": (0.769, 0.769), "highest_scale": (32, 38), "efficiency_at_highest": (15.6, 17.1),
                     "window": (10.5, 23.7), "best_efficiency": (25.8, 25.8)},
    (7, "ff_hot"): {"highest": (0.573, 0.573), "highest_scale": (2.3, 2.3), "efficiency_at_highest": (7.0, 7.0),
                    "window": None, "best_efficiency": None},
    (7, "fs_cold"): {"highest": (0.727, 0.727), "highest_scale": (52, 52), "efficiency_at_highest": (21.8, 21.8),
                     "window": (26, 62), "best_efficiency": (27.2, 27.2)},
    (7, "sf_hot"): {"highest": (0.465, 0.465), "highest_scale": (1.4, 1.4), "efficiency_at_highest": (5.1, 5.1),
                    "window": None, "best_efficiency": None},
    (14, "tt"): {"highest": (0.790, 0.790), "highest_scale": (13, 16), "efficiency_at_highest": (10.0, 10.0)},
}

# Output (V) and efficiency (%) at one scale, from the facts on larger pumps
POINT_FACTS = {
    (7, 19, "ss_cold"): (0.750, 21.9),
    (7, 19, "fs_cold"): (0.676, 28.8),
    (14, 19, "ss_cold"): (0.775, 22.4),
    (14, 19, "fs_cold"): (0.695, 29.2),
    (14, 22, "ss_cold"): (0.787, 21.2),
    (14, 22, "fs_cold"): (0.711, 28.7),
    (14, 26.9, "ss_cold"): (0.799, 19.4),
    (14, 26.9, "fs_cold"): (0.731, 27.7),
}

# Full scale at 14 pF between fs_cold's 0.70 V and ss_cold's 20 %
FULL_SCALE_FACT = (20, 24)

# Points of the facts rerun with unshared diffusions: output (V) and efficiency (%) ranges
CHECK_POINTS = {
    (7, "tt", 9.4): ((0.743, 0.743), (11.8, 11.8)),
    (7, "ss_cold", 35): ((0.769, 0.769), (15.6, 17.1)),
    (7, "ff_hot", 2.3): ((0.573, 0.573), (7.0, 7.0)),
    (7, "fs_cold", 52): ((0.727, 0.727), (21.8, 21.8)),
    (7, "sf_hot", 1.4): ((0.465, 0.465), (5.1, 5.1)),
    **{(pump, corner, scale): ((vout, vout), (efficiency, efficiency))
       for (pump, scale, corner), (vout, efficiency) in POINT_FACTS.items()},
}

# Reasons for differences of more than DIFFERENCE_SHARE, by comparison key
EXPLANATIONS = {
    "7 pF ss_cold window start":
        "The shared strips raise ss_cold's output by a few millivolts near scale 10 (see the check with unshared "
        "diffusions), and the output rises only about 1 mV per 1 % of scale there, so the 0.70 V edge comes at "
        "a smaller scale.",
    "7 pF fs_cold scale of highest output":
        "fs_cold's output is flat within 2 mV from scale 44 to 72, so the scale of its maximum is poorly defined. "
        "The shared strips save most junction capacitance and leakage at the widest scales, which moves the "
        "grid maximum from 52 to 62.",
    "7 pF fs_cold efficiency at highest output":
        "The highest output falls at scale 62 here, where efficiency is lower than at 52. At 52 this record "
        "gives 22.0 %, within 1 % of the facts.",
    "7 pF fs_cold window start":
        "The shared strips raise fs_cold's output by 6 mV at scale 19 and 17 mV at scale 52 (see the check with "
        "unshared diffusions), and the output rises only about 0.8 mV per 1 % of scale near 0.70 V, so the "
        "edge moves from 26 to about 23.",
    "7 pF fs_cold best efficiency at 0.70 V":
        "The best efficiency at 0.70 V sits at the 0.70 V edge, which comes at a smaller scale in this record, "
        "and fs_cold's efficiency falls as the scale grows past 11.",
    "14 pF tt efficiency at highest output":
        "tt's output at 14 pF is flat within 1 mV from scale 13 to 16, and the grid maximum falls at 16, where "
        "efficiency is 8.6 %. At 13 this record gives 10.0 %, as the facts do.",
    "14 pF full scale low end":
        "With 14 pF pumps the shared strips raise fs_cold's output by about 3 mV near scale 19, and it rises "
        "about 1.2 mV per 1 % of scale there, so the 0.70 V edge moves from about 20 to about 19.3.",
    "14 pF full scale high end":
        "This record matches the facts' ss_cold efficiencies at scales 22 and 26.9 (21.2 and 19.4 %) within "
        "0.5 %, and those two facts interpolated by the same rule put the 20 % edge at 25.2, not 24.",
}


def fail(text):
    sys.exit(f"feasibility_table: {text}")


def say(text):
    print(f"feasibility_table: {text}", flush=True)


def numbers(text, name):
    """Comma-separated list of positive numbers."""
    try:
        values = [float(part) for part in text.split(",")]
    except ValueError:
        fail(f"{name} '{text}' is not a list of numbers")
    if not values or not all(math.isfinite(value) and value > 0 for value in values):
        fail(f"{name} '{text}' holds a value that is not positive")
    if len(set(values)) != len(values):
        fail(f"{name} '{text}' repeats a value")
    return sorted(values)


# Records
def check_record(path, record):
    if not isinstance(record, dict):
        fail(f"{path} is not a record")
    missing = [name for name in FIELDS if name not in record]
    if missing:
        fail(f"{path} lacks {', '.join(missing)}")
    if record["corner"] not in CORNERS:
        fail(f"{path} names an unknown corner {record['corner']!r}")
    for name in ("scale", "cpump_pf", "vpk", "iload"):
        if not _finite(record[name]) or record[name] <= 0:
            fail(f"{path} has {name} = {record[name]!r}")
    if not _finite(record["temp"]):
        fail(f"{path} has temp = {record['temp']!r}")
    if not isinstance(record["unshared"], bool):
        fail(f"{path} has unshared = {record['unshared']!r}")
    if record["reaches_load"] == 1:
        if not (_finite(record["vout"]) and 0 < record["vout"] < 2.5):
            fail(f"{path} has an output of {record['vout']!r}")
        if not (_finite(record["efficiency"]) and 0 < record["efficiency"] < 100):
            fail(f"{path} has an efficiency of {record['efficiency']!r}")
    elif record["reaches_load"] == 0:
        if record["vout"] is not None or record["efficiency"] is not None:
            fail(f"{path} gives figures for a ladder that does not reach the load")
    else:
        fail(f"{path} has reaches_load = {record['reaches_load']!r}")


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_runs(folder):
    """Every run record of the bench under a signoff sim folder, keyed by corner, pump and scale."""
    runs = sorted((folder / "spec" / BENCH).glob("*/")) if (folder / "spec" / BENCH).is_dir() else []
    if not runs:
        fail(f"no {BENCH} runs under {folder}")
    records = {}
    for run in runs:
        path = run / "figures.json"
        if not path.is_file():
            fail(f"{run} has no figures.json (the run did not finish)")
        try:
            record = json.loads(path.read_text())
        except json.JSONDecodeError as problem:
            fail(f"{path} is not readable: {problem}")
        check_record(path, record)
        key = (record["corner"], record["cpump_pf"], record["scale"])
        if key in records:
            fail(f"{path} repeats corner {key[0]}, {key[1]:g} pF, scale {key[2]:g}")
        records[key] = record
    say(f"read {len(records)} records under {folder}")
    return records


def corner_temperatures(path=LIMITS):
    """{corner: temperature} of the locked corners."""
    if not path.is_file():
        fail(f"no limits file {path}")
    try:
        corners = tomllib.loads(path.read_text())["corner"]
        return {corner["name"]: float(corner["temp"]) for corner in corners}
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as problem:
        fail(f"the corners of {path} are not readable: {problem!r}")


def check_grid(records, pumps, scales, vpk, iload, unshared=False, corners=CORNERS, temperature=None):
    """The records must be exactly the corners over the pumps and scales, at one condition.

    Each record is at its corner's own temperature, or at temperature where one is given.
    """
    own = corner_temperatures() if temperature is None else {}
    expected = {(corner, pump, scale) for corner in corners for pump in pumps for scale in scales}
    missing = sorted(expected - set(records))
    extra = sorted(set(records) - expected)
    if missing:
        fail(f"{len(missing)} records missing, first {missing[0]}")
    if extra:
        fail(f"{len(extra)} records not asked for, first {extra[0]}")
    for key, record in records.items():
        if not (math.isclose(record["vpk"], vpk) and math.isclose(record["iload"], iload)):
            fail(f"record {key} is at {record['vpk']} V and {record['iload']} A, not {vpk} V and {iload} A")
        if record["unshared"] != unshared:
            fail(f"record {key} has unshared = {record['unshared']}, not {unshared}")
        wanted = temperature if temperature is not None else own.get(key[0])
        if wanted is None or not math.isclose(record["temp"], wanted):
            fail(f"record {key} is at {record['temp']} C, not {wanted} C")


def series(records, corner, pump, scales):
    """(scale, output, efficiency) against scale, with None where the ladder misses the load."""
    return [(scale, records[(corner, pump, scale)]["vout"], records[(corner, pump, scale)]["efficiency"])
            for scale in scales]


# Analysis over scale
def crossing_scale(scale_a, value_a, scale_b, value_b, level):
    """Scale where value meets level, linear in the logarithm of the scale."""
    if value_a == value_b:
        raise ValueError(f"values {value_a} and {value_b} are equal, no single crossing")
    if not min(value_a, value_b) <= level <= max(value_a, value_b):
        raise ValueError(f"{level} lies outside {value_a} to {value_b}")
    if not (scale_a > 0 and scale_b > 0):
        raise ValueError(f"scales {scale_a} and {scale_b} must be positive")
    fraction = (level - value_a) / (value_b - value_a)
    return math.exp(math.log(scale_a) + fraction * (math.log(scale_b) - math.log(scale_a)))


def value_at(points, index, scale):
    """Value of a series at a scale between grid points index and index + 1, linear in log scale."""
    (scale_a, value_a), (scale_b, value_b) = points[index], points[index + 1]
    if value_a is None or value_b is None:
        return value_b if value_a is None else value_a
    fraction = (math.log(scale) - math.log(scale_a)) / (math.log(scale_b) - math.log(scale_a))
    return value_a + fraction * (value_b - value_a)


def intervals(points, level):
    """Scale intervals where value >= level, as (start, end, open_start, open_end).

    An end is open where the condition still holds at the first or last scale run. A
    missing value fails the condition, and an edge next to it sits on the grid point.
    """
    holds = [value is not None and value >= level for _, value in points]
    found = []
    start = None
    for index, (scale, value) in enumerate(points):
        if holds[index] and start is None:
            if index == 0:
                start = (scale, True)
            else:
                previous_scale, previous = points[index - 1]
                edge = scale if previous is None else crossing_scale(previous_scale, previous, scale, value, level)
                start = (edge, False)
        if holds[index] and (index == len(points) - 1 or not holds[index + 1]):
            if index == len(points) - 1:
                end = (scale, True)
            else:
                next_scale, following = points[index + 1]
                edge = scale if following is None else crossing_scale(scale, value, next_scale, following, level)
                end = (edge, False)
            found.append((start[0], end[0], start[1], end[1]))
            start = None
    return found


def intersect(first, second):
    found = []
    for a in first:
        for b in second:
            start = max(a[0], b[0])
            end = min(a[1], b[1])
            if start <= end:
                open_start = (a[2] if a[0] >= b[0] else True) and (b[2] if b[0] >= a[0] else True)
                open_end = (a[3] if a[1] <= b[1] else True) and (b[3] if b[1] <= a[1] else True)
                found.append((start, end, open_start, open_end))
    return found


def highest(rows):
    """Highest output over the scales, its scale and the efficiency there; the smaller scale wins a tie."""
    reached = [row for row in rows if row[1] is not None]
    if not reached:
        return None
    scale, vout, efficiency = max(reached, key=lambda row: (row[1], -row[0]))
    return {"vout": vout, "scale": scale, "efficiency": efficiency,
            "at_edge": scale in (rows[0][0], rows[-1][0])}


def best_efficiency(rows, level=VOUT_TARGET):
    """Highest efficiency with the output at level or more, at a grid point or an interpolated edge."""
    outputs = [(scale, vout) for scale, vout, _ in rows]
    efficiencies = [(scale, efficiency) for scale, _, efficiency in rows]
    candidates = [(efficiency, scale) for scale, vout, efficiency in rows if vout is not None and vout >= level]
    for start, end, open_start, open_end in intervals(outputs, level):
        for edge, is_open in ((start, open_start), (end, open_end)):
            if is_open:
                continue
            index = max(i for i, (scale, _) in enumerate(outputs[:-1]) if scale <= edge)
            candidates.append((value_at(efficiencies, index, edge), edge))
    if not candidates:
        return None
    efficiency, scale = max(candidates)
    return {"efficiency": efficiency, "scale": scale}


def summary(rows):
    outputs = [(scale, vout) for scale, vout, _ in rows]
    efficiencies = [(scale, efficiency) for scale, _, efficiency in rows]
    return {
        "highest": highest(rows),
        "window": intersect(intervals(outputs, VOUT_TARGET), intervals(efficiencies, EFFICIENCY_TARGET)),
        "output_window": intervals(outputs, VOUT_TARGET),
        "efficiency_window": intervals(efficiencies, EFFICIENCY_TARGET),
        "best": best_efficiency(rows),
    }


def full_scale_window(fs_cold, ss_cold):
    """Scales between fs_cold's first reach of 0.70 V and the end of ss_cold's first 20 % interval."""
    if not fs_cold["output_window"] or not ss_cold["efficiency_window"]:
        return None
    low = fs_cold["output_window"][0][0]
    high = ss_cold["efficiency_window"][0][1]
    return (low, high) if low <= high else None


# Comparison with the kit's facts
def difference(reference, value):
    """Relative distance of value from a reference range; None and None agree, one None is a full miss."""
    if reference is None or value is None:
        return 0.0 if reference is None and value is None else math.inf
    low, high = reference
    if low <= value <= high:
        return 0.0
    nearest = low if value < low else high
    return abs(value - nearest) / abs(nearest)


def comparisons(summaries, records):
    """Rows of (key, reference text, own text, difference)."""
    rows = []

    def add(key, reference, value, unit, digits):
        def text(item):
            if item is None:
                return "none"
            low, high = item if isinstance(item, tuple) else (item, item)
            if math.isclose(low, high):
                return f"{low:.{digits}f}{unit}"
            return f"{low:.{digits}f} to {high:.{digits}f}{unit}"
        rows.append((key, text(reference), text(value), difference(reference, value)))

    for (pump, corner), facts in FACTS.items():
        found = summaries[(corner, pump)]
        top = found["highest"]
        add(f"{pump} pF {corner} highest output", facts["highest"], top and top["vout"], " V", 3)
        add(f"{pump} pF {corner} scale of highest output", facts["highest_scale"], top and top["scale"], "", 1)
        add(f"{pump} pF {corner} efficiency at highest output", facts["efficiency_at_highest"],
            top and top["efficiency"], " %", 1)
        if "window" in facts:
            window = found["window"][0] if found["window"] else None
            for side, name in ((0, "start"), (1, "end")):
                reference = None if facts["window"] is None else (facts["window"][side],) * 2
                add(f"{pump} pF {corner} window {name}", reference, window and window[side], "", 1)
        if "best_efficiency" in facts:
            best = found["best"]
            add(f"{pump} pF {corner} best efficiency at 0.70 V", facts["best_efficiency"],
                best and best["efficiency"], " %", 1)

    for (pump, scale, corner), (vout, efficiency) in POINT_FACTS.items():
        key = (corner, pump, scale)
        if key not in records:
            fail(f"the facts' point at {pump} pF, scale {scale}, {corner} was not run")
        add(f"{pump} pF {corner} output at scale {scale:g}", (vout, vout), records[key]["vout"], " V", 3)
        add(f"{pump} pF {corner} efficiency at scale {scale:g}", (efficiency, efficiency),
            records[key]["efficiency"], " %", 1)

    window = full_scale_window(summaries[("fs_cold", 14)], summaries[("ss_cold", 14)])
    for side, name in ((0, "low end"), (1, "high end")):
        add(f"14 pF full scale {name}", (FULL_SCALE_FACT[side],) * 2, window and window[side], "", 1)
    return rows


def check_rows(records, unshared_records):
    """Facts, this record and the unshared check at each check point; the check must agree with the facts."""
    rows = []
    for (pump, corner, scale), (vout, efficiency) in CHECK_POINTS.items():
        key = (corner, pump, scale)
        for name, found in (("this record", records), ("the unshared check", unshared_records)):
            if key not in found:
                fail(f"{name} lacks {pump} pF, {corner}, scale {scale}")
        own, check = records[key], unshared_records[key]
        if check["vout"] is None:
            fail(f"the unshared check misses the load at {pump} pF, {corner}, scale {scale}")
        worst = max(difference(vout, check["vout"]), difference(efficiency, check["efficiency"]))
        if worst > DIFFERENCE_SHARE:
            fail(f"the unshared check differs from the facts by {worst:.1%} at {pump} pF, {corner}, scale {scale}, "
                 "so the junction explanation no longer holds")
        rows.append((pump, corner, scale, vout, efficiency, own, check, worst))
    return rows


def check_explanations(rows):
    """Every difference over DIFFERENCE_SHARE is explained, and no explanation is stale."""
    keys = {key for key, _, _, _ in rows}
    unknown = sorted(set(EXPLANATIONS) - keys)
    if unknown:
        fail(f"explanation for an unknown comparison: {unknown[0]}")
    for key, reference, own, share in rows:
        if share > DIFFERENCE_SHARE and key not in EXPLANATIONS:
            fail(f"{key} differs by more than {DIFFERENCE_SHARE:.0%} ({own} against {reference}) without an explanation")
        if share <= DIFFERENCE_SHARE and key in EXPLANATIONS:
            fail(f"{key} now agrees within {DIFFERENCE_SHARE:.0%}, so its explanation is stale")


# Record
def window_text(window):
    if not window:
        return "none"
    parts = []
    for start, end, open_start, open_end in window:
        low = f"{start:.1f} or less" if open_start else f"{start:.1f}"
        high = f"{end:.1f} or more" if open_end else f"{end:.1f}"
        parts.append(f"{low} to {high}")
    return ", ".join(parts)


def summary_table(summaries, pump):
    lines = [
        "| Corner | Highest output (V) | At scale | Efficiency there (%) | 0.70 V and 20 % for scales | "
        "Best efficiency at 0.70 V or more (%) | At scale |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner in CORNERS:
        found = summaries[(corner, pump)]
        top = found["highest"]
        if top is None:
            top_text = "below the load at every scale | | "
        else:
            edge = " (edge of the scales run)" if top["at_edge"] else ""
            top_text = f"{top['vout']:.3f} | {top['scale']:g}{edge} | {top['efficiency']:.1f}"
        best = found["best"]
        best_text = "never 0.70 V | " if best is None else f"{best['efficiency']:.1f} | {best['scale']:.1f}"
        lines.append(f"| {corner} | {top_text} | {window_text(found['window'])} | {best_text} |")
    return lines


def point_text(record):
    return "below the load" if record["vout"] is None else f"{record['vout']:.3f} V, {record['efficiency']:.1f} %"


def grid_table(records, pump, scales):
    lines = ["| Scale | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 1) + "|"]
    for scale in scales:
        cells = [point_text(records[(corner, pump, scale)]) for corner in CORNERS]
        lines.append(f"| {scale:g} | " + " | ".join(cells) + " |")
    return lines


def typical_hot_lines(records, pumps, scales):
    """Section of typical transistors at 70 C: highest output and 0.70 V window for each pump."""
    lines = [
        "### Typical transistors at 70 C",
        "",
        "The locked corners pair typical transistors with 27 C only. These runs take the typical section at "
        "70 C, the top of the specification's temperature range, with typical resistors and capacitors, over a "
        "scale set of their own.",
        "",
        "| Pumps (pF) | Highest output (V) | At scale | Efficiency there (%) | 0.70 V for scales |",
        "|---|---|---|---|---|",
    ]
    for pump in pumps:
        rows = series(records, "tt", pump, scales)
        top = highest(rows)
        if top is None:
            lines.append(f"| {pump:g} | below the load at every scale | | | none |")
            continue
        edge = " (edge of the scales run)" if top["at_edge"] else ""
        window = intervals([(scale, vout) for scale, vout, _ in rows], VOUT_TARGET)
        lines.append(f"| {pump:g} | {top['vout']:.3f} | {top['scale']:g}{edge} | {top['efficiency']:.1f} | "
                     f"{window_text(window)} |")
    lines += ["", "| Scale | " + " | ".join(f"{pump:g} pF" for pump in pumps) + " |", "|---" * (len(pumps) + 1) + "|"]
    for scale in scales:
        cells = [point_text(records[("tt", pump, scale)]) for pump in pumps]
        lines.append(f"| {scale:g} | " + " | ".join(cells) + " |")
    return lines + [""]


def document(low, pumps, scales, high, command, unshared_records, typical_hot=None):
    records, vpk, iload = low
    for pump in (7, 14):
        if pump not in pumps:
            fail(f"the comparison with the facts needs {pump} pF pumps")
    summaries = {(corner, pump): summary(series(records, corner, pump, scales)) for corner in CORNERS for pump in pumps}
    rows = comparisons(summaries, records)
    check_explanations(rows)

    lines = [
        "# Ideal-capacitor ladder of the kit's 3.3 V natives",
        "",
        f"Generated by tools/feasibility_table.py from the feasibility bench, made by `{command}`.",
        "",
        "Eight diode-connected natives (sky130_fd_pr__nfet_03v3_nvt, L = 0.9 um, body on ground) form four "
        "doubler stages with ideal pump capacitors and ideal 20 pF storage capacitors. Their widths are 1, 1.5, "
        "2.2, 3.3, 4.9, 7.3, 10.8 and 16 um from D1 to D8, times a common scale, drawn as fingers of at most "
        "10 um with junction areas set. An ideal 10 MHz sine drives the RF node directly, and the output is held "
        "by a voltage source. At each held level the ladder runs from its proportional node levels until "
        "successive 10-cycle averages of the output current and input power agree within 0.2 %. The output at "
        "the load is where the held-level current crosses the load, interpolated between levels at most 10 mV "
        "apart, and the efficiency is the load power over the input power interpolated at that level. Window "
        "edges and the best efficiency at 0.70 V are interpolated between scales, linear in the logarithm of "
        "the scale.",
        "",
        f"## Low range, {vpk * 1e3:g} mV peak at {iload * 1e6:g} uA",
        "",
    ]
    for pump in pumps:
        lines += [f"### {pump:g} pF pump capacitors", ""] + summary_table(summaries, pump) + [""]

    if 14 in pumps:
        window = full_scale_window(summaries[("fs_cold", 14)], summaries[("ss_cold", 14)])
        lines += ["### Full scale at 14 pF", ""]
        if window is None:
            lines.append("No scale gives both fs_cold's 0.70 V and ss_cold's 20 % at 14 pF.")
        else:
            lines.append(f"At 14 pF, fs_cold reaches 0.70 V from scale {window[0]:.1f} and ss_cold keeps 20 % up "
                         f"to scale {window[1]:.1f}, so the full scale must lie between {window[0]:.1f} and "
                         f"{window[1]:.1f} before any switch drop, wire load or extraction.")
        lines.append("")

    if typical_hot is not None:
        lines += typical_hot_lines(typical_hot[0], pumps, typical_hot[1])

    lines += [
        "### Comparison with the kit's measured device facts",
        "",
        f"A difference is the distance from the facts' value or range, relative to it. Differences of more than "
        f"{DIFFERENCE_SHARE:.0%} are explained below the table.",
        "",
        "| Figure | Kit facts | This record | Difference |",
        "|---|---|---|---|",
    ]
    for key, reference, own, share in rows:
        shown = "both none" if share == 0 and reference == own == "none" else (
            "one is none" if math.isinf(share) else f"{share * 100:.1f} %")
        lines.append(f"| {key} | {reference} | {own} | {shown} |")
    explained = [(key, EXPLANATIONS[key]) for key, _, _, share in rows if share > DIFFERENCE_SHARE]
    lines.append("")
    if explained:
        lines += [f"- {key}: {text}" for key, text in explained]
    else:
        lines.append(f"Every figure agrees within {DIFFERENCE_SHARE:.0%}.")
    lines.append("")

    lines += [
        "### Check with unshared diffusions",
        "",
        "The bench draws each diode as fingers whose neighbours share their inner diffusion strips, as the "
        "multiplier does. The same points run with every finger on strips of its own, which doubles the "
        "junction area, agree with the facts within "
        f"{DIFFERENCE_SHARE:.0%} (the generator fails otherwise). The differences therefore come from the "
        "junctions. The shared strips save junction capacitance at the pump nodes and reverse leakage, which "
        "raises the output, and the saving grows with width and counts most at fs_cold, where the diodes "
        "carry least.",
        "",
        "| Pumps (pF) | Corner | Scale | Kit facts | This record | Unshared diffusions |",
        "|---|---|---|---|---|---|",
    ]

    def pair(vout, efficiency):
        return f"{vout:.3f} V, {efficiency:.1f} %"

    def facts_text(vout, efficiency):
        low, high = efficiency
        return pair(vout[0], low) if low == high else f"{vout[0]:.3f} V, {low:.1f} to {high:.1f} %"

    for pump, corner, scale, vout, efficiency, own, check, _ in check_rows(records, unshared_records):
        lines.append(f"| {pump:g} | {corner} | {scale:g} | {facts_text(vout, efficiency)} | "
                     f"{pair(own['vout'], own['efficiency'])} | {pair(check['vout'], check['efficiency'])} |")
    lines.append("")

    for pump in pumps:
        lines += [f"### Output and efficiency against scale, {pump:g} pF", ""] + grid_table(records, pump, scales) + [""]

    if high is not None:
        high_records, high_scales, high_pump, high_vpk, high_iload = high
        lines += [
            f"## High range, {high_vpk * 1e3:g} mV peak at {high_iload * 1e6:g} uA",
            "",
            f"The same ladder with {high_pump:g} pF pumps over a scale set of its own.",
            "",
            "| Corner | Highest output (V) | At scale | Efficiency there (%) |",
            "|---|---|---|---|",
        ]
        for corner in CORNERS:
            top = highest(series(high_records, corner, high_pump, high_scales))
            if top is None:
                lines.append(f"| {corner} | below the load at every scale | | |")
            else:
                edge = " (edge of the scales run)" if top["at_edge"] else ""
                lines.append(f"| {corner} | {top['vout']:.3f} | {top['scale']:g}{edge} | {top['efficiency']:.1f} |")
        lines += ["", f"### Output and efficiency against scale, {high_pump:g} pF", ""]
        lines += grid_table(high_records, high_pump, high_scales) + [""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Feasibility record of the ideal ladder")
    parser.add_argument("--low", type=Path, required=True, help="signoff sim folder of the low range")
    parser.add_argument("--scales", required=True)
    parser.add_argument("--pumps", required=True, help="pump capacitors in pF")
    parser.add_argument("--unshared", type=Path, required=True, help="signoff sim folder of the unshared check")
    parser.add_argument("--unshared-scales", required=True)
    parser.add_argument("--high", type=Path, help="signoff sim folder of the high range")
    parser.add_argument("--high-scales")
    parser.add_argument("--high-pump", type=float)
    parser.add_argument("--typical-hot", type=Path, help="signoff sim folder of typical transistors at 70 C")
    parser.add_argument("--typical-hot-scales")
    parser.add_argument("--output", type=Path, required=True)
    parser.add_argument("--command", required=True)
    arguments = parser.parse_args()

    # Read and check the low range
    scales = numbers(arguments.scales, "scales")
    pumps = numbers(arguments.pumps, "pumps")
    records = read_runs(arguments.low)
    check_grid(records, pumps, scales, 0.2, 1e-6)
    low = (records, 0.2, 1e-6)

    # Read and check the unshared check
    unshared_records = read_runs(arguments.unshared)
    check_grid(unshared_records, pumps, numbers(arguments.unshared_scales, "unshared scales"), 0.2, 1e-6, True)

    # Read and check the high range
    high = None
    if arguments.high is not None:
        if arguments.high_scales is None or arguments.high_pump is None:
            fail("--high needs --high-scales and --high-pump")
        high_scales = numbers(arguments.high_scales, "high scales")
        high_records = read_runs(arguments.high)
        check_grid(high_records, [arguments.high_pump], high_scales, 0.3, 1e-5)
        high = (high_records, high_scales, arguments.high_pump, 0.3, 1e-5)

    # Read and check typical transistors at 70 C, at the low range's pumps
    typical_hot = None
    if arguments.typical_hot is not None:
        if arguments.typical_hot_scales is None:
            fail("--typical-hot needs --typical-hot-scales")
        hot_scales = numbers(arguments.typical_hot_scales, "typical hot scales")
        hot_records = read_runs(arguments.typical_hot)
        check_grid(hot_records, pumps, hot_scales, 0.2, 1e-6, corners=["tt"], temperature=TYPICAL_HOT_C)
        typical_hot = (hot_records, hot_scales)

    arguments.output.write_text(document(low, pumps, scales, high, arguments.command, unshared_records, typical_hot))
    say(f"written to {arguments.output}")


if __name__ == "__main__":
    main()
