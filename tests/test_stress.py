"""Device stress tests"""

import math
import os
from pathlib import Path

import numpy as np
import pytest

from measure import decks, stress
from measure.waveform import read_table

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

HIERARCHY = """* two levels
.subckt leaf IN OUT GND BULK
XN OUT IN GND GND sky130_fd_pr__nfet_01v8 w=1 l=0.15
XP OUT IN
+ BULK BULK sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ; continued on the next line
XK MID IN gnd GND sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XR OUT MID GND sky130_fd_pr__res_xhigh_po w=0.35 l=10
XC MID GND sky130_fd_pr__cap_mim_m3_1 w=4 l=4
CW MID GND 2f
.ends leaf

.subckt branch A Y SUPPLY GND
Xfirst A INNER GND SUPPLY leaf
* a comment between two instances
Xsecond INNER Y GND SUPPLY leaf ; second copy
XHV INNER A GND GND sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5
.ends branch
"""
TOP = ["XTOP IN OUT VDD 0 branch", "RTERM OUT 0 1meg"]

# Known answers of stress_pair.txt
PAIR = ["XN ND NG NS NB sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15",
        "XP PD PG PS PB sky130_fd_pr__pfet_01v8 w=1 l=0.15"]
HIGH_VOLTAGE = "XH HD 0 0 HB sky130_fd_pr__nfet_03v3_nvt w=1 l=0.5"


def pair_table():
    return read_table(CASES / "stress_pair.txt", stress.vectors(stress.devices("", PAIR)))


def check(result, volts, device, terminals, time):
    assert result["volts"] == pytest.approx(volts, abs=1e-9)
    assert result["device"] == device
    assert result["terminals"] == terminals
    assert result["time"] == pytest.approx(time, abs=1e-12)


# Netlist walk

def test_walk_maps_ports_to_the_top_nets():
    found = {device.name: device for device in stress.devices(HIERARCHY, TOP)}
    assert sorted(found) == ["xtop.xfirst.xk", "xtop.xfirst.xn", "xtop.xfirst.xp", "xtop.xhv",
                             "xtop.xsecond.xk", "xtop.xsecond.xn", "xtop.xsecond.xp"]
    assert found["xtop.xfirst.xn"].nets == ("xtop.inner", "in", "0", "0")
    assert found["xtop.xfirst.xp"].nets == ("xtop.inner", "in", "vdd", "vdd")
    assert found["xtop.xsecond.xn"].nets == ("out", "xtop.inner", "0", "0")
    assert found["xtop.xsecond.xp"].nets == ("out", "xtop.inner", "vdd", "vdd")
    assert found["xtop.xsecond.xk"].nets == ("xtop.xsecond.mid", "xtop.inner", "0", "0")
    assert found["xtop.xhv"].nets == ("xtop.inner", "in", "0", "0")


def test_walk_sorts_devices_by_type_and_rating():
    found = {device.name: device for device in stress.devices(HIERARCHY, TOP)}
    assert (found["xtop.xfirst.xn"].polarity, found["xtop.xfirst.xn"].rated_1v8) == ("n", True)
    assert (found["xtop.xfirst.xp"].polarity, found["xtop.xfirst.xp"].rated_1v8) == ("p", True)
    assert (found["xtop.xfirst.xk"].polarity, found["xtop.xfirst.xk"].rated_1v8) == ("n", True)
    assert (found["xtop.xhv"].polarity, found["xtop.xhv"].rated_1v8) == ("n", False)
    assert found["xtop.xfirst.xp"].model == "sky130_fd_pr__pfet_01v8_hvt"


def test_vectors_list_each_net_once_without_ground():
    assert stress.vectors(stress.devices(HIERARCHY, TOP)) == [
        "v(in)", "v(out)", "v(vdd)", "v(xtop.inner)", "v(xtop.xfirst.mid)", "v(xtop.xsecond.mid)"]


