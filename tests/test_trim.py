"""Trim rule helper tests"""

import numpy as np
import pytest

from measure import neighbours, trim


def test_sweep_covers_the_carrier_swing_with_margin():
    low, high, step = trim.sweep_for(0.2)
    assert (low, high) == (-0.5, 0.4) and step > 0
    assert trim.sweep_for(0.3)[:2] == (-0.7, 0.5)


def test_next_level_takes_the_model_output_first_then_the_secant():
    assert trim.Trim.next_level([(0.72, -0.16)], 0.56) == 0.56
    # The gap falls linearly to zero at 0.2 V
    tried = [(0.72, -0.52 * 0.5), (0.56, -0.36 * 0.5)]
    assert trim.Trim.next_level(tried, 0.38) == pytest.approx(0.2)
    assert trim.Trim.next_level([(0.1, 0.02)], 0.0) == trim.LOWEST_LEVEL


def test_next_level_falls_back_on_a_flat_or_wild_secant():
    assert trim.Trim.next_level([(0.72, -0.1), (0.6, -0.1)], 0.5) == 0.5
    assert trim.Trim.next_level([(0.72, -0.1), (0.7, -0.0999)], 0.6) == 0.6


def test_next_level_goes_at_most_twice_the_plain_step_until_bracketed():
    # The high range at tt: 0.30 V gave 0.7957 V and 0.7957 V gave 1.1216 V
    tried = [(0.3, 0.4957), (0.7957, 0.3259)]
    assert trim.Trim.next_level(tried, 1.1216) == pytest.approx(0.7957 + 2 * 0.3259)
    assert trim.Trim.next_level([(1.2, -0.1), (1.1, -0.08)], 1.02) == pytest.approx(1.1 - 2 * 0.08)
    # Once bracketed the secant step stands
    assert trim.Trim.next_level([(0.3, 0.2), (1.0, -0.2)], 0.8) == pytest.approx(0.65)


def test_echoed_table_reads_values_and_refuses_garbled_ones():
    text = "node_0_a1 2.01E-11\nnoise line\npump_0_1 2.0e-11\n"
    assert trim.echoed_table(text, r"(node|pump)_\d_\w+") == {"node_0_a1": 2.01e-11, "pump_0_1": 2e-11}
    with pytest.raises(trim.TrimError):
        trim.echoed_table("pump_0_1 nan?\n", r"pump_\d_\w+")


def sweep(model_code, outputs):
    simulated = {}
    code = neighbours.next_code(model_code, simulated)
    while code is not None:
        simulated[code] = outputs[code]
        code = neighbours.next_code(model_code, simulated)
    return simulated


RISING = {c: 0.70 + 0.01 * c for c in range(8)}
PEAK_AT_5 = {c: 0.80 - 0.01 * abs(c - 5) for c in range(8)}


@pytest.mark.parametrize("model_code, outputs, simulated, error", [
    (5, PEAK_AT_5, [4, 5, 6], 0),
    (3, PEAK_AT_5, [2, 3, 4, 5], 2),
    (7, PEAK_AT_5, [5, 6, 7], 2),
    (0, RISING, [0, 1, 2], 2),
    (7, RISING, [6, 7], 0),
])
def test_neighbours_go_further_only_while_the_output_rises(model_code, outputs, simulated, error):
    found = sweep(model_code, outputs)
    assert sorted(found) == simulated
    assert neighbours.code_error(model_code, found) == error


def test_code_error_is_a_magnitude_in_both_directions():
    assert neighbours.code_error(4, {3: 0.9, 4: 0.8, 5: 0.7}) == 1
    assert neighbours.code_error(4, {3: 0.7, 4: 0.8, 5: 0.9}) == 1


def test_neighbours_refuse_a_code_out_of_range_or_not_simulated():
    with pytest.raises(ValueError):
        neighbours.next_code(8, {})
    with pytest.raises(ValueError):
        neighbours.code_error(2, {3: 0.7})


def leaky_diode_table():
    drop = np.linspace(-0.5, 0.3, 161)
    # forward law plus a reverse conduction that no forward law gives
    current = 1e-6 * (np.exp(drop / (1.5 * 0.0295)) - 1) + 4e-4 * np.minimum(drop, 0)
    return {"drop": drop, "inplace": {1: current}}


def bare_trim():
    rule = object.__new__(trim.Trim)
    rule.temp_c = 70.0
    rule.said = []
    rule.say = rule.said.append
    return rule


def test_first_round_falls_back_on_the_forward_fit_and_later_rounds_refuse():
    rule, table = bare_trim(), leaky_diode_table()
    saturation, ideality = rule.fit(table, 1, (-0.04, 0.2), True, 7)
    assert saturation == pytest.approx(1e-6, rel=0.2) and ideality == pytest.approx(1.5, rel=0.1)
    assert "first round" in rule.said[-1]
    with pytest.raises(trim.TrimError):
        rule.fit(table, 1, (-0.04, 0.2), False, 7)
