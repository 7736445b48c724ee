"""In-place bias plan"""

import pytest

from measure import inplace

VOUT = 0.72


def test_terminals_follow_the_ladder():
    assert inplace.terminals(1) == ("n0", "a1")
    assert inplace.terminals(2) == ("a1", "n1")
    assert inplace.terminals(7) == ("n3", "a4")
    assert inplace.terminals(8) == ("a4", "n4")


def test_source_levels():
    assert inplace.source_level(1, VOUT) == pytest.approx(0.0)
    assert inplace.source_level(2, VOUT) == pytest.approx(0.18)
    assert inplace.source_level(3, VOUT) == pytest.approx(0.18)
    assert inplace.source_level(8, VOUT) == pytest.approx(0.72)


@pytest.mark.parametrize("diode", inplace.DIODES)
@pytest.mark.parametrize("v", [0.1, -0.3])
def test_only_the_chosen_diode_is_biased(diode, v):
    nodes = inplace.plan(diode, VOUT)
    assert inplace.bias(diode, nodes, v) == pytest.approx(v)
    for other in inplace.DIODES:
        if other in (diode, 1):
            continue
        assert inplace.bias(other, nodes, v) == pytest.approx(0.0)


@pytest.mark.parametrize("diode", inplace.DIODES)
def test_cathode_sits_at_the_source_level_or_moves_down(diode):
    nodes = inplace.plan(diode, VOUT)
    _, cathode = inplace.terminals(diode)
    level, slope = nodes[cathode]
    assert level == pytest.approx(inplace.source_level(diode, VOUT))
    assert slope == (-1 if diode % 2 else 0)


def test_next_diode_up_is_unbiased_so_the_cathode_current_is_the_diode_alone():
    nodes = inplace.plan(4, VOUT)
    assert inplace.bias(5, nodes, 0.12) == pytest.approx(0.0)
    assert inplace.bias(3, nodes, 0.12) == pytest.approx(0.0)


def test_bottom_clamp_is_reverse_biased_when_a_higher_diode_is_measured():
    nodes = inplace.plan(2, VOUT)
    assert inplace.bias(1, nodes, 0.1) == pytest.approx(-0.28)


@pytest.mark.parametrize("diode", [0, 9, -1])
def test_unknown_diode_fails(diode):
    with pytest.raises(ValueError):
        inplace.plan(diode, VOUT)


def test_non_positive_output_fails():
    with pytest.raises(ValueError):
        inplace.plan(3, 0.0)
