"""Feasibility bench and record"""

import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

import feasibility  # noqa: E402
import feasibility_table as table  # noqa: E402


# Crossing of the load current
def point(level, current, power=5e-6):
    return {"level": level, "current": current, "power": power}


def test_crossing_interpolates_level_and_power():
    level, power = feasibility.crossing(point(0.70, 1.2e-6, 6e-6), point(0.72, 0.8e-6, 4e-6), 1e-6)
    assert level == pytest.approx(0.71)
    assert power == pytest.approx(5e-6)


def test_crossing_refuses_levels_out_of_order():
    with pytest.raises(ValueError):
        feasibility.crossing(point(0.72, 1.2e-6), point(0.70, 0.8e-6), 1e-6)


def test_crossing_refuses_currents_that_miss_the_load():
    with pytest.raises(ValueError):
        feasibility.crossing(point(0.70, 0.9e-6), point(0.72, 0.8e-6), 1e-6)


@pytest.mark.parametrize("reverse", [False, True])
def test_bracket_finds_the_straddling_pair_in_either_order(reverse):
    points = [point(0.6, 2e-6), point(0.7, 1.1e-6), point(0.8, 0.4e-6)]
    if reverse:
        points.reverse()
    low, high = feasibility.bracket(points, 1e-6)
    assert (low["level"], high["level"]) == (0.7, 0.8)


def test_rising_current_is_refused():
    with pytest.raises(ValueError):
        feasibility.check_falling([point(0.6, 1e-6), point(0.7, 1.5e-6)])


def linear_ladder(open_level, slope):
    """Current falling linearly from the short-circuit level, power rising with current."""
    visited = []

    def measure(level):
        visited.append(level)
        current = slope * (open_level - level)
        return point(level, current, 4e-6 + 2.0 * current)
    return measure, visited


def test_search_lands_on_the_known_crossing():
    print("search: linear ladder crossing 1 uA at 0.745 V")
    measure, visited = linear_ladder(0.745 + 1e-6 / 10e-6, 10e-6)
    points, pair = feasibility.search(measure, 1e-6)
    level, power = feasibility.crossing(*pair, 1e-6)
    assert level == pytest.approx(0.745, abs=1e-6)
    assert power == pytest.approx(6e-6)
    assert pair[1]["level"] - pair[0]["level"] <= feasibility.FINE_STEP + 1e-6
    assert len(visited) <= 8


def test_search_steps_down_to_a_low_crossing():
    measure, _ = linear_ladder(0.25 + 1e-6 / 5e-6, 5e-6)
    _, pair = feasibility.search(measure, 1e-6)
    assert feasibility.crossing(*pair, 1e-6)[0] == pytest.approx(0.25, abs=1e-6)


def test_search_reports_a_ladder_below_the_load():
    measure, _ = linear_ladder(0.5, 1e-6)
    points, pair = feasibility.search(measure, 1e-6)
    assert pair is None
    assert min(p["level"] for p in points) == feasibility.LOWEST_LEVEL


# Settling
@pytest.mark.parametrize("means, settled", [
    ([1.0e-6, 1.0e-6, 1.0e-6], True),
    ([1.0100e-6, 1.0010e-6, 1.0001e-6], True),
    ([1.0e-6, 1.01e-6, 1.02e-6], False),
    ([1.0e-6, 0.99e-6, 0.98e-6], False),
    ([1.0e-6, 1.0015e-6, 1.003e-6], False),
])
def test_settling_of_the_output_current(means, settled):
    power = [5e-6, 5e-6, 5e-6]
    assert feasibility.is_settled(means, power, 1e-6) is settled




def diode_fields(line):
    return {name: float(value) for name, value in (item.split("=") for item in line.split()[6:])}


def test_deck_holds_eight_diodes_within_the_bins():
    conditions = {"header": Path("header.spice"), "vpk": 0.2, "cpump_pf": 14.0, "scale": 52.0, "unshared": False}
    text = feasibility.deck(conditions, 0.7, feasibility.default_shares(), 6.0, "out.txt")
    diodes = [line for line in text.splitlines() if line.startswith("XD")]
    assert len(diodes) == 8
    assert "XD8 a4 a4 vout 0" in text and "XD1 0 0 a1 0" in text
    for line in diodes:
        fields = diode_fields(line)
        finger = fields["w"] / fields["nf"]
        assert 0.42 <= finger <= feasibility.FINGER_UM + 1e-9
    assert "w=832 " in diodes[7]


