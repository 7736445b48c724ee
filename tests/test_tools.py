"""Record generators"""

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import sweep_table  # noqa: E402
import unit_spread  # noqa: E402


def sweep_records(outputs):
    return {code: {"code": code, "vout": vout, "efficiency": 10.0, "vin_pk": 0.2} for code, vout in enumerate(outputs)}


@pytest.mark.parametrize("outputs, best", [
    ([0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8], 7),
    ([0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1], 0),
    ([0.3, 0.5, 0.7, 0.75, 0.74, 0.6, 0.5, 0.4], 3),
])
def test_best_code_is_the_highest_output_in_either_order(outputs, best):
    assert sweep_table.best_code(sweep_records(outputs)) == best


def test_best_code_takes_the_lower_code_on_a_tie():
    assert sweep_table.best_code(sweep_records([0.1, 0.7, 0.7, 0.2, 0.2, 0.2, 0.2, 0.2])) == 1


def write_sweep(folder, skip=None, drop=None):
    for code in range(8):
        if code == skip:
            continue
        run = folder / "spec" / "rect" / f"tt_code_{code}.0_hirange_0.0_iload_1e-06_vpk_0.2"
        run.mkdir(parents=True)
        record = sweep_records([0.5] * 8)[code]
        record.pop(drop, None)
        (run / "figures.json").write_text(json.dumps(record))


def test_sweep_reads_a_whole_record(tmp_path):
    write_sweep(tmp_path)
    assert sorted(sweep_table.read_records(tmp_path, "tt")) == list(range(8))


def test_sweep_fails_on_a_missing_code(tmp_path):
    write_sweep(tmp_path, skip=5)
    with pytest.raises(SystemExit):
        sweep_table.read_records(tmp_path, "tt")


def test_sweep_fails_on_a_record_without_output(tmp_path):
    write_sweep(tmp_path, drop="vout")
    with pytest.raises(SystemExit):
        sweep_table.read_records(tmp_path, "tt")


def write_spread(folder, corners, hirange=0, scale=None):
    scale = scale or {}
    for corner in corners:
        run = folder / "spec" / "rect" / f"{corner}_characterise_only_1.0_code_7.0"
        run.mkdir(parents=True)
        record = {"code": 7, "hirange": hirange, "vout_level": 0.72,
                  "diodes": {"D1": {"is_a": 8e-7 * scale.get(corner, 1.0), "n": 1.5}}}
        (run / "figures.json").write_text(json.dumps(record))


def test_spread_divides_by_the_units_and_takes_the_ratio(tmp_path):
    write_spread(tmp_path, unit_spread.CORNERS, scale={"fs_cold": 0.1, "sf_hot": 20.0})
    text, worst = unit_spread.table(unit_spread.read_records(tmp_path), "test")
    assert worst == pytest.approx(200.0)
    assert "| D1 | 100 |" in text
    assert "does not cover" in text


def test_spread_fails_on_a_missing_corner(tmp_path):
    write_spread(tmp_path, unit_spread.CORNERS[:-1])
    with pytest.raises(SystemExit):
        unit_spread.read_records(tmp_path)


def test_spread_refuses_a_high_range_record(tmp_path):
    write_spread(tmp_path, unit_spread.CORNERS, hirange=1)
    with pytest.raises(SystemExit):
        unit_spread.read_records(tmp_path)
