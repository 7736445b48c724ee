#!/usr/bin/env python3
"""Ideal-capacitor ladder of kit natives"""

import json
import math
import os
import sys
from pathlib import Path


sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import settle, spice, waveform  # noqa: E402
from measure.log import reporter  # noqa: E402

CARRIER = 10e6
PERIOD = 1 / CARRIER
STEP_NS = 1.0

# Ladder
WIDTHS_UM = [1.0, 1.5, 2.2, 3.3, 4.9, 7.3, 10.8, 16.0]
LENGTH_UM = 0.9
FINGER_UM = 10.0
SMALLEST_FINGER_UM = 0.42
DIFFUSION_UM = 0.29
STORAGE_PF = 20.0
STAGES = 4

# Held levels
LOWEST_LEVEL = 0.05
HIGHEST_LEVEL = 1.6
COARSE_STEP = 0.1
FINE_STEP = 0.01
FIRST_GUESS = 0.6
MOST_LEVELS = 30

# Settling
WINDOW_CYCLES = 10
FIRST_STOP_US = 6.0
LONGEST_STOP_US = 192.0
SETTLE_SHARE = 0.002
NOISE_SHARE = 0.02


say, fail = reporter("feasibility")


def number(name, default=None, low=None, high=None):
    text = os.environ.get(f"SIGNOFF_{name}")
    if text is None:
        if default is None:
            fail(f"missing SIGNOFF_{name}")
        return default
    try:
        value = float(text)
    except ValueError:
        fail(f"SIGNOFF_{name} = {text!r} is not a number")
    if not math.isfinite(value) or (low is not None and value < low) or (high is not None and value > high):
        fail(f"SIGNOFF_{name} = {text} lies outside {low} to {high}")
    return value


def environment():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            fail(f"missing {name}")
    header = Path(os.environ["SIGNOFF_HEADER"])
    if not header.is_file():
        fail(f"no model header at {header}")

    # Pump capacitance comes in pF so that run folders read plainly
    conditions = {
        "header": header,
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "temp": number("TEMP", low=-60, high=200),
        "scale": number("SCALE", low=SMALLEST_FINGER_UM / min(WIDTHS_UM), high=1000),
        "cpump_pf": number("CPUMP", low=0.1, high=1000),
        "vpk": number("VPK", default=0.2, low=0.01, high=1.0),
        "iload": number("ILOAD", default=1e-6, low=1e-9, high=1e-3),
        "unshared": number("UNSHARED", default=0.0, low=0, high=1),
    }
    if conditions["unshared"] not in (0, 1):
        fail(f"SIGNOFF_UNSHARED must be 0 or 1, got {conditions['unshared']}")
    conditions["unshared"] = bool(conditions["unshared"])
    return conditions


# Deck
def diode(name, anode, cathode, width, unshared=False):
    """Diode-connected native, drain and gate on the anode, as fingers of at most FINGER_UM.

    Neighbouring fingers share their inner strips, the drain taking the inner ones. With
    unshared set, every finger has strips of its own, which doubles the junction area.
    """
    fingers = max(1, math.ceil(width / FINGER_UM - 1e-9))
    finger = width / fingers
    if finger < SMALLEST_FINGER_UM:
        fail(f"{name} has {finger:.3f} um fingers, below the model's {SMALLEST_FINGER_UM} um")
    drains = fingers if unshared else math.ceil(fingers / 2)
    sources = fingers if unshared else fingers + 1 - drains
    area = finger * DIFFUSION_UM
    perimeter = 2 * (finger + DIFFUSION_UM)
    return (f"X{name} {anode} {anode} {cathode} 0 sky130_fd_pr__nfet_03v3_nvt "
            f"w={width:.6g} l={LENGTH_UM} nf={fingers} ad={drains * area:.6g} as={sources * area:.6g} "
            f"pd={drains * perimeter:.6g} ps={sources * perimeter:.6g}")


def ladder_nodes():
    """Anode and cathode of D1 to D8: clamp n(k-1) to a_k, transfer a_k to n_k."""
    levels = ["0"] + [f"n{k}" for k in range(1, STAGES)] + ["vout"]
    pairs = []
    for k in range(1, STAGES + 1):
        pairs.append((levels[k - 1], f"a{k}"))
        pairs.append((f"a{k}", levels[k]))
    return pairs


def node_names():
    return [f"n{k}" for k in range(1, STAGES)] + [f"a{k}" for k in range(1, STAGES + 1)]


