#!/usr/bin/env python3
"""Whole-IP rectifier bench"""

import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import amplitude, diode, inplace, waveform  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["rf_coupling", "multiplier", "range_select", "limiter", "detector"]
CARRIER = 10e6
PERIOD = 1 / CARRIER
SOURCE_OHMS = 50.0
OUTPUT_SIDE_UM = 100
VOUT_EXPECTED = 0.72
SWEEP_LOW = -0.4
SWEEP_HIGH = 0.15
SWEEP_STEP = 0.005
# The fit takes the forward region, where the carrier's crests do their work. A native's
# drain-coupled channel makes the slope at the cold corners steeper than phi_t, so the
# ideality factor is an effective one and may fall below 1.
FIT_LOW = 0.0
FIT_HIGH = 0.12
IDEALITY_RANGE = (0.6, 8.0)

# Highest-output code of the transistor sweep at tt, first condition (results/sweep_tt.md).
FIXED_CODE = 7

ATTEMPTS = 3
SETTLE_MV = 3.0
AVERAGE_CYCLES = 20
START_US = {True: 100.0, False: 60.0}


def say(text):
    print(f"rect: {text}", flush=True)


def fail(text):
    print(f"rect: error: {text}", file=sys.stderr, flush=True)
    sys.exit(1)


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VPK", "SIGNOFF_ILOAD",
             "SIGNOFF_HIRANGE", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        fail(f"missing {', '.join(missing)}")
    conditions = {
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "vpk": float(os.environ["SIGNOFF_VPK"]),
        "iload": float(os.environ["SIGNOFF_ILOAD"]),
        "hirange": int(float(os.environ["SIGNOFF_HIRANGE"])),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "code": FIXED_CODE,
        "characterise_only": float(os.environ.get("SIGNOFF_CHARACTERISE_ONLY", "0")) != 0,
    }

    # A code sweep sets the code as a bench parameter
    if os.environ.get("SIGNOFF_CODE"):
        code = float(os.environ["SIGNOFF_CODE"])
        if code != int(code) or not 0 <= code <= 7:
            fail(f"code {os.environ['SIGNOFF_CODE']} is not a whole number from 0 to 7")
        conditions["code"] = int(code)
    netlist = conditions["netlist"].read_text()
    absent = [cell for cell in CELLS if f".subckt {cell} " not in netlist]
    if absent:
        fail(f"the netlist lacks {', '.join(absent)}")
    return conditions


def inverter_subcircuit():
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = library.read_text().splitlines()
    start = next(i for i, line in enumerate(text) if line.lower().startswith(".subckt sky130_fd_sc_hd__inv_1 "))
    end = next(i for i in range(start, len(text)) if text[i].lower().startswith(".ends"))
    return "\n".join(text[start:end + 1])


def run_ngspice(conditions, name, deck):
    folder = conditions["dir"]
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset wr_singlescale\nset wr_vecnames\n")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0 or "simulation interrupted" in text.lower() or "\nerror" in text.lower():
        fail(f"ngspice failed on {name}, see {log}")
    return text


def pins(conditions, supply):
    code = conditions["code"]
    ties = [supply if (code >> bit) & 1 else "0" for bit in range(3)]
    ties.append(supply if conditions["hirange"] else "0")
    return " ".join(ties)


def prelude(conditions, title):
    return "\n".join([
        title,
        f".include {conditions['header']}",
        f".include {conditions['netlist']}",
        f".include {ROOT / 'cells/pico_doubler.spice'}",
        inverter_subcircuit(),
        "",
    ])


# In-place diode characterisation
def ladder_net(diode, node):
    """Nets of one multiplier copy that stand at a ladder node; a pump level has its range twin."""
    if node.startswith("a"):
        return [f"xm{diode}.{node}", f"xm{diode}.ar{node[1:]}"]
    return [f"d{diode}{node}"]


