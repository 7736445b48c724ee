"""Real-number model tests: its Icarus testbench, its diode fit and its runs"""

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import model
from measure.diode import thermal_voltage

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/model"


def needs_icarus():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    needs_icarus()
    return model.compile_model(tmp_path_factory.mktemp("model"))


def run_ladder(binary, parameters, code=0, cycles=400):
    return model.run(binary, parameters, 0.2, 1e-6, code, 0, 0.86, cycles)


# Testbench
def test_the_icarus_testbench_passes(tmp_path):
    needs_icarus()
    print("model: compiling the testbench")
    binary = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model/pico_doubler_model.sv"),
                    str(ROOT / "tests/model/pico_doubler_model_tb.sv")], check=True)
    print("model: running the testbench (about 20 s)")
    result = subprocess.run(["vvp", "-n", str(binary), f"+cases={CASES}"], capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0
    assert "FAIL" not in result.stdout and result.stdout.splitlines()[-2:][0] == "PASS"


# Diode fit over the swing
@pytest.mark.parametrize("saturation, ideality, temp_c, dc, peak", [
    (8e-6, 2.0, 27.0, -0.1, 0.19),
    (3e-7, 1.3, 0.0, -0.09, 0.2),
    (4e-5, 3.5, 70.0, -0.02, 0.15),
])
def test_fit_swing_recovers_an_exponential_diode(saturation, ideality, temp_c, dc, peak):
    voltage = np.linspace(-0.5, 0.3, 801)
    current = saturation * np.expm1(voltage / (ideality * thermal_voltage(temp_c)))
    found_saturation, found_ideality = model.fit_swing(voltage, current, temp_c, dc, peak)
    assert found_saturation == pytest.approx(saturation, rel=2e-3)
    assert found_ideality == pytest.approx(ideality, rel=2e-3)


def test_law_moments_match_the_closed_form():
    temp_c, ideality, dc, peak = 27.0, 2.0, -0.1, 0.2
    swing = ideality * thermal_voltage(temp_c)
    mean, fundamental = model.law_moments(1e-6, ideality, temp_c, dc, peak)
    assert mean == pytest.approx(1e-6 * (math.exp(dc / swing) * np.i0(peak / swing) - 1), rel=1e-9)
    assert fundamental > 0 and fundamental < mean + 1e-6


def test_fit_swing_weighs_the_reverse_side():
    # A diode whose reverse current grows with reverse drop passes less net current than its
    # forward side alone would suggest, so the fit must give a larger n than the forward slope.
    temp_c, ideality = 27.0, 1.5
    voltage = np.linspace(-0.5, 0.3, 801)
    swing = ideality * thermal_voltage(temp_c)
    forward = 1e-6 * np.expm1(voltage / swing)
    leaky = forward + np.where(voltage < 0, 4e-6 * voltage, 0.0)
    _, plain = model.fit_swing(voltage, forward, temp_c, -0.1, 0.2)
    _, found = model.fit_swing(voltage, leaky, temp_c, -0.1, 0.2)
    assert found > plain * 1.1


@pytest.mark.parametrize("dc, peak", [(-0.4, 0.2), (0.2, 0.2), (-0.1, 0.0)])
def test_fit_swing_refuses_a_swing_outside_the_sweep(dc, peak):
    voltage = np.linspace(-0.5, 0.3, 801)
    with pytest.raises(ValueError):
        model.fit_swing(voltage, 1e-6 * np.expm1(voltage / 0.05), 27.0, dc, peak)


def test_fit_swing_takes_the_fallback_n_on_a_swing_of_a_few_millivolts():
    # A stage whose pump no longer swings sees only the diode's conductance near zero drop.
    voltage = np.linspace(-0.5, 0.3, 1601)
    current = 119e-6 * voltage
    with pytest.raises(ValueError):
        model.fit_swing(voltage, current, 27.0, 0.003, 0.001)
    saturation, ideality = model.fit_swing(voltage, current, 27.0, 0.003, 0.001, fallback=2.0)
    assert ideality == 2.0
    assert saturation / (2.0 * thermal_voltage(27.0)) == pytest.approx(119e-6, rel=0.1)


def test_fit_swing_refuses_a_resistor_with_no_rectification():
    voltage = np.linspace(-0.5, 0.3, 801)
    with pytest.raises(ValueError):
        model.fit_swing(voltage, -1e-6 * voltage, 27.0, -0.1, 0.2)


# Parameter file and runs
def corner(**changes):
    figures = {
        "name": "test", "temp": 27.0, "rise": 0.6, "fall": 0.55, "output": 20e-12, "store": [20e-12] * 3,
        "pump": {0: [(20e-12, 0.0)] * 4}, "diodes": {(0, 0): [(8e-6, 2.0)] * 8}, "idle": [(0.0, 0.0), (2.0, 0.0)],
    }
    figures.update(changes)
    return figures


def test_parameter_text_runs_to_the_ladder_case(binary, tmp_path):
    path = tmp_path / "written.txt"
    path.write_text(model.parameter_text(corner()))
    written = run_ladder(binary, path)
    case = run_ladder(binary, CASES / "ladder.txt")
    print(f"model: {written['vout']:.4f} V from the written file, {case['vout']:.4f} V from the case")
    assert written["vout"] == pytest.approx(case["vout"], abs=2e-4)
    assert 0.85 < written["vout"] < 0.87


def test_the_code_selects_its_diodes_and_a_load_lowers_the_output(binary, tmp_path):
    # At 20 pF a wider diode loses more to pump droop than it gains, as on the transistors at
    # the hot corners, so the code's own output is compared with a run of the same diodes alone.
    path = tmp_path / "two.txt"
    path.write_text(model.parameter_text(corner(diodes={(0, 0): [(8e-6, 2.0)] * 8, (0, 1): [(16e-6, 2.0)] * 8})))
    alone = tmp_path / "wide.txt"
    alone.write_text(model.parameter_text(corner(diodes={(0, 0): [(16e-6, 2.0)] * 8})))
    narrow, wide, reference = run_ladder(binary, path, 0), run_ladder(binary, path, 1), run_ladder(binary, alone, 0)
    loaded = model.run(binary, path, 0.2, 3e-6, 0, 0, 0.7, 400)
    assert wide["vout"] == pytest.approx(reference["vout"], abs=1e-6)
    assert abs(wide["vout"] - narrow["vout"]) > 0.01
    assert loaded["vout"] < narrow["vout"] - 0.01


@pytest.mark.parametrize("case", ["garbled.txt", "missing_diode.txt"])
def test_the_model_stops_on_a_bad_parameter_file(binary, case):
    with pytest.raises(model.ModelError):
        run_ladder(binary, CASES / case)


def test_the_model_stops_on_a_code_without_parameters(binary):
    with pytest.raises(model.ModelError):
        run_ladder(binary, CASES / "ladder.txt", code=3)


def test_parse_run_reads_figures_and_refuses_garbled_output():
    lines = ["vout_model = 0.75", "settled = 1", "cycles = 200", "ready = 1"]
    lines += [f"diode {d} dc -0.1 peak 0.19" for d in range(1, 9)] + [f"node {k} {k / 10}" for k in range(1, 9)]
    parsed = model.parse_run("\n".join(lines))
    assert parsed["vout"] == 0.75 and parsed["diodes"][3] == (-0.1, 0.19) and parsed["nodes"][8] == 0.8
    with pytest.raises(model.ModelError):
        model.parse_run("\n".join(lines[:1] + lines[2:]))
    with pytest.raises(model.ModelError):
        model.parse_run("\n".join(lines).replace("node 4 0.4", "node 4 x"))
    with pytest.raises(model.ModelError):
        model.parse_run("\n".join(lines).replace("vout_model = 0.75", "vout_model = nan"))
