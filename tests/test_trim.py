"""Trim rule helper tests"""

import pytest

from measure import neighbours, trim


def test_sweep_covers_the_carrier_swing_with_margin():
    low, high, step = trim.sweep_for(0.2)
    assert (low, high) == (-0.5, 0.3) and step > 0
    assert trim.sweep_for(0.3)[:2] == (-0.7, 0.4)


def test_next_level_takes_the_model_output_first_then_the_secant():
    assert trim.Trim.next_level([(0.72, -0.16)], 0.56) == 0.56
    # The gap falls linearly to zero at 0.2 V
    tried = [(0.72, -0.52 * 0.5), (0.56, -0.36 * 0.5)]
    assert trim.Trim.next_level(tried, 0.38) == pytest.approx(0.2)
    assert trim.Trim.next_level([(0.1, 0.02)], 0.0) == trim.LOWEST_LEVEL


def test_next_level_falls_back_on_a_flat_or_wild_secant():
    assert trim.Trim.next_level([(0.72, -0.1), (0.6, -0.1)], 0.5) == 0.5
    assert trim.Trim.next_level([(0.72, -0.1), (0.7, -0.0999)], 0.6) == 0.6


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
