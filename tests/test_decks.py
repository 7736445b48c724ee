"""Rectifier deck tests"""

import pytest

from measure import decks

NETLIST = """* cells
.subckt rf_coupling RFIN RF GND
XD1B X X Y GND sky130_fd_pr__nfet_03v3_nvt w=9 l=0.9
.ends rf_coupling
.subckt multiplier RF VOUT GND N1 N2 N3 B0 B1 B2 BN0 BN1 BN2 R RN RNP
XD1B GND GND A1 GND sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9 nf=1
XD1G0 D1G0 D1G0 A1 GND sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9 nf=1
XS1G0 D1G0 B0 GND GND sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1
XD1G2 D1G2 D1G2 A1 GND sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 nf=4
XD1R D1R D1R AR1 GND sky130_fd_pr__nfet_03v3_nvt w=40 l=0.9 nf=10
""" + "\n".join(f"XD{n}B A A N GND sky130_fd_pr__nfet_03v3_nvt w={n} l=0.9" for n in range(2, 9)) + """
.ends multiplier
"""


def names(devices, number):
    return [fields[0] for fields in devices[number]]


@pytest.mark.parametrize("code, hirange, expected", [
    (0, 0, ["XD1B"]),
    (1, 0, ["XD1B", "XD1G0"]),
    (4, 0, ["XD1B", "XD1G2"]),
    (5, 1, ["XD1B", "XD1G0", "XD1G2", "XD1R"]),
    (0, 1, ["XD1B", "XD1R"]),
])
def test_diode_devices_follow_code_and_range(code, hirange, expected):
    devices = decks.diode_devices(NETLIST, code, hirange)
    assert names(devices, 1) == expected
    assert names(devices, 8) == ["XD8B"]


def test_diode_devices_reject_a_missing_base():
    with pytest.raises(ValueError):
        decks.diode_devices(NETLIST.replace("XD4B", "XQ4B"), 0, 0)


def test_single_devices_tie_body_to_ground_and_keep_sizes():
    devices = decks.diode_devices(NETLIST, 1, 0)
    lines = decks.single_devices(1, devices[1])
    assert lines[1] == "XALONE1G0 SA1 SA1 SK1 0 sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9 nf=1"
    assert lines[0].startswith("XALONE1B SA1 SA1 SK1 0 ")


def test_single_devices_reject_a_device_that_is_not_a_diode():
    with pytest.raises(ValueError):
        decks.single_devices(1, [["XD1B", "A", "G", "K", "GND", "model"]])


@pytest.mark.parametrize("code, hirange, expected", [(0, 0, "0 0 0 0"), (5, 0, "S 0 S 0"), (6, 1, "0 S S S"),
                                                     (7, 1, "S S S S")])
def test_pins_tie_bits_to_the_supply(code, hirange, expected):
    assert decks.pins(code, hirange, "S") == expected


def test_pins_reject_a_code_out_of_range():
    with pytest.raises(ValueError):
        decks.pins(8, 0, "S")


def test_start_levels_put_stage_and_pump_nodes_in_order():
    levels = decks.start_levels(0.8)
    assert levels["vout"] == pytest.approx(0.8)
    assert levels["xdut.n1"] == pytest.approx(0.2)
    assert levels["xdut.n3"] == pytest.approx(0.6)
    assert levels["xdut.xmult.a1"] == pytest.approx(0.1)
    assert levels["xdut.xmult.ar4"] == pytest.approx(0.7)


def test_characterise_meters_each_cathode_and_each_single_device():
    setup = {"header": "h.spice", "netlist": "n.spice", "top": "t.spice", "inverter": "* inverter"}
    devices = decks.diode_devices(NETLIST, 7, 1)
    levels = dict(B0=0.72, B1=0.72, B2=0.72, BN0=1e-5, BN1=1e-5, BN2=1e-5, R=0.719, RN=-0.31, RNP=0.0123456789012)
    deck, inplace_columns, single_columns = decks.characterise(setup, 7, 1, 0.72, devices, (-0.4, 0.15, 0.005), levels)
    assert len(inplace_columns[1]) == 2 and len(inplace_columns[2]) == 1
    assert single_columns[8] == "i(vsk8)"
    assert "XALONE1R SA1 SA1 SK1 0 " in deck
    assert "EFSK1 " not in deck and "ESK1 FSK1 0 VALUE={0.0000 + -1 * V(SWEEP)}" in deck
    assert ".dc VSWEEP -0.4 0.15 0.005" in deck
    assert "range_select" not in deck
    assert "VLRN RN 0 -0.31\n" in deck and "VLRNP RNP 0 0.0123456789012\n" in deck
    assert "D1N2 D1N3 B0 B1 B2 BN0 BN1 BN2 R RN RNP multiplier" in deck


