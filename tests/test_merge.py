"""Merging of an extracted netlist's parallel fingers (tools/merge_parallel.py)"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import merge_parallel  # noqa: E402

NVT = "sky130_fd_pr__nfet_03v3_nvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"

SCHEMATIC = [
    ".subckt m RF VOUT GND\n",
    f"XD1B GND GND a1 GND {NVT} w=2.4 l=0.9 nf=3 ; a diode, drain on gate\n",
    f"XS1 d1 B0 GND GND {NVT} w=4 l=0.5 nf=2\n",
    f"XCP1 a1 RF {MIM} w=25 l=25 m=2\n",
    ".ends m\n",
]


def extracted(*body):
    return [".subckt m RF VOUT GND\n", *[line + "\n" for line in body], ".ends m\n"]


def merged(lines):
    return merge_parallel.rename(merge_parallel.merge(lines), merge_parallel.schematic_devices(SCHEMATIC))


def devices(lines):
    return {line.split()[0]: line.split() for line in lines if line.startswith("X")}


def test_fingers_add_up_and_take_the_schematic_name_and_order():
    lines = merged(extracted(
        f"X0 a1 GND GND GND {NVT} ad=0.1 pd=1 as=0.2 ps=2 w=0.8 l=0.9",
        f"X1 GND GND a1 GND {NVT} ad=0.3 pd=3 as=0.4 ps=4 w=0.8 l=0.9",
        f"X2 GND GND a1 GND {NVT} ad=0.5 pd=5 as=0.6 ps=6 w=0.8 l=0.9",
        f"X3 d1 B0 GND GND {NVT} ad=1 pd=1 as=1 ps=1 w=2 l=0.5",
        f"X4 GND B0 d1 GND {NVT} ad=1 pd=1 as=1 ps=1 w=2 l=0.5",
        f"X5 a1 RF {MIM} l=25 w=25",
        f"X6 a1 RF {MIM} l=25 w=25",
    ))
    found = devices(lines)
    assert sorted(found) == ["XCP1", "XD1B", "XS1"]
    diode = found["XD1B"]
    assert diode[1:5] == ["GND", "GND", "a1", "GND"]
    values = dict(field.split("=") for field in diode[6:])
    # the first finger is drawn the other way round: its drain figures are the source's
    assert float(values["w"]) == pytest.approx(2.4)
    assert float(values["ad"]) == pytest.approx(0.2 + 0.3 + 0.5)
    assert float(values["as"]) == pytest.approx(0.1 + 0.4 + 0.6)
    assert values["nf"] == "3"
    assert "m=2" in found["XCP1"]


def test_parasitics_between_the_same_nets_add_up():
    lines = merged(extracted(
        f"X0 GND GND a1 GND {NVT} ad=0.1 pd=1 as=0.1 ps=1 w=2.4 l=0.9",
        f"X1 d1 B0 GND GND {NVT} ad=1 pd=1 as=1 ps=1 w=4 l=0.5",
        f"X2 a1 RF {MIM} l=25 w=25 m=2",
        "C0 a1 GND 1.5f",
        "C1 GND a1 0.5f",
    ))
    caps = [line for line in lines if line.startswith("C")]
    assert caps == ["C0 GND a1 2f"]


def test_a_device_on_nets_that_the_schematic_lacks_fails():
    with pytest.raises(ValueError, match="no schematic device"):
        merged(extracted(
            f"X0 GND GND a1 GND {NVT} ad=0.1 pd=1 as=0.1 ps=1 w=2.4 l=0.9",
            f"X1 d1 B1 GND GND {NVT} ad=1 pd=1 as=1 ps=1 w=4 l=0.5",
            f"X2 a1 RF {MIM} l=25 w=25 m=2",
        ))


def test_a_schematic_device_missing_from_the_extraction_fails():
    with pytest.raises(ValueError, match="no device for XS1"):
        merged(extracted(
            f"X0 GND GND a1 GND {NVT} ad=0.1 pd=1 as=0.1 ps=1 w=2.4 l=0.9",
            f"X2 a1 RF {MIM} l=25 w=25 m=2",
        ))


def test_an_unparsed_line_fails():
    with pytest.raises(ValueError, match="unparsed line"):
        merge_parallel.merge(extracted("R0 a1 GND 10"))