def test_walk_accepts_a_repeated_identical_definition():
    assert len(stress.devices([HIERARCHY, HIERARCHY], TOP)) == 7


@pytest.mark.parametrize("old, new", [
    ("sky130_fd_pr__nfet_01v8 ", "sky130_fd_pr__nfet01v8 "),
    ("sky130_fd_pr__cap_mim_m3_1", "capacitor_mim"),
    ("GND SUPPLY leaf", "GND SUPPLY leaf_renamed"),
])
def test_walk_rejects_an_unknown_model_inside_a_cell(old, new):
    assert old in HIERARCHY
    with pytest.raises(ValueError, match="neither"):
        stress.devices(HIERARCHY.replace(old, new, 1), TOP)


@pytest.mark.parametrize("line", [
    "XQ A B C D sky130_fd_pr__special_nfet_pass w=1 l=1",
    "XQ A B C D nfet_01v8 w=1 l=0.15",
    "MQ A B C D sky130_fd_pr__nfet_01v8 w=1 l=0.15",
    "XQ A B C sky130_fd_pr__nfet_01v8 w=1 l=0.15",
    "XTOP IN OUT VDD branch",
    "XTOP IN OUT VDD VSS branch",
])
def test_walk_rejects_a_line_it_cannot_place(line):
    with pytest.raises(ValueError):
        stress.devices(HIERARCHY, [line])


@pytest.mark.parametrize("old, new", [
    (".ends branch", ""),
    (".ends leaf", ".ends leaf\nXSTRAY A B C D sky130_fd_pr__nfet_01v8 w=1 l=0.15"),
    (".ends leaf", ".subckt inner A\n.ends inner\n.ends leaf"),
])
def test_walk_rejects_a_broken_netlist(old, new):
    with pytest.raises(ValueError):
        stress.devices(HIERARCHY.replace(old, new, 1), TOP)


def test_walk_rejects_instances_without_devices():
    with pytest.raises(ValueError, match="no kit MOS"):
        stress.devices(HIERARCHY, ["RTERM OUT 0 1meg"])


# Worst pair and body bias

@pytest.mark.parametrize("line, pair, body", [
    (PAIR[0], (1.5, "xn", "gate-source", 0.0), (0.25, "xn", "body-source", 2e-6)),
    (PAIR[1], (0.95, "xp", "gate-body", 0.0), (0.28, "xp", "drain-body", 2e-6)),
])
def test_worst_of_one_device(line, pair, body):
    result = stress.worst(pair_table(), stress.devices("", [line]))
    check(result["pair"], *pair)
    check(result["body"], *body)


@pytest.mark.parametrize("order", [PAIR, PAIR[::-1]])
def test_worst_picks_the_larger_device_in_either_order(order):
    result = stress.worst(pair_table(), stress.devices("", order))
    check(result["pair"], 1.5, "xn", "gate-source", 0.0)
    check(result["body"], 0.28, "xp", "drain-body", 2e-6)


def test_a_3v3_device_is_left_out_of_the_1v8_checks_but_kept_for_the_record():
    table = pair_table()
    table["v(hd)"] = np.array([3.0, 0.0, 0.0])
    table["v(hb)"] = np.array([0.0, 0.4, 0.0])
    found = stress.devices("", PAIR + [HIGH_VOLTAGE])
    assert not found[-1].rated_1v8
    result = stress.worst(table, found)
    check(result["pair"], 1.5, "xn", "gate-source", 0.0)
    check(result["body"], 0.28, "xp", "drain-body", 2e-6)
    check(result["body_any"], 0.4, "xh", "body-source", 1e-6)


def test_worst_rejects_devices_without_a_1v8_one():
    table = {"time": np.array([0.0, 1e-6]), "v(hd)": np.array([1.0, 2.0]), "v(hb)": np.zeros(2)}
    with pytest.raises(ValueError, match="1.8 V"):
        stress.worst(table, stress.devices("", [HIGH_VOLTAGE]))