def test_selector_lines_prints_every_line_and_reads_them_back():
    setup = {"header": "h.spice", "netlist": "n.spice", "top": "t.spice", "inverter": "* inverter"}
    deck = decks.selector_lines(setup, 7, 1, 0.72, -0.31)
    assert "XSEL SEL SEL SEL SEL SELRF SEL 0 B0 B1 B2 BN0 BN1 BN2 R RN RNP range_select" in deck
    assert "VSELOFF xsel.off 0 -0.3100" in deck and "set numdgt=12" in deck
    printed = "".join(f"line_{n} = {i / 10:.12e}\n" for i, n in enumerate(decks.LINES.lower().split()))
    assert decks.printed_lines(printed)["RNP"] == pytest.approx(0.8)
    with pytest.raises(ValueError):
        decks.printed_lines(printed.replace("line_rn = ", "line_rn = garbled "))
    with pytest.raises(ValueError):
        decks.printed_lines(printed.replace("line_b1", "line_b9"))


def test_characterise_holds_the_range_pump_nodes_still_at_the_low_range():
    setup = {"header": "h.spice", "netlist": "n.spice", "top": "t.spice", "inverter": "* inverter"}
    devices = decks.diode_devices(NETLIST, 7, 0)
    levels = {line: 0.0 for line in decks.LINES.split()}
    deck, inplace_columns, _ = decks.characterise(setup, 7, 0, 0.72, devices, (-0.5, 0.3, 0.005), levels)
    assert len(inplace_columns[1]) == 1 and inplace_columns[1] == ["i(vm1a10)"]
    assert "EF1a11 F1a11 0 VALUE={0.0000 + 0 * V(SWEEP)}" in deck
    assert "EF1a10 F1a10 0 VALUE={0.0000 + -1 * V(SWEEP)}" in deck


def test_model_levels_map_the_ladder_nodes_in_order():
    levels = decks.model_levels({k: k / 10 for k in range(1, 9)})
    assert levels["xdut.xmult.a1"] == levels["xdut.xmult.ar1"] == pytest.approx(0.1)
    assert levels["xdut.n1"] == pytest.approx(0.2)
    assert levels["xdut.xmult.a4"] == pytest.approx(0.7)
    assert levels["vout"] == pytest.approx(0.8)
    with pytest.raises(ValueError):
        decks.model_levels({k: 0.1 for k in range(1, 8)})


def test_stray_deck_drives_each_node_set_in_turn():
    setup = {"header": "h.spice", "netlist": "n.spice", "top": "t.spice", "inverter": "* inverter"}
    low = decks.stray(setup, [0, 5], 0, 0.72, -0.28)
    assert "VA2C1 xm1.a2 0 DC 0.2700 AC 1" in low and "VR2C1 xm1.ar2 0 DC 0.2700 AC 0" in low
    assert "VN4C0 O0 0 DC 0.7200 AC 0" in low
    assert "XSEL1 SEL 0 SEL 0 SEL1RF SEL 0 B01 B11 B21 BN01 BN11 BN21 R1 RN1 RNP1 range_select" in low
    assert "N31 B01 B11 B21 BN01 BN11 BN21 R1 RN1 RNP1 multiplier" in low
    assert "VSEL1OFF xsel1.off 0 -0.2800" in low and "VSEL0OFF xsel0.off 0 -0.2800" in low
    assert "echo node_1_a4 $&a4c1" in low and "echo pump_0_3 $&p3c0" in low and "echo node_0_n4 $&n4c0" in low
    assert low.index("echo node_0_a1") < low.index("alter @vn1c0[acmag] = 1") < low.index("echo node_0_n1")
    high = decks.stray(setup, [7], 1, 1.0, -0.28)
    assert "VR1C0 xm0.ar1 0 DC 0.1250 AC 1" in high and "i(va1c0) + i(vr1c0)" in high


def test_detector_bench_runs_under_the_prelude_without_its_includes(tmp_path):
    setup = {"header": "h.spice", "netlist": "n.spice", "top": "t.spice", "inverter": "* inverter"}
    bench = tmp_path / "bench.sp"
    bench.write_text("detector thresholds\n.include $PDK_ROOT/cells.spice\nXDET VOUT 0 READY detector\n.end\n")
    deck = decks.detector_bench(setup, bench)
    assert deck.startswith("detector thresholds\n.include h.spice")
    assert "$PDK_ROOT" not in deck and "XDET VOUT 0 READY detector" in deck and deck.count("detector thresholds") == 1


def test_idle_deck_sweeps_the_rail_with_the_select_on_it():
    setup = {"header": "h.spice", "netlist": "n.spice", "top": "t.spice", "inverter": "* inverter"}
    idle = decks.idle_table(setup, 7, 0, -0.33)
    assert ".dc VRAIL 0 1.9 0.05" in idle and "XSEL VOUT VOUT VOUT 0 SELRF VOUT 0 " in idle
    assert "VSELOFF xsel.off 0 -0.3300" in idle and "VSELRF SELRF 0 0" in idle


def test_off_level_deck_drives_the_selector_from_the_carrier():
    setup = {"header": "h.spice", "netlist": "n.spice", "top": "t.spice", "inverter": "* inverter"}
    deck = decks.off_level(setup, 5, 1, 0.45, 0.3)
    assert "VRAIL VOUT 0 0.4500" in deck and "VRF RF 0 DC 0 SIN(0 0.3 1e+07)" in deck
    assert "XSEL VOUT 0 VOUT VOUT RF VOUT 0 B0 B1 B2 BN0 BN1 BN2 R RN RNP range_select" in deck
    assert "meas tran off_value avg v(xsel.off) from=25u to=30u" in deck and "echo off_level $&off_value" in deck
