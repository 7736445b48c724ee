#!/usr/bin/env python3
"""Whole-IP rectifier bench"""

import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import amplitude, decks, inplace, settle, spice, stress, trim, waveform  # noqa: E402
from measure.log import reporter  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["rf_coupling", "multiplier", "range_select", "limiter", "detector"]
PERIOD = 1 / decks.CARRIER
VOUT_EXPECTED = 0.72

# Runs are limited by count: the amplitude search takes at most three transients and a
# run that has not settled is repeated once at twice the length.
ATTEMPTS = 3
EXTENSIONS = 1
SETTLE_SPAN_US = 10.0
SETTLE_MV = 2.0
AVERAGE_CYCLES = 20
FIRST_STOP_US = 100.0
LOADED_STOP_US = 60.0

# At 1 V the rail peaks within a few microseconds, so these runs stop early and report
# only the peak and READY, with no settled output or efficiency.
LIMIT_VPK = 0.5
LIMIT_STOP_US = 20.0

# Off level that a native switch needs to stay off at 70 C
OFF_TARGET = -0.25


say, fail = reporter("rect")


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VPK", "SIGNOFF_ILOAD",
             "SIGNOFF_HIRANGE", "SIGNOFF_TEMP", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        fail(f"missing {', '.join(missing)}")
    conditions = {
        "corner": os.environ["SIGNOFF_CORNER"],
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "vpk": float(os.environ["SIGNOFF_VPK"]),
        "iload": float(os.environ["SIGNOFF_ILOAD"]),
        "hirange": int(float(os.environ["SIGNOFF_HIRANGE"])),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "characterise_only": float(os.environ.get("SIGNOFF_CHARACTERISE_ONLY", "0")) != 0,
        "start": float(os.environ["SIGNOFF_START"]) if os.environ.get("SIGNOFF_START") else None,
    }
    conditions["first"] = conditions["iload"] > 0 and not conditions["hirange"] and conditions["vpk"] < 0.25
    conditions["limit"] = conditions["vpk"] >= LIMIT_VPK
    if conditions["first"] and conditions["start"] is not None and not conditions["characterise_only"]:
        say("warm start at the first condition: t_ready does not time a start from empty")

    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    absent = [cell for cell in CELLS if f".subckt {cell} " not in netlist.read_text()]
    if absent:
        fail(f"the netlist lacks {', '.join(absent)}")
    conditions["setup"] = {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": str(netlist),
        "top": str(ROOT / "cells/pico_doubler.spice"),
        "inverter": decks.inverter_subcircuit(os.environ.get("PDK_ROOT", "/opt/pdk")),
    }
    return conditions


def transistor_origin(netlist):
    """Where the multiplier's transistors come from: signoff marks an extracted view in a comment."""
    extracted = re.search(r"^\* multiplier, extracted", Path(netlist).read_text(), re.MULTILINE)
    return ("the multiplier's extracted layout, the other blocks' schematics" if extracted
            else "the schematic")


def bench_code():
    """A code sweep sets the code as a bench parameter."""
    if not os.environ.get("SIGNOFF_CODE"):
        return None
    code = float(os.environ["SIGNOFF_CODE"])
    if code != int(code) or not 0 <= code <= 7:
        fail(f"code {os.environ['SIGNOFF_CODE']} is not a whole number from 0 to 7")
    return int(code)


def ngspice(conditions, name, deck):
    try:
        return spice.run(conditions["dir"], name, deck)
    except spice.SpiceError as error:
        fail(str(error))


def trimmer(conditions):
    return trim.Trim(conditions["dir"], conditions["setup"], conditions["temp"], conditions["hirange"],
                     conditions["corner"], say)


# Diodes in place
def report_diodes(conditions, table, level):
    try:
        fits, singles = trim.forward_fits(table, conditions["temp"])
    except ValueError as error:
        fail(str(error))
    worst = 0.0
    for number in inplace.DIODES:
        (i_s, ideality), (i_s_alone, ideality_alone) = fits[number], singles[number]
        error = 100 * abs(i_s / i_s_alone - 1)
        worst = max(worst, error)
        print(f"d{number}_is_na = {i_s * 1e9:.5g}")
        print(f"d{number}_n = {ideality:.4g}")
        say(f"diode {number}: I_S {i_s * 1e9:.4g} nA, n {ideality:.3f} in place; "
            f"{i_s_alone * 1e9:.4g} nA, n {ideality_alone:.3f} alone, at {level:.3f} V output levels")
    print(f"inplace_error_pct = {worst:.4g}")
    return {f"D{n}": {"is_a": fits[n][0], "n": fits[n][1], "is_alone_a": singles[n][0], "n_alone": singles[n][1]}
            for n in inplace.DIODES}