def test_unshared_diffusions_double_the_junction_area():
    shared = diode_fields(feasibility.diode("D8", "a4", "vout", 160.0))
    unshared = diode_fields(feasibility.diode("D8", "a4", "vout", 160.0, unshared=True))
    assert shared["nf"] == unshared["nf"] == 16
    assert shared["ad"] == pytest.approx(8 * 10 * 0.29)
    assert shared["as"] == pytest.approx(9 * 10 * 0.29)
    assert unshared["ad"] + unshared["as"] == pytest.approx(2 * 160 * 0.29)


# Record over scale
@pytest.mark.parametrize("ends", [(10.0, 0.6, 40.0, 0.8), (40.0, 0.8, 10.0, 0.6), (10.0, 0.8, 40.0, 0.6)])
def test_crossing_scale_is_geometric_in_either_order(ends):
    assert table.crossing_scale(*ends, 0.7) == pytest.approx(20.0)


def test_crossing_scale_refuses_a_level_outside():
    with pytest.raises(ValueError):
        table.crossing_scale(10.0, 0.6, 40.0, 0.8, 0.9)


def rows(outputs, efficiencies, scales=(5.0, 10.0, 20.0, 40.0, 80.0)):
    return list(zip(scales, outputs, efficiencies))


def test_window_of_both_targets_has_interpolated_edges():
    found = table.summary(rows([0.60, 0.72, 0.76, 0.78, 0.74], [30.0, 26.0, 22.0, 18.0, 14.0]))
    start, end, open_start, open_end = found["window"][0]
    assert start == pytest.approx(10.0 / 2 ** (1 / 6))
    assert end == pytest.approx(20.0 * 2 ** 0.5)
    assert not open_start and not open_end
    assert found["highest"] == {"vout": 0.78, "scale": 40.0, "efficiency": 18.0, "at_edge": False}
    assert found["best"]["efficiency"] == pytest.approx(30.0 - 4.0 * 5 / 6)


def test_highest_output_in_either_order():
    rising = table.highest(rows([0.5, 0.6, 0.7, 0.8, 0.9], [1.0] * 5))
    falling = table.highest(rows([0.9, 0.8, 0.7, 0.6, 0.5], [1.0] * 5))
    assert (rising["scale"], rising["at_edge"]) == (80.0, True)
    assert (falling["scale"], falling["vout"]) == (5.0, 0.9)


def test_ladder_below_the_load_fails_the_targets():
    found = table.summary(rows([None, None, 0.71, 0.69, None], [None, None, 25.0, 24.0, None]))
    assert len(found["window"]) == 1
    assert found["window"][0] == pytest.approx((20.0, 20.0 * 2 ** 0.5, False, False))
    assert table.highest(rows([None] * 5, [None] * 5)) is None
    assert table.best_efficiency(rows([0.5, 0.6, 0.65, 0.6, 0.5], [30.0] * 5)) is None


def test_difference_measures_distance_from_a_range():
    assert table.difference((32, 38), 35) == 0
    assert table.difference((32, 38), 39.9) == pytest.approx(0.05)
    assert table.difference(None, None) == 0
    assert math.isinf(table.difference(None, 0.7))


# Run folders
TEMPERATURES = {"tt": 27.0, "ss_cold": 0.0, "ff_hot": 70.0, "fs_cold": 0.0, "sf_hot": 70.0}


def write_runs(folder, corners=table.CORNERS, pumps=(7.0,), scales=(1.0, 2.0), damage=None, unshared=False,
               temperature=None):
    for corner in corners:
        for pump in pumps:
            for scale in scales:
                run = folder / "spec" / "feasibility" / f"{corner}_cpump_{pump}_scale_{scale}"
                run.mkdir(parents=True)
                temp = TEMPERATURES[corner] if temperature is None else temperature
                record = {"corner": corner, "temp": temp, "scale": scale, "cpump_pf": pump, "vpk": 0.2, "iload": 1e-6,
                          "unshared": unshared, "reaches_load": 1, "vout": 0.7, "efficiency": 20.0, "levels": []}
                text = json.dumps(record)
                if damage and (corner, scale) == damage[0]:
                    text = damage[1](record, text)
                if text is not None:
                    (run / "figures.json").write_text(text)


def test_whole_grid_is_read(tmp_path):
    write_runs(tmp_path)
    records = table.read_runs(tmp_path)
    table.check_grid(records, [7.0], [1.0, 2.0], 0.2, 1e-6)
    assert len(records) == 10


def test_missing_corner_fails(tmp_path):
    write_runs(tmp_path, corners=table.CORNERS[:-1])
    records = table.read_runs(tmp_path)
    with pytest.raises(SystemExit):
        table.check_grid(records, [7.0], [1.0, 2.0], 0.2, 1e-6)


def test_unfinished_run_fails(tmp_path):
    write_runs(tmp_path, damage=(("ss_cold", 2.0), lambda record, text: None))
    with pytest.raises(SystemExit):
        table.read_runs(tmp_path)


