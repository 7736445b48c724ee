#!/usr/bin/env python3
"""Whole-IP rectifier bench"""

import json
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import amplitude, decks, diode, inplace, settle, spice, trim, waveform  # noqa: E402
from measure.log import reporter  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["rf_coupling", "multiplier", "range_select", "limiter", "detector"]
TRIM_RECORD = ROOT / "results/trim_codes.json"
PERIOD = 1 / decks.CARRIER
VOUT_EXPECTED = 0.72

# The sweep covers the carrier's swing across a diode at the first condition, about
# 0.3 V reverse and 0.1 V forward. The fit takes the forward region, where the crests do
# their work. A native's drain-coupled channel makes the slope at the cold corners steeper
# than phi_t, so the ideality factor is an effective one and may fall below 1.
SWEEP = (-0.4, 0.15, 0.005)
FIT_LOW = 0.0
FIT_HIGH = 0.12
IDEALITY_RANGE = (0.6, 8.0)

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


def choose_code(conditions):
    """A code sweep sets the code as a bench parameter; otherwise the recorded sweep's code."""
    if os.environ.get("SIGNOFF_CODE"):
        code = float(os.environ["SIGNOFF_CODE"])
        if code != int(code) or not 0 <= code <= 7:
            fail(f"code {os.environ['SIGNOFF_CODE']} is not a whole number from 0 to 7")
        return int(code), "bench parameter"
    try:
        return trim.code_for(TRIM_RECORD, conditions["corner"], conditions["hirange"]), "recorded transistor sweep"
    except ValueError as error:
        fail(str(error))


def ngspice(conditions, name, deck):
    try:
        return spice.run(conditions["dir"], name, deck)
    except spice.SpiceError as error:
        fail(str(error))


# Diodes in place
def characterise(conditions, code):
    netlist_text = Path(conditions["setup"]["netlist"]).read_text()
    devices = decks.diode_devices(netlist_text, code, conditions["hirange"])
    deck, inplace_columns, single_columns = decks.characterise(
        conditions["setup"], code, conditions["hirange"], VOUT_EXPECTED, devices, SWEEP)
    ngspice(conditions, "characterise", deck)
    names = [c for n in inplace.DIODES for c in inplace_columns[n]] + list(single_columns.values())
    table = waveform.read_table(conditions["dir"] / "characterise.txt", names)
    drop = table[next(iter(table))]
    chosen = (drop > FIT_LOW) & (drop < FIT_HIGH)

    # Fit the forward region, in place and alone
    fits, singles = {}, {}
    for number in inplace.DIODES:
        current = -sum(table[column] for column in inplace_columns[number])
        alone = -table[single_columns[number]]
        try:
            fits[number] = diode.fit_diode(drop[chosen], current[chosen], conditions["temp"], IDEALITY_RANGE)
            singles[number] = diode.fit_diode(drop[chosen], alone[chosen], conditions["temp"], IDEALITY_RANGE)
        except ValueError as error:
            fail(f"diode {number}: {error}")
    return fits, singles


def report_diodes(fits, singles):
    worst = 0.0
    for number in inplace.DIODES:
        (i_s, ideality), (i_s_alone, ideality_alone) = fits[number], singles[number]
        error = 100 * abs(i_s / i_s_alone - 1)
        worst = max(worst, error)
        print(f"d{number}_is_na = {i_s * 1e9:.5g}")
        print(f"d{number}_n = {ideality:.4g}")
        say(f"diode {number}: I_S {i_s * 1e9:.4g} nA, n {ideality:.3f} in place; "
            f"{i_s_alone * 1e9:.4g} nA, n {ideality_alone:.3f} alone")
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


def run_transient(conditions, code, source_amplitude, stop_us):
    deck = decks.transient(conditions["setup"], code, conditions["hirange"], conditions["iload"], source_amplitude,
                           stop_us, conditions["start"])
    ngspice(conditions, "transient", deck)
    columns = ["v(src)", "v(rfin)", "v(vout)", "v(ready)", "v(xdut.rf)"] + decks.bank_columns()
    return waveform.read_table(conditions["dir"] / "transient.txt", columns)