# Whole IP
def source_for_pin(conditions, code):
    text = ngspice(conditions, "input_gain", decks.input_gain(conditions["setup"], code, conditions["hirange"],
                                                             conditions["iload"]))
    try:
        gain = spice.echoed(text, "gain_value")
    except spice.SpiceError as error:
        fail(str(error))
    if not (math.isfinite(gain) and 0 < gain <= 1.01):
        fail(f"input gain {gain} is not physical")
    return conditions["vpk"] / gain


def stress_devices(conditions, code):
    """Kit MOS devices of the whole IP and its load, for the stress check of the 1 V runs."""
    setup = conditions["setup"]
    cells = [Path(setup["netlist"]).read_text(), Path(setup["top"]).read_text(), setup["inverter"]]
    try:
        return stress.devices(cells, decks.whole_ip(code, conditions["hirange"], conditions["iload"]))
    except ValueError as error:
        fail(f"stress check: {error}")


def run_transient(conditions, code, source_amplitude, stop_us, start):
    extra = stress.vectors(conditions["stress"]) if conditions.get("stress") else []
    deck = decks.transient(conditions["setup"], code, conditions["hirange"], conditions["iload"], source_amplitude,
                           stop_us, start, extra)
    ngspice(conditions, "transient", deck)
    columns = (["v(src)", "v(rfin)", "v(vout)", "v(ready)", "v(xdut.rf)", decks.OFF_NODE] + decks.bank_columns()
               + decks.selector_columns())
    return waveform.read_table(conditions["dir"] / "transient.txt", columns + [v for v in extra if v not in columns])


def on_target(conditions, code, stop_us, start, source_amplitude=None):
    """Transient whose carrier fundamental at RFIN is within 1 % of the row's amplitude."""
    if source_amplitude is None:
        source_amplitude = source_for_pin(conditions, code)
        say(f"source amplitude {source_amplitude:.4f} V from the small-signal input gain")
    for attempt in range(1, ATTEMPTS + 1):
        table = run_transient(conditions, code, source_amplitude, stop_us, start)
        peak = waveform.fundamental(table["time"], table["v(rfin)"], PERIOD, AVERAGE_CYCLES)
        say(f"attempt {attempt}: fundamental at RFIN {peak * 1e3:.2f} mV for {conditions['vpk'] * 1e3:.1f} mV")
        if amplitude.within(peak, conditions["vpk"], 0.01):
            return table, peak, source_amplitude
        source_amplitude = amplitude.next_amplitude(source_amplitude, peak, conditions["vpk"])
    fail(f"the fundamental at RFIN stayed outside 1 % of {conditions['vpk']} V after {ATTEMPTS} runs")


def settled_run(conditions, code, stop_us, start, source_amplitude=None):
    """A run on target, extended once while the output still moves on its trend.

    Returns (table, peak, settled, mV still to come, source amplitude).
    """
    table, peak, source_amplitude = on_target(conditions, code, stop_us, start, source_amplitude)
    for extension in range(EXTENSIONS + 1):
        done, to_come = settle.settled(table["time"], table["v(vout)"], SETTLE_SPAN_US * 1e-6, SETTLE_MV * 1e-3)
        say(f"{stop_us:g} us: {to_come * 1e3:.2f} mV still to come on the trend")
        if done or extension == EXTENSIONS:
            return table, peak, done, to_come * 1e3, source_amplitude
        stop_us *= 2
        # The input's load moves as the rail settles, so the longer run is aimed again
        table, peak, source_amplitude = on_target(conditions, code, stop_us, start, source_amplitude)