def characterise(conditions):
    """I-V of each diode in place, one multiplier copy a diode.

    Every ladder node of a copy is forced so that only its diode is biased, with the
    diode's source at its operating level, and the diode's current is read at its
    cathode. The range bank's pump nodes follow the low pump nodes, so a joined range
    diode adds to its low diode as it does in operation.
    """
    lines = [prelude(conditions, "in-place diode characterisation")]
    lines.append(f"VSEL SEL 0 {VOUT_EXPECTED}")
    lines.append(f"XSEL {pins(conditions, 'SEL')} SEL 0 B0 B1 B2 BN0 BN1 BN2 R RN range_select")
    lines.append("VSWEEP SWEEP 0 0")
    columns = {}
    for number in inplace.DIODES:
        lines.append(f"VRF{number} RF{number} 0 0")
        lines.append(f"XM{number} RF{number} D{number}N4 0 D{number}N1 D{number}N2 D{number}N3 "
                     "B0 B1 B2 BN0 BN1 BN2 R RN multiplier")
        _, cathode = inplace.terminals(number)
        for node, (level, slope) in inplace.plan(number, VOUT_EXPECTED).items():
            for index, net in enumerate(ladder_net(number, node)):
                name = f"{number}{node}{index}"
                lines.append(f"EF{name} F{name} 0 VALUE={{{level:.4f} + {slope} * V(SWEEP)}}")
                lines.append(f"VM{name} F{name} {net} 0")
                if node == cathode:
                    columns.setdefault(number, []).append(f"i(vm{name})")
    names = [column for number in inplace.DIODES for column in columns[number]]
    lines += [
        f".dc VSWEEP {SWEEP_LOW} {SWEEP_HIGH} {SWEEP_STEP}",
        ".control",
        "run",
        "wrdata characterise.txt " + " ".join(names),
        ".endc",
        ".end",
    ]
    run_ngspice(conditions, "characterise", "\n".join(lines) + "\n")
    table = waveform.read_table(conditions["dir"] / "characterise.txt", names)
    drop = table[next(iter(table))]

    # Fit the forward region of each diode
    fits = {}
    for number in inplace.DIODES:
        current = -sum(table[column] for column in columns[number])
        chosen = (drop > FIT_LOW) & (drop < FIT_HIGH)
        fits[number] = diode.fit_diode(drop[chosen], current[chosen], conditions["temp"], IDEALITY_RANGE)
    return fits


# Whole-IP transient
def transient_deck(conditions, source_amplitude, stop_us):
    deck = [prelude(conditions, "whole IP from empty output")]
    deck += [
        f"XDUT RFIN VOUT 0 READY {pins(conditions, 'VOUT')} pico_doubler",
        f"VSRC SRC 0 DC 0 SIN(0 {source_amplitude:.6g} {CARRIER:g}) AC 1",
        f"RSRC SRC RFIN {SOURCE_OHMS}",
        f"XCOUT VOUT 0 sky130_fd_pr__cap_mim_m3_1 w={OUTPUT_SIDE_UM} l={OUTPUT_SIDE_UM}",
        f"ILOAD VOUT 0 {conditions['iload']:g}",
        "XLOAD READY 0 0 VOUT VOUT READY_B sky130_fd_sc_hd__inv_1",
        "CW_READY_B READY_B 0 2f",
        ".options method=gear",
        ".control",
        f"tran 1n {stop_us}u 0 2n uic",
        "wrdata transient.txt v(src) v(rfin) v(vout) v(ready)",
        ".endc",
        ".end",
    ]
    return "\n".join(deck) + "\n"


def input_gain(conditions):
    """Small-signal gain from the source to RFIN at the carrier, from the empty state."""
    deck = [prelude(conditions, "input gain at the carrier")]
    deck += [
        f"XDUT RFIN VOUT 0 READY {pins(conditions, 'VOUT')} pico_doubler",
        "VSRC SRC 0 DC 0 AC 1",
        f"RSRC SRC RFIN {SOURCE_OHMS}",
        f"XCOUT VOUT 0 sky130_fd_pr__cap_mim_m3_1 w={OUTPUT_SIDE_UM} l={OUTPUT_SIDE_UM}",
        f"ILOAD VOUT 0 {conditions['iload']:g}",
        "XLOAD READY 0 0 VOUT VOUT READY_B sky130_fd_sc_hd__inv_1",
        ".control",
        f"ac lin 1 {CARRIER:g} {CARRIER:g}",
        "let gain = mag(v(rfin))",
        "echo gain_value $&gain",
        ".endc",
        ".end",
    ]
    text = run_ngspice(conditions, "input_gain", "\n".join(deck) + "\n")
    for line in text.splitlines():
        if line.startswith("gain_value"):
            gain = float(line.split()[1])
            if not (math.isfinite(gain) and 0 < gain <= 1.01):
                fail(f"input gain {gain} is not physical")
            return gain
    fail("the input gain was not printed")