def default_shares():
    """Share of the held level at each inner node, the pump nodes midway along their stage."""
    shares = {f"n{k}": k / STAGES for k in range(1, STAGES)}
    shares.update({f"a{k}": (k - 0.5) / STAGES for k in range(1, STAGES + 1)})
    return shares


def deck(conditions, level, shares, stop_us, data_name):
    lines = [
        "ideal-capacitor ladder of 3.3 V natives, output held",
        f".include {conditions['header']}",
        f"VRF rf 0 DC 0 SIN(0 {conditions['vpk']:g} {CARRIER:g})",
        f"VHOLD vout 0 {level:.6f}",
    ]
    for k in range(1, STAGES + 1):
        lines.append(f"CP{k} rf a{k} {conditions['cpump_pf']:g}p")
    for k in range(1, STAGES):
        lines.append(f"CS{k} n{k} 0 {STORAGE_PF:g}p")
    for index, ((anode, cathode), width) in enumerate(zip(ladder_nodes(), WIDTHS_UM), start=1):
        lines.append(diode(f"D{index}", anode, cathode, width * conditions["scale"], conditions["unshared"]))

    # Start the inner nodes near their settled levels
    lines.append(".ic " + " ".join(f"v({node})={shares[node] * level:.6f}" for node in node_names()))
    vectors = "i(vhold) i(vrf) v(rf) " + " ".join(f"v({node})" for node in node_names())

    # Gear integration, since the trapezoidal rule rings in the currents of the ideal sources
    lines += [
        ".options method=gear",
        ".control",
        f"tran {STEP_NS:g}n {stop_us:g}u 0 {STEP_NS:g}n",
        f"wrdata {data_name} {vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, name, text):
    try:
        spice.run(folder, name, text)
    except spice.SpiceError as error:
        fail(str(error))


# Settling
def window_end(t):
    """End of the averaging windows, one cycle before the record ends.

    The final time step is cut short to meet the stop time, and its current glitch moves
    a window's mean by up to 0.02 %, so the last cycle is left out.
    """
    return float(t[-1]) - PERIOD


def is_settled(current_means, power_means, load):
    """Both figures within SETTLE_SHARE of their size, now and for the rest of the approach."""
    for means, size in ((current_means, load), (power_means, abs(power_means[-1]))):
        allowed = SETTLE_SHARE * size
        if abs(means[-1] - means[-2]) > allowed or settle.remaining(means, NOISE_SHARE * allowed) > allowed:
            return False
    return True


def measure_level(conditions, level, shares, tag):
    """Output current and input power at one held level, settled over whole cycles."""
    stop_us = FIRST_STOP_US
    while True:
        name = f"level_{tag:02d}"
        run_ngspice(conditions["dir"], name, deck(conditions, level, shares, stop_us, f"{name}.txt"))
        columns = ["i(vhold)", "i(vrf)", "v(rf)"] + [f"v({node})" for node in node_names()]
        table = waveform.read_table(conditions["dir"] / f"{name}.txt", columns)
        t = table["time"]
        current = table["i(vhold)"]
        power = -table["v(rf)"] * table["i(vrf)"]
        current_means = settle.trend(t, current, WINDOW_CYCLES * PERIOD, end=window_end(t))
        power_means = settle.trend(t, power, WINDOW_CYCLES * PERIOD, end=window_end(t))
        if is_settled(current_means, power_means, conditions["iload"]):
            break
        if stop_us * 2 > LONGEST_STOP_US:
            fail(f"level {level:.4f} V had not settled in {stop_us:g} us "
                 f"(current {current_means[-1] * 1e6:.4f} uA, last step {abs(current_means[-1] - current_means[-2]) * 1e9:.2f} nA)")
        stop_us *= 2

    # Keep the settled node levels as the next start
    span = WINDOW_CYCLES * PERIOD
    end = window_end(t)
    settled_shares = {node: waveform.mean_over(t, table[f"v({node})"], end - span, end) / level
                      for node in node_names()}
    (conditions["dir"] / f"{name}.txt").unlink()
    return {"level": level, "current": current_means[-1], "power": power_means[-1], "stop_us": stop_us}, settled_shares


# Crossing of the load current
def bracket(points, load):
    """Adjacent held levels whose currents straddle the load, or None."""
    ordered = sorted(points, key=lambda point: point["level"])
    for low, high in zip(ordered, ordered[1:]):
        if low["current"] >= load > high["current"]:
            return low, high
    return None


def check_falling(points):
    """Current must fall as the held level rises, or the crossing is not unique."""
    ordered = sorted(points, key=lambda point: point["level"])
    for low, high in zip(ordered, ordered[1:]):
        if high["current"] > low["current"]:
            raise ValueError(f"current rises from {low['current']:.4g} A at {low['level']:.4f} V "
                             f"to {high['current']:.4g} A at {high['level']:.4f} V")


def crossing(low, high, load):
    """Level where the current meets the load, and the input power there, by linear interpolation."""
    if not low["level"] < high["level"]:
        raise ValueError(f"levels {low['level']} and {high['level']} are not in order")
    if not low["current"] >= load > high["current"]:
        raise ValueError(f"currents {low['current']:.4g} and {high['current']:.4g} A do not straddle {load:.4g} A")
    fraction = (low["current"] - load) / (low["current"] - high["current"])
    level = low["level"] + fraction * (high["level"] - low["level"])
    power = low["power"] + fraction * (high["power"] - low["power"])
    return level, power


def search(measure, load):
    """Held levels stepped coarsely until the load current is straddled, then refined to FINE_STEP.

    Returns the points measured and the straddling pair, or None for the pair when even
    the lowest level carries less than the load.
    """
    points = []

    def visit(level):
        level = round(level, 4)
        for point in points:
            if abs(point["level"] - level) < 1e-4:
                return point
        if len(points) >= MOST_LEVELS:
            raise RuntimeError(f"no crossing after {MOST_LEVELS} levels")
        point = measure(level)
        points.append(point)
        return point

    # Step coarsely towards the crossing
    level = FIRST_GUESS
    point = visit(level)
    direction = 1 if point["current"] >= load else -1
    while bracket(points, load) is None:
        level = round(level + direction * COARSE_STEP, 4)
        if level < LOWEST_LEVEL:
            if visit(LOWEST_LEVEL)["current"] < load:
                return points, None
            continue
        if level > HIGHEST_LEVEL:
            raise RuntimeError(f"current still exceeds the load at {HIGHEST_LEVEL} V")
        visit(level)

    # Refine around the interpolated crossing
    while True:
        low, high = bracket(points, load)
        if high["level"] - low["level"] <= FINE_STEP + 1e-6:
            check_falling(points)
            return points, (low, high)
        estimate, _ = crossing(low, high, load)
        for probe in (estimate - FINE_STEP / 2, estimate + FINE_STEP / 2):
            if low["level"] < probe < high["level"]:
                visit(probe)
        low_after, high_after = bracket(points, load)
        if (low_after, high_after) == (low, high):
            visit(0.5 * (low["level"] + high["level"]))


def main():
    conditions = environment()
    diffusions = "unshared" if conditions["unshared"] else "shared"
    say(f"corner {conditions['corner']} at {conditions['temp']:g} C, scale {conditions['scale']:g}, pumps {conditions['cpump_pf']:g} pF, "
        f"{conditions['vpk'] * 1e3:g} mV peak, load {conditions['iload'] * 1e6:g} uA, {diffusions} diffusions")

    # Search the held level that carries the load
    shares = default_shares()
    tags = iter(range(MOST_LEVELS + 1))

    def measure(level):
        nonlocal shares
        point, shares = measure_level(conditions, level, shares, next(tags))
        say(f"held {level:.4f} V: {point['current'] * 1e6:.4f} uA, {point['power'] * 1e6:.4f} uW in, "
            f"settled in {point['stop_us']:g} us")
        return point

    try:
        points, pair = search(measure, conditions["iload"])
    except (RuntimeError, ValueError) as problem:
        fail(str(problem))

    # Report the figures
    record = {key: conditions[key] for key in ("corner", "temp", "scale", "cpump_pf", "vpk", "iload", "unshared")}
    record["levels"] = sorted(points, key=lambda point: point["level"])
    if pair is None:
        say(f"the ladder carries less than the load even at {LOWEST_LEVEL} V")
        record.update(reaches_load=0, vout=None, efficiency=None, input_power=None)
        print("reaches_load = 0")
    else:
        level, power = crossing(*pair, conditions["iload"])
        efficiency = waveform.efficiency_percent(conditions["iload"] * level, power)
        record.update(reaches_load=1, vout=level, efficiency=efficiency, input_power=power)
        print("reaches_load = 1")
        print(f"vout = {level:.5g}")
        print(f"efficiency = {efficiency:.4g}")
        print(f"input_power_uw = {power * 1e6:.5g}")
    print(f"levels = {len(points)}")
    (conditions["dir"] / "figures.json").write_text(json.dumps(record, indent=1))


if __name__ == "__main__":
    main()