def simulate(conditions, code, model_nodes):
    """Start-up run and settled run; the same run unless a start from empty did not settle.

    At the first condition a start from empty times READY. Where it has not settled after
    its extension, the settled figures come from a second run started at the model's node
    levels, and the start-up figures stay with the first.
    """
    if conditions["limit"]:
        table, peak, _ = on_target(conditions, code, LIMIT_STOP_US, conditions["start"])
        return table, table, peak
    from_empty = conditions["first"] and conditions["start"] is None
    stop_us = FIRST_STOP_US if from_empty else LOADED_STOP_US
    table, peak, done, to_come, _ = settled_run(conditions, code, stop_us, conditions["start"])
    if done:
        return table, table, peak
    if not from_empty or model_nodes is None:
        fail(f"the output had not settled within {stop_us * 2 ** EXTENSIONS:g} us ({to_come:.1f} mV still to come)")
    say(f"the start from empty had not settled ({to_come:.1f} mV still to come); the settled figures come "
        "from a run started at the model's node levels")
    warm, warm_peak, done, to_come, _ = settled_run(conditions, code, LOADED_STOP_US, decks.model_levels(model_nodes))
    if not done:
        fail(f"the run from the model's node levels had not settled either ({to_come:.1f} mV still to come)")
    return table, warm, warm_peak


def settled_level(table):
    """Output averaged over the run's last AVERAGE_CYCLES carrier cycles."""
    t = table["time"]
    stop = float(t[-1])
    return waveform.mean_over(t, table["v(vout)"], stop - AVERAGE_CYCLES * PERIOD, stop)


def carried_power(table, columns):
    """Real power that a set of capacitors carries from the RF rail."""
    current = -sum(table[column] for column in columns)
    return waveform.average_power(table["time"], table["v(xdut.rf)"], current, PERIOD, AVERAGE_CYCLES)


def selector_power(conditions, code, level, off):
    """Power that range select takes from the rail at the settled output, from a run of its own."""
    text = ngspice(conditions, "selector_draw", decks.selector_draw(conditions["setup"], code, conditions["hirange"],
                                                                     level, off))
    try:
        draw = spice.echoed(text, "selector_draw")
    except spice.SpiceError as error:
        fail(str(error))
    return level * draw


def report_off_level(startup, table):
    """Off level over the settled run's last cycles, and when the start first reached the level
    that keeps natives off."""
    t = table["time"]
    stop = float(t[-1])
    level = waveform.mean_over(t, table[decks.OFF_NODE], stop - AVERAGE_CYCLES * PERIOD, stop)
    print(f"off_level = {level:.4g}")
    t, off = startup["time"], startup[decks.OFF_NODE]
    below = np.nonzero(off <= OFF_TARGET)[0]
    if below.size:
        print(f"off_time = {(float(t[below[0]]) - float(t[0])) * 1e6:.4g}")
    else:
        say(f"the off level never reached {OFF_TARGET} V")
    return level


def report_stress(conditions, table):
    try:
        found = stress.worst(table, conditions["stress"])
    except ValueError as error:
        fail(f"stress check: {error}")
    for name in ("pair", "body", "body_any"):
        worst = found[name]
        print(f"stress_{name} = {worst['volts']:.4g}")
        say(f"stress_{name}: {worst['volts']:.3f} V, {worst['device']} {worst['terminals']} at "
            f"{worst['time'] * 1e6:.2f} us")