def test_worst_rejects_an_empty_device_list():
    with pytest.raises(ValueError):
        stress.worst(pair_table(), [])


@pytest.mark.parametrize("column", ["v(pg)", "v(nb)", "time"])
def test_worst_rejects_a_missing_column(column):
    table = pair_table()
    del table[column]
    with pytest.raises(ValueError, match=column.replace("(", r"\(").replace(")", r"\)")):
        stress.worst(table, stress.devices("", PAIR))


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_worst_rejects_a_non_finite_value(value):
    table = pair_table()
    table["v(ns)"][1] = value
    with pytest.raises(ValueError, match="non-finite"):
        stress.worst(table, stress.devices("", PAIR))


def test_worst_rejects_a_short_column():
    table = pair_table()
    table["v(pd)"] = table["v(pd)"][:2]
    with pytest.raises(ValueError, match="shape"):
        stress.worst(table, stress.devices("", PAIR))


def test_a_garbled_record_fails_before_the_check(tmp_path):
    text = (CASES / "stress_pair.txt").read_text()
    assert "1.20000000e+00" in text
    path = tmp_path / "garbled.txt"
    path.write_text(text.replace("1.20000000e+00", "nan", 1))
    with pytest.raises(ValueError):
        stress.worst(read_table(path, stress.vectors(stress.devices("", PAIR))), stress.devices("", PAIR))


# Cells of the IP

def test_walk_of_the_ip_cells_finds_the_limiter_and_detector():
    top = ROOT / "cells/pico_doubler.spice"
    cells = [path.read_text() for path in sorted((ROOT / "cells").glob("*.spice")) if path != top]
    inverter = decks.inverter_subcircuit(os.environ.get("PDK_ROOT", "/opt/pdk"))
    found = stress.devices(cells + [top.read_text(), inverter], decks.whole_ip(7, 1, 0))
    print(f"{len(found)} kit MOS devices under XDUT and XLOAD")
    by_name = {device.name: device for device in found}

    # Check the limiter in full
    assert sorted(name for name in by_name if name.startswith("xdut.xlim.")) == [
        "xdut.xlim.xd1", "xdut.xlim.xm1", "xdut.xlim.xn1", "xdut.xlim.xp1"]
    assert by_name["xdut.xlim.xm1"].nets == ("vout", "xdut.xlim.gate", "0", "0")
    assert by_name["xdut.xlim.xp1"].nets == ("xdut.xlim.sense", "xdut.xlim.sense", "vout", "vout")
    assert by_name["xdut.xlim.xp1"].polarity == "p"
    assert by_name["xdut.xlim.xn1"].nets == ("xdut.xlim.comp", "0", "0", "0")
    assert not by_name["xdut.xlim.xn1"].rated_1v8

    # Check a few detector devices and the load inverter
    assert by_name["xdut.xdet.xl"].nets == ("xdut.xdet.pl", "xdut.xdet.tap", "xdut.xdet.tail", "0")
    assert by_name["xdut.xdet.xpa"].nets == ("ready", "xdut.xdet.pl", "xdut.xdet.ru", "vout")
    assert by_name["xdut.xdet.xn2"].nets == ("ready", "xdut.xdet.x", "0", "0")
    assert "xdut.xdet.xrt" not in by_name
    assert by_name["xload.x0"].nets == ("0", "ready", "ready_b", "0")
    assert by_name["xload.x1"].nets == ("vout", "ready", "ready_b", "vout")
    assert all(by_name[name].rated_1v8 for name in ["xdut.xdet.xl", "xdut.xdet.xpa", "xload.x0", "xload.x1"])

    vectors = stress.vectors(found)
    assert {"v(xdut.xlim.gate)", "v(xdut.xdet.tap)", "v(ready_b)"} <= set(vectors)
    assert "v(0)" not in vectors