def settled(t, vout, stop):
    late = waveform.mean_over(t, vout, stop - 2e-6, stop)
    early = waveform.mean_over(t, vout, stop - 12e-6, stop - 10e-6)
    return abs(late - early) * 1e3 < SETTLE_MV


def simulate(conditions):
    first_condition = conditions["iload"] > 0 and not conditions["hirange"] and conditions["vpk"] < 0.25
    stop_us = START_US[first_condition]
    source_amplitude = conditions["vpk"] / input_gain(conditions)
    say(f"source amplitude {source_amplitude:.4f} V from the small-signal input gain")

    for attempt in range(1, ATTEMPTS + 1):
        run_ngspice(conditions, "transient", transient_deck(conditions, source_amplitude, stop_us))
        table = waveform.read_table(conditions["dir"] / "transient.txt", ["v(src)", "v(rfin)", "v(vout)", "v(ready)"])
        t = table["time"]
        peak = waveform.carrier_peak(t, table["v(rfin)"], PERIOD, AVERAGE_CYCLES)
        say(f"attempt {attempt}: peak at RFIN {peak * 1e3:.2f} mV for {conditions['vpk'] * 1e3:.1f} mV")
        if amplitude.within(peak, conditions["vpk"], 0.01):
            break
        source_amplitude = amplitude.next_amplitude(source_amplitude, peak, conditions["vpk"])
    else:
        fail(f"the peak at RFIN stayed outside 1 % of {conditions['vpk']} V after {ATTEMPTS} runs")

    stop = float(t[-1])
    if not settled(t, table["v(vout)"], stop):
        fail(f"the output had not settled within {stop_us} us")
    return table, peak


def report_diodes(conditions, fits):
    record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "code": conditions["code"],
              "hirange": conditions["hirange"], "vout_level": VOUT_EXPECTED, "diodes": {}}
    for number, (i_s, ideality) in fits.items():
        print(f"d{number}_is_na = {i_s * 1e9:.5g}")
        print(f"d{number}_n = {ideality:.4g}")
        record["diodes"][f"D{number}"] = {"is_a": i_s, "n": ideality}
    return record


def main():
    conditions = environment()
    say(f"vpk {conditions['vpk']} V, iload {conditions['iload']} A, range {conditions['hirange']}, code {conditions['code']}")

    # Characterise the diodes where a load is drawn
    record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "code": conditions["code"]}
    if conditions["iload"] > 0 or conditions["characterise_only"]:
        record = report_diodes(conditions, characterise(conditions))
    if conditions["characterise_only"]:
        (conditions["dir"] / "figures.json").write_text(json.dumps(record, indent=1))
        return

    # Run the whole IP
    table, peak = simulate(conditions)
    t = table["time"]
    vout = table["v(vout)"]
    current = (table["v(src)"] - table["v(rfin)"]) / SOURCE_OHMS
    stop = float(t[-1])
    level = waveform.mean_over(t, vout, stop - AVERAGE_CYCLES * PERIOD, stop)
    input_power = waveform.average_power(t, table["v(rfin)"], current, PERIOD, AVERAGE_CYCLES)
    load_power = level * conditions["iload"]
    timing = waveform.ready_timing(t, vout, table["v(ready)"])

    # Report the figures
    record.update(vin_pk=peak, vout=level, efficiency=waveform.efficiency_percent(load_power, input_power),
                  t_ready=timing["t_ready"], ready=timing["ready"], false_ready=timing["false_ready"])
    (conditions["dir"] / "figures.json").write_text(json.dumps(record, indent=1))
    print(f"vin_pk = {peak:.5g}")
    print(f"code = {conditions['code']}")
    print(f"vout = {level:.5g}")
    print(f"vout_max = {float(np.max(vout)):.5g}")
    print(f"efficiency = {waveform.efficiency_percent(load_power, input_power):.4g}")
    print(f"input_power_uw = {input_power * 1e6:.5g}")
    print(f"ready = {timing['ready']}")
    print(f"false_ready = {timing['false_ready']}")
    if timing["false_level"] is not None:
        say(f"READY asserted early at VOUT = {timing['false_level']:.3f} V")
    if timing["t_ready"] is not None:
        print(f"t_ready = {(timing['t_ready'] - float(t[0])) * 1e6:.4g}")
    else:
        say("READY is not asserted at the end of the run")


if __name__ == "__main__":
    main()