def report(conditions, code, startup, table, peak, record):
    t, vout = startup["time"], startup["v(vout)"]
    timing = waveform.ready_timing(t, vout, startup["v(ready)"])
    print(f"vin_pk = {peak:.5g}")
    print(f"vout_max = {float(np.max(vout)):.5g}")
    print(f"ready = {timing['ready']}")
    print(f"false_ready = {timing['false_ready']}")
    record.update(vin_pk=peak, code=code, vout_max=float(np.max(vout)), ready=timing["ready"],
                  false_ready=timing["false_ready"], t_ready=timing["t_ready"])
    if timing["false_level"] is not None:
        say(f"READY asserted early at VOUT = {timing['false_level']:.3f} V")
    if timing["t_ready"] is not None:
        print(f"t_ready = {(timing['t_ready'] - float(t[0])) * 1e6:.4g}")
    else:
        say("READY is not asserted at the end of the run")
    off = report_off_level(startup, table)
    if conditions["limit"]:
        report_stress(conditions, startup)
        return None

    # Settled output and power
    t = table["time"]
    level = settled_level(table)
    current = (table["v(src)"] - table["v(rfin)"]) / decks.SOURCE_OHMS
    input_power = waveform.average_power(t, table["v(rfin)"], current, PERIOD, AVERAGE_CYCLES)
    efficiency = waveform.efficiency_percent(level * conditions["iload"], input_power)
    rail = selector_power(conditions, code, level, off)
    rectifier = carried_power(table, decks.selector_columns())
    bank = carried_power(table, decks.bank_columns()) + rectifier + rail
    print(f"vout = {level:.5g}")
    print(f"efficiency = {efficiency:.4g}")
    print(f"input_power_uw = {input_power * 1e6:.5g}")
    print(f"bank_power_uw = {bank * 1e6:.4g}")
    print(f"select_power_nw = {(rectifier + rail) * 1e9:.4g}")
    say(f"range select takes {rail * 1e9:.3g} nW from the rail and {rectifier * 1e9:.3g} nW from the carrier; "
        f"the range bank {(bank - rail - rectifier) * 1e9:.3g} nW from the carrier")
    record.update(vout=level, efficiency=efficiency, input_power=input_power, bank_power=bank, off_level=off,
                  select_rail_power=rail, select_carrier_power=rectifier)
    return level


def main():
    conditions = environment()
    fixed = bench_code()
    say(f"{conditions['corner']}: vpk {conditions['vpk']} V, iload {conditions['iload']} A, "
        f"range {conditions['hirange']}")
    record = {"corner": conditions["corner"], "hirange": conditions["hirange"]}

    # Unit figures alone, at the usual output level
    if conditions["characterise_only"]:
        code = 7 if fixed is None else fixed
        try:
            table = trimmer(conditions).characterise(code, VOUT_EXPECTED)
        except trim.TrimError as error:
            fail(str(error))
        record.update(code=code, vout_level=VOUT_EXPECTED, origin=transistor_origin(conditions["setup"]["netlist"]),
                      diodes=report_diodes(conditions, table, VOUT_EXPECTED))
        (conditions["dir"] / "figures.json").write_text(json.dumps(record, indent=1))
        return

    # Code from the model's rule at the range's load, unless a sweep sets it
    rule_vpk, rule_iload = trim.RULE[conditions["hirange"]]
    result = None
    if fixed is not None:
        code = fixed
        say(f"code {code} set as a bench parameter; the model's rule is not run")
        print(f"code = {code}")
        record["code"] = code
    else:
        try:
            chosen = trimmer(conditions).choose()
        except trim.TrimError as error:
            fail(f"trim: {error}")
        code = chosen["code"]
        result = chosen["vout"][code]
        say(f"model: code {code} has the highest output, {result['vout']:.4f} V at {rule_vpk * 1e3:g} mV and "
            f"{rule_iload * 1e6:g} uA")
        print(f"code = {code}")
        print(f"model_code = {code}")
        print(f"vout_model = {result['vout']:.5g}")
        record.update(code=code, model_code=code, vout_model=result["vout"], level=chosen["level"],
                      model_outputs={c: chosen["vout"][c]["vout"] for c in trim.CODES})

        # In-place figures of the chosen code at the first condition
        if conditions["first"]:
            record["diodes"] = report_diodes(conditions, chosen["tables"][code], chosen["level"])

    # Whole IP as transistors
    if conditions["limit"]:
        conditions["stress"] = stress_devices(conditions, code)
    origin = transistor_origin(conditions["setup"]["netlist"])
    say(f"figures below are from the transistors: {origin}")
    record["origin"] = origin
    startup, table, peak = simulate(conditions, code, result["nodes"] if result else None)
    vout = report(conditions, code, startup, table, peak, record)
    at_rule = conditions["vpk"] == rule_vpk and conditions["iload"] == rule_iload
    if vout is not None and at_rule and result is not None:
        error = abs(result["vout"] - vout)
        print(f"model_error = {error * 1e3:.4g}")
        say(f"model {result['vout']:.4f} V against the transistors {vout:.4f} V")
        record["model_error_mv"] = error * 1e3
    (conditions["dir"] / "figures.json").write_text(json.dumps(record, indent=1))


if __name__ == "__main__":
    main()