def on_target(conditions, code, stop_us):
    """Transient whose carrier fundamental at RFIN is within 1 % of the row's amplitude."""
    source_amplitude = source_for_pin(conditions, code)
    say(f"source amplitude {source_amplitude:.4f} V from the small-signal input gain")
    for attempt in range(1, ATTEMPTS + 1):
        table = run_transient(conditions, code, source_amplitude, stop_us)
        peak = waveform.fundamental(table["time"], table["v(rfin)"], PERIOD, AVERAGE_CYCLES)
        say(f"attempt {attempt}: fundamental at RFIN {peak * 1e3:.2f} mV for {conditions['vpk'] * 1e3:.1f} mV")
        if amplitude.within(peak, conditions["vpk"], 0.01):
            return table, peak, source_amplitude
        source_amplitude = amplitude.next_amplitude(source_amplitude, peak, conditions["vpk"])
    fail(f"the fundamental at RFIN stayed outside 1 % of {conditions['vpk']} V after {ATTEMPTS} runs")


def simulate(conditions, code):
    if conditions["limit"]:
        stop_us = LIMIT_STOP_US
    else:
        from_empty = conditions["first"] and conditions["start"] is None
        stop_us = FIRST_STOP_US if from_empty else LOADED_STOP_US
    table, peak, source_amplitude = on_target(conditions, code, stop_us)
    if conditions["limit"]:
        return table, peak

    # Judge settling on the trend, extending a slow run once
    for extension in range(EXTENSIONS + 1):
        done, to_come = settle.settled(table["time"], table["v(vout)"], SETTLE_SPAN_US * 1e-6, SETTLE_MV * 1e-3)
        say(f"{stop_us:g} us: {to_come * 1e3:.2f} mV still to come on the trend")
        if done:
            return table, peak
        if extension < EXTENSIONS:
            stop_us *= 2
            table = run_transient(conditions, code, source_amplitude, stop_us)
            peak = waveform.fundamental(table["time"], table["v(rfin)"], PERIOD, AVERAGE_CYCLES)
            if not amplitude.within(peak, conditions["vpk"], 0.01):
                fail(f"the fundamental at RFIN moved to {peak * 1e3:.2f} mV in the longer run")
    fail(f"the output had not settled within {stop_us:g} us ({to_come * 1e3:.1f} mV still to come)")


def bank_power(table):
    """Real power that the range pump capacitors carry from the RF rail into the range bank."""
    current = -sum(table[column] for column in decks.bank_columns())
    return waveform.average_power(table["time"], table["v(xdut.rf)"], current, PERIOD, AVERAGE_CYCLES)


def report(conditions, code, table, peak, record):
    t, vout = table["time"], table["v(vout)"]
    timing = waveform.ready_timing(t, vout, table["v(ready)"])
    print(f"vin_pk = {peak:.5g}")
    print(f"code = {code}")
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
    if conditions["limit"]:
        return

    # Settled output and power
    stop = float(t[-1])
    level = waveform.mean_over(t, vout, stop - AVERAGE_CYCLES * PERIOD, stop)
    current = (table["v(src)"] - table["v(rfin)"]) / decks.SOURCE_OHMS
    input_power = waveform.average_power(t, table["v(rfin)"], current, PERIOD, AVERAGE_CYCLES)
    efficiency = waveform.efficiency_percent(level * conditions["iload"], input_power)
    bank = bank_power(table)
    print(f"vout = {level:.5g}")
    print(f"efficiency = {efficiency:.4g}")
    print(f"input_power_uw = {input_power * 1e6:.5g}")
    print(f"bank_power_uw = {bank * 1e6:.4g}")
    record.update(vout=level, efficiency=efficiency, input_power=input_power, bank_power=bank)


def main():
    conditions = environment()
    code, source = choose_code(conditions)
    say(f"{conditions['corner']}: vpk {conditions['vpk']} V, iload {conditions['iload']} A, "
        f"range {conditions['hirange']}, code {code} from the {source}; figures from the schematic")
    record = {"corner": conditions["corner"], "code": code, "hirange": conditions["hirange"], "origin": "schematic"}

    # Characterise the diodes at the first condition only, where the model will use them
    if conditions["first"] or conditions["characterise_only"]:
        fits, singles = characterise(conditions, code)
        record.update(vout_level=VOUT_EXPECTED, diodes=report_diodes(fits, singles))
    if conditions["characterise_only"]:
        (conditions["dir"] / "figures.json").write_text(json.dumps(record, indent=1))
        return

    # Run the whole IP and report
    table, peak = simulate(conditions, code)
    report(conditions, code, table, peak, record)
    (conditions["dir"] / "figures.json").write_text(json.dumps(record, indent=1))


if __name__ == "__main__":
    main()