def test_garbled_record_fails(tmp_path):
    write_runs(tmp_path, damage=(("tt", 1.0), lambda record, text: text[:-9]))
    with pytest.raises(SystemExit):
        table.read_runs(tmp_path)


def test_record_without_output_fails(tmp_path):
    def drop_output(record, text):
        record.pop("vout")
        return json.dumps(record)
    write_runs(tmp_path, damage=(("fs_cold", 1.0), drop_output))
    with pytest.raises(SystemExit):
        table.read_runs(tmp_path)


def test_record_at_another_condition_fails(tmp_path):
    write_runs(tmp_path)
    records = table.read_runs(tmp_path)
    with pytest.raises(SystemExit):
        table.check_grid(records, [7.0], [1.0, 2.0], 0.3, 1e-5)


def test_locked_corner_temperatures_are_read():
    assert table.corner_temperatures() == TEMPERATURES


def test_grid_away_from_its_corner_temperature_fails(tmp_path):
    write_runs(tmp_path, damage=(("ss_cold", 1.0), lambda record, text: json.dumps({**record, "temp": 70.0})))
    records = table.read_runs(tmp_path)
    with pytest.raises(SystemExit):
        table.check_grid(records, [7.0], [1.0, 2.0], 0.2, 1e-6)


def test_typical_hot_grid_must_be_at_its_temperature(tmp_path):
    print("typical hot: a tt grid at 70 C is accepted, the same grid at 27 C is not")
    write_runs(tmp_path / "hot", corners=["tt"], temperature=70.0)
    table.check_grid(table.read_runs(tmp_path / "hot"), [7.0], [1.0, 2.0], 0.2, 1e-6, corners=["tt"],
                     temperature=table.TYPICAL_HOT_C)
    write_runs(tmp_path / "warm", corners=["tt"])
    with pytest.raises(SystemExit):
        table.check_grid(table.read_runs(tmp_path / "warm"), [7.0], [1.0, 2.0], 0.2, 1e-6, corners=["tt"],
                         temperature=table.TYPICAL_HOT_C)


def test_typical_hot_section_gives_the_highest_output_and_its_window():
    records = {}
    for pump in (7.0, 20.0):
        for scale, vout in ((2.0, 0.65), (4.0, 0.71 if pump == 20.0 else 0.69), (8.0, 0.68)):
            records[("tt", pump, scale)] = {"vout": vout, "efficiency": 10.0}
    text = "\n".join(table.typical_hot_lines(records, [7.0, 20.0], [2.0, 4.0, 8.0]))
    assert "| 7 | 0.690 | 4 | 10.0 | none |" in text
    assert "| 20 | 0.710 | 4 | 10.0 | 3.6 to 5.0 |" in text


def test_empty_folder_fails(tmp_path):
    with pytest.raises(SystemExit):
        table.read_runs(tmp_path)


def test_scales_must_be_numbers():
    assert table.numbers("2,1,1.4", "scales") == [1.0, 1.4, 2.0]
    with pytest.raises(SystemExit):
        table.numbers("1,x", "scales")


def test_unshared_check_is_kept_apart(tmp_path):
    write_runs(tmp_path, unshared=True)
    records = table.read_runs(tmp_path)
    table.check_grid(records, [7.0], [1.0, 2.0], 0.2, 1e-6, True)
    with pytest.raises(SystemExit):
        table.check_grid(records, [7.0], [1.0, 2.0], 0.2, 1e-6)


def check_records(shift=0.0):
    records = {}
    for (pump, corner, scale), (vout, efficiency) in table.CHECK_POINTS.items():
        records[(corner, pump, scale)] = {"vout": vout[0] * (1 + shift), "efficiency": efficiency[0]}
    return records


def test_unshared_check_agreeing_with_the_facts_is_accepted():
    rows = table.check_rows(check_records(0.02), check_records(0.01))
    assert len(rows) == len(table.CHECK_POINTS)
    assert max(row[-1] for row in rows) == pytest.approx(0.01)


@pytest.mark.parametrize("shift", [0.05, -0.05])
def test_unshared_check_far_from_the_facts_fails(shift):
    with pytest.raises(SystemExit):
        table.check_rows(check_records(), check_records(shift))


def test_unexplained_difference_fails():
    with pytest.raises(SystemExit):
        table.check_explanations([("made-up figure", "0.700 V", "0.800 V", 0.14)])


def test_stale_explanation_fails(monkeypatch):
    monkeypatch.setitem(table.EXPLANATIONS, "made-up figure", "a reason")
    with pytest.raises(SystemExit):
        table.check_explanations([("made-up figure", "0.700 V", "0.701 V", 0.001)])
