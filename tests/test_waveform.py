"""Waveform measurement tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from measure.waveform import (average_power, efficiency_percent, fundamental, mean_over,
                              read_table, ready_timing, window)

CASES = Path(__file__).parent / "cases"
PERIOD = 100e-9


def carrier_record(amplitude, offset=0.0, periods=10, points=400):
    """Return a sine record whose first two periods swing twice as far."""
    t = np.linspace(0.0, periods * PERIOD, periods * points + 1)
    swing = np.where(t < 2 * PERIOD, 2 * amplitude, amplitude)
    return t, offset + swing * np.sin(2 * math.pi * t / PERIOD)


def garbled_copy(tmp_path, old, new):
    text = (CASES / "ramp_dc.txt").read_text()
    assert old in text
    text = text.replace(old, new, 1)
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    return path


# Table reading

def test_read_table_returns_scale_and_columns_of_a_transient():
    table = read_table(CASES / "ramp_tran.txt", ["v(vout)", "i(vin)"])
    assert set(table) == {"time", "v(vout)", "i(vin)"}
    assert table["time"][-1] == pytest.approx(1e-6)
    np.testing.assert_allclose(table["v(vout)"], table["time"] * 1e6, rtol=1e-6, atol=1e-12)
    np.testing.assert_allclose(table["i(vin)"], -table["v(vout)"] / 1e3, rtol=1e-6, atol=1e-15)


def test_read_table_reads_one_column_of_a_sweep():
    table = read_table(CASES / "ramp_dc.txt", ["i(vin)"])
    assert set(table) == {"v-sweep", "i(vin)"}
    np.testing.assert_allclose(table["v-sweep"], [0, 0.25, 0.5, 0.75, 1.0])
    np.testing.assert_allclose(table["i(vin)"], [0, -2.5e-4, -5e-4, -7.5e-4, -1e-3])


def test_read_table_rejects_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_table(tmp_path / "absent.txt", ["v(vout)"])


def test_read_table_rejects_an_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("\n")
    with pytest.raises(ValueError, match="empty"):
        read_table(path, ["v(vout)"])


def test_read_table_rejects_a_header_without_the_column():
    with pytest.raises(ValueError, match=r"v\(vref\)"):
        read_table(CASES / "ramp_dc.txt", ["v(vout)", "v(vref)"])


def test_read_table_rejects_a_file_without_header(tmp_path):
    path = garbled_copy(tmp_path, " v-sweep         v(vout)         i(vin)", "")
    with pytest.raises(ValueError, match="wr_vecnames"):
        read_table(path, ["v(vout)"])


@pytest.mark.parametrize("word", ["nan", "inf", "-nan", "ohm"])
def test_read_table_rejects_a_garbled_value(tmp_path, word):
    path = garbled_copy(tmp_path, "-5.00000000e-04", word)
    with pytest.raises(ValueError, match=":4:"):
        read_table(path, ["v(vout)"])


@pytest.mark.parametrize("field", ["", "-5.00000000e-04  1.0"])
def test_read_table_rejects_a_ragged_row(tmp_path, field):
    path = garbled_copy(tmp_path, "-5.00000000e-04", field)
    with pytest.raises(ValueError, match=":4: .* fields"):
        read_table(path, ["v(vout)"])


# Windows and averages

def test_window_covers_the_last_periods():
    t = np.linspace(0.0, 1e-6, 1001)
    assert window(t, PERIOD, 3) == pytest.approx((7e-7, 1e-6))


def test_window_accepts_a_record_of_exactly_the_window():
    t = np.linspace(0.0, 1e-6, 1001)
    assert window(t, PERIOD, 10) == pytest.approx((0.0, 1e-6))


@pytest.mark.parametrize("period, cycles", [(PERIOD, 11), (0.0, 3), (PERIOD, 0), (PERIOD, 1.5)])
def test_window_rejects_a_short_record_or_bad_arguments(period, cycles):
    with pytest.raises(ValueError):
        window(np.linspace(0.0, 1e-6, 1001), period, cycles)


def test_mean_over_interpolates_at_the_window_edges():
    t = np.linspace(0.0, 1.0, 41) ** 2
    assert mean_over(t, 3 * t + 1, 0.2, 0.9) == pytest.approx(2.65, rel=1e-12)


def test_mean_over_weighs_by_time_on_a_non_uniform_grid():
    t = np.concatenate((np.linspace(0.0, 0.5, 1001), np.linspace(0.5, 1.0, 11)[1:]))
    step = np.where(t < 0.5, 0.0, 1.0)
    assert mean_over(t, step, 0.0, 1.0) == pytest.approx(0.5, abs=1e-3)


@pytest.mark.parametrize("t0, t1", [(0.5, 0.5), (0.7, 0.3), (-0.1, 0.5), (0.5, 1.1)])
def test_mean_over_rejects_an_empty_reversed_or_outside_window(t0, t1):
    t = np.linspace(0.0, 1.0, 11)
    with pytest.raises(ValueError):
        mean_over(t, t, t0, t1)


def test_mean_over_rejects_mismatched_lengths():
    with pytest.raises(ValueError):
        mean_over(np.linspace(0.0, 1.0, 11), np.zeros(10), 0.2, 0.8)


# Carrier fundamental and power

@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_fundamental_of_a_sine_on_an_offset_ignores_the_start(sign):
    t, v = carrier_record(sign * 0.35, offset=0.7)
    assert fundamental(t, v, PERIOD, 3) == pytest.approx(0.35, rel=1e-4)


def test_fundamental_leaves_out_harmonics_that_move_the_peak():
    t = np.sort(np.concatenate((np.linspace(0, 5 * PERIOD, 1501), np.linspace(0, 5 * PERIOD, 377)[1:-1])))
    phase = 2 * math.pi * t / PERIOD
    v = 0.1 + 0.2 * np.sin(phase + 0.4) + 0.06 * np.sin(2 * phase) + 0.03 * np.cos(3 * phase)
    assert fundamental(t, v, PERIOD, 4) == pytest.approx(0.2, rel=1e-3)
    assert abs(0.5 * (v.max() - v.min()) - 0.2) > 0.015


def test_fundamental_of_a_different_frequency_is_small():
    t, v = carrier_record(0.35, periods=12)
    assert fundamental(t, v, 2 * PERIOD, 4) < 1e-3


def test_fundamental_rejects_a_short_record():
    t, v = carrier_record(0.35)
    with pytest.raises(ValueError):
        fundamental(t, v, PERIOD, 11)


def test_average_power_of_an_in_phase_current():
    t, v = carrier_record(0.5)
    _, i = carrier_record(2e-6)
    assert average_power(t, v, i, PERIOD, 4) == pytest.approx(0.5 * 0.5 * 2e-6, rel=1e-6)


def test_average_power_keeps_the_sign_of_the_current():
    t, v = carrier_record(0.5)
    _, i = carrier_record(-2e-6)
    assert average_power(t, v, i, PERIOD, 4) == pytest.approx(-0.5 * 0.5 * 2e-6, rel=1e-6)


def test_average_power_of_a_quadrature_current_is_zero():
    t, v = carrier_record(0.5)
    i = 2e-6 * np.cos(2 * math.pi * t / PERIOD)
    assert average_power(t, v, i, PERIOD, 4) == pytest.approx(0.0, abs=1e-12)


def test_efficiency_percent_of_known_powers():
    assert efficiency_percent(2e-6, 5e-6) == pytest.approx(40.0)
    assert efficiency_percent(5e-6, 2e-6) == pytest.approx(250.0)


@pytest.mark.parametrize("load, source", [(1e-6, 0.0), (1e-6, -2e-6), (math.nan, 1e-6),
                                          (1e-6, math.inf)])
def test_efficiency_percent_rejects_bad_powers(load, source):
    with pytest.raises(ValueError):
        efficiency_percent(load, source)


# READY timing

def start_up(assertions, stop=12e-6, points=12001):
    """Return VOUT ramping at 0.1 V/us and READY high over the given spans."""
    t = np.linspace(0.0, stop, points)
    vout = 0.1e6 * t
    level = np.zeros_like(t)
    for begin, end in assertions:
        level[(t >= begin) & (t < end)] = 1.0
    return t, vout, level * vout


def test_ready_timing_of_a_clean_start_up():
    t, vout, ready = start_up([(8e-6, 1.0)])
    result = ready_timing(t, vout, ready)
    assert result["ready"] == 1
    # margin steps from -0.7 * 0.8 to 0.3 * 0.8 V across the 1 ns sample
    assert result["t_ready"] == pytest.approx(8e-6 - 0.3e-9, abs=1e-12)
    assert result["false_ready"] == 0
    assert result["false_level"] is None


def test_ready_timing_interpolates_a_slow_edge():
    t = np.linspace(0.0, 10e-6, 10001)
    vout = np.full_like(t, 1.2)
    ready = vout * np.clip((t - 5e-6) / 100e-9, 0.0, 1.0)
    assert ready_timing(t, vout, ready)["t_ready"] == pytest.approx(5.07e-6, abs=1e-12)


def test_ready_timing_flags_a_glitch_at_0v3():
    t, vout, ready = start_up([(3e-6, 3.2e-6), (8e-6, 1.0)])
    result = ready_timing(t, vout, ready)
    assert result["false_ready"] == 1
    assert result["false_level"] == pytest.approx(0.3, abs=1e-3)
    assert result["t_ready"] == pytest.approx(8e-6, abs=1e-9)


def test_ready_timing_reports_the_start_of_the_final_assertion():
    t, vout, ready = start_up([(6e-6, 7e-6), (9e-6, 1.0)])
    result = ready_timing(t, vout, ready)
    assert result["ready"] == 1
    assert result["t_ready"] == pytest.approx(9e-6, abs=1e-9)


def test_ready_timing_without_assertion():
    t, vout, ready = start_up([])
    assert ready_timing(t, vout, ready) == {
        "t_ready": None, "ready": 0, "false_ready": 0, "false_level": None}


def test_ready_timing_of_an_assertion_that_drops_before_the_end():
    t, vout, ready = start_up([(3e-6, 3.2e-6), (8e-6, 11e-6)])
    result = ready_timing(t, vout, ready)
    assert result["t_ready"] is None
    assert result["ready"] == 0
    assert result["false_ready"] == 1


@pytest.mark.parametrize("begin, flagged", [(0.5e-6, 0), (1.1e-6, 1), (4.7e-6, 1), (4.9e-6, 0)])
def test_ready_timing_judges_only_between_floor_and_rise(begin, flagged):
    t, vout, ready = start_up([(begin, begin + 0.05e-6), (8e-6, 1.0)])
    assert ready_timing(t, vout, ready)["false_ready"] == flagged


@pytest.mark.parametrize("first, second", [(0.4, 0.25), (0.25, 0.4)])
def test_ready_timing_reports_the_level_of_the_first_glitch(first, second):
    t = np.linspace(0.0, 3e-6, 3001)
    vout = np.select([t < 1e-6, t < 2e-6], [first, second], 1.2)
    ready = np.zeros_like(t)
    ready[(t >= 0.5e-6) & (t < 0.6e-6)] = first
    ready[(t >= 1.5e-6) & (t < 1.6e-6)] = second
    ready[t >= 2.5e-6] = 1.2
    assert ready_timing(t, vout, ready)["false_level"] == pytest.approx(first)


def test_ready_timing_does_not_count_a_dead_rail_as_ready():
    t = np.linspace(0.0, 10e-6, 1001)
    vout = np.full_like(t, 0.111)
    result = ready_timing(t, vout, vout)
    assert result["ready"] == 0
    assert result["t_ready"] is None


def test_ready_timing_does_not_count_a_low_ready_as_asserted():
    t = np.linspace(0.0, 10e-6, 1001)
    vout = np.full_like(t, 0.8)
    assert ready_timing(t, vout, 0.6 * vout)["ready"] == 0
    assert ready_timing(t, vout, 0.8 * vout)["ready"] == 1


def test_ready_timing_flags_a_final_assertion_that_begins_below_the_rise_floor():
    t, vout, ready = start_up([(4.6e-6, 1.0)])
    result = ready_timing(t, vout, ready)
    assert result["ready"] == 1
    assert result["false_ready"] == 1
    assert result["false_level"] == pytest.approx(0.46, abs=1e-3)


@pytest.mark.parametrize("t, vout, ready", [([0.0, 1.0], [0.0, 1.0], [0.0]), ([0.0], [1.0], [1.0])])
def test_ready_timing_rejects_mismatched_or_short_records(t, vout, ready):
    with pytest.raises(ValueError):
        ready_timing(t, vout, ready)


# READY timing on recorded start-ups

def recorded(name):
    table = read_table(CASES / name, ["v(vout)", "v(ready)"])
    return ready_timing(table["time"], table["v(vout)"], table["v(ready)"])


def test_recorded_dead_rail_is_not_ready():
    result = recorded("ready_dead_rail_ff_hot.txt")
    assert result["ready"] == 0
    assert result["t_ready"] is None


def test_recorded_early_assertion_that_stays_high_is_false():
    result = recorded("ready_early_ff_hot_1v.txt")
    assert result["ready"] == 1
    assert result["false_ready"] == 1
    assert result["false_level"] < 0.48


def test_recorded_clean_start_up():
    result = recorded("ready_clean_tt.txt")
    assert result["ready"] == 1
    assert result["false_ready"] == 0
    assert result["t_ready"] == pytest.approx(17.5e-6, abs=0.2e-6)
